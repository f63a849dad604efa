#include "compact/shapes.hpp"

#include <algorithm>
#include <map>
#include <numeric>

#include "cells/row.hpp"
#include "compact/connectivity.hpp"
#include "geometry/errors.hpp"

namespace kinrow {

using namespace boost::polygon::operators;

namespace {

std::vector<GtlRect> decompose(const Region &region) {
  std::vector<GtlPolygon> polygons;
  region.get(polygons);
  std::vector<GtlRect> result;
  for (const auto &polygon : polygons) {
    Region single;
    single.insert(polygon);
    std::vector<GtlRect> across, along;
    single.get_rectangles(across, gtl::HORIZONTAL);
    single.get_rectangles(along, gtl::VERTICAL);
    const auto &better = along.size() < across.size() ? along : across;
    result.insert(result.end(), better.begin(), better.end());
  }
  std::sort(result.begin(), result.end(), [](const GtlRect &first, const GtlRect &second) {
    return fromGtl(first) < fromGtl(second);
  });
  return result;
}

Coord sideMargin(const Region &region, const Box &cut, int side, Coord limit) {
  Coord found = 0;
  for (Coord step = kGrid; step <= limit; step += kGrid) {
    Box strip = cut;
    switch (side) {
      case 0: strip = {cut.x0 - step, cut.y0, cut.x0, cut.y1}; break;
      case 1: strip = {cut.x1, cut.y0, cut.x1 + step, cut.y1}; break;
      case 2: strip = {cut.x0, cut.y0 - step, cut.x1, cut.y0}; break;
      default: strip = {cut.x0, cut.y1, cut.x1, cut.y1 + step}; break;
    }
    if (!covered(region, strip)) break;
    found = step;
  }
  return found;
}

}  // namespace

int enclosureAxis(const std::array<Coord, 4> &measured) {
  return std::min(measured[2], measured[3]) > std::min(measured[0], measured[1]) ? 2 : 0;
}

bool covered(const Region &region, const Box &box) {
  if (box.empty()) return true;
  Region piece;
  piece.insert(toGtl(box));
  piece -= region;
  return piece.empty();
}

std::string describe(const Shape &shape) {
  return std::string(layerName(shape.rect.layer)) + " " + formatBox(shape.rect.box);
}

// The base and the larger enclosure of a cut by a layer, from the rule table.
std::pair<Coord, Coord> enclosureRange(const RuleTable &rules, Layer outer, const Rect &cut) {
  Rect probe;
  probe.layer = outer;
  probe.doping = Doping::N;
  Coord base = 0, adjacent = 0;
  for (const auto &rule : rules.all()) {
    if (rule.kind != RuleKind::Enclosure && rule.kind != RuleKind::EnclosureAdjacent) continue;
    if (rule.a.layer != outer || !rule.b.matches(cut)) continue;
    if (rule.kind == RuleKind::Enclosure) base = std::max(base, rule.value);
    else adjacent = std::max(adjacent, rule.value);
  }
  return {base, std::max(base, adjacent)};
}

std::vector<Shape> buildShapes(const Cell &cell, const Context &context) {
  const Template &from = *context.from;
  std::vector<Shape> shapes;

  // LAYER REGIONS
  std::map<std::pair<Layer, Doping>, Region> regions;
  Region gates;
  for (const auto &rect : cell.rects) {
    if (isBand(rect.layer) || isCut(rect.layer)) continue;
    if (rect.role == Role::Gate) {
      gates.insert(toGtl(rect.box));
      continue;
    }
    regions[{rect.layer, rect.doping}].insert(toGtl(rect.box));
  }

  // RAILS
  Coord width = cell.outline.x1;
  std::vector<Box> railBands;
  for (Layer layer : {Layer::Li, Layer::Met1})
    for (int side : {-1, 1}) {
      Box band = railBox(layer, side, from, width);
      band.x0 -= 1000;
      band.x1 += 1000;
      Region cutOut;
      cutOut.insert(toGtl(band));
      auto found = regions.find({layer, Doping::None});
      if (found == regions.end() || !covered(found->second, railBox(layer, side, from, width)))
        inputError(714, std::string("the source has no ") + std::string(layerName(layer)) + " rail " +
                            (side < 0 ? "at y = 0" : "at the row top"));
      found->second -= cutOut;
      Shape rail;
      rail.rect.layer = layer;
      rail.rect.box = railBox(layer, side, from, width);
      rail.rect.role = Role::Rail;
      rail.kind = Kind::Rail;
      rail.railSide = side;
      shapes.push_back(rail);
    }

  // MERGED SHAPES
  for (auto &[key, region] : regions) {
    if (key.first == Layer::Diff || key.first == Layer::Poly) region -= gates;
    for (const auto &piece : decompose(region)) {
      Shape shape;
      shape.rect.layer = key.first;
      shape.rect.doping = key.second;
      shape.rect.box = fromGtl(piece);
      shapes.push_back(shape);
    }
  }

  // GATES
  for (const auto &rect : cell.rects) {
    if (rect.role != Role::Gate) continue;
    Shape shape;
    shape.rect = rect;
    shape.rect.net = -1;
    shape.kind = Kind::Gate;
    shapes.push_back(shape);
  }

  // CUTS AND THEIR PADS
  for (const auto &rect : cell.rects) {
    if (!isCut(rect.layer)) continue;
    bool onRail = false;
    if (rect.layer == Layer::Mcon)
      for (int side : {-1, 1})
        if (railBox(Layer::Li, side, from, width).overlaps(rect.box)) onRail = true;
    if (onRail) continue;  // rail cuts are placed again on the target's sites

    Shape cut;
    cut.rect = rect;
    cut.rect.net = -1;
    cut.kind = Kind::Cut;
    int cutIndex = static_cast<int>(shapes.size());
    shapes.push_back(cut);

    std::vector<std::pair<Layer, Doping>> outers;
    if (rect.layer == Layer::Mcon) {
      outers = {{Layer::Li, Doping::None}, {Layer::Met1, Doping::None}};
    } else {
      outers.push_back({Layer::Li, Doping::None});
      Doping doping = Doping::None;
      Layer landing = Layer::Poly;
      if (rect.role == Role::DiffCut || rect.role == Role::TapCut) {
        landing = rect.role == Role::DiffCut ? Layer::Diff : Layer::Tap;
        for (const auto &other : cell.rects)
          if (other.layer == landing && other.role != Role::Gate && other.box.overlaps(rect.box)) doping = other.doping;
      }
      outers.push_back({landing, doping});
    }
    for (const auto &outer : outers) {
      auto [base, wide] = enclosureRange(*context.rules, outer.first, rect);
      const Region &region = regions[outer];
      Shape pad;
      pad.kind = Kind::Pad;
      pad.cut = cutIndex;
      pad.rect.layer = outer.first;
      pad.rect.doping = outer.second;
      // With the channel, as Magic counts a gate's diffusion in licon.5c.
      Region withGates = region;
      if (outer.first == Layer::Diff) withGates += gates;
      std::array<Coord, 4> measured{};
      for (int side = 0; side < 4; ++side) {
        // A side drawn at the larger enclosure keeps it, so licon.5c and the like hold on the same sides.
        Coord own = sideMargin(region, rect.box, side, wide);
        pad.margin[side] = own >= wide ? wide : base;
        measured[side] = sideMargin(withGates, rect.box, side, wide);
      }
      // The larger enclosure must hold on both sides of one axis (Magic's directional surround: left
      // and right, sides 0 and 1, or bottom and top, 2 and 3). Where the source held it on neither,
      // the axis drawn nearer to it gets it.
      const bool acrossHeld = measured[0] >= wide && measured[1] >= wide;
      const bool upHeld = measured[2] >= wide && measured[3] >= wide;
      if (!acrossHeld && !upHeld && wide > base) {
        const int axis = enclosureAxis(measured);
        pad.margin[axis] = wide;
        pad.margin[axis + 1] = wide;
      }
      pad.rect.box = {rect.box.x0 - pad.margin[0], rect.box.y0 - pad.margin[2], rect.box.x1 + pad.margin[1],
                      rect.box.y1 + pad.margin[3]};
      shapes.push_back(pad);
    }

    // NPC BUMP
    if (rect.role != Role::PolyCut) continue;
    const Band &strip = from.npc;
    const Band &core = context.to->npc;
    if (strip.present() && core.present() && rect.box.y0 >= strip.low && rect.box.y1 <= strip.high) {
      shapes[static_cast<size_t>(cutIndex)].inCore = true;
      continue;
    }
    Shape bump;
    bump.kind = Kind::Pad;
    bump.cut = cutIndex;
    bump.rect.layer = Layer::Npc;
    bump.margin = {kNpcGrowth, kNpcGrowth, kNpcGrowth, kNpcGrowth};
    bump.rect.box = {rect.box.x0 - kNpcGrowth, rect.box.y0 - kNpcGrowth, rect.box.x1 + kNpcGrowth,
                     rect.box.y1 + kNpcGrowth};
    const Coord middle = strip.present() ? (strip.low + strip.high) / 2 : from.nwell.low;
    bump.coreSide = rect.box.y0 + rect.box.y1 > 2 * middle ? 1 : -1;
    if (strip.present() && core.present()) {
      const Coord gap = std::max(strip.low - bump.rect.box.y1, bump.rect.box.y0 - strip.high);
      bump.coreJoined = gap < kNpcSpacing;
      if (bump.coreJoined && bump.coreSide > 0) bump.rect.box.y0 = std::min(bump.rect.box.y0, strip.high);
      if (bump.coreJoined && bump.coreSide < 0) bump.rect.box.y1 = std::max(bump.rect.box.y1, strip.low);
    }
    shapes.push_back(bump);
  }

  // PINS AND NODE LABELS
  for (size_t index = 0; index < context.labels.size(); ++index) {
    const Label &label = context.labels[index];
    if (label.layer != Layer::Li) continue;

    // A supply label on the li1 rail is carried by the rail ports of the target row.
    bool onRail = false;
    for (int side : {-1, 1})
      if (railBox(Layer::Li, side, from, width).meets(label.box)) onRail = true;
    if (onRail) continue;

    Coord centreX = floorToGrid((label.box.x0 + label.box.x1) / 2);
    Coord centreY = floorToGrid((label.box.y0 + label.box.y1) / 2);
    Box box{centreX - kPinSize / 2, centreY - kPinSize / 2, centreX + kPinSize / 2, centreY + kPinSize / 2};
    box.x0 = floorToGrid(box.x0);
    box.y0 = floorToGrid(box.y0);
    box.x1 = box.x0 + kPinSize;
    box.y1 = box.y0 + kPinSize;
    auto region = regions.find({Layer::Li, Doping::None});
    Region li;
    if (region != regions.end()) li = region->second;
    for (const auto &shape : shapes)
      if (shape.rect.layer == Layer::Li) li.insert(toGtl(shape.rect.box));
    if (!covered(li, box))
      inputError(715, "label " + label.text + " needs a 0.17 um square of li1 around " + formatBox(label.box));
    Shape pin;
    pin.kind = Kind::Pin;
    pin.label = static_cast<int>(index);
    pin.rect.layer = Layer::Li;
    pin.rect.box = box;
    shapes.push_back(pin);
  }
  return shapes;
}

void assignGroups(std::vector<Shape> &shapes) {
  Cell probe;
  for (const auto &shape : shapes) probe.rects.push_back(shape.rect);
  std::vector<int> groups = partition(probe);
  for (size_t index = 0; index < shapes.size(); ++index) shapes[index].group = groups[index];

  // PIECES OF ONE LAYER
  std::vector<int> parent(shapes.size());
  std::iota(parent.begin(), parent.end(), 0);
  auto root = [&parent](int item) {
    while (parent[item] != item) item = parent[item] = parent[parent[item]];
    return item;
  };
  std::vector<Box> boxes;
  for (const auto &shape : shapes) boxes.push_back(shape.rect.box);
  for (const auto &[first, second] : meetingPairs(boxes)) {
    const Shape &a = shapes[first];
    const Shape &b = shapes[second];
    if (a.rect.layer != b.rect.layer || isCut(a.rect.layer)) continue;
    if (!a.rect.box.touches(b.rect.box)) continue;
    int keep = std::min(root(first), root(second));
    int drop = std::max(root(first), root(second));
    parent[drop] = keep;
  }
  for (size_t index = 0; index < shapes.size(); ++index) shapes[index].piece = root(static_cast<int>(index));
}

void markRailContacts(std::vector<Shape> &shapes) {
  for (auto &shape : shapes) {
    if (shape.kind == Kind::Rail) continue;
    for (const auto &rail : shapes) {
      if (rail.kind != Kind::Rail || rail.rect.layer != shape.rect.layer) continue;
      if (rail.rect.box.touches(shape.rect.box)) shape.railContact[rail.railSide < 0 ? 0 : 1] = true;
    }
  }
}

Cell shapesAsCell(const std::vector<Shape> &shapes) {
  Cell cell;
  for (const auto &shape : shapes) cell.rects.push_back(shape.rect);
  return cell;
}

}  // namespace kinrow
