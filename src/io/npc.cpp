#include "io/npc.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <tuple>

#include <boost/polygon/polygon.hpp>

#include "geometry/errors.hpp"
#include "geometry/region.hpp"

namespace kinrow {

namespace {

using namespace gtl::operators;

constexpr Coord kInfinity = Coord{1} << 40;

// NPC RECIPE
constexpr Coord kPolyCutGrow = 100;
constexpr Coord kDiffCutGrow = 90;
constexpr Coord kBridgeSpacing = 270;
constexpr Coord kBridgeWidth = 270;
constexpr Coord kClose = 130;

// REGIONS


std::vector<Box> grownBoxes(const std::vector<Box> &boxes, Coord distance) {
  std::vector<Box> grown;
  for (const auto &box : boxes)
    grown.push_back({box.x0 - distance, box.y0 - distance, box.x1 + distance, box.y1 + distance});
  return grown;
}

// Square erosion: the complement inside a frame is grown and taken away.
Region shrunk(const Region &region, Coord distance) {
  std::vector<Box> boxes = toBoxes(region);
  if (boxes.empty()) return region;
  Box frame = boxes.front();
  for (const auto &box : boxes) frame = frame.unite(box);
  frame = {frame.x0 - 2 * distance, frame.y0 - 2 * distance, frame.x1 + 2 * distance, frame.y1 + 2 * distance};
  Region space = toRegion({frame}) - region;
  return region - toRegion(grownBoxes(toBoxes(space), distance));
}

// TILE PLANE
// Magic keeps a plane as maximal horizontal strips of solid and space tiles ("corner stitching"). The bridge
// operator looks at tile corners and takes the first tile that its area search meets, so both the strips and
// the search order are rebuilt here exactly.
struct Tile {
  Coord x0, y0, x1, y1;
  bool solid;
};

class TilePlane {
 public:
  explicit TilePlane(const std::vector<Box> &solids);

  const std::vector<Tile> &tiles() const { return tiles_; }
  const Tile *at(Coord x, Coord y) const;
  bool solidAt(Coord x, Coord y) const {
    const Tile *tile = at(x, y);
    return tile && tile->solid;
  }
  std::vector<const Tile *> search(const Box &area) const;

 private:
  void enumerateRight(const Tile *first, Coord bottom, const Box &area, std::vector<const Tile *> &order) const;

