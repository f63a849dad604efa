#pragma once

#include <string>

#include "geometry/geometry.hpp"

namespace kinrow {

// Writes one cell as GDSII (database unit 1 nm, user unit 1 um): every Rect on its drawing layer except
// p-well, which Magic's sky130A GDS style does not stream, the generated npc, a pin rectangle for each port
// label and a text for each label, and the boundary on 235/4.
void writeGds(const Cell &cell, const std::string &path);

}  // namespace kinrow
