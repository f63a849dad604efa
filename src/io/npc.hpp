#pragma once

#include <vector>

#include "geometry/geometry.hpp"

namespace kinrow {

// The npc that Magic's sky130A GDS style makes from the cell's poly cuts ("layer NPC pc" in the tech file):
// the cuts grown by 0.1 um, bridged, less the diff and tap cuts grown by 0.09 um, bridged again, then closed
// by 0.13 um. Returns disjoint rectangles in a fixed order. Every licon must carry its cut role.
std::vector<Box> generateNpc(const Cell &cell);

// Magic's "bridge spacing width" operator on the union of the shapes: the union plus the bridge rectangles
// that Magic adds at close outside corners (spacing) and close inside corners (width).
std::vector<Box> magicBridge(const std::vector<Box> &shapes, Coord spacing, Coord width);

// Magic's "grow d" then "shrink d" on the union of the shapes (square growth): closes every gap and
// notch up to 2 d wide.
std::vector<Box> magicClose(const std::vector<Box> &shapes, Coord distance);

}  // namespace kinrow
