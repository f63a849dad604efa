#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace kinrow {

// A set of shapes that a rule applies to: one layer, and optionally only some roles or one doping on it.
struct Selector {
  Layer layer = Layer::Li;
  std::vector<Role> roles;  // empty: every role
  Doping doping = Doping::None;  // None: any doping; P picks p+ diff and p+ tap (licon.9)

  bool matches(const Rect &rect) const;
};

enum class RuleKind {
  Width,      // a: least width of a shape
  Spacing,    // a to b: least gap between shapes that do not touch
  Enclosure,  // a encloses b by at least value on every side
  EnclosureAdjacent,  // a encloses b by value on both sides of one axis: of any two adjacent sides one holds it (licon.5c)
  Extension,  // a extends past b by at least value where a crosses b (poly.7, poly.8)
  Area,       // a: least area, value in square nanometres
  Size,       // a: exact square size of a cut
};

struct Rule {
  std::string name;  // the kit's name, "li.3"
  RuleKind kind = RuleKind::Width;
  Selector a;
  Selector b;        // unused for Width, Area and Size
  Coord value = 0;   // nm, or nm^2 for Area
  bool butting = false;  // applies only to shapes that butt (poly.6)
};

class RuleTable {
 public:
  explicit RuleTable(std::vector<Rule> rules) : rules_(std::move(rules)) {}

  const std::vector<Rule> &all() const { return rules_; }
  const Rule *find(const std::string &name) const;  // the first rule of that name
  std::vector<const Rule *> ofKind(RuleKind kind) const;

  // Least width of a layer (the Width rule, else 0).
  Coord width(Layer layer) const;
  // Least same-layer gap (the Spacing rule with a == b on that layer, else 0).
  Coord spacing(Layer layer) const;

 private:
  std::vector<Rule> rules_;
};

// Magic grows npc 0.1 um around every poly cut (licon.15), npc.2 wants 0.27 um between npc shapes, and
// npc keeps 0.09 um from diff and tap cuts (licon.13) and from gates (npc.4). The table holds these
// for the bumps of npc as shapes; these hold them for the template's core band and between poly cuts.
constexpr Coord kNpcGrowth = 100;
constexpr Coord kNpcSpacing = 270;
constexpr Coord kNpcToDiffCut = 90;
constexpr Coord kNpcReach = kNpcSpacing + 2 * kNpcGrowth;  // between two poly cuts

// The kit's periphery rules for diff, tap, poly, licon, li1, mcon and met1 (src/rules/sky130.cpp).
const RuleTable &sky130Rules();

}  // namespace kinrow
