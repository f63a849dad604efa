#include "compact/compactor.hpp"

#include <algorithm>
#include <array>
#include <map>
#include <set>
#include <sstream>

#include "cells/row.hpp"
#include "compact/connectivity.hpp"
#include "compact/constraint_graph.hpp"
#include "geometry/errors.hpp"
#include "geometry/region.hpp"

namespace kinrow {

namespace {

using namespace boost::polygon::operators;

constexpr Coord kOrderGap = kGrid;  // different nets and cuts never touch, whatever the rule table says
constexpr Coord kPinSize = 170;

enum class Axis { X, Y };

enum class Kind { Plain, Cut, Gate, Pad, Rail, Pin };

struct Shape {
  Rect rect;
  Kind kind = Kind::Plain;
  int label = -1;                        // pins: index into the source labels
  int railSide = 0;                      // rails: -1 at y = 0, +1 at the row top
  int cut = -1;                          // pads: index of their cut
  std::array<Coord, 4> margin{};         // pads: x0 x1 y0 y1 enclosure of the cut
  std::array<bool, 2> railContact{};     // touches the bottom or top rail of its layer
  int group = -1;                        // connected group (net) of the shape
  int piece = -1;                        // connected piece of its own layer
};

Coord low(const Box &box, Axis axis) { return axis == Axis::X ? box.x0 : box.y0; }
Coord high(const Box &box, Axis axis) { return axis == Axis::X ? box.x1 : box.y1; }
Coord crossLow(const Box &box, Axis axis) { return axis == Axis::X ? box.y0 : box.x0; }
Coord crossHigh(const Box &box, Axis axis) { return axis == Axis::X ? box.y1 : box.x1; }

void setSpan(Box &box, Axis axis, Coord lowValue, Coord highValue) {
  if (axis == Axis::X) {
    box.x0 = lowValue;
    box.x1 = highValue;
  } else {
    box.y0 = lowValue;
    box.y1 = highValue;
  }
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

// DEVICE SIZES
struct DeviceTarget {
  std::string name;
  Coord width = 0;
  Coord length = 0;
  std::string model;
};

Doping typeOfModel(const std::string &model) { return model.rfind("pfet", 0) == 0 ? Doping::P : Doping::N; }

std::vector<DeviceTarget> matchDevices(const Cell &cell, const Subckt &target) {
  std::set<std::string> named;
  for (const auto &net : cell.nets)
    if (net.rfind("_n", 0) != 0) named.insert(net);

  std::vector<int> capacity;
  for (const auto &device : target.devices) capacity.push_back(device.multiplier);
  std::map<std::string, std::string> binding;  // layout net -> schematic net

  auto compatible = [&](const std::string &layoutNet, const std::string &schematicNet) {
    if (named.count(layoutNet)) return layoutNet == schematicNet;
    if (named.count(schematicNet)) return false;
    auto bound = binding.find(layoutNet);
    return bound == binding.end() || bound->second == schematicNet;
  };

  std::vector<int> chosen(cell.devices.size(), -1);
  bool progress = true;
  while (progress) {
    progress = false;
    for (size_t index = 0; index < cell.devices.size(); ++index) {
      if (chosen[index] >= 0) continue;
      const Device &device = cell.devices[index];
      const std::string &gate = cell.nets.at(device.gateNet);
      const std::string &source = cell.nets.at(device.sourceNet);
      const std::string &drain = cell.nets.at(device.drainNet);
      std::vector<std::pair<int, bool>> candidates;  // schematic device, swapped
      for (size_t other = 0; other < target.devices.size(); ++other) {
        const SpiceDevice &item = target.devices[other];
        if (capacity[other] == 0 || typeOfModel(item.model) != device.type) continue;
        if (!compatible(gate, item.gate)) continue;
        if (compatible(source, item.source) && compatible(drain, item.drain))
          candidates.push_back({static_cast<int>(other), false});
        else if (compatible(source, item.drain) && compatible(drain, item.source))
          candidates.push_back({static_cast<int>(other), true});
      }
      if (candidates.empty())
        inputError(711, "layout device " + device.model + " at " + formatBox(device.gate) + " (gate " + gate +
                            ", " + source + ", " + drain + ") matches no device of " + target.name);
      bool sameSize = std::all_of(candidates.begin(), candidates.end(), [&](const auto &candidate) {
        const auto &first = target.devices[candidates.front().first];
        const auto &item = target.devices[candidate.first];
        return item.width == first.width && item.length == first.length;
      });
      if (candidates.size() > 1 && !sameSize) continue;
      auto [picked, swapped] = candidates.front();
      chosen[index] = picked;
      --capacity[picked];
      if (candidates.size() == 1) {
        const SpiceDevice &item = target.devices[picked];
        binding[gate] = item.gate;
        binding[source] = swapped ? item.drain : item.source;
        binding[drain] = swapped ? item.source : item.drain;
      }
      progress = true;
    }
  }

  std::vector<DeviceTarget> targets;
  for (size_t index = 0; index < cell.devices.size(); ++index) {
    if (chosen[index] < 0)
      inputError(712, "layout device " + cell.devices[index].model + " at " + formatBox(cell.devices[index].gate) +
                          " matches more than one device size of " + target.name);
    const SpiceDevice &item = target.devices[chosen[index]];
    targets.push_back({item.name, item.width, item.length, item.model});
  }
  for (size_t other = 0; other < target.devices.size(); ++other)
    if (capacity[other] != 0)
      inputError(713, "schematic device " + target.devices[other].name + " of " + target.name +
                          " has no device in the layout");
  return targets;
}

// SHAPES OF THE SOURCE
struct Context {
  const Template *from = nullptr;
  const Template *to = nullptr;
  const RuleTable *rules = nullptr;
  std::vector<DeviceTarget> targets;
  std::vector<Device> devices;
  std::vector<Label> labels;
  Coord height = 0;
};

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
  Region allRegions;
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
      for (int side = 0; side < 4; ++side) {
        Coord measured = sideMargin(region, rect.box, side, wide);
        pad.margin[side] = std::clamp(measured, base, wide);
      }
      pad.rect.box = {rect.box.x0 - pad.margin[0], rect.box.y0 - pad.margin[2], rect.box.x1 + pad.margin[1],
                      rect.box.y1 + pad.margin[3]};
      shapes.push_back(pad);
    }
  }

