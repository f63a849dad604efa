#include "cells/row.hpp"

#include <algorithm>

#include "geometry/errors.hpp"

namespace kinrow {

namespace {

constexpr Coord kCut = 170;

// The well label patch of the kit's fill cells, centred on a row edge.
constexpr Coord kWellLabelHalfWidth = 60;
constexpr Coord kWellLabelHalfHeight = 55;

const Label *findPort(const std::vector<Label> &ports, const std::string &text) {
  for (const auto &label : ports)
    if (label.text == text && label.port) return &label;
  return nullptr;
}

}  // namespace

Box railBox(Layer layer, int side, const Template &row, Coord width) {
  Coord half = (layer == Layer::Met1 ? row.met1RailWidth : row.liRailWidth) / 2;
  Coord centre = side < 0 ? 0 : row.rowHeight;
  return {0, centre - half, width, centre + half};
}

void addBand(Cell &cell, Layer layer, const Band &band, Coord overhang) {
  if (!band.present()) return;
  Rect rect;
  rect.layer = layer;
  rect.box = {cell.outline.x0 - overhang, band.low, cell.outline.x1 + overhang, band.high};
  cell.rects.push_back(rect);
}

void addRowBands(Cell &cell, const Template &row) {
  addBand(cell, Layer::Nwell, row.nwell, row.nwellOverhang);
  addBand(cell, Layer::Nsdm, row.nsdm, row.bandOverhang);
  addBand(cell, Layer::Psdm, row.psdm, row.bandOverhang);
  addBand(cell, Layer::Lvtn, row.lvtn, row.bandOverhang);
  addBand(cell, Layer::Hvtp, row.hvtp, row.bandOverhang);
  bool polyCut = std::any_of(cell.rects.begin(), cell.rects.end(),
                             [](const Rect &rect) { return rect.layer == Layer::Licon && rect.role == Role::PolyCut; });
  if (polyCut) addBand(cell, Layer::Npc, row.npc, 0);
  Rect marker;
  marker.layer = Layer::Standardc;
  marker.box = cell.outline;
  cell.rects.push_back(marker);
}

void addRails(Cell &cell, const Template &row) {
  Coord width = cell.outline.width();
  for (int side : {-1, 1})
    for (Layer layer : {Layer::Met1, Layer::Li}) {
      Rect rail;
      rail.layer = layer;
      rail.role = Role::Rail;
      rail.box = railBox(layer, side, row, width);
      cell.rects.push_back(rail);
    }
  addRailCuts(cell, row);
}

void addRailCuts(Cell &cell, const Template &row) {
  Coord width = cell.outline.width();
  for (int side : {-1, 1}) {
    Coord centre = side < 0 ? 0 : row.rowHeight;
    for (Coord site = 0; site + row.siteWidth <= width; site += row.siteWidth) {
      Rect cut;
      cut.layer = Layer::Mcon;
      Coord middle = site + row.siteWidth / 2;
      cut.box = {middle - kCut / 2, centre - kCut / 2, middle + kCut / 2, centre + kCut / 2};
      cell.rects.push_back(cut);
    }
  }
}

void addSupplyPorts(Cell &cell, const Template &row, const std::vector<Label> &ports) {
  Coord width = cell.outline.width();
  Coord middle = row.siteWidth / 2;
  Box pwellPatch{middle - kWellLabelHalfWidth, -kWellLabelHalfHeight, middle + kWellLabelHalfWidth,
                 kWellLabelHalfHeight};
  Box nwellPatch{middle - kWellLabelHalfWidth, row.rowHeight - kWellLabelHalfHeight, middle + kWellLabelHalfWidth,
                 row.rowHeight + kWellLabelHalfHeight};

  struct Supply {
    const char *text;
    Layer layer;
    Box box;
  };
  const Supply supplies[] = {
      {"VGND", Layer::Met1, railBox(Layer::Met1, -1, row, width)},
      {"VPWR", Layer::Met1, railBox(Layer::Met1, 1, row, width)},
      {"VPB", Layer::Nwell, nwellPatch},
      {"VNB", Layer::Pwell, pwellPatch},
  };
  std::vector<Label> placed;
  for (const auto &supply : supplies) {
    const Label *given = findPort(ports, supply.text);
    if (!given) inputError(730, std::string("the cell has no ") + supply.text + " port to carry over");
    Label label = *given;
    label.layer = supply.layer;
    label.box = supply.box;
    placed.push_back(label);
  }
  std::stable_sort(placed.begin(), placed.end(),
                   [](const Label &first, const Label &second) { return first.portIndex < second.portIndex; });
  cell.labels.insert(cell.labels.end(), placed.begin(), placed.end());

  Rect pwell;
  pwell.layer = Layer::Pwell;
  pwell.box = pwellPatch;
  cell.rects.push_back(pwell);
}

}  // namespace kinrow
