#include "io/mag.hpp"

#include <algorithm>
#include <charconv>
#include <filesystem>
#include <fstream>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geometry/errors.hpp"

namespace kinrow {

namespace {

namespace gtl = boost::polygon;

constexpr Coord kMagicUnit = 5;  // nm per unit at magscale 1 2
constexpr Coord kCutSize = 170;
constexpr Coord kLiconSpace = 170;
constexpr Coord kMconSpace = 190;
constexpr long long kCoordinateLimit = 1000000000;

// TYPE TABLE
enum class TypeKind { Paint, Contact, Device };

struct MagicType {
  const char *names;  // the tech file's name, then its aliases
  TypeKind kind;
  Layer layer;        // paint layer, or the cut of a contact
  Doping doping;      // of the diff or tap below a contact, or of a device
  Role role;          // role of a contact's cut
  Layer lower;        // contact only
  Layer upper;        // contact only
  Coord cutSpace;     // contact only
  const char *model;  // device only
};

const MagicType kTypes[] = {
    {"ndiff,ndiffusion,ndif", TypeKind::Paint, Layer::Diff, Doping::N, Role::Plain, Layer::Diff, Layer::Diff, 0, ""},
    {"pdiff,pdiffusion,pdif", TypeKind::Paint, Layer::Diff, Doping::P, Role::Plain, Layer::Diff, Layer::Diff, 0, ""},
    {"psubdiff,psubstratepdiff,ppdiff,ppd,psd,ptap", TypeKind::Paint, Layer::Tap, Doping::P, Role::Plain, Layer::Tap,
     Layer::Tap, 0, ""},
    {"nsubdiff,nsubstratendiff,nndiff,nnd,nsd,ntap", TypeKind::Paint, Layer::Tap, Doping::N, Role::Plain, Layer::Tap,
     Layer::Tap, 0, ""},
    {"poly,p,polysilicon", TypeKind::Paint, Layer::Poly, Doping::None, Role::Plain, Layer::Poly, Layer::Poly, 0, ""},
    {"locali,li1,li", TypeKind::Paint, Layer::Li, Doping::None, Role::Plain, Layer::Li, Layer::Li, 0, ""},
    {"metal1,m1,met1", TypeKind::Paint, Layer::Met1, Doping::None, Role::Plain, Layer::Met1, Layer::Met1, 0, ""},
    {"nwell,nw", TypeKind::Paint, Layer::Nwell, Doping::None, Role::Plain, Layer::Nwell, Layer::Nwell, 0, ""},
    {"pwell,pw", TypeKind::Paint, Layer::Pwell, Doping::None, Role::Plain, Layer::Pwell, Layer::Pwell, 0, ""},

    {"ndiffc,ndcontact,ndc", TypeKind::Contact, Layer::Licon, Doping::N, Role::DiffCut, Layer::Diff, Layer::Li,
     kLiconSpace, ""},
    {"pdiffc,pdcontact,pdc", TypeKind::Contact, Layer::Licon, Doping::P, Role::DiffCut, Layer::Diff, Layer::Li,
     kLiconSpace, ""},
    {"psubdiffcont,psubstratepcontact,psc,ptapc", TypeKind::Contact, Layer::Licon, Doping::P, Role::TapCut,
     Layer::Tap, Layer::Li, kLiconSpace, ""},
    {"nsubdiffcont,nsubstratencontact,nsc,ntapc", TypeKind::Contact, Layer::Licon, Doping::N, Role::TapCut,
     Layer::Tap, Layer::Li, kLiconSpace, ""},
    {"polycont,pc,pcontact,polycut,polyc", TypeKind::Contact, Layer::Licon, Doping::None, Role::PolyCut, Layer::Poly,
     Layer::Li, kLiconSpace, ""},
    {"viali,vial,mcon,m1c,v0", TypeKind::Contact, Layer::Mcon, Doping::None, Role::Plain, Layer::Li, Layer::Met1,
     kMconSpace, ""},

    {"scnmos,scntransistor,scnfet", TypeKind::Device, Layer::Diff, Doping::N, Role::Gate, Layer::Diff, Layer::Poly, 0,
     "nfet_01v8"},
    {"nmos,ntransistor,nfet", TypeKind::Device, Layer::Diff, Doping::N, Role::Gate, Layer::Diff, Layer::Poly, 0,
     "nfet_01v8"},
    {"nmoslvt,nfetlvt", TypeKind::Device, Layer::Diff, Doping::N, Role::Gate, Layer::Diff, Layer::Poly, 0,
     "nfet_01v8_lvt"},
    {"scpmoshvt,scpfethvt", TypeKind::Device, Layer::Diff, Doping::P, Role::Gate, Layer::Diff, Layer::Poly, 0,
     "pfet_01v8_hvt"},
    {"pmoshvt,pfethvt", TypeKind::Device, Layer::Diff, Doping::P, Role::Gate, Layer::Diff, Layer::Poly, 0,
     "pfet_01v8_hvt"},
    {"pmos,ptransistor,pfet", TypeKind::Device, Layer::Diff, Doping::P, Role::Gate, Layer::Diff, Layer::Poly, 0,
     "pfet_01v8"},
};

const MagicType *findType(const std::string &name) {
  for (const auto &type : kTypes) {
    std::istringstream names(type.names);
    std::string alias;
    while (std::getline(names, alias, ','))
      if (alias == name) return &type;
  }
  return nullptr;
}

// Labels on a contact name the layer above the cut, labels on a channel the poly.
Layer labelLayer(const MagicType &type) {
  switch (type.kind) {
    case TypeKind::Contact:
      return type.upper;
    case TypeKind::Device:
      return Layer::Poly;
    default:
      return type.layer;
  }
}

// PORT WORDS
// Magic writes a port's use (signal, power) before its class (input, output); Label keeps them as portClass and
// portUse in that order.
const std::set<std::string> kPortClasses = {"default", "analog", "signal", "digital", "power",
                                            "ground",  "clock",  "reset",  "scan",    "tieoff"};
const std::set<std::string> kPortUses = {"default",       "input", "output",      "tristate",
                                         "bidirectional", "inout", "feedthrough", "feedthru"};
const std::set<std::string> kPortShapes = {"abutment", "ring", "feedthrough"};

const std::set<std::string> kDroppedProperties = {"GDS_FILE", "GDS_START", "GDS_END", "path"};

struct Tile {
  Box box;
  int line = 0;
};

// Touching tiles of one type, merged.
struct Region {
  Box box;
  int line = 0;  // first tile's line
  bool rectangular = true;
};

std::vector<std::string> splitWords(const std::string &line) {
  std::istringstream stream(line);
  std::vector<std::string> words;
  std::string word;
  while (stream >> word) words.push_back(word);
  return words;
}

Coord floorHalf(Coord doubled) { return doubled >= 0 ? doubled / 2 : -((-doubled + 1) / 2); }

// Cut positions along one side of a contact, as squares-grid places them.
std::vector<Coord> cutStarts(Coord low, Coord high, Coord space) {
  const Coord length = high - low;
  const Coord count = (length + space) / (kCutSize + space);
  std::vector<Coord> starts;
  if (count < 1) return starts;
  const Coord span = count * kCutSize + (count - 1) * space;
  const Coord first = floorToGrid(floorHalf(2 * low + length - span));
  for (Coord index = 0; index < count; ++index) starts.push_back(first + index * (kCutSize + space));
  return starts;
}

// READER
class MagReader {
 public:
  explicit MagReader(std::string path) : path_(std::move(path)) {}

