#include "compact/npc_shapes.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include "compact/layout_check.hpp"
#include "geometry/errors.hpp"
#include "geometry/region.hpp"
#include "io/npc.hpp"
#include "rules/rules.hpp"

namespace kinrow {

using namespace boost::polygon::operators;

namespace {

constexpr Coord kJoin = (kNpcSpacing - 1) / 2;  // closing by this fills every gap under npc.2
constexpr Coord kNpcWidth = 270;     // npc.1
constexpr Coord kNpcToGate = 90;     // npc.4
constexpr Coord kBeyondOutline = 1000;

// The Euclidean distance between two boxes, squared; 0 where they meet.
double squaredGap(const Box &first, const Box &second) {
  const double dx = static_cast<double>(std::max<Coord>({0, second.x0 - first.x1, first.x0 - second.x1}));
  const double dy = static_cast<double>(std::max<Coord>({0, second.y0 - first.y1, first.y0 - second.y1}));
  return dx * dx + dy * dy;
}

bool closerThan(const Box &first, const Box &second, Coord distance) {
  return squaredGap(first, second) < static_cast<double>(distance) * static_cast<double>(distance);
}

Box grownBox(const Box &box, Coord by) { return {box.x0 - by, box.y0 - by, box.x1 + by, box.y1 + by}; }

std::string formatGap(const Box &first, const Box &second) { return formatUm(std::llround(std::sqrt(squaredGap(first, second)))); }

// The poly cut nearest a place, to name the bump that a fault belongs to.
std::string nearestCut(const Cell &cell, const Box &place) {
  const Rect *nearest = nullptr;
  for (const auto &rect : cell.rects) {
    if (rect.layer != Layer::Licon || rect.role != Role::PolyCut) continue;
    if (!nearest || squaredGap(rect.box, place) < squaredGap(nearest->box, place)) nearest = &rect;
  }
  return nearest ? "the poly cut " + formatBox(nearest->box) : "no poly cut";
}

}  // namespace

bool npcJoined(const Box &first, const Box &second) {
  const Coord dx = std::max<Coord>({0, second.x0 - first.x1, first.x0 - second.x1});
  const Coord dy = std::max<Coord>({0, second.y0 - first.y1, first.y0 - second.y1});
  return std::max(dx, dy) < kNpcSpacing;
}

std::vector<Box> drawNpc(const Box &core, const std::vector<Box> &bumps) {
  std::vector<Box> shapes = bumps;
  if (!core.empty()) shapes.push_back(core);
  if (shapes.empty()) return {};
  return magicClose(magicBridge(toBoxes(toRegion(shapes)), kNpcSpacing, kNpcSpacing), kJoin);
}

namespace {

struct NpcFault {
  std::string text;
  Box place;          // where it is, to find the cuts whose npc made it
  bool betweenShapes;  // npc.1, npc.2, npc.4 or licon.13, rather than the core or the keep-out
};

std::vector<NpcFault> findNpcFaults(const Cell &cell, const Template &row) {
  std::vector<NpcFault> faults;
  std::vector<Box> carried;
  for (const auto &rect : cell.rects)
    if (rect.layer == Layer::Npc) carried.push_back(rect.box);
  std::vector<Box> grown = generateNpc(cell);
  Region npc = toRegion(carried) + toRegion(grown);
  if (npc.empty()) return faults;

  // THE CORE BAND
  const Box &outline = cell.outline;
  Box core;
  if (row.npc.present()) {
    core = {outline.x0, row.npc.low, outline.x1, row.npc.high};
    Region missing = toRegion({core}) - toRegion(carried);
    if (!missing.empty())
      faults.push_back({"the cell has npc but not the full-width core band " + formatBox(core) + " of " + row.name,
                        core, false});
  }
  Region withNeighbours = npc;
  if (!core.empty())
    withNeighbours += toRegion({{outline.x0 - kBeyondOutline, core.y0, outline.x1 + kBeyondOutline, core.y1}});

  // NPC.1 AND NPC.2
  for (const auto &place : narrowPlaces(withNeighbours, kNpcWidth))
    faults.push_back({"npc is narrower than npc.1 (" + formatUm(kNpcWidth) + " um) at " + formatBox(place.edge) +
                          ", lacking " + formatBox(place.missing) + ", near " + nearestCut(cell, place.missing),
                      place.missing, true});
  std::vector<Box> extent = toBoxes(withNeighbours);
  Box frame = extent.front();
  for (const auto &box : extent) frame = frame.unite(box);
  frame = {frame.x0 - kBeyondOutline, frame.y0 - kBeyondOutline, frame.x1 + kBeyondOutline, frame.y1 + kBeyondOutline};
  Region space = toRegion({frame}) - withNeighbours;
  for (const auto &place : narrowPlaces(space, kNpcSpacing))
    faults.push_back({"npc shapes come closer than npc.2 (" + formatUm(kNpcSpacing) + " um) at " +
                          formatBox(place.edge) + ", across " + formatBox(place.missing) + ", near " +
                          nearestCut(cell, place.edge),
                      place.edge.unite(place.missing), true});

  // NPC.4 AND LICON.13
  const std::vector<Box> npcBoxes = toBoxes(npc);
  for (const auto &rect : cell.rects) {
    const bool gate = rect.role == Role::Gate;
    const bool diffCut = rect.layer == Layer::Licon && (rect.role == Role::DiffCut || rect.role == Role::TapCut);
    if (!gate && !diffCut) continue;
    const Coord need = gate ? kNpcToGate : kNpcToDiffCut;
    for (const auto &box : npcBoxes) {
      if (!closerThan(box, rect.box, need)) continue;
      faults.push_back({"npc " + formatBox(box) + " around " + nearestCut(cell, box) + " comes " +
                            formatGap(box, rect.box) + " um from the " + (gate ? "gate " : "diff or tap cut ") +
                            formatBox(rect.box) + ", under " + (gate ? "npc.4" : "licon.13") + " (" +
                            formatUm(need) + " um)",
                        box, true});
      break;
    }
  }

  // KEEP-OUT AT THE OUTLINE
  const Coord keep = row.keepOutOf(Layer::Npc);
  Region bumps = npc;
  if (!core.empty()) bumps -= toRegion({core});
  for (const auto &box : toBoxes(bumps)) {
    if (box.x0 >= outline.x0 + keep && box.x1 <= outline.x1 - keep) continue;
    const Coord gap = std::min(box.x0 - outline.x0, outline.x1 - box.x1);
    faults.push_back({"npc " + formatBox(box) + " around " + nearestCut(cell, box) + " lies " + formatUm(gap) +
                          " um from the outline, inside the npc keep-out of " + formatUm(keep) + " um of " + row.name,
                      box, false});
  }
  return faults;
}

}  // namespace

std::vector<std::string> npcFaults(const Cell &cell, const Template &row) {
  std::vector<std::string> texts;
  for (const auto &fault : findNpcFaults(cell, row)) texts.push_back(fault.text);
  return texts;
}

std::vector<std::pair<size_t, size_t>> npcJoinFaults(const Cell &cell, const Template &row) {
  std::vector<Box> places;
  for (const auto &fault : findNpcFaults(cell, row))
    if (fault.betweenShapes) places.push_back(fault.place);
  std::vector<std::pair<size_t, size_t>> pairs;
  if (places.empty()) return pairs;
  std::vector<size_t> cuts;
  for (size_t index = 0; index < cell.rects.size(); ++index)
    if (cell.rects[index].layer == Layer::Licon && cell.rects[index].role == Role::PolyCut) cuts.push_back(index);

  // JOINED PAIRS
  struct Joined {
    std::pair<size_t, size_t> cuts;
    Box around;
    std::vector<Box> bridge;  // what the join adds to the two grown cuts
  };
  std::vector<Joined> joined;
  for (size_t first : cuts)
    for (size_t second : cuts) {
      if (second <= first) continue;
      const Box a = grownBox(cell.rects[first].box, kNpcGrowth);
      const Box b = grownBox(cell.rects[second].box, kNpcGrowth);
      if (a.overlaps(b) || !npcJoined(a, b)) continue;
      joined.push_back({{first, second}, grownBox(a.unite(b), kNpcSpacing / 2),
                        toBoxes(toRegion(drawNpc({}, {a, b})) - toRegion({a, b}))});
    }

  // A place is laid to the pairs whose bridge reaches it, or, where no bridge does, to every joined
  // pair near it.
  std::set<std::pair<size_t, size_t>> chosen;
  for (const auto &place : places) {
    const Box touching = grownBox(place, kGrid);
    bool found = false;
    for (const auto &pair : joined)
      if (std::any_of(pair.bridge.begin(), pair.bridge.end(), [&](const Box &box) { return box.meets(touching); })) {
        chosen.insert(pair.cuts);
        found = true;
      }
    if (found) continue;
    for (const auto &pair : joined)
      if (place.meets(pair.around)) chosen.insert(pair.cuts);
  }
  return {chosen.begin(), chosen.end()};
}

void checkNpc(const Cell &cell, const Template &row) {
  std::vector<std::string> faults = npcFaults(cell, row);
  if (!faults.empty()) infeasibleError(812, "cell " + cell.name + ": " + faults.front());
}

}  // namespace kinrow
