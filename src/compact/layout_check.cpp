#include "compact/layout_check.hpp"

#include <algorithm>
#include <map>

#include "geometry/errors.hpp"

namespace kinrow {

using namespace boost::polygon::operators;

namespace {

// The shapes of the listed layers that meet a box, for a message.
std::string shapesAt(const std::vector<Shape> &shapes, const Box &box, std::initializer_list<Layer> layers) {
  std::string text;
  int listed = 0;
  for (size_t index = 0; index < shapes.size(); ++index) {
    const Shape &shape = shapes[index];
    if (std::find(layers.begin(), layers.end(), shape.rect.layer) == layers.end()) continue;
    if (!shape.rect.box.meets(box)) continue;
    if (listed == 6) {
      text += ", ...";
      break;
    }
    text += (listed ? ", " : "") + describe(shape) + " #" + std::to_string(index);
    ++listed;
  }
  return text.empty() ? "no shapes" : text;
}

Box extentsOf(const GtlPolygon &polygon) {
  GtlRect box;
  gtl::extents(box, polygon);
  return fromGtl(box);
}

}  // namespace

// WIDTH
// Magic's width rule is an edge rule on the edges where material begins, going right or up: from a
// left edge the material must run `width` to the right, from a bottom edge `width` up. Where the
// corner beyond the top end of a left edge (or the left end of a bottom edge), outside the edge,
// holds material, the check runs on past that end. With Euclidean DRC, as the kit's Magic setup has
// it, what lacks there counts only within `width` of the edge's end. Right and top edges are not
// checked, since the left and bottom ones already span every run.
std::vector<NarrowPlace> narrowPlaces(const Region &region, Coord width, std::optional<Axis> along) {
  std::vector<NarrowPlace> places;
  for (Axis axis : {Axis::X, Axis::Y}) {
    if (along && *along != axis) continue;
    const Coord dx = axis == Axis::X ? 1 : 0;
    const Coord dy = axis == Axis::Y ? 1 : 0;
    Region outside = region;
    outside.move(dx, dy);  // points whose neighbour to the left (or below) is material
    Region strips = region;
    strips -= outside;  // 1 nm of material along each left (or bottom) edge
    for (const Box &strip : toBoxes(strips)) {
      Box edge, corner, check;
      Coord cornerX, cornerY;  // the end of the edge past which the check may run
      if (axis == Axis::X) {
        edge = {strip.x0, strip.y0, strip.x0, strip.y1};
        corner = {strip.x0 - 1, strip.y1, strip.x0, strip.y1 + 1};
        check = {strip.x0, strip.y0, strip.x0 + width, strip.y1};
        cornerX = strip.x0;
        cornerY = strip.y1;
      } else {
        edge = {strip.x0, strip.y0, strip.x1, strip.y0};
        corner = {strip.x0 - 1, strip.y0 - 1, strip.x0, strip.y0};
        check = {strip.x0, strip.y0, strip.x1, strip.y0 + width};
        cornerX = strip.x0;
        cornerY = strip.y0;
      }
      const bool extended = !along && covered(region, corner);
      if (extended && axis == Axis::X) check.y1 += width;
      if (extended && axis == Axis::Y) check.x0 -= width;

      Region missing;
      missing.insert(toGtl(check));
      missing -= region;
      Box bounds;
      bool found = false;
      for (const Box &piece : toBoxes(missing)) {
        // past the end: only what lies within `width` of the corner counts
        const bool beyond = axis == Axis::X ? piece.y0 >= cornerY : piece.x1 <= cornerX;
        if (extended && beyond) {
          const double gapX = axis == Axis::X ? std::max<Coord>(0, piece.x0 - cornerX) : cornerX - piece.x1;
          const double gapY = axis == Axis::X ? piece.y0 - cornerY : std::max<Coord>(0, piece.y0 - cornerY);
          if (gapX * gapX + gapY * gapY >= static_cast<double>(width) * static_cast<double>(width)) continue;
        }
        bounds = found ? bounds.unite(piece) : piece;
        found = true;
      }
      if (found) places.push_back({edge, bounds});
    }
  }
  return places;
}

// DEVICES
std::vector<Channel> findChannels(const std::vector<Shape> &shapes) {
  Region poly, diff;
  for (const auto &shape : shapes) {
    if (shape.rect.layer == Layer::Poly) poly.insert(toGtl(shape.rect.box));
    if (shape.rect.layer == Layer::Diff) diff.insert(toGtl(shape.rect.box));
  }
  Region crossing = poly;
  crossing &= diff;
  std::vector<GtlPolygon> polygons;
  crossing.get(polygons);

  std::vector<Channel> channels;
  for (const auto &polygon : polygons) {
    Channel channel;
    channel.box = extentsOf(polygon);
    channel.rectangular = static_cast<Coord>(gtl::area(polygon)) == channel.box.width() * channel.box.height();
    for (size_t index = 0; index < shapes.size(); ++index) {
      const Shape &shape = shapes[index];
      if (shape.kind == Kind::Gate && shape.rect.layer == Layer::Diff && channel.box.contains(shape.rect.box))
        channel.gates.push_back(index);
    }
    channels.push_back(channel);
  }
  std::sort(channels.begin(), channels.end(),
            [](const Channel &first, const Channel &second) { return first.box < second.box; });
  return channels;
}

namespace {

// Source and drain diffusion along the whole of both sides of a channel, so that Magic extracts the
// drawn width, diffusion past the gate by poly.7 and poly past the diffusion by poly.8.
void checkSurroundings(const std::vector<Shape> &shapes, const Box &gate, bool vertical, const std::string &name,
                       const std::string &stage, const RuleTable &rules) {
  Region poly, diff;
  for (const auto &shape : shapes) {
    if (shape.rect.layer == Layer::Poly) poly.insert(toGtl(shape.rect.box));
    if (shape.rect.layer == Layer::Diff) diff.insert(toGtl(shape.rect.box));
  }
  for (const auto *rule : rules.ofKind(RuleKind::Extension)) {
    const bool diffPast = rule->a.layer == Layer::Diff;
    const Region &region = diffPast ? diff : poly;
    const Coord reach = rule->value;
    // diffusion runs past the gate along the current, poly past the diffusion across it
    const bool alongX = vertical == diffPast;
    const Box sides[2] = {alongX ? Box{gate.x0 - reach, gate.y0, gate.x0, gate.y1} : Box{gate.x0, gate.y0 - reach, gate.x1, gate.y0},
                          alongX ? Box{gate.x1, gate.y0, gate.x1 + reach, gate.y1} : Box{gate.x0, gate.y1, gate.x1, gate.y1 + reach}};
    for (const Box &side : sides)
      if (!covered(region, side))
        infeasibleError(807, "after " + stage + ", device " + name + " lacks " + (diffPast ? "diffusion" : "poly") +
                                 " within " + formatBox(side) + ", " + formatUm(reach) + " um past its " +
                                 (diffPast ? "gate" : "diffusion") + " by " + rule->name + ": " +
                                 shapesAt(shapes, side, {Layer::Poly, Layer::Diff}));
  }
}

void checkDevices(const std::vector<Shape> &shapes, const Context &context, const std::string &stage,
                  std::optional<Axis> along) {
  const RuleTable &rules = *context.rules;
  std::vector<int> found(context.targets.size(), 0);
  for (const auto &channel : findChannels(shapes)) {
    const std::string where = shapesAt(shapes, channel.box, {Layer::Poly, Layer::Diff});
    if (channel.gates.empty())
      infeasibleError(807, "after " + stage + ", poly crosses diffusion at " + formatBox(channel.box) +
                               ", a device that the target schematic does not hold: " + where);
    if (channel.gates.size() > 1) {
      std::string names;
      for (size_t gate : channel.gates)
        names += (names.empty() ? "" : " and ") + context.targets.at(shapes[gate].rect.device).name;
      infeasibleError(807, "after " + stage + ", devices " + names + " share one channel " +
                               formatBox(channel.box) + ": " + where);
    }
    const Shape &gate = shapes[channel.gates.front()];
    const DeviceTarget &target = context.targets.at(gate.rect.device);
    if (!channel.rectangular || channel.box != gate.rect.box)
      infeasibleError(807, "after " + stage + ", device " + target.name + " has a channel of " +
                               formatBox(channel.box) + (channel.rectangular ? "" : " (not a rectangle)") +
                               " where its gate is " + formatBox(gate.rect.box) + ": " + where);
    const Device &device = context.devices.at(gate.rect.device);
    Coord width = device.verticalGate ? channel.box.height() : channel.box.width();
    Coord length = device.verticalGate ? channel.box.width() : channel.box.height();
    // Before the y pass the channel still has its source extent across the axis not yet placed.
    if (along && (*along == Axis::X) != device.verticalGate) length = target.length;
    if (along && (*along == Axis::X) == device.verticalGate) width = target.width;
    if (width != target.width || length != target.length)
      infeasibleError(807, "after " + stage + ", device " + target.name + " is " + formatUm(width) + " x " +
                               formatUm(length) + " um, not its target " + formatUm(target.width) + " x " +
                               formatUm(target.length) + " um: " + where);
    if (!along) checkSurroundings(shapes, channel.box, device.verticalGate, target.name, stage, rules);
    ++found[gate.rect.device];
  }
  for (size_t device = 0; device < found.size(); ++device)
    if (found[device] == 0)
      infeasibleError(807, "after " + stage + ", device " + context.targets[device].name +
                               " has no channel: its gate poly and diffusion no longer cross");
}

void checkPolygons(const std::vector<Shape> &shapes, const RuleTable &rules, const std::string &stage,
                   std::optional<Axis> along) {
  for (Layer layer : {Layer::Diff, Layer::Tap, Layer::Poly, Layer::Li, Layer::Met1}) {
    Region region;
    for (const auto &shape : shapes)
      if (shape.rect.layer == layer) region.insert(toGtl(shape.rect.box));
    if (region.empty()) continue;
    const std::string name(layerName(layer));

    for (const auto *rule : rules.ofKind(RuleKind::Width)) {
      if (rule->a.layer != layer) continue;
      std::vector<NarrowPlace> places = narrowPlaces(region, rule->value, along);
      if (places.empty()) continue;
      const NarrowPlace &place = places.front();
      infeasibleError(808, "after " + stage + ", " + name + " is narrower than " + rule->name + " (" +
                               formatUm(rule->value) + " um) at the edge " + formatBox(place.edge) + ", lacking " +
                               formatBox(place.missing) + ": " + shapesAt(shapes, place.missing, {layer}));
    }

    for (const auto *rule : rules.ofKind(RuleKind::Area)) {
      if (rule->a.layer != layer || along) continue;
      std::vector<GtlPolygon> polygons;
      region.get(polygons);
      for (const auto &polygon : polygons) {
        const Coord area = static_cast<Coord>(gtl::area(polygon));
        if (area >= rule->value) continue;
        const Box box = extentsOf(polygon);
        infeasibleError(809, "after " + stage + ", " + name + " " + formatBox(box) + " has " +
                                 std::to_string(area) + " nm2, less than " + rule->name + " (" +
                                 std::to_string(rule->value) + " nm2): " + shapesAt(shapes, box, {layer}));
      }
    }
  }
}

// Every cut keeps its enclosure by each layer it joins: the Enclosure rules on every side, the
// EnclosureAdjacent ones on both sides of one axis.
void checkEnclosures(const std::vector<Shape> &shapes, const RuleTable &rules, const std::string &stage) {
  std::map<Layer, Region> regions;
  for (const auto &shape : shapes)
    if (!isCut(shape.rect.layer)) regions[shape.rect.layer].insert(toGtl(shape.rect.box));
  for (const auto &cut : shapes) {
    if (cut.kind != Kind::Cut) continue;
    const Box &box = cut.rect.box;
    for (const auto &rule : rules.all()) {
      if (rule.kind != RuleKind::Enclosure && rule.kind != RuleKind::EnclosureAdjacent) continue;
      if (!rule.b.matches(cut.rect)) continue;
      const Region &region = regions[rule.a.layer];
      const Coord need = rule.value;
      const bool sides[4] = {covered(region, {box.x0 - need, box.y0, box.x0, box.y1}),
                             covered(region, {box.x1, box.y0, box.x1 + need, box.y1}),
                             covered(region, {box.x0, box.y0 - need, box.x1, box.y0}),
                             covered(region, {box.x0, box.y1, box.x1, box.y1 + need})};
      const bool held = rule.kind == RuleKind::Enclosure ? sides[0] && sides[1] && sides[2] && sides[3]
                                                         : (sides[0] && sides[1]) || (sides[2] && sides[3]);
      if (held) continue;
      const std::string name(layerName(rule.a.layer));
      infeasibleError(810, "after " + stage + ", " + std::string(layerName(cut.rect.layer)) + " " + formatBox(box) +
                               " is not enclosed by " + name + " by " + formatUm(need) + " um " +
                               (rule.kind == RuleKind::Enclosure ? "on every side" : "on both sides of one axis") +
                               " (" + rule.name + "): " + shapesAt(shapes, box.unite({box.x0 - need, box.y0 - need,
                                                                                       box.x1 + need, box.y1 + need}),
                                                                  {rule.a.layer}));
    }
  }
}

}  // namespace

void checkLayout(const std::vector<Shape> &shapes, const Context &context, const std::string &stage,
                 std::optional<Axis> along) {
  checkDevices(shapes, context, stage, along);
  checkPolygons(shapes, *context.rules, stage, along);
  if (!along) checkEnclosures(shapes, *context.rules, stage);
}

}  // namespace kinrow
