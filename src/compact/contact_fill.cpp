#include "compact/contact_fill.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <tuple>

#include "compact/connectivity.hpp"
#include "compact/contact_areas.hpp"
#include "geometry/errors.hpp"

namespace kinrow {

namespace {

constexpr Coord kCut = 170;

// Square (Chebyshev) distance, as Magic measures a spacing at a corner; 0 where boxes meet.
Coord distance(const Box &first, const Box &second) {
  Coord dx = std::max<Coord>({first.x0 - second.x1, second.x0 - first.x1, 0});
  Coord dy = std::max<Coord>({first.y0 - second.y1, second.y0 - first.y1, 0});
  return std::max(dx, dy);
}

// The box that spans the gap between two boxes that do not touch.
Box between(const Box &first, const Box &second) {
  Coord x0 = std::min(first.x1, second.x1), x1 = std::max(first.x0, second.x0);
  Coord y0 = std::min(first.y1, second.y1), y1 = std::max(first.y0, second.y0);
  if (x1 < x0) std::swap(x0, x1);
  if (y1 < y0) std::swap(y0, y1);
  if (x0 == x1) {
    x0 = std::max(first.x0, second.x0);
    x1 = std::min(first.x1, second.x1);
  }
  if (y0 == y1) {
    y0 = std::max(first.y0, second.y0);
    y1 = std::min(first.y1, second.y1);
  }
  return {x0, y0, x1, y1};
}

Box grown(const Box &box, Coord x, Coord y) { return {box.x0 - x, box.y0 - y, box.x1 + x, box.y1 + y}; }

Coord spacingRule(const RuleTable &rules, const Rect &first, const Rect &second) {
  Coord value = 0;
  for (const auto *rule : rules.ofKind(RuleKind::Spacing))
    if ((rule->a.matches(first) && rule->b.matches(second)) || (rule->a.matches(second) && rule->b.matches(first)))
      value = std::max(value, rule->value);
  return value;
}

struct Column {
  std::vector<int> cuts;  // shape indices, bottom to top
  int landing = -1;       // piece of the diffusion or tap below
  Layer layer = Layer::Diff;
  Doping doping = Doping::None;
  Role role = Role::DiffCut;
  int group = -1;
};

class Filler {
 public:
  Filler(std::vector<Shape> &shapes, const Template &row, const RuleTable &rules, Coord width,
         const std::vector<Box> &npc)
      : shapes_(shapes), row_(row), rules_(rules), width_(width), npc_(npc) {}

  FillOutcome run();

 private:
  bool tryCut(const Column &column, const Box &cut, Coord strapFrom, Coord strapUntil);