  Cell read();

 private:
  [[noreturn]] void fail(int id, const std::string &text) const {
    inputError(id, path_ + ":" + std::to_string(line_) + ": " + text);
  }
  [[noreturn]] void failAt(int id, int line, const std::string &text) const {
    inputError(id, path_ + ":" + std::to_string(line) + ": " + text);
  }

  void readHeader(const std::vector<std::string> &words);
  void readSection(const std::vector<std::string> &words);
  void readPaint(const std::vector<std::string> &words);
  void readLabel(const std::vector<std::string> &words);
  void readPort(const std::vector<std::string> &words);
  void readProperty(const std::vector<std::string> &words);

  Coord coordinate(const std::string &word) const;
  Box box(const std::vector<std::string> &words, size_t first, bool allowEmpty) const;

  void addPaint(const MagicType &type);
  void addContacts(const MagicType &type);
  void addDevices();
  void orientDevice(Device &device, int line) const;
  void checkEndcaps(const Device &device, const MagicType &type) const;
  void checkSides(const Device &device, const MagicType &type) const;
  void checkOverlaps() const;

  std::string path_;
  int line_ = 0;
  bool sawMagic_ = false;
  bool sawTech_ = false;
  bool sawScale_ = false;
  std::string section_;
  const MagicType *paintType_ = nullptr;
  int portLabel_ = -1;  // label that a port line may follow
  bool outlineSet_ = false;
  std::map<const MagicType *, std::vector<Tile>> tiles_;
  Cell cell_;
};

Coord MagReader::coordinate(const std::string &word) const {
  long long value = 0;
  const char *end = word.data() + word.size();
  auto [stop, status] = std::from_chars(word.data(), end, value);
  if (status != std::errc() || stop != end || value > kCoordinateLimit || value < -kCoordinateLimit)
    fail(207, "coordinate '" + word + "' is not an integer in Magic units");
  return static_cast<Coord>(value) * kMagicUnit;
}

Box MagReader::box(const std::vector<std::string> &words, size_t first, bool allowEmpty) const {
  Box result{coordinate(words[first]), coordinate(words[first + 1]), coordinate(words[first + 2]),
             coordinate(words[first + 3])};
  const bool inverted = allowEmpty ? (result.x0 > result.x1 || result.y0 > result.y1) : result.empty();
  if (inverted)
    fail(208, "box " + words[first] + " " + words[first + 1] + " " + words[first + 2] + " " + words[first + 3] +
                  " has x0 >= x1 or y0 >= y1");
  return result;
}

void MagReader::readHeader(const std::vector<std::string> &words) {
  if (!sawMagic_) {
    if (words.size() != 1 || words[0] != "magic") fail(202, "missing header line 'magic'");
    sawMagic_ = true;
    return;
  }
  if (words[0] == "tech") {
    if (words.size() != 2) fail(206, "line does not parse as 'tech NAME'");
    if (words[1] != "sky130A") fail(203, "technology '" + words[1] + "' is not sky130A");
    sawTech_ = true;
  } else if (words[0] == "magscale") {
    if (words.size() != 3) fail(206, "line does not parse as 'magscale N D'");
    if (words[1] != "1" || words[2] != "2")
      fail(204, "magscale " + words[1] + " " + words[2] + " is off the 5 nm grid (only magscale 1 2 is read)");
    sawScale_ = true;
  } else if (words[0] == "timestamp") {
    if (words.size() != 2) fail(206, "line does not parse as 'timestamp N'");
  } else if (words[0] == "use") {
    fail(217, "subcell instance '" + (words.size() > 1 ? words[1] : std::string()) + "' is not supported");
  } else {
    fail(206, "line does not parse: '" + words[0] + "'");
  }
}

void MagReader::readSection(const std::vector<std::string> &words) {
  if (words.size() != 3 || words[2] != ">>") fail(206, "section line does not parse");
  if (!sawTech_) fail(202, "missing header line 'tech sky130A'");
  if (!sawScale_) fail(202, "missing header line 'magscale 1 2'");
  section_ = words[1];
  paintType_ = nullptr;
  portLabel_ = -1;
  if (section_ == "labels" || section_ == "properties" || section_ == "end") return;
  paintType_ = findType(section_);
  if (!paintType_) fail(205, "unknown type '" + section_ + "'");
}

void MagReader::readPaint(const std::vector<std::string> &words) {
  if (words[0] == "tri") fail(209, "non-Manhattan shape 'tri' on " + section_);
  if (words[0] == "use") fail(217, "subcell instance '" + (words.size() > 1 ? words[1] : std::string()) +
                                       "' is not supported");
  if (words[0] != "rect" || words.size() != 5) fail(206, "line does not parse as 'rect x0 y0 x1 y1'");
  tiles_[paintType_].push_back({box(words, 1, false), line_});
}

void MagReader::readLabel(const std::vector<std::string> &words) {
  if (words[0] == "port") {
    readPort(words);
    return;
  }
  if (words[0] != "rlabel" && words[0] != "flabel") fail(206, "label line does not parse");

  const bool sticky = words.size() > 2 && words[2] == "s";
  const size_t expected = (words[0] == "rlabel" ? 8 : 13) + (sticky ? 1 : 0);
  if (words.size() != expected) fail(206, words[0] + " line does not parse");
  const size_t first = sticky ? 3 : 2;
  const Box place = box(words, first, true);

  portLabel_ = -1;
  if (words[1] == "comment") return;
  const MagicType *type = findType(words[1]);
  if (!type) fail(216, "label '" + words.back() + "' is on unknown type '" + words[1] + "'");

  Label label;
  label.text = words.back();
  label.layer = labelLayer(*type);
  label.box = place;
  cell_.labels.push_back(label);
  portLabel_ = static_cast<int>(cell_.labels.size()) - 1;
}

void MagReader::readPort(const std::vector<std::string> &words) {
  if (portLabel_ < 0) fail(206, "port line does not follow a label");
  if (words.size() < 2) fail(206, "port line does not parse");
  Label &label = cell_.labels[portLabel_];
  int index = 0;
  auto [stop, status] = std::from_chars(words[1].data(), words[1].data() + words[1].size(), index);
  if (status != std::errc() || stop != words[1].data() + words[1].size())
    fail(206, "port number '" + words[1] + "' is not an integer");

  size_t next = 2;
  if (next < words.size() && words[next].find_first_not_of("nsew") == std::string::npos) ++next;
  if (next < words.size() && kPortClasses.count(words[next])) label.portClass = words[next++];
  if (next < words.size() && kPortUses.count(words[next])) label.portUse = words[next++];
  if (next < words.size() && kPortShapes.count(words[next])) label.abutment = words[next++] == "abutment";
  if (next != words.size()) fail(206, "port word '" + words[next] + "' does not parse");

  if (index < 1) fail(221, "port number " + words[1] + " of " + label.text + " is not a positive integer");
  for (const auto &other : cell_.labels) {
    if (!other.port) continue;
    if (other.text == label.text && other.portIndex != index)
      fail(221, "port " + label.text + " is numbered " + words[1] + " here and " +
                    std::to_string(other.portIndex) + " on an earlier label");
    if (other.text != label.text && other.portIndex == index)
      fail(221, "port number " + words[1] + " is given to both " + other.text + " and " + label.text);
  }
  label.port = true;
  label.portIndex = index;
  portLabel_ = -1;
}

void MagReader::readProperty(const std::vector<std::string> &words) {
  if (words[0] != "string" || words.size() < 2) fail(206, "property line does not parse as 'string KEY VALUE'");
  const std::string &key = words[1];
  if (key == "FIXED_BBOX") {
    if (words.size() != 6) fail(211, "FIXED_BBOX does not hold four coordinates");
    cell_.outline = box(words, 2, false);
    outlineSet_ = true;
    return;
  }
  if (kDroppedProperties.count(key)) return;

  std::string value;
  for (size_t index = 2; index < words.size(); ++index) value += (index > 2 ? " " : "") + words[index];
  cell_.properties[key] = value;
}

// TILE MERGING
// Magic splits a drawn shape into tiles, so tiles of one type that share an edge or area are merged back.
std::vector<Region> mergeTiles(const std::vector<Tile> &tiles) {
  std::vector<size_t> parent(tiles.size());
  std::iota(parent.begin(), parent.end(), size_t{0});
  auto root = [&parent](size_t item) {
    while (parent[item] != item) item = parent[item] = parent[parent[item]];
    return item;
  };
  for (size_t first = 0; first < tiles.size(); ++first)
    for (size_t second = first + 1; second < tiles.size(); ++second) {
      if (!tiles[first].box.touches(tiles[second].box)) continue;
      const size_t low = std::min(root(first), root(second));
      const size_t high = std::max(root(first), root(second));
      parent[high] = low;
    }

  std::map<size_t, std::vector<const Tile *>> groups;
  for (size_t index = 0; index < tiles.size(); ++index) groups[root(index)].push_back(&tiles[index]);

  std::vector<Region> regions;
  for (const auto &[key, group] : groups) {
    gtl::polygon_90_set_data<Coord> merged;
    Region region{group.front()->box, group.front()->line, true};
    for (const Tile *tile : group) {
      merged.insert(gtl::rectangle_data<Coord>(tile->box.x0, tile->box.y0, tile->box.x1, tile->box.y1));
      region.box = region.box.unite(tile->box);
      region.line = std::min(region.line, tile->line);
    }
    std::vector<gtl::rectangle_data<Coord>> pieces;
    merged.get_rectangles(pieces);
    region.rectangular = pieces.size() == 1;
    regions.push_back(region);
  }
  return regions;
}

std::string primaryName(const MagicType &type) {
  const std::string names = type.names;
  return names.substr(0, names.find(','));
}

void MagReader::addPaint(const MagicType &type) {
  for (const auto &tile : tiles_[&type]) {
    Rect rect;
    rect.layer = type.layer;
    rect.box = tile.box;
    rect.doping = type.doping;
    rect.line = tile.line;
    cell_.rects.push_back(rect);
  }
}

// CONTACTS
void MagReader::addContacts(const MagicType &type) {
  const std::string name = primaryName(type);
  for (const auto &region : mergeTiles(tiles_[&type])) {
    if (!region.rectangular)
      failAt(212, region.line, name + " region within " + formatBox(region.box) + " is not a rectangle");
    const auto columns = cutStarts(region.box.x0, region.box.x1, type.cutSpace);
    const auto rows = cutStarts(region.box.y0, region.box.y1, type.cutSpace);
    if (columns.empty() || rows.empty())
      failAt(213, region.line, name + " " + formatBox(region.box) + " is smaller than one " + formatUm(kCutSize) +
                                   " um cut");

    Rect lower;
    lower.layer = type.lower;
    lower.box = region.box;
    lower.doping = type.doping;
    lower.line = region.line;
    cell_.rects.push_back(lower);

    Rect upper;
    upper.layer = type.upper;
    upper.box = region.box;
    upper.line = region.line;
    cell_.rects.push_back(upper);

    for (Coord y : rows)
      for (Coord x : columns) {
        Rect cut;
        cut.layer = type.layer;
        cut.box = {x, y, x + kCutSize, y + kCutSize};
        cut.role = type.role;
        cut.line = region.line;
        cell_.rects.push_back(cut);
      }
  }
}

// DEVICES
void MagReader::addDevices() {
  struct Channel {
    Region region;
    const MagicType *type;
  };
  std::vector<Channel> channels;
  for (const auto &type : kTypes) {
    if (type.kind != TypeKind::Device) continue;
    for (const auto &region : mergeTiles(tiles_[&type])) {
      if (!region.rectangular)
        failAt(214, region.line,
               primaryName(type) + " channel within " + formatBox(region.box) + " is not a rectangle");
      channels.push_back({region, &type});
    }
  }
  std::sort(channels.begin(), channels.end(),
            [](const Channel &first, const Channel &second) { return first.region.box < second.region.box; });

  for (const auto &channel : channels) {
    const int index = static_cast<int>(cell_.devices.size());
    Device device;
    device.model = channel.type->model;
    device.type = channel.type->doping;
    device.gate = channel.region.box;
    device.line = channel.region.line;
    orientDevice(device, channel.region.line);
    checkEndcaps(device, *channel.type);
    checkSides(device, *channel.type);
    cell_.devices.push_back(device);

    Rect diff;
    diff.layer = Layer::Diff;
    diff.box = device.gate;
    diff.doping = device.type;
    diff.role = Role::Gate;
    diff.device = index;
    diff.line = channel.region.line;
    cell_.rects.push_back(diff);

    Rect poly = diff;
    poly.layer = Layer::Poly;
    poly.doping = Doping::None;
    cell_.rects.push_back(poly);
  }
}

// The side on which source and drain diff meets the channel sets the gate direction.
void MagReader::orientDevice(Device &device, int line) const {
  const Box &gate = device.gate;
  bool sideways = false;
  bool endways = false;
  for (const auto &rect : cell_.rects) {
    if (rect.layer != Layer::Diff || rect.role == Role::Gate) continue;
    const Box &diff = rect.box;
    const bool spanY = std::min(diff.y1, gate.y1) > std::max(diff.y0, gate.y0);
    const bool spanX = std::min(diff.x1, gate.x1) > std::max(diff.x0, gate.x0);
    if (spanY && ((diff.x0 < gate.x0 && diff.x1 >= gate.x0) || (diff.x0 <= gate.x1 && diff.x1 > gate.x1)))
      sideways = true;
    if (spanX && ((diff.y0 < gate.y0 && diff.y1 >= gate.y0) || (diff.y0 <= gate.y1 && diff.y1 > gate.y1)))
      endways = true;
  }
  if (sideways == endways)
    failAt(215, line,
           device.model + " channel " + formatBox(gate) +
               (sideways ? " has diff on all four sides: its gate poly stops inside the diffusion"
                         : " has no source or drain diff beside it"));

  device.verticalGate = sideways;
  device.width = sideways ? gate.height() : gate.width();
  device.length = sideways ? gate.width() : gate.height();
}

// EDGES OF A CHANNEL
// How much of one edge of a box the given tiles cover from just beyond it. `acrossY` says that the edge
// runs along x (the top or bottom), `far` picks the top (or right) edge over the bottom (or left).
Coord coveredBeyond(const Box &box, bool acrossY, bool far, const std::vector<Box> &tiles) {
  const Coord from = acrossY ? box.x0 : box.y0;
  const Coord until = acrossY ? box.x1 : box.y1;
  const Coord edge = acrossY ? (far ? box.y1 : box.y0) : (far ? box.x1 : box.x0);
  std::vector<std::pair<Coord, Coord>> spans;
  for (const auto &tile : tiles) {
    const Coord low = acrossY ? tile.y0 : tile.x0;
    const Coord high = acrossY ? tile.y1 : tile.x1;
    const bool beyond = far ? (low <= edge && high > edge) : (low < edge && high >= edge);
    if (beyond) spans.push_back({std::max(from, acrossY ? tile.x0 : tile.y0), std::min(until, acrossY ? tile.x1 : tile.y1)});
  }
  std::sort(spans.begin(), spans.end());
  Coord reach = from, covered = 0;
  for (const auto &[low, high] : spans) {
    if (high <= reach) continue;
    covered += high - std::max(low, reach);
    reach = high;
  }
  return covered;
}

// ENDCAPS
// Poly must run on past both ends of a channel. A gate that stops at the diffusion edge has no endcap,
// and the compactor cannot grow one that was never drawn.
void MagReader::checkEndcaps(const Device &device, const MagicType &type) const {
  std::vector<Box> poly;
  for (const auto &[tileType, tiles] : tiles_)
    if (tileType->layer == Layer::Poly || (tileType->kind == TypeKind::Contact && tileType->lower == Layer::Poly))
      for (const auto &tile : tiles) poly.push_back(tile.box);
  // the ends are the y edges of a vertical gate, the x edges of a horizontal one
  const bool vertical = device.verticalGate;
  const Box &gate = device.gate;
  for (bool far : {false, true})
    if (coveredBeyond(gate, vertical, far, poly) < (vertical ? gate.width() : gate.height()))
      failAt(219, device.line,
             primaryName(type) + " channel " + formatBox(gate) + " has no poly past its " +
                 (vertical ? (far ? "top" : "bottom") : (far ? "right" : "left")) +
                 " end: the gate stops at the diffusion edge without an endcap");
}

// SOURCE AND DRAIN
// Magic takes a device's width from the length of channel edge that its source and drain share, so
// diffusion must run along the whole of both sides of the channel for the drawn width to be the one
// extracted.
void MagReader::checkSides(const Device &device, const MagicType &type) const {
  std::vector<Box> diff;
  for (const auto &[tileType, tiles] : tiles_) {
    const Layer layer = tileType->kind == TypeKind::Contact ? tileType->lower : tileType->layer;
    if (tileType->kind == TypeKind::Device || layer != Layer::Diff || tileType->doping != type.doping) continue;
    for (const auto &tile : tiles) diff.push_back(tile.box);
  }
  // the sides are the x edges of a vertical gate, the y edges of a horizontal one
  const bool vertical = device.verticalGate;
  const Box &gate = device.gate;
  const Coord length = vertical ? gate.height() : gate.width();
  for (bool far : {false, true}) {
    const Coord covered = coveredBeyond(gate, !vertical, far, diff);
    if (covered < length)
      failAt(220, device.line,
             primaryName(type) + " channel " + formatBox(gate) + " has diffusion along " + formatUm(covered) +
                 " um of its " + formatUm(length) + " um " +
                 (vertical ? (far ? "right" : "left") : (far ? "top" : "bottom")) +
                 " side, so Magic would extract another width");
  }
}

// OVERLAPS
// Magic keeps one type per place on its active plane, and a file it wrote never holds two overlapping
// tiles there. Overlapping tiles of two materials (poly over diffusion or a diffusion contact, n over p
// diffusion) would be painted into a type that this reader does not see, so they are refused.
std::string activeMaterial(const MagicType &type) {
  if (type.kind == TypeKind::Device) return primaryName(type);
  const Layer layer = type.kind == TypeKind::Contact ? type.lower : type.layer;
  switch (layer) {
    case Layer::Diff:
      return type.doping == Doping::N ? "n diffusion" : "p diffusion";
    case Layer::Tap:
      return type.doping == Doping::N ? "n tap" : "p tap";
    case Layer::Poly:
      return "poly";
    default:
      return "";
  }
}

void MagReader::checkOverlaps() const {
  struct Placed {
    const Tile *tile;
    const MagicType *type;
    std::string material;
  };
  std::vector<Placed> active;
  for (const auto &[type, tiles] : tiles_) {
    std::string material = activeMaterial(*type);
    if (material.empty()) continue;
    for (const auto &tile : tiles) active.push_back({&tile, type, material});
  }
  std::sort(active.begin(), active.end(),
            [](const Placed &first, const Placed &second) { return first.tile->line < second.tile->line; });
  // The pair whose later tile comes first in the file is named.
  const Placed *earlier = nullptr;
  const Placed *later = nullptr;
  for (size_t first = 0; first < active.size(); ++first)
    for (size_t second = first + 1; second < active.size(); ++second) {
      const Placed &a = active[first];
      const Placed &b = active[second];
      if (a.material == b.material || !a.tile->box.overlaps(b.tile->box)) continue;
      if (later && later->tile->line <= b.tile->line) continue;
      earlier = &a;
      later = &b;
    }
  if (later) {
    const Placed &a = *earlier;
    const Placed &b = *later;
    failAt(218, b.tile->line,
             primaryName(*b.type) + " " + formatBox(b.tile->box) + " overlaps " + primaryName(*a.type) + " " +
                 formatBox(a.tile->box) + " of line " + std::to_string(a.tile->line) +
                 "; Magic would paint them into one type, which kinrow does not read");
  }
}

// FILE
Cell MagReader::read() {
  std::ifstream input(path_);
  if (!input) inputError(201, path_ + ": cannot open the .mag file");

  bool ended = false;
  std::string text;
  while (std::getline(input, text)) {
    ++line_;
    const auto words = splitWords(text);
    if (words.empty()) continue;

    if (words[0] == "<<") {
      readSection(words);
      if (section_ == "end") {
        ended = true;
        break;
      }
    } else if (section_.empty()) {
      readHeader(words);
    } else if (section_ == "labels") {
      readLabel(words);
    } else if (section_ == "properties") {
      readProperty(words);
    } else {
      readPaint(words);
    }
  }

  line_ = std::max(line_, 1);
  if (!sawMagic_) fail(202, "missing header line 'magic'");
  if (!ended) fail(210, "file ends without '<< end >>' and is taken as truncated");
  if (!outlineSet_) fail(211, "no FIXED_BBOX property");

  cell_.name = std::filesystem::path(path_).stem().string();
  cell_.file = path_;
  checkOverlaps();
  for (const auto &type : kTypes)
    if (type.kind == TypeKind::Paint) addPaint(type);
  for (const auto &type : kTypes)
    if (type.kind == TypeKind::Contact) addContacts(type);
  addDevices();
  return cell_;
}

}  // namespace

Cell readMag(const std::string &path) { return MagReader(path).read(); }

}  // namespace kinrow
