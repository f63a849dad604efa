#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace kinrow {

// Finds the nets of a cell by union-find over touching shapes of one layer and over cuts, names
// them from the li1 and met1 labels, and fills in each device's gate, source and drain nets.
// Diff under a gate joins nothing: the channel separates source from drain.
// Two labels of different text on one net, or a device without a diffusion on both sides, exit 1.
void assignNets(Cell &cell);

// Whether two shapes are joined directly: same conducting layer and touching, or a cut and a
// layer it lands on.
bool joined(const Rect &first, const Rect &second);

// The connected group of each rect (-1 for shapes that carry no net), labels not read.
std::vector<int> partition(const Cell &cell);

// The nets as a partition of rect indices; compare before and after a pass.
// Returns a description of the first merge or split, or an empty string when they agree.
std::string compareNets(const Cell &before, const Cell &after);  // before has assignNets run

}  // namespace kinrow
