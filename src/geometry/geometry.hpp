#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <string_view>
#include <utility>
#include <vector>

namespace kinrow {

// Every coordinate is an integer number of nanometres on the kit's 5 nm grid.
using Coord = std::int64_t;
constexpr Coord kGrid = 5;

inline bool onGrid(Coord value) { return value % kGrid == 0; }
Coord floorToGrid(Coord value);
Coord ceilToGrid(Coord value);

// DRAWING LAYERS
enum class Layer : std::uint8_t {
  Nwell,
  Pwell,
  Diff,
  Tap,
  Poly,
  Licon,
  Li,
  Mcon,
  Met1,
  Nsdm,
  Psdm,
  Npc,
  Lvtn,
  Hvtp,
  Standardc,  // areaid.standardc
  Boundary,   // prBoundary
  Count
};

struct GdsPair {
  int layer = 0;
  int datatype = 0;
  bool operator==(const GdsPair &other) const { return layer == other.layer && datatype == other.datatype; }
};

std::string_view layerName(Layer layer);
std::optional<Layer> layerFromName(std::string_view name);
GdsPair gdsDrawing(Layer layer);
std::optional<GdsPair> gdsPin(Layer layer);    // li1, met1, nwell and pwell only
std::optional<GdsPair> gdsLabel(Layer layer);  // li1, met1, nwell and pwell only
bool isCut(Layer layer);                       // licon, mcon
bool isBand(Layer layer);                      // wells, implants, threshold, markers: set by the template

// Doping of a diff or tap shape.
enum class Doping : std::uint8_t { None, N, P };

// What a shape is within its layer. Gate marks the diff and poly shapes of a channel.
enum class Role : std::uint8_t {
  Plain,
  Gate,      // diff or poly over a channel; Rect::device names the device
  DiffCut,   // licon on diff
  TapCut,    // licon on tap
  PolyCut,   // licon on poly
  Rail,      // li1 or met1 supply rail on the row edge
};

struct Box {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  bool operator==(const Box &other) const {
    return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
  }
  bool operator!=(const Box &other) const { return !(*this == other); }
  bool operator<(const Box &other) const;
  // Share area or an edge of positive length; a single corner point does not count.
  bool touches(const Box &other) const;
  // Share any point, corners included.
  bool meets(const Box &other) const;
  bool overlaps(const Box &other) const;  // positive area in common
  bool contains(const Box &other) const;
  Box intersect(const Box &other) const;
  Box unite(const Box &other) const;
};

struct Rect {
  Layer layer = Layer::Li;
  Box box;
  Doping doping = Doping::None;
  Role role = Role::Plain;
  int device = -1;  // index into Cell::devices for Role::Gate
  int net = -1;     // index into Cell::nets, -1 until connectivity has run
  int line = 0;     // the source line it was read from, 0 for a made shape
};

// A port or a plain label. Text on li1 or met1 names the net below it.
struct Label {
  std::string text;
  Layer layer = Layer::Li;
  Box box;              // zero-area boxes are allowed (a point label)
  bool port = false;
  int portIndex = 0;    // Magic's port number, the order of the ports
  std::string portClass;  // signal, power, ground
  std::string portUse;    // input, output, inout, bidirectional
  bool abutment = false;  // Magic's "abutment" use on rail ports
};

struct Device {
  std::string model;  // nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt
  Doping type = Doping::N;
  Box gate;           // channel, diff and poly overlap
  Coord width = 0;    // channel width across the gate
  Coord length = 0;   // gate length along the current
  bool verticalGate = true;  // poly runs along y, current flows along x
  int gateNet = -1;
  int sourceNet = -1;
  int drainNet = -1;
  int bulkNet = -1;
  int line = 0;  // the source line of its channel, 0 for a made device
};

struct Cell {
  std::string name;
  std::string file;  // the file it was read from, empty for a made cell
  Box outline;  // FIXED_BBOX, the abutment box
  std::vector<Rect> rects;
  std::vector<Label> labels;
  std::vector<Device> devices;
  std::vector<std::string> nets;  // net names; unnamed nets get "_n<index>"
  std::map<std::string, std::string> properties;  // LEF and other Magic properties to carry over

  std::vector<const Rect *> onLayer(Layer layer) const;
};

// Every pair of boxes that share a point, corners included, found by a sweep along x. Each pair is
// listed once with the lower index first.
std::vector<std::pair<int, int>> meetingPairs(const std::vector<Box> &boxes);

// "file:line: " for a shape read from a file, "" for a made one.
std::string placeOf(const Cell &cell, int line);

std::string formatUm(Coord value);      // 1234 -> "1.234"
std::string formatBox(const Box &box);  // "(0.000 0.000) (0.460 4.080)"

}  // namespace kinrow
