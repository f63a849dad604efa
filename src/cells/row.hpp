#pragma once

#include <vector>

#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace kinrow {

// What every cell of a row carries apart from its devices: the template's bands, the li1 and met1
// rails with an mcon on every site, and the supply and body ports (VGND and VPWR over the met1
// rails, VPB on the n-well and VNB on a p-well patch, both over the first site).

void addBand(Cell &cell, Layer layer, const Band &band, Coord overhang);
void addRowBands(Cell &cell, const Template &row);  // every band and areaid.standardc, npc only with a poly cut
void addRails(Cell &cell, const Template &row);     // rails and their cuts
void addRailCuts(Cell &cell, const Template &row);  // the cuts alone, for rails already drawn

// Port numbers, classes and uses come from the labels given, by text.
void addSupplyPorts(Cell &cell, const Template &row, const std::vector<Label> &ports);

// A rail box for a cell of the given width; side -1 is y = 0, +1 the row top.
Box railBox(Layer layer, int side, const Template &row, Coord width);

}  // namespace kinrow
