#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace kinrow {

// The npc that a retargeted cell carries, as the kit draws it: the target row's full-width core band
// and a bump around each poly cut that is not 0.1 um inside it. The bumps are shapes of the passes;
// these are what is made of them afterwards and what is asked of the result.

// Two bumps whose gaps along x and along y are both under npc.2 are joined, as Magic's bridge joins
// them in the source (its search at a corner is a square, so it joins some pairs that the deck's
// Euclidean npc.2 would pass); farther apart they stay npc.2 apart along one axis.
bool npcJoined(const Box &first, const Box &second);

// The cell's npc from the core band (may be empty) and the bumps: the union, bridged where shapes
// come within npc.2 at a corner (Magic's "bridge 270 270"), and closed over every gap under npc.2.
// Magic's own closing (0.13 um) leaves gaps of 0.265 um open; this one joins them.
std::vector<Box> drawNpc(const Box &core, const std::vector<Box> &bumps);

// What breaks the kit's npc rules in a finished cell: the npc it carries (Layer::Npc) together with
// the npc that Magic grows around its poly cuts, against npc.1, npc.2, npc.4 (gates), licon.13
// (diff and tap cuts), and the npc keep-out from the left and right outline, which the core band
// alone does not keep. The core continues past the outline, as a neighbour's core meets it. Each
// line names the poly cut nearest the fault and the shape it meets.
std::vector<std::string> npcFaults(const Cell &cell, const Template &row);

// Exits 2 (KR-0812) with the first fault.
void checkNpc(const Cell &cell, const Template &row);

// Magic bridges the npc it grows around two poly cuts that lie within npc.2 of each other, and the
// bridge can reach past both; the cell's own npc joins their bumps likewise. Of the cell's poly cuts
// (indices into cell.rects), the pairs whose npc is joined but does not overlap and whose bridge
// reaches a place where the cell breaks npc.1, npc.2, npc.4 or licon.13, each pair once, lower index
// first. A place that no bridge reaches is laid to every such pair within half of npc.2 of it.
std::vector<std::pair<size_t, size_t>> npcJoinFaults(const Cell &cell, const Template &row);

}  // namespace kinrow
