#pragma once

#include <vector>

#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace kinrow {

// What every cell of a row carries apart from its devices: the n-well, implant, threshold and
// areaid.standardc bands, the li1 and met1 rails with an mcon on every site, and the supply and
// body port labels (VGND, VPWR on met1, VPB on the n-well, VNB on a p-well square under VGND).
// The port numbers, classes and uses come from the labels given, by text.
void addRowBands(Cell &cell, const Template &row);
void addRails(Cell &cell, const Template &row);     // rails and their cuts
void addRailCuts(Cell &cell, const Template &row);  // the cuts alone, for rails already drawn
void addSupplyLabels(Cell &cell, const Template &row, const std::vector<Label> &ports);

// The rail boxes of a row for a cell of the given width; side -1 is y = 0, +1 the row top.
Box railBox(Layer layer, int side, const Template &row, Coord width);

}  // namespace kinrow
