#pragma once

#include <array>
#include <cstdint>
#include <set>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "geometry/region.hpp"
#include "io/spice.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

namespace kinrow {

// The shapes that a pass moves, and what the stages of a pass share about them.

constexpr Coord kPinSize = 170;

enum class Axis { X, Y };

enum class Kind { Plain, Cut, Gate, Pad, Rail, Pin };

struct Shape {
  Rect rect;
  Kind kind = Kind::Plain;
  int label = -1;                     // pins: index into the source labels
  int railSide = 0;                   // rails: -1 at y = 0, +1 at the row top
  int cut = -1;                       // pads: index of their cut
  std::array<Coord, 4> margin{};      // pads: x0 x1 y0 y1 enclosure of the cut
  std::array<bool, 2> railContact{};  // touches the bottom or top rail of its layer
  int group = -1;                     // connected group (net) of the shape
  int piece = -1;                     // merged polygon of its own layer
  bool inCore = false;                // poly cuts: drawn in the source's npc strip, held in the core band
  int coreSide = 0;                   // npc bumps: +1 above the core band, -1 below it
  bool coreJoined = false;            // npc bumps: joined to the core band rather than npc.2 from it
};

// The size that a layout device must be drawn at, from its schematic match.
struct DeviceTarget {
  std::string name;
  Coord width = 0;
  Coord length = 0;
  std::string model;
};

struct Context {
  const Template *from = nullptr;
  const Template *to = nullptr;
  const RuleTable *rules = nullptr;
  bool npcBand = false;  // the target row's npc core band is drawn, since the cell has a poly cut
  size_t npcHeldBelow = SIZE_MAX;  // the y pass holds the cuts of lower shape index to the core band
  std::set<std::pair<size_t, size_t>> cutsHeldApart;  // poly cuts whose npc Magic bridges into a gate
  std::vector<DeviceTarget> targets;
  std::vector<Device> devices;
  std::vector<Label> labels;
};

inline Coord low(const Box &box, Axis axis) { return axis == Axis::X ? box.x0 : box.y0; }
inline Coord high(const Box &box, Axis axis) { return axis == Axis::X ? box.x1 : box.y1; }
inline Coord crossLow(const Box &box, Axis axis) { return axis == Axis::X ? box.y0 : box.x0; }
inline Coord crossHigh(const Box &box, Axis axis) { return axis == Axis::X ? box.y1 : box.x1; }
inline const char *axisName(Axis axis) { return axis == Axis::X ? "x" : "y"; }

// Gap between two boxes across the pass direction (negative when their spans overlap).
inline Coord crossGap(const Box &first, const Box &second, Axis axis) {
  return std::max(crossLow(second, axis) - crossHigh(first, axis), crossLow(first, axis) - crossHigh(second, axis));
}

bool covered(const Region &region, const Box &box);
std::string describe(const Shape &shape);

// Merged source polygons cut into rectangles, gates, cuts with their pads, rails and pins. A poly
// cut drawn inside the source row's npc strip is held in the target's core band; any other poly cut
// gets a bump of npc, a pad 0.1 um around it (licon.15), joined to the core where the source's npc
// came within npc.2 of the strip and extended to it.
std::vector<Shape> buildShapes(const Cell &cell, const Context &context);

// Nets (groups) and merged polygons (pieces) of the shapes as they stand.
void assignGroups(std::vector<Shape> &shapes);
void markRailContacts(std::vector<Shape> &shapes);
Cell shapesAsCell(const std::vector<Shape> &shapes);

// The least and the larger enclosure of a cut by a layer, from the rule table.
// Of a cut's drawn enclosures (left, right, bottom, top), the axis whose nearer side is the farther
// out: 0 for left and right, 2 for bottom and top, 0 on a tie. It takes the larger enclosure where
// the source held it on neither axis.
int enclosureAxis(const std::array<Coord, 4> &measured);

std::pair<Coord, Coord> enclosureRange(const RuleTable &rules, Layer outer, const Rect &cut);

}  // namespace kinrow
