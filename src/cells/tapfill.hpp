#pragma once

#include <string>

#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace kinrow {

// Kit rules that the tap needs and the rule table does not hold (well and implant rules).
constexpr Coord kNwellAroundNtap = 180;   // difftap.10
constexpr Coord kPtapToNwell = 130;       // difftap.11
constexpr Coord kImplantAroundTap = 125;  // n/psdm.5b
constexpr Coord kImplantSpacing = 380;    // nsdm.1, psdm.1

std::string tapName(const Template &row);
std::string fillName(const Template &row, int sites);

// One site: an n-tap in the n-well strapped to VPWR and a p-tap strapped to VGND, each with as many cuts
// as its room allows. psdm around the p-tap and nsdm around the n-tap stop an implant spacing short of
// the logic cells' band of the same implant, whose corner they meet diagonally at a neighbour's edge.
// The strips of the logic bands that cross the row edges stay, so flipped rows merge.
Cell buildTap(const Template &row);

// Rails, the template's bands and the well labels, over the given number of sites.
Cell buildFill(const Template &row, int sites);

}  // namespace kinrow
