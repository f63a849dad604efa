#include "compact/polygon_rules.hpp"

#include <algorithm>
#include <tuple>

namespace kinrow {

namespace {

constexpr Coord kOrderGap = kGrid;  // different nets and cuts never touch, whatever the rule table says

bool fieldPoly(const Shape &shape) { return shape.rect.layer == Layer::Poly && shape.rect.role == Role::Plain; }
bool plainDiff(const Shape &shape) { return shape.rect.layer == Layer::Diff && shape.rect.role == Role::Plain; }

Coord overlapLength(Coord low1, Coord high1, Coord low2, Coord high2) { return std::min(high1, high2) - std::max(low1, low2); }

}  // namespace

PairRules::PairRules(const std::vector<Shape> &shapes, const RuleTable &rules, Axis axis)
    : shapes_(shapes), rules_(rules), axis_(axis), touchedGates_(shapes.size()) {
  // CLASSES
  std::map<std::tuple<Layer, Doping, Role>, int> numbers;
  for (size_t index = 0; index < shapes.size(); ++index) {
    const Rect &rect = shapes[index].rect;
    auto key = std::make_tuple(rect.layer, rect.doping, rect.role);
    auto found = numbers.find(key);
    if (found == numbers.end()) {
      found = numbers.emplace(key, static_cast<int>(representative_.size())).first;
      representative_.push_back(static_cast<int>(index));
    }
    classes_.push_back(found->second);
  }

  // LAYER REGIONS
  for (const auto &shape : shapes) regions_[shape.rect.layer].insert(toGtl(shape.rect.box));

  // GATE CORNERS
  for (const auto &shape : shapes)
    if (shape.kind == Kind::Gate && shape.rect.layer == Layer::Diff) pieceDevices_[shape.piece].insert(shape.rect.device);
  std::vector<Box> boxes;
  for (const auto &shape : shapes) boxes.push_back(shape.rect.box);
  for (const auto &[first, second] : meetingPairs(boxes))
    for (auto [poly, gate] : {std::make_pair(first, second), std::make_pair(second, first)}) {
      if (!fieldPoly(shapes[poly]) || shapes[gate].kind != Kind::Gate || shapes[gate].rect.layer != Layer::Poly) continue;
      const Box &a = shapes[poly].rect.box;
      const Box &g = shapes[gate].rect.box;
      bool endOn = (a.y1 == g.y0 || a.y0 == g.y1) && overlapLength(a.x0, a.x1, g.x0, g.x1) > 0;
      if (endOn) touchedGates_[poly].push_back(gate);
    }
}

PairRules::Gap PairRules::spacing(int first, int second) const {
  auto key = std::make_pair(std::min(classes_[first], classes_[second]), std::max(classes_[first], classes_[second]));
  auto cached = spacingCache_.find(key);
  if (cached != spacingCache_.end()) return cached->second;
  const Rect &a = shapes_[first].rect;
  const Rect &b = shapes_[second].rect;
  Gap gap;
  for (const auto *rule : rules_.ofKind(RuleKind::Spacing)) {
    bool applies = (rule->a.matches(a) && rule->b.matches(b)) || (rule->a.matches(b) && rule->b.matches(a));
    if (applies && rule->value > gap.value) gap = {rule->value, rule->name};
  }
  spacingCache_[key] = gap;
  return gap;
}

Coord PairRules::reach(int firstClass, int secondClass) const {
  int first = representative_.at(firstClass);
  int second = representative_.at(secondClass);
  Coord value = spacing(first, second).value;
  if (shapes_[first].rect.layer == shapes_[second].rect.layer) value = std::max<Coord>(value, 1);
  if (shapes_[first].rect.role == Role::PolyCut && shapes_[second].rect.role == Role::PolyCut)
    value = std::max(value, kNpcReach);
  return value;
}

bool PairRules::gateCorner(int poly, int diff) const {
  const Box &p = shapes_[poly].rect.box;
  const Box &d = shapes_[diff].rect.box;
  if (overlapLength(p.x0, p.x1, d.x0, d.x1) > 0 || overlapLength(p.y0, p.y1, d.y0, d.y1) > 0) return false;
  auto devices = pieceDevices_.find(shapes_[diff].piece);
  if (devices == pieceDevices_.end()) return false;
  for (int gate : touchedGates_[poly]) {
    if (!devices->second.count(shapes_[gate].rect.device)) continue;
    const Box &g = shapes_[gate].rect.box;
    bool towardGate = p.y1 == g.y0 ? d.y0 >= p.y1 : d.y1 <= p.y0;
    bool left = d.x1 <= p.x0 && p.x0 >= g.x0;
    bool right = d.x0 >= p.x1 && p.x1 <= g.x1;
    if (towardGate && (left || right)) return true;
  }
  return false;
}

Need PairRules::need(int first, int second) const {
  const Shape &a = shapes_[first];
  const Shape &b = shapes_[second];
  const Box &boxA = a.rect.box;
  const Box &boxB = b.rect.box;
  Coord across = crossGap(boxA, boxB, axis_);
  Gap gap = spacing(first, second);
  Need result;

  // POLY CUTS AND THEIR NPC
  // Two poly cuts drawn kNpcReach apart stay that far apart. Closer pairs rely on Magic bridging
  // their npc and are left as they come.
  if (a.rect.role == Role::PolyCut && b.rect.role == Role::PolyCut && a.kind == Kind::Cut && b.kind == Kind::Cut) {
    Coord along = low(boxB, axis_) - high(boxA, axis_);
    if (std::max(along, across) >= kNpcReach && across < kNpcReach)
      return {true, kNpcReach, "npc.2 + licon.15", true, false};
  }

  // ONE LAYER
  // Bumps of npc keep npc.2 from each other where they are apart and are joined where not; the
  // compactor holds them (addBumpPairs).
  if (a.rect.layer == Layer::Npc && b.rect.layer == Layer::Npc) return result;
  if (a.rect.layer == b.rect.layer) {
    if (boxA.meets(boxB)) return result;
    if (gap.value > 0 && across < gap.value) {
      bool filled = false;
      if (a.piece == b.piece) {
        // only a notch between facing edges of one polygon keeps the spacing
        filled = true;
        Coord from = high(boxA, axis_);
        Coord until = low(boxB, axis_);
        Coord crossFrom = std::max(crossLow(boxA, axis_), crossLow(boxB, axis_));
        Coord crossUntil = std::min(crossHigh(boxA, axis_), crossHigh(boxB, axis_));
        if (crossUntil > crossFrom) {
          Box between = axis_ == Axis::X ? Box{from, crossFrom, until, crossUntil} : Box{crossFrom, from, crossUntil, until};
          filled = covered(regions_.at(a.rect.layer), between);
        }
      }
      if (!filled) result = {true, gap.value, gap.rule, a.piece != b.piece};
    }
    // Cuts never touch each other either, so a missing cut rule leaves a gap for DRC to see
    // instead of one long cut.
    if (across <= 0 && (a.group != b.group || isCut(a.rect.layer)) && result.value < kOrderGap)
      result = {true, kOrderGap, "order of different nets and of cuts", false};
    return result;
  }

  // TWO LAYERS
  if (gap.value <= 0) return result;
  bool poly4 = (fieldPoly(a) && plainDiff(b)) || (plainDiff(a) && fieldPoly(b));
  if (poly4) {
    if (boxA.overlaps(boxB)) return result;
    if (fieldPoly(a) ? gateCorner(first, second) : gateCorner(second, first))
      return {true, 0, gap.rule + " relieved at a gate corner", false};
  } else if (boxA.meets(boxB)) {
    return result;
  }
  if (across < gap.value) result = {true, gap.value, gap.rule, true};
  return result;
}

}  // namespace kinrow
