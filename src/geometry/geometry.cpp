#include "geometry/geometry.hpp"

#include <algorithm>
#include <array>
#include <cstdio>
#include <tuple>

#include "geometry/errors.hpp"

namespace kinrow {

// LAYER TABLE
namespace {

struct LayerEntry {
  Layer layer;
  const char *name;
  GdsPair drawing;
  GdsPair pin;
  GdsPair label;
};

constexpr GdsPair kNone{-1, -1};

const std::array<LayerEntry, static_cast<size_t>(Layer::Count)> kLayers = {{
    {Layer::Nwell, "nwell", {64, 20}, {64, 16}, {64, 5}},
    {Layer::Pwell, "pwell", {64, 44}, {122, 16}, {64, 59}},
    {Layer::Diff, "diff", {65, 20}, kNone, kNone},
    {Layer::Tap, "tap", {65, 44}, kNone, kNone},
    {Layer::Poly, "poly", {66, 20}, kNone, kNone},
    {Layer::Licon, "licon1", {66, 44}, kNone, kNone},
    {Layer::Li, "li1", {67, 20}, {67, 16}, {67, 5}},
    {Layer::Mcon, "mcon", {67, 44}, kNone, kNone},
    {Layer::Met1, "met1", {68, 20}, {68, 16}, {68, 5}},
    {Layer::Nsdm, "nsdm", {93, 44}, kNone, kNone},
    {Layer::Psdm, "psdm", {94, 20}, kNone, kNone},
    {Layer::Npc, "npc", {95, 20}, kNone, kNone},
    {Layer::Lvtn, "lvtn", {125, 44}, kNone, kNone},
    {Layer::Hvtp, "hvtp", {78, 44}, kNone, kNone},
    {Layer::Standardc, "areaid.standardc", {81, 4}, kNone, kNone},
    {Layer::Boundary, "prBoundary", {235, 4}, kNone, kNone},
}};

const LayerEntry &entry(Layer layer) { return kLayers.at(static_cast<size_t>(layer)); }

}  // namespace

std::string_view layerName(Layer layer) { return entry(layer).name; }

std::optional<Layer> layerFromName(std::string_view name) {
  for (const auto &item : kLayers)
    if (name == item.name) return item.layer;
  return std::nullopt;
}

GdsPair gdsDrawing(Layer layer) { return entry(layer).drawing; }

std::optional<GdsPair> gdsPin(Layer layer) {
  if (entry(layer).pin.layer < 0) return std::nullopt;
  return entry(layer).pin;
}

std::optional<GdsPair> gdsLabel(Layer layer) {
  if (entry(layer).label.layer < 0) return std::nullopt;
  return entry(layer).label;
}

bool isCut(Layer layer) { return layer == Layer::Licon || layer == Layer::Mcon; }

bool isBand(Layer layer) {
  switch (layer) {
    case Layer::Nwell:
    case Layer::Pwell:
    case Layer::Nsdm:
    case Layer::Psdm:
    case Layer::Npc:
    case Layer::Lvtn:
    case Layer::Hvtp:
    case Layer::Standardc:
    case Layer::Boundary:
      return true;
    default:
      return false;
  }
}

// GRID
Coord floorToGrid(Coord value) {
  Coord remainder = value % kGrid;
  if (remainder < 0) remainder += kGrid;
  return value - remainder;
}

Coord ceilToGrid(Coord value) {
  Coord floored = floorToGrid(value);
  return floored == value ? value : floored + kGrid;
}

// BOX
bool Box::operator<(const Box &other) const {
  return std::tie(x0, y0, x1, y1) < std::tie(other.x0, other.y0, other.x1, other.y1);
}

bool Box::meets(const Box &other) const {
  return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
}

bool Box::touches(const Box &other) const {
  if (!meets(other)) return false;
  Coord overlapX = std::min(x1, other.x1) - std::max(x0, other.x0);
  Coord overlapY = std::min(y1, other.y1) - std::max(y0, other.y0);
  return overlapX > 0 || overlapY > 0;
}

bool Box::overlaps(const Box &other) const {
  return std::min(x1, other.x1) > std::max(x0, other.x0) && std::min(y1, other.y1) > std::max(y0, other.y0);
}

bool Box::contains(const Box &other) const {
  return x0 <= other.x0 && y0 <= other.y0 && other.x1 <= x1 && other.y1 <= y1;
}

Box Box::intersect(const Box &other) const {
  return {std::max(x0, other.x0), std::max(y0, other.y0), std::min(x1, other.x1), std::min(y1, other.y1)};
}

Box Box::unite(const Box &other) const {
  return {std::min(x0, other.x0), std::min(y0, other.y0), std::max(x1, other.x1), std::max(y1, other.y1)};
}

std::vector<const Rect *> Cell::onLayer(Layer layer) const {
  std::vector<const Rect *> found;
  for (const auto &rect : rects)
    if (rect.layer == layer) found.push_back(&rect);
  return found;
}

// MEETING PAIRS
std::vector<std::pair<int, int>> meetingPairs(const std::vector<Box> &boxes) {
  std::vector<int> order(boxes.size());
  for (size_t index = 0; index < order.size(); ++index) order[index] = static_cast<int>(index);
  std::sort(order.begin(), order.end(), [&](int first, int second) {
    if (boxes[first].x0 != boxes[second].x0) return boxes[first].x0 < boxes[second].x0;
    return first < second;
  });

  std::vector<std::pair<int, int>> pairs;
  for (size_t position = 0; position < order.size(); ++position) {
    const Box &box = boxes[order[position]];
    for (size_t next = position + 1; next < order.size(); ++next) {
      const Box &other = boxes[order[next]];
      if (other.x0 > box.x1) break;
      if (!box.meets(other)) continue;
      pairs.push_back({std::min(order[position], order[next]), std::max(order[position], order[next])});
    }
  }
  std::sort(pairs.begin(), pairs.end());
  return pairs;
}

// FORMATTING
std::string formatUm(Coord value) {
  char text[32];
  const char *sign = value < 0 ? "-" : "";
  Coord magnitude = value < 0 ? -value : value;
  std::snprintf(text, sizeof text, "%s%lld.%03lld", sign, static_cast<long long>(magnitude / 1000),
                static_cast<long long>(magnitude % 1000));
  return text;
}

std::string formatBox(const Box &box) {
  return "(" + formatUm(box.x0) + " " + formatUm(box.y0) + ") (" + formatUm(box.x1) + " " + formatUm(box.y1) + ")";
}

std::string placeOf(const Cell &cell, int line) {
  if (cell.file.empty() || line <= 0) return "";
  return cell.file + ":" + std::to_string(line) + ": ";
}

// ERRORS
std::string Error::tagged() const {
  char tag[16];
  std::snprintf(tag, sizeof tag, "KR-%04d", id_);
  return std::string(tag) + ": " + what();
}

void inputError(int id, const std::string &text) { throw Error(id, kExitBadInput, text); }

void infeasibleError(int id, const std::string &text) { throw Error(id, kExitInfeasible, text); }

}  // namespace kinrow
