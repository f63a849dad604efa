#pragma once

#include <optional>
#include <string>
#include <vector>

#include "compact/shapes.hpp"
#include "geometry/region.hpp"

namespace kinrow {

// What is compared after each pass and after the contact fill: the devices that poly over
// diffusion makes, and the width and area of every merged polygon.

// A place where a region breaks Magic's width rule (Euclidean): from each left edge the material
// must run `width` to the right, and from each bottom edge `width` up, and within `width` of the
// top (or left) end where the corner beyond it, outside the edge, holds material. `edge` is the edge,
// `missing` the bounding box of what the checked area lacks. With `along` set, only the runs along
// that axis are checked, without the corners, which need both axes placed.
struct NarrowPlace {
  Box edge;
  Box missing;
};
std::vector<NarrowPlace> narrowPlaces(const Region &region, Coord width, std::optional<Axis> along = std::nullopt);

// A channel where poly crosses diffusion in the shapes: its box, whether it is one rectangle, and
// the gate shapes (Kind::Gate on diff) that lie in it.
struct Channel {
  Box box;
  bool rectangular = true;
  std::vector<size_t> gates;
};
std::vector<Channel> findChannels(const std::vector<Shape> &shapes);

// Recognises the devices again and compares them with the targets: a channel that no gate made, a
// gate whose channel grew, and a device drawn at another width or length each stop the tool (exit 2,
// KR-0807) naming the device and its shapes. Then every merged polygon of diff, tap, poly, li1 and
// met1 must hold its layer's width (KR-0808) and area (KR-0809). `stage` names the pass. After the x
// pass (`along` X) only widths along x are judged and areas not at all, since the y pass has yet to
// set heights.
void checkLayout(const std::vector<Shape> &shapes, const Context &context, const std::string &stage,
                 std::optional<Axis> along = std::nullopt);

}  // namespace kinrow
