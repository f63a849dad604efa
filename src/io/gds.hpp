#pragma once

#include <string>

#include "geometry/geometry.hpp"

namespace kinrow {

// Writes one cell as GDSII (database unit 1 nm, user unit 1 um): every Rect on its drawing layer,
// the generated npc, pin rectangles and texts for port labels, and the boundary on 235/4.
void writeGds(const Cell &cell, const std::string &path);

}  // namespace kinrow