  std::vector<Shape> &shapes_;
  const Template &row_;
  const RuleTable &rules_;
  Coord width_;
  const std::vector<Box> &npc_;
  Coord gateSpace_ = 0;  // licon.11, held from field poly too
  std::map<int, Region> landings_;  // diffusion pieces without their channels
  FillOutcome outcome_;
};

bool Filler::tryCut(const Column &column, const Box &cut, Coord strapFrom, Coord strapUntil) {
  Rect probe;
  probe.layer = Layer::Licon;
  probe.role = column.role;
  probe.box = cut;

  // ENCLOSURE BY THE DIFFUSION OR TAP
  auto [base, wide] = enclosureRange(rules_, column.layer, probe);
  const Region &landing = landings_[column.landing];
  if (!covered(landing, grown(cut, base, base))) return false;
  if (!covered(landing, grown(cut, wide, base)) && !covered(landing, grown(cut, base, wide))) return false;

  // LICON.13 TO THE NPC
  for (const auto &box : npc_)
    if (distance(cut, box) < kNpcToDiffCut) return false;

  // SPACING TO EVERY OTHER SHAPE
  for (const auto &shape : shapes_) {
    Coord rule = spacingRule(rules_, probe, shape.rect);
    if (isCut(shape.rect.layer) && shape.rect.layer == Layer::Licon) rule = std::max(rule, kGrid);
    if (rule > 0 && distance(cut, shape.rect.box) < rule) return false;
    if (shape.rect.layer == Layer::Poly && distance(cut, shape.rect.box) < gateSpace_) return false;
  }

  // CUTS THAT MAGIC WOULD BRIDGE
  for (const auto &shape : shapes_)
    if (isDiffusionCut(shape) && bridgedOnRead(cut, shape.rect.box)) return false;

  // STRAP OVER THE CUT
  auto [liBase, liWide] = enclosureRange(rules_, Layer::Li, probe);
  Region strap;
  for (const auto &shape : shapes_)
    if (shape.rect.layer == Layer::Li && shape.group == column.group) strap.insert(toGtl(shape.rect.box));
  Box extension{cut.x0 - liBase, std::min(strapFrom, cut.y0 - liWide), cut.x1 + liBase, std::max(strapUntil, cut.y1 + liWide)};
  bool needed = !covered(strap, grown(cut, liBase, liWide)) && !covered(strap, grown(cut, liWide, liBase));
  int joinedPiece = -1;
  if (needed) {
    Coord keep = row_.keepOutOf(Layer::Li);
    if (extension.y0 < keep || extension.y1 > row_.rowHeight - keep || extension.x0 < keep || extension.x1 > width_ - keep)
      return false;
    // li1 of the strap's own polygon joins the extension; any other li1 keeps li.3 from it
    Coord space = rules_.spacing(Layer::Li);
    std::set<int> joined;
    for (const auto &shape : shapes_)
      if (shape.rect.layer == Layer::Li && shape.group == column.group && shape.rect.box.touches(extension))
        joined.insert(shape.piece);
    if (joined.empty()) return false;
    joinedPiece = *joined.begin();

    // The extension runs on to the strap's own li1 just above or below it rather than leave a notch.
    for (const auto &shape : shapes_) {
      const Box &other = shape.rect.box;
      if (shape.rect.layer != Layer::Li || !joined.count(shape.piece) || other.touches(extension)) continue;
      if (std::min(other.x1, extension.x1) - std::max(other.x0, extension.x0) <= 0) continue;
      if (other.y0 >= extension.y1 && other.y0 - extension.y1 < space) extension.y1 = other.y0;
      if (other.y1 <= extension.y0 && extension.y0 - other.y1 < space) extension.y0 = other.y1;
    }

    Region merged = strap;
    merged.insert(toGtl(extension));
    for (const auto &shape : shapes_) {
      if (shape.rect.layer != Layer::Li) continue;
      bool own = joined.count(shape.piece) > 0;
      if (own && shape.rect.box.touches(extension)) continue;
      if (distance(extension, shape.rect.box) >= space) continue;
      // li1 of the strap's own polygon is only a notch where the gap between them is open
      if (!own || shape.rect.box.meets(extension) || !covered(merged, between(extension, shape.rect.box))) return false;
    }
  }

  // ACCEPTED
  Shape added;
  added.kind = Kind::Cut;
  added.rect = probe;
  added.group = column.group;
  shapes_.push_back(added);
  if (needed) {
    Shape piece;
    piece.rect.layer = Layer::Li;
    piece.rect.box = extension;
    piece.group = column.group;
    piece.piece = joinedPiece;
    shapes_.push_back(piece);
  }
  ++outcome_.added;
  return true;
}

FillOutcome Filler::run() {
  if (const Rule *rule = rules_.find("licon.11")) gateSpace_ = rule->value;

  // LANDINGS
  for (const auto &shape : shapes_)
    if ((shape.rect.layer == Layer::Diff || shape.rect.layer == Layer::Tap) && shape.kind != Kind::Gate)
      landings_[shape.piece].insert(toGtl(shape.rect.box));

  // COLUMNS
  std::map<std::tuple<int, Coord, Coord>, Column> columns;
  for (size_t index = 0; index < shapes_.size(); ++index) {
    const Shape &cut = shapes_[index];
    if (cut.kind != Kind::Cut || (cut.rect.role != Role::DiffCut && cut.rect.role != Role::TapCut)) continue;
    Layer layer = cut.rect.role == Role::DiffCut ? Layer::Diff : Layer::Tap;
    int landing = -1;
    Doping doping = Doping::None;
    for (const auto &shape : shapes_)
      if (shape.kind == Kind::Pad && shape.cut == static_cast<int>(index) && shape.rect.layer == layer) {
        landing = shape.piece;
        doping = shape.rect.doping;
      }
    if (landing < 0) continue;
    Column &column = columns[{landing, cut.rect.box.x0, cut.rect.box.x1}];
    column.cuts.push_back(static_cast<int>(index));
    column.landing = landing;
    column.layer = layer;
    column.doping = doping;
    column.role = cut.rect.role;
    column.group = cut.group;
  }

  for (auto &[key, column] : columns) {
    ++outcome_.columns;
    std::sort(column.cuts.begin(), column.cuts.end(),
              [&](int first, int second) { return shapes_[first].rect.box.y0 < shapes_[second].rect.box.y0; });
    std::vector<Box> existing;
    for (int index : column.cuts) existing.push_back(shapes_[index].rect.box);
    // Cuts keep one grid step apart even without licon.2, so a missing rule shows in DRC.
    Coord space = std::max(rules_.spacing(Layer::Licon), kGrid);
    Coord pitch = kCut + space;

    // BETWEEN THE CUTS
    for (size_t index = 0; index + 1 < existing.size(); ++index) {
      const Box &below = existing[index];
      const Box &above = existing[index + 1];
      Coord gap = above.y0 - below.y1;
      Coord count = (gap - space) / pitch;
      if (count <= 0) continue;
      Coord step = floorToGrid((gap - count * kCut) / (count + 1));
      for (Coord number = 0; number < count; ++number) {
        Coord y0 = below.y1 + step + number * (kCut + step);
        Box cut{below.x0, y0, below.x1, y0 + kCut};
        if (!tryCut(column, cut, below.y0, above.y1)) ++outcome_.dropped;
      }
    }

    // PAST THE ENDS
    for (int direction : {1, -1}) {
      Box last = direction > 0 ? existing.back() : existing.front();
      while (true) {
        Coord y0 = last.y0 + direction * pitch;
        Box cut{last.x0, y0, last.x1, y0 + kCut};
        Coord from = direction > 0 ? last.y0 : cut.y0;
        Coord until = direction > 0 ? cut.y1 : last.y1;
        if (!tryCut(column, cut, from, until)) {
          ++outcome_.dropped;
          break;
        }
        last = cut;
      }
    }
  }
  return outcome_;
}

}  // namespace

FillOutcome fillContacts(std::vector<Shape> &shapes, const Template &row, const RuleTable &rules, Coord width,
                         const std::vector<Box> &npc) {
  std::vector<int> before;
  for (const auto &shape : shapes) before.push_back(shape.group);
  size_t count = shapes.size();

  FillOutcome outcome = Filler(shapes, row, rules, width, npc).run();

  // NETS AFTER THE FILL
  Cell probe = shapesAsCell(shapes);
  std::vector<int> after = partition(probe);
  std::map<int, int> forward, backward;
  for (size_t index = 0; index < shapes.size(); ++index) {
    int old = index < count ? before[index] : shapes[index].group;
    int now = after[index];
    if (old < 0 && now < 0) continue;
    std::string where = describe(shapes[index]);
    auto seen = forward.find(old);
    auto back = backward.find(now);
    if ((seen != forward.end() && seen->second != now) || (back != backward.end() && back->second != old))
      infeasibleError(806, "the contact fill changed the nets at " + where);
    forward[old] = now;
    backward[now] = old;
  }
  return outcome;
}

}  // namespace kinrow
