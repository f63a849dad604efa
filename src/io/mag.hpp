#pragma once

#include <string>

#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace kinrow {

// Reads a Magic .mag (sky130A, magscale 1 2) into a Cell. Contact tiles larger than one cut are
// expanded as the kit's cifoutput does (squares-grid: licon 170 at 170, mcon 170 at 190, centred,
// floored to the 5 nm grid). Device tiles become a diff and a poly Rect with Role::Gate and a Device.
// Unknown types, non-Manhattan shapes, off-grid coordinates and a truncated file exit 1 with file and line.
Cell readMag(const std::string &path);

// Writes the cell as a .mag that Magic reads back to the same geometry: layers decomposed into Magic
// types with Boost.Polygon, one tile for each cut, bands as MASKHINTS_ properties, FIXED_BBOX,
// LEFclass CORE, LEFsite, LEFsymmetry X Y, and port flabels in port order.
void writeMag(const Cell &cell, const Template &row, const std::string &path);

}  // namespace kinrow