  // PINS AND NODE LABELS
  for (size_t index = 0; index < context.labels.size(); ++index) {
    const Label &label = context.labels[index];
    if (label.layer != Layer::Li) continue;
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
  (void)allRegions;
  return shapes;
}

void assignGroups(std::vector<Shape> &shapes) {
  Cell probe;
  for (const auto &shape : shapes) probe.rects.push_back(shape.rect);
  std::vector<int> groups = partition(probe);
  for (size_t index = 0; index < shapes.size(); ++index) shapes[index].group = groups[index];

  // PIECES OF ONE LAYER
  for (size_t index = 0; index < shapes.size(); ++index) shapes[index].piece = static_cast<int>(index);
  bool merged = true;
  while (merged) {
    merged = false;
    for (size_t first = 0; first < shapes.size(); ++first)
      for (size_t second = first + 1; second < shapes.size(); ++second) {
        Shape &a = shapes[first];
        Shape &b = shapes[second];
        if (a.piece == b.piece || a.rect.layer != b.rect.layer || isCut(a.rect.layer)) continue;
        if (!a.rect.box.touches(b.rect.box)) continue;
        int keep = std::min(a.piece, b.piece);
        int drop = std::max(a.piece, b.piece);
        for (auto &shape : shapes)
          if (shape.piece == drop) shape.piece = keep;
        merged = true;
      }
  }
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

// SPACING BETWEEN TWO SHAPES
struct Gap {
  Coord value = 0;
  std::string rule;
};

Gap spacingBetween(const RuleTable &rules, const Rect &first, const Rect &second) {
  Gap gap;
  for (const auto *rule : rules.ofKind(RuleKind::Spacing)) {
    bool applies = (rule->a.matches(first) && rule->b.matches(second)) ||
                   (rule->a.matches(second) && rule->b.matches(first));
    if (applies && rule->value > gap.value) gap = {rule->value, rule->name};
  }
  return gap;
}

Coord keepOut(const RuleTable &rules, Layer layer) { return ceilToGrid(rules.spacing(layer) / 2); }

// ONE PASS
struct Pass {
  Axis axis;
  ConstraintGraph graph;
  int far = 0;
  std::vector<std::pair<int, int>> nodes;  // lo and hi node of each shape
};

const char *axisName(Axis axis) { return axis == Axis::X ? "x" : "y"; }

void addShapeNodes(Pass &pass, const std::vector<Shape> &shapes) {
  for (size_t index = 0; index < shapes.size(); ++index) {
    std::string base = describe(shapes[index]) + " #" + std::to_string(index);
    int lowNode = pass.graph.addNode(base + (pass.axis == Axis::X ? " left" : " bottom"));
    int highNode = pass.graph.addNode(base + (pass.axis == Axis::X ? " right" : " top"));
    pass.nodes.push_back({lowNode, highNode});
  }
  pass.far = pass.graph.addNode(pass.axis == Axis::X ? "cell right edge" : "row top");
}

void buildConstraints(Pass &pass, const std::vector<Shape> &shapes, const Context &context,
                      const std::vector<Coord> &extraHeight) {
  const Axis axis = pass.axis;
  const RuleTable &rules = *context.rules;
  const Template &to = *context.to;
  ConstraintGraph &graph = pass.graph;
  auto lo = [&](size_t index) { return pass.nodes[index].first; };
  auto hi = [&](size_t index) { return pass.nodes[index].second; };

  if (axis == Axis::Y) graph.fix(pass.far, to.rowHeight, "row height");

  // LAYER REGIONS NOW
  std::map<Layer, Region> regions;
  for (const auto &shape : shapes) regions[shape.rect.layer].insert(toGtl(shape.rect.box));

  for (size_t index = 0; index < shapes.size(); ++index) {
    const Shape &shape = shapes[index];
    const Rect &rect = shape.rect;
    Coord extent = high(rect.box, axis) - low(rect.box, axis);

    // WIDTH
    switch (shape.kind) {
      case Kind::Cut: {
        const Rule *size = nullptr;
        for (const auto *rule : rules.ofKind(RuleKind::Size))
          if (rule->a.matches(rect)) size = rule;
        Coord value = size ? size->value : extent;
        graph.equal(lo(index), hi(index), value, size ? size->name : "cut size");
        break;
      }
      case Kind::Pin:
        graph.equal(lo(index), hi(index), kPinSize, "pin size");
        break;
      case Kind::Gate: {
        const DeviceTarget &target = context.targets.at(rect.device);
        const Device &device = context.devices.at(rect.device);
        if (axis == Axis::X) {
          graph.equal(lo(index), hi(index), target.length, "gate length of " + target.name);
        } else if (rect.layer == Layer::Diff) {
          Band band = device.type == Doping::N ? to.nmosDiff : to.pmosDiff;
          if (target.width > band.high - band.low)
            inputError(716, "device " + target.name + " is " + formatUm(target.width) + " um wide, more than the " +
                                formatUm(band.high - band.low) + " um band of " + to.name);
          if (device.type == Doping::N) {
            graph.fix(lo(index), band.low, "nMOS diffusion band");
            graph.fix(hi(index), band.low + target.width, "gate width of " + target.name);
          } else {
            graph.fix(hi(index), band.high, "pMOS diffusion band");
            graph.fix(lo(index), band.high - target.width, "gate width of " + target.name);
          }
        }
        break;
      }
      case Kind::Rail:
        if (axis == Axis::X) {
          graph.fix(lo(index), 0, "rail");
          graph.equal(hi(index), pass.far, 0, "rail");
        } else {
          Box box = railBox(rect.layer, shape.railSide, to, 0);
          graph.fix(lo(index), box.y0, "rail");
          graph.fix(hi(index), box.y1, "rail");
        }
        break;
      case Kind::Pad: {
        size_t cut = static_cast<size_t>(shape.cut);
        int first = axis == Axis::X ? 0 : 2;
        std::string name = "enclosure of a cut by " + std::string(layerName(rect.layer));
        graph.equal(lo(index), lo(cut), shape.margin[first], name);
        graph.equal(hi(cut), hi(index), shape.margin[first + 1], name);
        break;
      }
      case Kind::Plain: {
        Coord least = std::min(extent, rules.width(rect.layer));
        graph.atLeast(lo(index), hi(index), std::max(least, kGrid), std::string(layerName(rect.layer)) + " width");
        if (axis == Axis::Y && index < extraHeight.size() && extraHeight[index] > 0)
          graph.atLeast(lo(index), hi(index), extraHeight[index], "area of " + std::string(layerName(rect.layer)));
        break;
      }
    }

    // KEEP-OUT FROM THE OUTLINE
    if (shape.kind != Kind::Rail) {
      Coord margin = keepOut(rules, rect.layer);
      std::string name = "half " + std::string(layerName(rect.layer)) + " spacing to the outline";
      if (!(axis == Axis::Y && shape.railContact[0])) graph.atLeast(0, lo(index), margin, name);
      if (!(axis == Axis::Y && shape.railContact[1])) graph.atLeast(hi(index), pass.far, margin, name);
    }

    // TEMPLATE BANDS
    if (axis == Axis::Y && rect.layer == Layer::Diff) {
      if (rect.doping == Doping::P) {
        graph.atLeast(0, lo(index), to.nwell.low + 180, "diff/tap.8");
        graph.atLeast(0, lo(index), to.psdm.low + 125, "psd.5a");
      } else {
        graph.atLeast(hi(index), 0, -(to.nwell.low - 340), "diff/tap.9");
        graph.atLeast(hi(index), 0, -(to.nsdm.high - 125), "nsd.5a");
      }
    }
  }

  // GATE SHAPES MOVE TOGETHER
  for (size_t first = 0; first < shapes.size(); ++first) {
    if (shapes[first].kind != Kind::Gate || shapes[first].rect.layer != Layer::Diff) continue;
    for (size_t second = 0; second < shapes.size(); ++second) {
      if (shapes[second].kind != Kind::Gate || shapes[second].rect.layer != Layer::Poly) continue;
      if (shapes[second].rect.device != shapes[first].rect.device) continue;
      graph.equal(lo(first), lo(second), 0, "gate");
      graph.equal(hi(first), hi(second), 0, "gate");
    }
  }

  // EXTENSIONS PAST THE GATE
  for (size_t gate = 0; gate < shapes.size(); ++gate) {
    const Shape &channel = shapes[gate];
    if (channel.kind != Kind::Gate) continue;
    for (const auto *rule : rules.ofKind(RuleKind::Extension)) {
      bool diffPast = rule->a.layer == Layer::Diff;
      if (channel.rect.layer != (diffPast ? Layer::Diff : Layer::Poly)) continue;
      // diff runs past the gate along the current (x), poly past the diff across it (y)
      if ((axis == Axis::X) != diffPast) continue;
      for (size_t index = 0; index < shapes.size(); ++index) {
        const Shape &other = shapes[index];
        if (index == gate || other.kind == Kind::Gate || other.rect.layer != channel.rect.layer) continue;
        if (!other.rect.box.touches(channel.rect.box)) continue;
        Coord reach = std::min(high(other.rect.box, axis) - low(other.rect.box, axis), rule->value);
        if (high(other.rect.box, axis) == low(channel.rect.box, axis))
          graph.atLeast(lo(index), lo(gate), reach, rule->name);
        else if (low(other.rect.box, axis) == high(channel.rect.box, axis))
          graph.atLeast(hi(gate), hi(index), reach, rule->name);
      }
    }
  }

  // PAIRS
  for (size_t first = 0; first < shapes.size(); ++first) {
    for (size_t second = first + 1; second < shapes.size(); ++second) {
      const Shape &a = shapes[first];
      const Shape &b = shapes[second];
      const Box &boxA = a.rect.box;
      const Box &boxB = b.rect.box;
      bool sameLayer = a.rect.layer == b.rect.layer;

      // CONNECTED SHAPES KEEP THEIR TOPOLOGY
      if (sameLayer && !isCut(a.rect.layer) && boxA.touches(boxB) &&
          !(a.rect.layer == Layer::Diff && a.rect.doping != b.rect.doping)) {
        std::array<std::pair<Coord, int>, 2> edgesA{{{low(boxA, axis), lo(first)}, {high(boxA, axis), hi(first)}}};
        std::array<std::pair<Coord, int>, 2> edgesB{{{low(boxB, axis), lo(second)}, {high(boxB, axis), hi(second)}}};
        for (const auto &edgeA : edgesA)
          for (const auto &edgeB : edgesB) {
            if (edgeA.first == edgeB.first) graph.equal(edgeA.second, edgeB.second, 0, "topology");
            else if (edgeA.first < edgeB.first) graph.atLeast(edgeA.second, edgeB.second, 0, "topology");
            else graph.atLeast(edgeB.second, edgeA.second, 0, "topology");
          }
        Coord overlap = std::min(high(boxA, axis), high(boxB, axis)) - std::max(low(boxA, axis), low(boxB, axis));
        if (overlap > 0) {
          Coord keep = std::min(overlap, rules.width(a.rect.layer));
          graph.atLeast(lo(second), hi(first), keep, "overlap");
          graph.atLeast(lo(first), hi(second), keep, "overlap");
        }
        continue;
      }
      if (boxA.meets(boxB)) continue;

      // ORDER ALONG THE AXIS
      bool aFirst = high(boxA, axis) <= low(boxB, axis);
      bool bFirst = high(boxB, axis) <= low(boxA, axis);
      if (!aFirst && !bFirst) continue;
      size_t left = aFirst ? first : second;
      size_t right = aFirst ? second : first;
      Coord crossGap = std::max(crossLow(boxB, axis) - crossHigh(boxA, axis), crossLow(boxA, axis) - crossHigh(boxB, axis));

      Gap gap = spacingBetween(rules, a.rect, b.rect);
      if (gap.value > 0 && crossGap < gap.value) {
        bool filled = false;
        if (sameLayer && a.piece == b.piece) {
          filled = true;
          Coord from = high(shapes[left].rect.box, axis);
          Coord until = low(shapes[right].rect.box, axis);
          Coord crossFrom = std::max(crossLow(boxA, axis), crossLow(boxB, axis));
          Coord crossUntil = std::min(crossHigh(boxA, axis), crossHigh(boxB, axis));
          // only a notch between facing edges of one piece keeps the spacing
          if (crossUntil > crossFrom) {
            Box between = axis == Axis::X ? Box{from, crossFrom, until, crossUntil} : Box{crossFrom, from, crossUntil, until};
            filled = covered(regions[a.rect.layer], between);
          }
        }
        if (!filled) graph.atLeast(hi(left), lo(right), gap.value, gap.rule);
      }
      // Cuts never touch each other either, so a missing cut rule leaves a gap for DRC to see
      // instead of one long cut.
      if (sameLayer && crossGap <= 0 && (a.group != b.group || isCut(a.rect.layer)))
        graph.atLeast(hi(left), lo(right), kOrderGap, "order of different nets and of cuts");
    }
  }
}

// Fixes every edge: critical edges take their only position, the others sit next to their own
// shape's opposite edge.
std::vector<Coord> place(Pass &pass, const std::vector<Shape> &shapes) {
  ConstraintGraph &graph = pass.graph;
  std::vector<Coord> earliest = graph.earliest();
  std::vector<Coord> latest = graph.latest();
  std::vector<bool> fixed(graph.size(), false);

  auto settle = [&](int node, Coord value) {
    graph.fix(node, value, "placed");
    fixed[node] = true;
    if (earliest[node] != latest[node]) {
      earliest = graph.earliest();
      latest = graph.latest();
    }
  };

  std::vector<size_t> order(shapes.size());
  for (size_t index = 0; index < order.size(); ++index) order[index] = index;
  std::sort(order.begin(), order.end(), [&](size_t first, size_t second) {
    Coord a = earliest[pass.nodes[first].first];
    Coord b = earliest[pass.nodes[second].first];
    if (a != b) return a < b;
    return first < second;
  });

  for (size_t index : order) {
    auto [lowNode, highNode] = pass.nodes[index];
    if (!fixed[lowNode]) {
      Coord position = earliest[lowNode];
      if (earliest[lowNode] != latest[lowNode]) {
        auto span = graph.longestPath(lowNode, highNode);
        if (span) position = std::clamp(earliest[highNode] - *span, earliest[lowNode], latest[lowNode]);
      }
      settle(lowNode, position);
    }
    if (!fixed[highNode]) settle(highNode, earliest[highNode]);
  }
  return earliest;
}

struct PassOutcome {
  int constraints = 0;
  Coord far = 0;
};

PassOutcome runPass(Axis axis, std::vector<Shape> &shapes, const Context &context, const std::vector<Coord> &extraHeight,
                    Coord *width) {
  Pass pass{axis, ConstraintGraph(), 0, {}};
  addShapeNodes(pass, shapes);
  buildConstraints(pass, shapes, context, extraHeight);
  const Template &to = *context.to;

  // PINS ON TRACKS
  std::vector<size_t> pins;
  for (size_t index = 0; index < shapes.size(); ++index)
    if (shapes[index].kind == Kind::Pin && context.labels.at(shapes[index].label).port) pins.push_back(index);
  if (!pins.empty()) {
    std::vector<Coord> earliest = pass.graph.earliest();
    std::sort(pins.begin(), pins.end(), [&](size_t first, size_t second) {
      return earliest[pass.nodes[first].first] < earliest[pass.nodes[second].first];
    });
    for (size_t pin : pins) {
      earliest = pass.graph.earliest();
      std::vector<Coord> latest = pass.graph.latest();
      int node = pass.nodes[pin].first;
      Coord offset = axis == Axis::X ? to.pinOffsetX : to.pinOffsetY;
      Coord pitch = axis == Axis::X ? to.pinPitchX : to.pinPitchY;
      Coord track = chooseTrack(earliest[node], latest[node], offset, pitch,
                                context.labels[shapes[pin].label].text + " (" + axisName(axis) + ")");
      pass.graph.fix(node, track - kPinSize / 2, "pin track");
    }
  }

  // CELL WIDTH IN WHOLE SITES
  if (axis == Axis::X) {
    std::vector<Coord> earliest = pass.graph.earliest();
    Coord least = std::max(earliest[pass.far], to.siteWidth);
    Coord sites = (least + to.siteWidth - 1) / to.siteWidth;
    *width = sites * to.siteWidth;
    pass.graph.fix(pass.far, *width, "cell width in whole sites");
  }

  PassOutcome outcome;
  outcome.constraints = static_cast<int>(pass.graph.constraints().size());
  std::vector<Coord> position = place(pass, shapes);
  for (size_t index = 0; index < shapes.size(); ++index)
    setSpan(shapes[index].rect.box, axis, position[pass.nodes[index].first], position[pass.nodes[index].second]);
  outcome.far = position[pass.far];
  return outcome;
}

void checkPass(const Cell &before, const std::vector<Shape> &shapes, Axis axis) {
  Cell after = shapesAsCell(shapes);
  std::string change = compareNets(before, after);
  if (!change.empty()) infeasibleError(803, std::string("the ") + axisName(axis) + " pass changed the nets: " + change);
}

// AREA RULES
std::vector<Coord> areaShortfalls(const std::vector<Shape> &shapes, const RuleTable &rules, std::vector<Coord> extra,
                                  bool *changed) {
  *changed = false;
  if (extra.size() < shapes.size()) extra.resize(shapes.size(), 0);
  for (const auto *rule : rules.ofKind(RuleKind::Area)) {
    std::map<int, Region> pieces;
    for (const auto &shape : shapes)
      if (rule->a.matches(shape.rect) && shape.group >= 0) pieces[shape.group].insert(toGtl(shape.rect.box));
    for (auto &[group, region] : pieces) {
      std::vector<GtlPolygon> polygons;
      region.get(polygons);
      for (const auto &polygon : polygons) {
        Coord area = static_cast<Coord>(gtl::area(polygon));
        if (area >= rule->value) continue;
        size_t widest = shapes.size();
        for (size_t index = 0; index < shapes.size(); ++index) {
          const Shape &shape = shapes[index];
          if (shape.group != group || !rule->a.matches(shape.rect) || shape.kind != Kind::Plain) continue;
          if (widest == shapes.size() || shape.rect.box.width() > shapes[widest].rect.box.width()) widest = index;
        }
        if (widest == shapes.size()) continue;
        const Box &box = shapes[widest].rect.box;
        Coord need = box.height() + ceilToGrid((rule->value - area + box.width() - 1) / box.width());
        if (need > extra[widest]) {
          extra[widest] = need;
          *changed = true;
        }
      }
    }
  }
  return extra;
}

}  // namespace

Coord chooseTrack(Coord earliestLow, Coord latestLow, Coord offset, Coord pitch, const std::string &pin) {
  Coord half = kPinSize / 2;
  Coord track = offset;
  if (earliestLow + half > offset) track = offset + ((earliestLow + half - offset + pitch - 1) / pitch) * pitch;
  if (track - half > latestLow)
    infeasibleError(802, "pin " + pin + " finds no track between " + formatUm(earliestLow + half) + " and " +
                             formatUm(latestLow + half) + " um");
  return track;
}

void checkConvention(const Cell &cell, const Template &row) {
  bool nmos = false, pmos = false;
  for (const auto &device : cell.devices) {
    if (!device.verticalGate)
      inputError(720, "device " + device.model + " at " + formatBox(device.gate) +
                          " has a horizontal gate; every gate must run along y");
    const Band &band = device.type == Doping::N ? row.nmosDiff : row.pmosDiff;
    if (device.gate.y0 < band.low || device.gate.y1 > band.high)
      inputError(721, "device " + device.model + " at " + formatBox(device.gate) + " leaves the " +
                          (device.type == Doping::N ? "nMOS" : "pMOS") + " band of " + row.name);
    bool inWell = device.gate.y0 >= row.nwell.low;
    bool crosses = device.gate.y0 < row.nwell.low && device.gate.y1 > row.nwell.low;
    if (crosses || inWell != (device.type == Doping::P))
      inputError(722, "device " + device.model + " at " + formatBox(device.gate) + " crosses or sits on the wrong side of the n-well edge");
    (device.type == Doping::N ? nmos : pmos) = true;
  }
  (void)nmos;
  (void)pmos;
  if (cell.outline.empty()) inputError(723, "the cell has no outline (FIXED_BBOX)");
  if (cell.outline.y0 != 0 || cell.outline.y1 != row.rowHeight || cell.outline.x0 != 0)
    inputError(724, "the outline " + formatBox(cell.outline) + " is not a row of " + row.name);
}

RetargetResult retargetCell(const Cell &source, const Template &from, const Template &to, const Subckt &target,
                            const RuleTable &rules) {
  Cell drawn = source;
  assignNets(drawn);
  checkConvention(drawn, from);

  Context context;
  context.from = &from;
  context.to = &to;
  context.rules = &rules;
  context.targets = matchDevices(drawn, target);
  context.devices = drawn.devices;
  context.height = to.rowHeight;
  for (const auto &label : drawn.labels)
    if (label.layer == Layer::Li) context.labels.push_back(label);

  std::vector<Shape> shapes = buildShapes(drawn, context);
  assignGroups(shapes);
  markRailContacts(shapes);
  Cell start = shapesAsCell(shapes);
  {
    std::vector<int> groups = partition(start);
    start.nets.clear();
    std::map<int, int> numbers;
    for (size_t index = 0; index < start.rects.size(); ++index) {
      if (groups[index] < 0) continue;
      auto found = numbers.find(groups[index]);
      if (found == numbers.end()) {
        found = numbers.emplace(groups[index], static_cast<int>(start.nets.size())).first;
        start.nets.push_back("_n" + std::to_string(found->second));
      }
      start.rects[index].net = found->second;
    }
  }

  RetargetResult result;
  Coord width = 0;

  // X PASS
  PassOutcome across = runPass(Axis::X, shapes, context, {}, &width);
  checkPass(start, shapes, Axis::X);
  result.constraintsX = across.constraints;

  // Y PASS
  std::vector<Shape> beforeY = shapes;
  std::vector<Coord> extra;
  PassOutcome up;
  for (int round = 0; round < 4; ++round) {
    shapes = beforeY;
    up = runPass(Axis::Y, shapes, context, extra, nullptr);
    checkPass(start, shapes, Axis::Y);
    bool changed = false;
    extra = areaShortfalls(shapes, rules, extra, &changed);
    if (!changed) break;
    if (round == 3) infeasibleError(804, "an area rule still fails after widening");
  }
  result.constraintsY = up.constraints;

  // OUTPUT CELL
  Cell &cell = result.cell;
  cell.outline = {0, 0, width, to.rowHeight};
  for (const auto &shape : shapes) {
    Rect rect = shape.rect;
    rect.net = -1;
    cell.rects.push_back(rect);
  }
  for (size_t index = 0; index < drawn.devices.size(); ++index) {
    Device device = drawn.devices[index];
    device.model = device.type == Doping::N ? to.nmosModel : to.pmosModel;
    device.width = context.targets[index].width;
    device.length = context.targets[index].length;
    for (const auto &shape : shapes)
      if (shape.kind == Kind::Gate && shape.rect.device == static_cast<int>(index)) device.gate = shape.rect.box;
    cell.devices.push_back(device);
  }
  for (const auto &shape : shapes) {
    if (shape.kind != Kind::Pin) continue;
    Label label = context.labels.at(shape.label);
    label.box = shape.rect.box;
    cell.labels.push_back(label);
  }

  std::ostringstream report;
  report << "cell width = " << formatUm(width) << " um (" << width / to.siteWidth << " sites)\n";
  report << "constraints = " << result.constraintsX << " in x, " << result.constraintsY << " in y\n";
  report << "shapes = " << shapes.size() << "\n";
  report << "\n| device | type | width (um) | length (um) | gate |\n|---|---|---|---|---|\n";
  for (size_t index = 0; index < cell.devices.size(); ++index) {
    const Device &device = cell.devices[index];
    report << "| " << context.targets[index].name << " | " << device.model << " | " << formatUm(device.width) << " | "
           << formatUm(device.length) << " | " << formatBox(device.gate) << " |\n";
  }
  result.report = report.str();
  return result;
}

}  // namespace kinrow
