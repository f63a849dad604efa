#include "compact/contact_areas.hpp"

#include <algorithm>
#include <map>
#include <utility>

namespace kinrow {

namespace {

bool partlyOverlapping(Coord firstLow, Coord firstHigh, Coord secondLow, Coord secondHigh) {
  bool overlap = std::min(firstHigh, secondHigh) > std::max(firstLow, secondLow);
  return overlap && (firstLow != secondLow || firstHigh != secondHigh);
}

Coord gapBetween(Coord firstLow, Coord firstHigh, Coord secondLow, Coord secondHigh) {
  return std::max(secondLow - firstHigh, firstLow - secondHigh);
}

}  // namespace

bool isDiffusionCut(const Shape &shape) {
  return shape.kind == Kind::Cut && shape.rect.layer == Layer::Licon &&
         (shape.rect.role == Role::DiffCut || shape.rect.role == Role::TapCut);
}

bool bridgedOnRead(const Box &first, const Box &second) {
  Coord reach = kContactMerge + kGrid;
  if (partlyOverlapping(first.x0, first.x1, second.x0, second.x1) &&
      gapBetween(first.y0, first.y1, second.y0, second.y1) < reach)
    return true;
  return partlyOverlapping(first.y0, first.y1, second.y0, second.y1) &&
         gapBetween(first.x0, first.x1, second.x0, second.x1) < reach;
}

std::vector<CutTie> contactAreaTies(const std::vector<Shape> &shapes, Axis axis) {
  // CUTS BY DIFFUSION
  std::map<int, std::vector<int>> byLanding;
  for (const auto &shape : shapes)
    if (shape.kind == Kind::Pad && (shape.rect.layer == Layer::Diff || shape.rect.layer == Layer::Tap) &&
        isDiffusionCut(shapes.at(shape.cut)))
      byLanding[shape.piece].push_back(shape.cut);

  std::vector<CutTie> ties;
  for (const auto &[landing, cuts] : byLanding)
    for (size_t one = 0; one < cuts.size(); ++one)
      for (size_t other = one + 1; other < cuts.size(); ++other) {
        int first = cuts[one];
        int second = cuts[other];
        const Box *a = &shapes[first].rect.box;
        const Box *b = &shapes[second].rect.box;
        if (high(*b, axis) <= low(*a, axis)) {
          std::swap(first, second);
          std::swap(a, b);
        }
        bool ordered = high(*a, axis) <= low(*b, axis);
        bool equalSpans = low(*a, axis) == low(*b, axis) && high(*a, axis) == high(*b, axis);
        Coord across = crossGap(*a, *b, axis);

        // OVERLAPPING IN PART ACROSS THE PASS
        if (ordered && partlyOverlapping(crossLow(*a, axis), crossHigh(*a, axis), crossLow(*b, axis), crossHigh(*b, axis)))
          ties.push_back({first, second, kContactMerge + kGrid, false});

        // ONE MERGE DISTANCE APART ACROSS THE PASS
        if (across >= kContactMerge && across < kContactMerge + kGrid) {
          if (equalSpans) ties.push_back({first, second, 0, true});
          else if (ordered) ties.push_back({first, second, 0, false});
        }
      }
  return ties;
}

}  // namespace kinrow
