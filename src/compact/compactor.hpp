#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "io/spice.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

namespace kinrow {

struct RetargetResult {
  Cell cell;
  std::string report;  // devices, passes, constraint counts, the width
  int constraintsX = 0;
  int constraintsY = 0;
  int extraSites = 0;  // sites the x pass added for pin tracks
  int yPasses = 0;
  size_t cutsHeldApart = 0;
};

// Counts that bound the passes of a retarget, which no clock stops.
struct PassLimits {
  int extraSites = 3;  // sites the x pass may add for a pin that finds no track (then KR-0813)
  int yRounds = 6;     // y passes for area rules and npc joins (then KR-0804)
};

// Rebuilds a source cell on the target row: x pass, then y pass, each a constraint graph solved by
// longest path, with the device sizes of the target schematic. Exits 1 on a cell outside the
// drawing convention and 2 when the constraints cannot hold or a pass merges or splits a net.
RetargetResult retargetCell(const Cell &source, const Template &from, const Template &to, const Subckt &target,
                            const RuleTable &rules, const PassLimits &limits = {});

// The least track centre (offset + k pitch) that a 0.17 um pin starting at earliestLow or later
// can take, its left or lower edge no later than latestLow. Exits 2 when no track fits.
Coord chooseTrack(Coord earliestLow, Coord latestLow, Coord offset, Coord pitch, const std::string &pin);

// The source's port labels, in the order of their numbers, must be the target schematic's pins in
// order, since the ports carry over to the output. Exits 1 with both lists.
void checkPorts(const Cell &cell, const Subckt &target);

// Checks the drawing convention of a source cell (nets assigned): one nMOS row and one pMOS row,
// gates vertical, no device across the n-well edge. Exits 1 with the reason.
void checkConvention(const Cell &cell, const Template &row);

}  // namespace kinrow