  std::vector<Tile> tiles_;
};

TilePlane::TilePlane(const std::vector<Box> &solids) {
  std::vector<Coord> ys = {-kInfinity, kInfinity};
  for (const auto &box : solids) {
    ys.push_back(box.y0);
    ys.push_back(box.y1);
  }
  std::sort(ys.begin(), ys.end());
  ys.erase(std::unique(ys.begin(), ys.end()), ys.end());

  std::map<std::tuple<Coord, Coord, bool>, size_t> open;
  for (size_t band = 0; band + 1 < ys.size(); ++band) {
    const Coord low = ys[band];
    const Coord high = ys[band + 1];

    // solid spans of this band
    std::vector<std::pair<Coord, Coord>> spans;
    for (const auto &box : solids)
      if (box.y0 <= low && box.y1 >= high) spans.push_back({box.x0, box.x1});
    std::sort(spans.begin(), spans.end());
    std::vector<std::pair<Coord, Coord>> merged;
    for (const auto &span : spans) {
      if (!merged.empty() && span.first <= merged.back().second)
        merged.back().second = std::max(merged.back().second, span.second);
      else
        merged.push_back(span);
    }

    // strips, joined to the strip below when the span is the same
    std::vector<std::tuple<Coord, Coord, bool>> strips;
    Coord x = -kInfinity;
    for (const auto &span : merged) {
      if (span.first > x) strips.push_back({x, span.first, false});
      strips.push_back({span.first, span.second, true});
      x = span.second;
    }
    if (x < kInfinity) strips.push_back({x, kInfinity, false});

    std::map<std::tuple<Coord, Coord, bool>, size_t> next;
    for (const auto &strip : strips) {
      auto found = open.find(strip);
      if (found != open.end()) {
        tiles_[found->second].y1 = high;
        next[strip] = found->second;
      } else {
        tiles_.push_back({std::get<0>(strip), low, std::get<1>(strip), high, std::get<2>(strip)});
        next[strip] = tiles_.size() - 1;
      }
    }
    open = std::move(next);
  }
}

const Tile *TilePlane::at(Coord x, Coord y) const {
  for (const auto &tile : tiles_)
    if (tile.x0 <= x && x < tile.x1 && tile.y0 <= y && y < tile.y1) return &tile;
  return nullptr;
}

// Magic's area search: down the left edge of the area, and from each tile found there, recursively along the
// right edges toward the right.
std::vector<const Tile *> TilePlane::search(const Box &area) const {
  std::vector<const Tile *> order;
  Coord here = area.y1 - 1;
  const Tile *tile = at(area.x0, here);
  while (tile && here >= area.y0) {
    here = tile->y0 - 1;
    const Tile *next = at(area.x0, here);
    order.push_back(tile);
    if (tile->x1 < area.x1) enumerateRight(at(tile->x1, tile->y1 - 1), tile->y0, area, order);
    tile = next;
  }
  return order;
}

void TilePlane::enumerateRight(const Tile *first, Coord bottom, const Box &area,
                               std::vector<const Tile *> &order) const {
  const bool atBottom = bottom <= area.y0;
  const Coord searchBottom = std::max(bottom, area.y0);
  const Tile *tile = first;
  Coord nextTop = tile ? tile->y1 : -kInfinity;
  while (tile && nextTop > searchBottom) {
    const Tile *below = at(tile->x0, tile->y0 - 1);
    nextTop = below ? below->y1 : -kInfinity;
    if (tile->y0 < area.y1 && (atBottom || tile->y0 >= bottom)) {
      order.push_back(tile);
      if (tile->x1 < area.x1) enumerateRight(at(tile->x1, tile->y1 - 1), tile->y0, area, order);
    }
    tile = below;
  }
}

// BRIDGE SHAPES
struct Point {
  Coord x, y;
};

Coord isqrtCeil(Coord value) {
  if (value <= 0) return 0;
  Coord root = static_cast<Coord>(std::sqrt(static_cast<double>(value)));
  while (root * root > value) --root;
  while (root * root < value) ++root;
  return root;
}

Coord ceilHalf(Coord value) { return value >= 0 ? (value + 1) / 2 : -((-value) / 2); }

// The bridge between corner p and corner q, widened along y, in the frame where q lies up and right of p.
// Sizes are whole nanometres rounded up, and the box is then rounded outward to the 5 nm grid, as Magic does.
Box bridgeAlongY(Point p, Point q, Coord width, bool spacePass) {
  const Coord dx = q.x - p.x;
  const Coord dy = q.y - p.y;
  const Coord gap = std::abs(dy);
  const Coord widen = gap < width ? ceilHalf(width - gap) : 0;
  const Coord low = std::min(p.y, q.y) - widen;
  const Coord high = std::max(p.y, q.y) + widen;
  Coord left = 0;
  Coord right = 0;
  if (spacePass) {
    const Coord span = gap < width ? isqrtCeil(width * width - dy * dy) : 0;
    const Coord overhang = ceilHalf(span - dx);
    const Coord rise = gap + widen;
    const Coord reach = rise < width ? isqrtCeil(width * width - rise * rise) : 0;
    left = std::min(q.x - reach, p.x - overhang);
    right = std::max(p.x + reach, q.x + overhang);
  } else {
    const Coord rise = p.y - low;
    const Coord reach = rise < width ? isqrtCeil(width * width - rise * rise) : 0;
    left = std::min(p.x, q.x) - reach;
    right = std::max(p.x, q.x) + reach;
  }
  return {floorToGrid(left), floorToGrid(low), ceilToGrid(right), ceilToGrid(high)};
}

// Corner p of the tile, corner q of the tile found by the search; a south-east pair is mirrored in y first.
// Which axis is widened follows Magic's output, which differs between the solid and the space pass.
Box bridgeBox(Point p, Point q, Coord width, bool spacePass, bool southEast) {
  if (southEast) {
    p.y = -p.y;
    q.y = -q.y;
  }
  const Coord dx = q.x - p.x;
  const Coord dy = q.y - p.y;
  bool alongX = false;
  if (spacePass)
    alongX = (dx < 0 && dy < 0) || dx > dy;
  else if (dx < 0)
    alongX = dy >= 0;
  else
    alongX = dy >= 0 && dx > dy;

  Box box;
  if (alongX) {
    const Box turned = bridgeAlongY({p.y, p.x}, {q.y, q.x}, width, spacePass);
    box = {turned.y0, turned.x0, turned.y1, turned.x1};
  } else {
    box = bridgeAlongY(p, q, width, spacePass);
  }
  if (southEast) box = {box.x0, -box.y1, box.x1, -box.y0};
  return box;
}

}  // namespace

// BRIDGE
std::vector<Box> magicBridge(const std::vector<Box> &shapes, Coord spacing, Coord width) {
  const std::vector<Box> merged = toBoxes(toRegion(shapes));
  const TilePlane plane(merged);
  std::vector<Box> result = merged;

  for (const auto &tile : plane.tiles()) {
    if (tile.x1 >= kInfinity) continue;
    const bool solid = tile.solid;
    bool northEast = false;
    bool southEast = false;
    Box northArea;
    Box southArea;
    if (solid) {
      northEast = !plane.solidAt(tile.x1 - 1, tile.y1) && !plane.solidAt(tile.x1, tile.y1 - 1);
      // Magic looks below the bottom-left corner here, not the bottom-right one; its output depends on it.
      southEast = !plane.solidAt(tile.x1, tile.y0) && !plane.solidAt(tile.x0, tile.y0 - 1);
      northArea = {tile.x1 - width, tile.y1 - width, tile.x1 + spacing, tile.y1 + spacing};
      southArea = {tile.x1 - width, tile.y0 - spacing, tile.x1 + spacing, tile.y0 + width};
    } else {
      northEast = plane.solidAt(tile.x1 - 1, tile.y1) && plane.solidAt(tile.x1, tile.y1 - 1);
      southEast = plane.solidAt(tile.x1, tile.y0) && plane.solidAt(tile.x1 - 1, tile.y0 - 1);
      northArea = {tile.x1 - spacing, tile.y1 - spacing, tile.x1 + width, tile.y1 + width};
      southArea = {tile.x1 - spacing, tile.y0 - width, tile.x1 + width, tile.y0 + spacing};
    }

    // outside or inside corner to the north-east
    if (northEast) {
      for (const Tile *other : plane.search(northArea)) {
        if (other == &tile || other->solid != solid) continue;
        if (other->x0 <= northArea.x0 || other->y0 <= northArea.y0) continue;
        if (plane.solidAt(other->x0, other->y0 - 1) == solid) continue;
        result.push_back(bridgeBox({tile.x1, tile.y1}, {other->x0, other->y0}, width, !solid, false));
        break;
      }
    }

    // and to the south-east
    if (southEast) {
      for (const Tile *other : plane.search(southArea)) {
        if (other == &tile || other->solid != solid) continue;
        if (other->x0 <= southArea.x0 || other->y1 >= southArea.y1) continue;
        if (plane.solidAt(other->x0, other->y1) == solid) continue;
        if (plane.solidAt(other->x0 - 1, other->y1 - 1) == solid) continue;
        result.push_back(bridgeBox({tile.x1, tile.y0}, {other->x0, other->y1}, width, !solid, true));
        break;
      }
    }
  }
  return toBoxes(toRegion(result));
}

std::vector<Box> magicClose(const std::vector<Box> &shapes, Coord distance) {
  Region region = toRegion(grownBoxes(toBoxes(toRegion(shapes)), distance));
  return toBoxes(shrunk(region, distance));
}

// NPC
std::vector<Box> generateNpc(const Cell &cell) {
  std::vector<Box> polyCuts;
  std::vector<Box> diffCuts;
  for (const auto &rect : cell.rects) {
    if (rect.layer != Layer::Licon) continue;
    switch (rect.role) {
      case Role::PolyCut:
        polyCuts.push_back(rect.box);
        break;
      case Role::DiffCut:
      case Role::TapCut:
        diffCuts.push_back(rect.box);
        break;
      default:
        inputError(303, "cell " + cell.name + ": licon cut at " + formatBox(rect.box) +
                            " is marked as neither a diff, tap nor poly cut");
    }
  }
  if (polyCuts.empty()) return {};

  Region npc = toRegion(grownBoxes(polyCuts, kPolyCutGrow));
  npc = toRegion(magicBridge(toBoxes(npc), kBridgeSpacing, kBridgeWidth));
  npc = npc - toRegion(grownBoxes(diffCuts, kDiffCutGrow));
  npc = toRegion(magicBridge(toBoxes(npc), kBridgeSpacing, kBridgeWidth));
  return magicClose(toBoxes(npc), kClose);
}

}  // namespace kinrow
