#include "compact/compactor.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include "cells/row.hpp"
#include "compact/connectivity.hpp"
#include "compact/constraint_graph.hpp"
#include "compact/contact_areas.hpp"
#include "compact/contact_fill.hpp"
#include "compact/layout_check.hpp"
#include "compact/npc_shapes.hpp"
#include "compact/device_match.hpp"
#include "compact/pair_sweep.hpp"
#include "compact/polygon_rules.hpp"
#include "compact/shapes.hpp"
#include "geometry/errors.hpp"
#include "geometry/region.hpp"
#include "io/npc.hpp"
#include "rules/edge_contract.hpp"

namespace kinrow {

using namespace boost::polygon::operators;

namespace {

const std::string kNpcBandRule = "licon.15 inside the npc band";
const std::string kNpcClearRule = "licon.13 to the npc band";

void setSpan(Box &box, Axis axis, Coord lowValue, Coord highValue) {
  if (axis == Axis::X) {
    box.x0 = lowValue;
    box.x1 = highValue;
  } else {
    box.y0 = lowValue;
    box.y1 = highValue;
  }
}

// ONE PASS
struct Pass {
  Axis axis;
  ConstraintGraph graph;
  int far = 0;
  std::vector<std::pair<int, int>> nodes;  // lo and hi node of each shape
};

void addShapeNodes(Pass &pass, const std::vector<Shape> &shapes) {
  for (size_t index = 0; index < shapes.size(); ++index) {
    std::string base = describe(shapes[index]) + " #" + std::to_string(index);
    int lowNode = pass.graph.addNode(base + (pass.axis == Axis::X ? " left" : " bottom"));
    int highNode = pass.graph.addNode(base + (pass.axis == Axis::X ? " right" : " top"));
    pass.nodes.push_back({lowNode, highNode});
  }
  pass.far = pass.graph.addNode(pass.axis == Axis::X ? "cell right edge" : "row top");
}

// NPC BUMPS
// A bump encloses its poly cut by licon.15 and no more. One joined to the core band reaches into it
// from its own side; any other keeps npc.2 from it.
void addBumpConstraints(Pass &pass, const std::vector<Shape> &shapes, size_t bump, size_t cut, const Context &context) {
  ConstraintGraph &graph = pass.graph;
  const Shape &shape = shapes[bump];
  const int lowBump = pass.nodes[bump].first, highBump = pass.nodes[bump].second;
  const int lowCut = pass.nodes[cut].first, highCut = pass.nodes[cut].second;
  const std::string enclosure = "licon.15 (npc bump)";
  const bool core = pass.axis == Axis::Y && context.npcBand;
  const Band &band = context.to->npc;
  if (!core || !shape.coreJoined || shape.coreSide < 0) graph.equal(lowBump, lowCut, kNpcGrowth, enclosure);
  else graph.atLeast(lowBump, lowCut, kNpcGrowth, enclosure);
  if (!core || !shape.coreJoined || shape.coreSide > 0) graph.equal(highCut, highBump, kNpcGrowth, enclosure);
  else graph.atLeast(highCut, highBump, kNpcGrowth, enclosure);
  if (!core) return;
  if (shape.coreJoined && shape.coreSide > 0) {
    graph.atLeast(0, lowBump, band.low, "npc bump joined to the core band");
    graph.atLeast(lowBump, 0, -band.high, "npc bump joined to the core band");
  } else if (shape.coreJoined) {
    graph.atLeast(highBump, 0, -band.high, "npc bump joined to the core band");
    graph.atLeast(0, highBump, band.low, "npc bump joined to the core band");
  } else if (shape.coreSide > 0) {
    graph.atLeast(0, lowBump, band.high + kNpcSpacing, "npc.2 from the core band");
  } else {
    graph.atLeast(highBump, 0, -(band.low - kNpcSpacing), "npc.2 from the core band");
  }
}

// Two bumps that are npc.2 apart along one axis stay so, unless both are joined to the core band;
// closer ones are joined when the npc is drawn, and the join is judged after the pass. Two poly cuts
// whose joined npc broke an npc rule after an earlier y pass are held npc.2 apart along y.
void addBumpPairs(Pass &pass, const std::vector<Shape> &shapes, const Context &context) {
  if (pass.axis == Axis::Y)
    for (const auto &[first, second] : context.cutsHeldApart) {
      const bool firstBelow = shapes[first].rect.box.y0 <= shapes[second].rect.box.y0;
      const size_t lower = firstBelow ? first : second;
      const size_t upper = firstBelow ? second : first;
      pass.graph.atLeast(pass.nodes[lower].second, pass.nodes[upper].first, kNpcReach,
                         "npc.2 + licon.15 between poly cuts whose joined npc breaks an npc rule");
    }
  std::vector<size_t> bumps;
  for (size_t index = 0; index < shapes.size(); ++index)
    if (shapes[index].rect.layer == Layer::Npc) bumps.push_back(index);
  for (size_t first : bumps)
    for (size_t second : bumps) {
      const Box &a = shapes[first].rect.box;
      const Box &b = shapes[second].rect.box;
      if (low(a, pass.axis) > low(b, pass.axis) || (low(a, pass.axis) == low(b, pass.axis) && first >= second)) continue;
      if (npcJoined(a, b) || crossGap(a, b, pass.axis) >= kNpcSpacing) continue;
      // joined to the core from opposite sides, the two merge through it
      if (context.npcBand && shapes[first].coreJoined && shapes[second].coreJoined &&
          shapes[first].coreSide != shapes[second].coreSide)
        continue;
      pass.graph.atLeast(pass.nodes[first].second, pass.nodes[second].first, kNpcSpacing, "npc.2 between bumps");
    }
}

void addShapeConstraints(Pass &pass, const std::vector<Shape> &shapes, const Context &context,
                         const std::vector<Coord> &extraHeight) {
  const Axis axis = pass.axis;
  const RuleTable &rules = *context.rules;
  const Template &to = *context.to;
  ConstraintGraph &graph = pass.graph;
  auto lo = [&](size_t index) { return pass.nodes[index].first; };
  auto hi = [&](size_t index) { return pass.nodes[index].second; };

  if (axis == Axis::Y) graph.fix(pass.far, to.rowHeight, "row height");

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
          // A gate drawn against an edge of its source band stays on that edge of the target band
          // (the nMOS on the bottom, the pMOS on the top when it spans both). Any other gate floats inside.
          Band source = device.type == Doping::N ? context.from->nmosDiff : context.from->pmosDiff;
          bool onLow = device.gate.y0 == source.low;
          bool onHigh = device.gate.y1 == source.high;
          std::string bandName = std::string(device.type == Doping::N ? "nMOS" : "pMOS") + " diffusion band";
          graph.equal(lo(index), hi(index), target.width, "gate width of " + target.name);
          if (onLow && (device.type == Doping::N || !onHigh)) {
            graph.fix(lo(index), band.low, bandName);
          } else if (onHigh) {
            graph.fix(hi(index), band.high, bandName);
          } else {
            graph.atLeast(0, lo(index), band.low, bandName);
            graph.atLeast(hi(index), 0, -band.high, bandName);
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
        if (rect.layer == Layer::Npc) {
          addBumpConstraints(pass, shapes, index, cut, context);
          break;
        }
        std::string name = "enclosure of a cut by " + std::string(layerName(rect.layer));
        graph.atLeast(lo(index), lo(cut), shape.margin[first], name);
        graph.atLeast(hi(cut), hi(index), shape.margin[first + 1], name);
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
      Coord margin = to.keepOutOf(rect.layer);
      std::string name = "edge contract of " + std::string(layerName(rect.layer));
      if (!(axis == Axis::Y && shape.railContact[0])) graph.atLeast(0, lo(index), margin, name);
      if (!(axis == Axis::Y && shape.railContact[1])) graph.atLeast(hi(index), pass.far, margin, name);
    }

    // NPC CORE BAND
    // Poly cuts drawn in the source's strip sit inside the core band with their own npc, the others
    // carry bumps, and diff and tap cuts keep licon.13 from the core. The source's rows lie on either
    // side of its n-well edge.
    if (axis == Axis::Y && context.npcBand && index < context.npcHeldBelow && shape.kind == Kind::Cut &&
        rect.layer == Layer::Licon && !(rect.role == Role::PolyCut && !shape.inCore)) {
      const Band &band = to.npc;
      if (rect.role == Role::PolyCut) {
        graph.atLeast(0, lo(index), band.low + kNpcGrowth, kNpcBandRule);
        graph.atLeast(hi(index), 0, -(band.high - kNpcGrowth), kNpcBandRule);
      } else if (rect.box.y1 <= context.from->nwell.low) {
        graph.atLeast(hi(index), 0, -(band.low - kNpcToDiffCut), kNpcClearRule);
      } else {
        graph.atLeast(0, lo(index), band.high + kNpcToDiffCut, kNpcClearRule);
      }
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
  std::map<int, std::vector<size_t>> gateShapes;
  for (size_t index = 0; index < shapes.size(); ++index)
    if (shapes[index].kind == Kind::Gate) gateShapes[shapes[index].rect.device].push_back(index);
  for (const auto &[device, members] : gateShapes)
    for (size_t other = 1; other < members.size(); ++other) {
      graph.equal(lo(members[0]), lo(members[other]), 0, "gate");
      graph.equal(hi(members[0]), hi(members[other]), 0, "gate");
    }
}

// Two shapes keep the order of their edges along the pass, and an overlap of at least the layer's
// width or what they had.
void keepEdgeOrder(Pass &pass, const std::vector<Shape> &shapes, size_t first, size_t second, Coord width,
                   const std::string &rule) {
  const Axis axis = pass.axis;
  const Box &boxA = shapes[first].rect.box;
  const Box &boxB = shapes[second].rect.box;
  auto lo = [&](size_t index) { return pass.nodes[index].first; };
  auto hi = [&](size_t index) { return pass.nodes[index].second; };
  std::array<std::pair<Coord, int>, 2> edgesA{{{low(boxA, axis), lo(first)}, {high(boxA, axis), hi(first)}}};
  std::array<std::pair<Coord, int>, 2> edgesB{{{low(boxB, axis), lo(second)}, {high(boxB, axis), hi(second)}}};
  for (const auto &edgeA : edgesA)
    for (const auto &edgeB : edgesB) {
      if (edgeA.first == edgeB.first) pass.graph.equal(edgeA.second, edgeB.second, 0, rule);
      else if (edgeA.first < edgeB.first) pass.graph.atLeast(edgeA.second, edgeB.second, 0, rule);
      else pass.graph.atLeast(edgeB.second, edgeA.second, 0, rule);
    }
  Coord overlap = std::min(high(boxA, axis), high(boxB, axis)) - std::max(low(boxA, axis), low(boxB, axis));
  if (overlap > 0) {
    Coord keep = std::min(overlap, width);
    pass.graph.atLeast(lo(second), hi(first), keep, rule);
    pass.graph.atLeast(lo(first), hi(second), keep, rule);
  }
}

// Touching shapes of one layer keep the order of their edges and an overlap, and diff and poly run
// past each gate by poly.7 and poly.8.
void addTouchConstraints(Pass &pass, const std::vector<Shape> &shapes, const RuleTable &rules) {
  const Axis axis = pass.axis;
  ConstraintGraph &graph = pass.graph;
  auto lo = [&](size_t index) { return pass.nodes[index].first; };
  auto hi = [&](size_t index) { return pass.nodes[index].second; };

  std::vector<Box> boxes;
  for (const auto &shape : shapes) boxes.push_back(shape.rect.box);
  for (const auto &[first, second] : meetingPairs(boxes)) {
    const Shape &a = shapes[first];
    const Shape &b = shapes[second];
    const Box &boxA = a.rect.box;
    const Box &boxB = b.rect.box;
    if (a.rect.layer != b.rect.layer || isCut(a.rect.layer) || a.rect.layer == Layer::Npc || !boxA.touches(boxB)) continue;
    if (a.rect.layer == Layer::Diff && a.rect.doping != b.rect.doping) continue;

    // CONNECTED SHAPES KEEP THEIR TOPOLOGY
    keepEdgeOrder(pass, shapes, first, second, rules.width(a.rect.layer), "topology");

    // EXTENSIONS PAST THE GATE
    for (auto [gate, other] : {std::make_pair(first, second), std::make_pair(second, first)}) {
      const Shape &channel = shapes[gate];
      if (channel.kind != Kind::Gate || shapes[other].kind == Kind::Gate) continue;
      for (const auto *rule : rules.ofKind(RuleKind::Extension)) {
        bool diffPast = rule->a.layer == Layer::Diff;
        if (channel.rect.layer != (diffPast ? Layer::Diff : Layer::Poly)) continue;
        // diff runs past the gate along the current (x), poly past the diff across it (y)
        if ((axis == Axis::X) != diffPast) continue;
        const Box &box = shapes[other].rect.box;
        Coord reach = std::min(high(box, axis) - low(box, axis), rule->value);
        if (high(box, axis) == low(channel.rect.box, axis))
          graph.atLeast(lo(other), lo(gate), reach, rule->name);
        else if (low(box, axis) == high(channel.rect.box, axis))
          graph.atLeast(hi(gate), hi(other), reach, rule->name);
      }
    }
  }
}

// Width across each merged polygon: where two tiles of one piece (or one tile) span the polygon from
// outside to outside, with only material between, that span is at least the layer's width, so a
// sliver or a narrow run drawn in the source grows, and no neck forms where tiles of one polygon slide
// against each other. Where every part of the span has material beyond one of its ends, the span is
// not a run across the polygon, and it keeps the drawn span where that is less than the width.
void addPolygonWidths(Pass &pass, const std::vector<Shape> &shapes, const RuleTable &rules) {
  const Axis axis = pass.axis;
  std::map<int, std::vector<size_t>> pieces;
  for (size_t index = 0; index < shapes.size(); ++index)
    if (!isCut(shapes[index].rect.layer) && shapes[index].kind != Kind::Rail && shapes[index].rect.layer != Layer::Npc)
      pieces[shapes[index].piece].push_back(index);

  for (const auto &[piece, members] : pieces) {
    Region region;
    for (size_t index : members) region.insert(toGtl(shapes[index].rect.box));
    Coord width = rules.width(shapes[members.front()].rect.layer);
    auto strip = [&](Coord from, Coord until, Coord crossFrom, Coord crossUntil) {
      return axis == Axis::X ? Box{from, crossFrom, until, crossUntil} : Box{crossFrom, from, crossUntil, until};
    };
    // Whether material lies beyond the span's ends all along its cross range.
    auto closedBeyond = [&](const Box &before, const Box &after, Coord crossFrom, Coord crossUntil) {
      std::vector<std::pair<Coord, Coord>> spans;
      for (const Box &beyond : {before, after}) {
        Region part;
        part.insert(toGtl(beyond));
        part &= region;
        for (const Box &box : toBoxes(part)) spans.push_back({crossLow(box, axis), crossHigh(box, axis)});
      }
      std::sort(spans.begin(), spans.end());
      Coord reach = crossFrom;
      for (const auto &[from, until] : spans)
        if (from <= reach) reach = std::max(reach, until);
      return reach >= crossUntil;
    };
    for (size_t left : members)
      for (size_t right : members) {
        const Box &a = shapes[left].rect.box;
        const Box &b = shapes[right].rect.box;
        Coord from = low(a, axis);
        Coord until = high(b, axis);
        Coord crossFrom = std::max(crossLow(a, axis), crossLow(b, axis));
        Coord crossUntil = std::min(crossHigh(a, axis), crossHigh(b, axis));
        if (until <= from || crossUntil <= crossFrom) continue;
        if (until - from >= 4 * width) continue;
        if (!covered(region, strip(from, until, crossFrom, crossUntil))) continue;
        Box before = strip(from - kGrid, from, crossFrom, crossUntil);
        Box after = strip(until, until + kGrid, crossFrom, crossUntil);
        if (covered(region, before) || covered(region, after)) continue;
        Coord least = closedBeyond(before, after, crossFrom, crossUntil) ? std::min(until - from, width) : width;
        pass.graph.atLeast(pass.nodes[left].first, pass.nodes[right].second, least,
                           std::string(layerName(shapes[left].rect.layer)) + " width across its polygon");
      }

    // Tiles of one polygon that lie within a width of each other keep the order of their edges and
    // their overlap, so a narrow slice never stretches past the slices that made it wide.
    for (size_t first : members)
      for (size_t second : members) {
        if (second <= first) continue;
        const Box &a = shapes[first].rect.box;
        const Box &b = shapes[second].rect.box;
        Coord across = crossGap(a, b, axis);
        Coord overlap = std::min(high(a, axis), high(b, axis)) - std::max(low(a, axis), low(b, axis));
        if (across <= 0 || across >= width || overlap <= 0) continue;
        keepEdgeOrder(pass, shapes, first, second, width, "polygon slices");
      }
  }
}

int addPairConstraints(Pass &pass, const std::vector<Shape> &shapes, const RuleTable &rules) {
  PairRules pairRules(shapes, rules, pass.axis);
  std::vector<Box> boxes;
  for (const auto &shape : shapes) boxes.push_back(shape.rect.box);
  std::vector<SweptPair> pairs = sweepPairs(
      boxes, pairRules.classes(), pass.axis, [&](int first, int second) { return pairRules.reach(first, second); },
      [&](int first, int second) { return pairRules.need(first, second); });
  for (const auto &pair : pairs) {
    int from = pass.nodes[pair.first].second;
    int to = pass.nodes[pair.second].first;
    if (pair.need.exact) pass.graph.equal(from, to, pair.need.value, pair.need.rule);
    else pass.graph.atLeast(from, to, pair.need.value, pair.need.rule);
  }
  return static_cast<int>(pairs.size());
}

// Diffusion cuts keep what Magic needs to read them back as the areas they were drawn as.
void addContactAreaTies(Pass &pass, const std::vector<Shape> &shapes) {
  const std::string rule = "licon.2 as Magic reads the cuts back";
  for (const auto &tie : contactAreaTies(shapes, pass.axis)) {
    if (tie.aligned)
      pass.graph.equal(pass.nodes[tie.first].first, pass.nodes[tie.second].first, 0, rule);
    else
      pass.graph.atLeast(pass.nodes[tie.first].second, pass.nodes[tie.second].first, tie.gap, rule);
  }
}

// Fixes every edge: critical edges take their only position, the others sit next to their own
// shape's opposite edge, so shapes keep their drawn size instead of stretching toward the outline.
std::vector<Coord> place(Pass &pass, const std::vector<Shape> &shapes, Windows &windows) {
  std::map<std::pair<int, int>, Coord> span;  // widest direct constraint from a low to its high edge
  for (const auto &item : pass.graph.constraints()) {
    auto key = std::make_pair(item.from, item.to);
    auto found = span.find(key);
    if (found == span.end() || item.weight > found->second) span[key] = item.weight;
  }

  std::vector<size_t> order(shapes.size());
  for (size_t index = 0; index < order.size(); ++index) order[index] = index;
  std::sort(order.begin(), order.end(), [&](size_t first, size_t second) {
    Coord a = windows.earliest(pass.nodes[first].first);
    Coord b = windows.earliest(pass.nodes[second].first);
    return a != b ? a < b : first < second;
  });

  std::vector<bool> fixed(pass.graph.size(), false);
  for (size_t index : order) {
    auto [lowNode, highNode] = pass.nodes[index];
    if (!fixed[lowNode]) {
      Coord position = windows.earliest(lowNode);
      if (windows.earliest(lowNode) != windows.latest(lowNode)) {
        auto direct = span.find({lowNode, highNode});
        if (direct != span.end())
          position = std::clamp(windows.earliest(highNode) - direct->second, windows.earliest(lowNode),
                                windows.latest(lowNode));
      }
      windows.fix(lowNode, position);
      fixed[lowNode] = true;
    }
    if (!fixed[highNode]) {
      windows.fix(highNode, windows.earliest(highNode));
      fixed[highNode] = true;
    }
  }
  return windows.earliest();
}

struct PassOutcome {
  int constraints = 0;
  int pairs = 0;
  Coord far = 0;
};

Pass buildPass(Axis axis, const std::vector<Shape> &shapes, const Context &context,
               const std::vector<Coord> &extraHeight, int *pairs) {
  Pass pass{axis, ConstraintGraph(), 0, {}};
  addShapeNodes(pass, shapes);
  addShapeConstraints(pass, shapes, context, extraHeight);
  addTouchConstraints(pass, shapes, *context.rules);
  addPolygonWidths(pass, shapes, *context.rules);
  *pairs = addPairConstraints(pass, shapes, *context.rules);
  addBumpPairs(pass, shapes, context);
  addContactAreaTies(pass, shapes);
  return pass;
}

PassOutcome runPass(Axis axis, std::vector<Shape> &shapes, const Context &context, const std::vector<Coord> &extraHeight,
                    Coord *width, Coord extraSites = 0) {
  PassOutcome outcome;
  Pass pass = buildPass(axis, shapes, context, extraHeight, &outcome.pairs);
  const Template &to = *context.to;

  // CELL WIDTH IN WHOLE SITES
  if (axis == Axis::X) {
    std::vector<Coord> earliest = pass.graph.earliest();
    Coord least = std::max(earliest[pass.far], to.siteWidth);
    Coord sites = (least + to.siteWidth - 1) / to.siteWidth + extraSites;
    *width = sites * to.siteWidth;
    pass.graph.fix(pass.far, *width, "cell width in whole sites");
  }
  Windows windows(pass.graph);

  // PINS ON TRACKS
  std::vector<size_t> pins;
  for (size_t index = 0; index < shapes.size(); ++index)
    if (shapes[index].kind == Kind::Pin && context.labels.at(shapes[index].label).port) pins.push_back(index);
  std::sort(pins.begin(), pins.end(), [&](size_t first, size_t second) {
    return windows.earliest(pass.nodes[first].first) < windows.earliest(pass.nodes[second].first);
  });
  for (size_t pin : pins) {
    int node = pass.nodes[pin].first;
    Coord offset = axis == Axis::X ? to.pinOffsetX : to.pinOffsetY;
    Coord pitch = axis == Axis::X ? to.pinPitchX : to.pinPitchY;
    Coord track = chooseTrack(windows.earliest(node), windows.latest(node), offset, pitch,
                              context.labels[shapes[pin].label].text + " (" + axisName(axis) + ")");
    windows.fix(node, track - kPinSize / 2);
  }

  outcome.constraints = static_cast<int>(pass.graph.constraints().size());
  std::vector<Coord> position = place(pass, shapes, windows);
  for (size_t index = 0; index < shapes.size(); ++index)
    setSpan(shapes[index].rect.box, axis, position[pass.nodes[index].first], position[pass.nodes[index].second]);
  outcome.far = position[pass.far];
  return outcome;
}

// A y pass that fails once the cuts are held to the npc band: the cuts are held one at a time, in
// shape order, and the first that fails the pass is named. Returns when the pass fails without the band.
void explainNpcBand(const Cell &source, const std::vector<Shape> &sourceShapes, const std::vector<Shape> &shapes,
                    Context context, const std::vector<Coord> &extraHeight) {
  auto failure = [&](size_t heldBelow) -> std::string {
    context.npcHeldBelow = heldBelow;
    std::vector<Shape> trial = shapes;
    try {
      runPass(Axis::Y, trial, context, extraHeight, nullptr);
    } catch (const Error &error) {
      return error.what();
    }
    return "";
  };
  if (!failure(0).empty()) return;

  const Template &to = *context.to;
  const std::string band = "the npc band of " + to.name + " (y " + formatUm(to.npc.low) + " to " +
                           formatUm(to.npc.high) + " um)";
  for (size_t index = 0; index < shapes.size(); ++index) {
    const Rect &rect = shapes[index].rect;
    if (shapes[index].kind != Kind::Cut || rect.layer != Layer::Licon) continue;
    if (rect.role == Role::PolyCut && !shapes[index].inCore) continue;
    std::string reason = failure(index + 1);
    if (reason.empty()) continue;
    std::string place = placeOf(source, rect.line);
    std::string box = formatBox(sourceShapes[index].rect.box);
    if (rect.role == Role::PolyCut)
      infeasibleError(811, place + "poly cut " + box + " cannot sit inside " + band + " with " + formatUm(kNpcGrowth) +
                               " um of npc around it (licon.15); held there, " + reason);
    infeasibleError(811, place + "diff or tap cut " + box + " cannot keep " + formatUm(kNpcToDiffCut) + " um from " +
                             band + " (licon.13); held there, " + reason);
  }
}

// The cell as the y pass left it, with the npc that the finished cell will carry.
Cell npcProbe(const std::vector<Shape> &shapes, const Context &context, Coord width) {
  Cell cell;
  cell.outline = {0, 0, width, context.to->rowHeight};
  std::vector<Box> bumps;
  for (const auto &shape : shapes) {
    if (shape.rect.layer == Layer::Npc) bumps.push_back(shape.rect.box);
    cell.rects.push_back(shape.rect);  // the index of each shape's rect is the shape's
  }
  const Band &core = context.to->npc;
  for (const auto &box : drawNpc(context.npcBand ? Box{0, core.low, width, core.high} : Box{}, bumps)) {
    Rect rect;
    rect.layer = Layer::Npc;
    rect.box = box;
    cell.rects.push_back(rect);
  }
  return cell;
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
      inputError(720, placeOf(cell, device.line) + "device " + device.model + " at " + formatBox(device.gate) +
                          " has a horizontal gate; every gate must run along y");
    const Band &band = device.type == Doping::N ? row.nmosDiff : row.pmosDiff;
    if (device.gate.y0 < band.low || device.gate.y1 > band.high)
      inputError(721, placeOf(cell, device.line) + "device " + device.model + " at " + formatBox(device.gate) + " leaves the " +
                          (device.type == Doping::N ? "nMOS" : "pMOS") + " band of " + row.name);
    bool inWell = device.gate.y0 >= row.nwell.low;
    bool crosses = device.gate.y0 < row.nwell.low && device.gate.y1 > row.nwell.low;
    if (crosses || inWell != (device.type == Doping::P))
      inputError(722, placeOf(cell, device.line) + "device " + device.model + " at " + formatBox(device.gate) + " crosses or sits on the wrong side of the n-well edge");
    (device.type == Doping::N ? nmos : pmos) = true;
  }
  (void)nmos;
  (void)pmos;
  // Diffusion and taps of one type stay in their own row: n below the n-well edge, p above it.
  for (const auto &rect : cell.rects) {
    if (rect.layer != Layer::Diff && rect.layer != Layer::Tap) continue;
    const bool inWell = rect.box.y0 >= row.nwell.low;
    const bool outWell = rect.box.y1 <= row.nwell.low;
    const bool wantWell = (rect.layer == Layer::Diff) == (rect.doping == Doping::P);
    if (wantWell ? inWell : outWell) continue;
    std::string kind = std::string(rect.doping == Doping::N ? "n" : "p") + (rect.layer == Layer::Diff ? " diffusion" : " tap");
    inputError(725, placeOf(cell, rect.line) + kind + " " + formatBox(rect.box) + " lies in the " +
                        (wantWell ? "nMOS row, below" : "pMOS row, above") + " the n-well edge at " +
                        formatUm(row.nwell.low) + " um of " + row.name);
  }
  if (cell.outline.empty()) inputError(723, "the cell has no outline (FIXED_BBOX)");
  if (cell.outline.y0 != 0 || cell.outline.y1 != row.rowHeight || cell.outline.x0 != 0)
    inputError(724, "the outline " + formatBox(cell.outline) + " is not a row of " + row.name);
}

void checkPorts(const Cell &cell, const Subckt &target) {
  std::map<int, std::string> byIndex;
  for (const auto &label : cell.labels)
    if (label.port) byIndex[label.portIndex] = label.text;
  std::vector<std::string> ports;
  for (const auto &[index, text] : byIndex) ports.push_back(text);
  if (ports == target.ports) return;
  auto join = [](const std::vector<std::string> &names) {
    std::string text;
    for (const auto &name : names) text += (text.empty() ? "" : " ") + name;
    return text;
  };
  inputError(726, cell.file + ": the ports in the order of their numbers (" + join(ports) + ") are not the pins of " +
                      target.name + " (" + join(target.ports) + ")");
}

RetargetResult retargetCell(const Cell &source, const Template &from, const Template &to, const Subckt &target,
                            const RuleTable &rules, const PassLimits &limits) {
  checkEdgeContract(to, rules);
  Cell drawn = source;
  assignNets(drawn);
  checkConvention(drawn, from);

  checkPorts(drawn, target);

  Context context;
  context.from = &from;
  context.to = &to;
  context.rules = &rules;
  context.npcBand = to.npc.present() && std::any_of(drawn.rects.begin(), drawn.rects.end(), [](const Rect &rect) {
                      return rect.layer == Layer::Licon && rect.role == Role::PolyCut;
                    });
  context.targets = matchDevices(drawn, target);
  context.devices = drawn.devices;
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
  // A pin squeezed between its neighbours may find no track in the narrowest cell, so the cell
  // grows a site at a time, up to the limit, before the tool gives up.
  PassOutcome across;
  std::vector<Shape> beforeX = shapes;
  for (Coord extraSites = 0;; ++extraSites) {
    try {
      shapes = beforeX;
      across = runPass(Axis::X, shapes, context, {}, &width, extraSites);
      result.extraSites = static_cast<int>(extraSites);
      break;
    } catch (const Error &error) {
      if (error.id() != 802) throw;
      if (extraSites == limits.extraSites)
        infeasibleError(813, "the x pass added its " + std::to_string(limits.extraSites) +
                                 " extra sites and a pin still finds no track: " + error.what());
    }
  }
  checkPass(start, shapes, Axis::X);
  checkLayout(shapes, context, "the x pass", Axis::X);
  result.constraintsX = across.constraints;

  // Y PASS
  std::vector<Shape> beforeY = shapes;
  std::vector<Coord> extra;
  PassOutcome up;
  // Pairs of poly cuts whose joined npc breaks a rule are held apart in the next pass. Where that
  // pass cannot hold, the pairs are let go, and the finished cell's npc check names the fault.
  std::set<std::pair<size_t, size_t>> heldBefore;
  bool holding = true;
  for (int round = 0;; ++round) {
    if (round == limits.yRounds)
      infeasibleError(804, "an area rule or an npc join still fails after " + std::to_string(limits.yRounds) +
                               " y passes");
    shapes = beforeY;
    result.yPasses = round + 1;
    try {
      up = runPass(Axis::Y, shapes, context, extra, nullptr);
    } catch (const Error &error) {
      const bool unsolved = error.id() == 801 || error.id() == 802;
      if (unsolved && context.cutsHeldApart != heldBefore) {
        context.cutsHeldApart = heldBefore;
        holding = false;
        continue;
      }
      if (context.npcBand && unsolved) explainNpcBand(drawn, beforeX, beforeY, context, extra);
      throw;
    }
    checkPass(start, shapes, Axis::Y);
    bool changed = false;
    extra = areaShortfalls(shapes, rules, extra, &changed);
    heldBefore = context.cutsHeldApart;
    if (holding)
      for (const auto &pair : npcJoinFaults(npcProbe(shapes, context, width), to))
        if (context.cutsHeldApart.insert(pair).second) changed = true;
    if (!changed) break;
  }
  checkLayout(shapes, context, "the y pass");
  result.constraintsY = up.constraints;
  result.cutsHeldApart = context.cutsHeldApart.size();

  // NPC
  std::vector<Box> bumps;
  for (const auto &shape : shapes)
    if (shape.rect.layer == Layer::Npc) bumps.push_back(shape.rect.box);
  const std::vector<Box> npc = drawNpc(context.npcBand ? Box{0, to.npc.low, width, to.npc.high} : Box{}, bumps);

  // CONTACT FILL
  FillOutcome fill = fillContacts(shapes, to, rules, width, npc);
  checkLayout(shapes, context, "the contact fill");

  // OUTPUT CELL
  Cell &cell = result.cell;
  cell.outline = {0, 0, width, to.rowHeight};
  for (const auto &shape : shapes) {
    if (shape.rect.layer == Layer::Npc) continue;
    Rect rect = shape.rect;
    rect.net = -1;
    cell.rects.push_back(rect);
  }
  for (const auto &box : npc) {
    Rect rect;
    rect.layer = Layer::Npc;
    rect.box = box;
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
  cell.name = target.name;
  checkNpc(cell, to);

  std::ostringstream report;
  report << "cell width = " << formatUm(width) << " um (" << width / to.siteWidth << " sites)\n";
  size_t moved = beforeY.size();
  char perShape[32];
  std::snprintf(perShape, sizeof perShape, "%.2f", static_cast<double>(result.constraintsX + result.constraintsY) /
                                                       static_cast<double>(2 * std::max<size_t>(moved, 1)));
  report << "constraints = " << result.constraintsX << " in x, " << result.constraintsY << " in y\n";
  report << "pairs = " << across.pairs << " in x, " << up.pairs << " in y\n";
  report << "shapes = " << moved << ", " << perShape << " constraints per shape and pass\n";
  report << "passes = " << result.extraSites + 1 << " in x, " << result.yPasses << " in y; sites added for pin tracks = "
         << result.extraSites << "\n";
  report << "npc bumps = " << bumps.size() << ", poly cut pairs held apart = " << result.cutsHeldApart << "\n";
  report << "contact fill = " << fill.added << " licon in " << fill.columns << " columns, " << fill.dropped
         << " candidates dropped\n";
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
