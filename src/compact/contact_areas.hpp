#pragma once

#include <vector>

#include "compact/shapes.hpp"

namespace kinrow {

// Magic reads the licon of a GDS back as contact areas. The sky130A tech grows the cuts of each
// contact type by 0.085 um, shrinks them by 0.085 um twice, grows them again and adds the cuts, so a
// row or column of cuts at licon.2 becomes one area. Where two cuts overlap in part along one axis and
// lie less than 0.175 um apart along the other, that closing bridges them, and the area it leaves can
// come within licon.2 of a third cut although every pair of cuts keeps licon.2. Magic's licon.2 then
// fails while the KLayout deck, which judges the cuts, passes.
constexpr Coord kContactMerge = 170;  // twice the tech's 0.085 um grow

bool isDiffusionCut(const Shape &shape);

// Whether two cuts overlap in part along one axis while less than kContactMerge plus a grid step
// apart along the other.
bool bridgedOnRead(const Box &first, const Box &second);

// What a pass keeps between two diffusion or tap cuts on one diffusion, from where they stand before
// it. Cuts that overlap in part across the pass keep kContactMerge plus a grid step along it. Cuts
// kContactMerge apart across the pass keep their order along it, or their alignment where their spans
// are equal, so the pass cannot make them overlap in part.
struct CutTie {
  int first = 0;
  int second = 0;
  Coord gap = 0;         // second's low edge lies at least this far past first's high edge
  bool aligned = false;  // the low edges stay equal instead
};
std::vector<CutTie> contactAreaTies(const std::vector<Shape> &shapes, Axis axis);

}  // namespace kinrow
