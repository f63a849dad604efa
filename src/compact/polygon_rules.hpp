#pragma once

#include <map>
#include <set>
#include <vector>

#include "compact/pair_sweep.hpp"
#include "compact/shapes.hpp"
#include "rules/rules.hpp"

namespace kinrow {

// Magic grows npc 0.1 um around every poly cut (licon.15), and npc.2 wants 0.27 um between npc shapes.
constexpr Coord kNpcReach = 270 + 2 * 100;

// The rules between two shapes as the deck judges them, between merged polygons. Pieces of one
// polygon keep a spacing only across a notch. Shapes of two layers that overlap or touch get no
// spacing, apart from poly.4: field poly keeps it from every diffusion edge, its own device's
// included, and is relieved only where it meets a diffusion diagonally across a gate corner, which
// Magic's corner_ok on the fets allows. There the pair only keeps its order, so the corner stays a
// corner.
class PairRules {
 public:
  PairRules(const std::vector<Shape> &shapes, const RuleTable &rules, Axis axis);

  const std::vector<int> &classes() const { return classes_; }
  Coord reach(int firstClass, int secondClass) const;
  Need need(int first, int second) const;  // first lies before second along the axis

  // Whether field poly and a diffusion shape meet across a gate corner (exposed for tests).
  bool gateCorner(int poly, int diff) const;

 private:
  struct Gap {
    Coord value = 0;
    std::string rule;
  };
  Gap spacing(int first, int second) const;

  const std::vector<Shape> &shapes_;
  const RuleTable &rules_;
  Axis axis_;
  std::vector<int> classes_;
  std::vector<int> representative_;  // a shape of each class
  std::map<Layer, Region> regions_;
  std::map<int, std::set<int>> pieceDevices_;  // diffusion piece -> devices whose channel it holds
  std::vector<std::vector<int>> touchedGates_;  // field poly shape -> gate poly shapes it meets end on
  mutable std::map<std::pair<int, int>, Gap> spacingCache_;
};

}  // namespace kinrow
