#pragma once

#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <vector>

#include "geometry/geometry.hpp"

namespace kinrow {

namespace gtl = boost::polygon;
using Region = gtl::polygon_90_set_data<Coord>;
using GtlRect = gtl::rectangle_data<Coord>;
using GtlPolygon = gtl::polygon_90_with_holes_data<Coord>;

inline GtlRect toGtl(const Box &box) { return GtlRect(box.x0, box.y0, box.x1, box.y1); }

inline Box fromGtl(const GtlRect &rect) { return {gtl::xl(rect), gtl::yl(rect), gtl::xh(rect), gtl::yh(rect)}; }

inline Region toRegion(const std::vector<Box> &boxes) {
  Region region;
  for (const auto &box : boxes)
    if (!box.empty()) region.insert(toGtl(box));
  return region;
}

// The region as sorted rectangles (Boost.Polygon's default slicing).
inline std::vector<Box> toBoxes(const Region &region) {
  std::vector<GtlRect> pieces;
  region.get_rectangles(pieces);
  std::vector<Box> boxes;
  for (const auto &piece : pieces) boxes.push_back(fromGtl(piece));
  std::sort(boxes.begin(), boxes.end());
  return boxes;
}

}  // namespace kinrow
