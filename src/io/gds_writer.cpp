#include "io/gds.hpp"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <fstream>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geometry/errors.hpp"
#include "io/npc.hpp"

namespace kinrow {

namespace {

namespace gtl = boost::polygon;

// RECORD TYPES
enum Record : std::uint16_t {
  kHeader = 0x0002,
  kBeginLibrary = 0x0102,
  kLibraryName = 0x0206,
  kUnits = 0x0305,
  kEndLibrary = 0x0400,
  kBeginStructure = 0x0502,
  kStructureName = 0x0606,
  kEndStructure = 0x0700,
  kBoundary = 0x0800,
  kText = 0x0C00,
  kLayer = 0x0D02,
  kDatatype = 0x0E02,
  kXY = 0x1003,
  kEndElement = 0x1100,
  kTextType = 0x1602,
  kString = 0x1906,
};

constexpr std::int16_t kStreamVersion = 600;

// Fixed modification and access dates (1 January 2000), so that two runs write the same bytes.
const std::vector<std::int16_t> kDates = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

class Stream {
 public:
  void record(Record type, const std::vector<std::int16_t> &values) {
    header(type, values.size() * 2);
    for (auto value : values) put16(static_cast<std::uint16_t>(value));
  }
  void record(Record type, const std::vector<std::int32_t> &values) {
    header(type, values.size() * 4);
    for (auto value : values) {
      auto bits = static_cast<std::uint32_t>(value);
      put16(static_cast<std::uint16_t>(bits >> 16));
      put16(static_cast<std::uint16_t>(bits & 0xFFFF));
    }
  }
  void record(Record type, const std::string &text) {
    std::string padded = text;
    if (padded.size() % 2) padded.push_back('\0');
    header(type, padded.size());
    bytes_.insert(bytes_.end(), padded.begin(), padded.end());
  }
  void realRecord(Record type, const std::vector<double> &values) {
    header(type, values.size() * 8);
    for (double value : values) putReal(value);
  }
  void empty(Record type) { header(type, 0); }

  const std::vector<char> &bytes() const { return bytes_; }

 private:
  void header(Record type, size_t length) {
    put16(static_cast<std::uint16_t>(length + 4));
    put16(type);
  }
  void put16(std::uint16_t value) {
    bytes_.push_back(static_cast<char>(value >> 8));
    bytes_.push_back(static_cast<char>(value & 0xFF));
  }
  // GDSII eight-byte real: sign bit, seven-bit excess-64 exponent of 16, 56-bit mantissa.
  void putReal(double value) {
    std::uint64_t bits = 0;
    if (value != 0.0) {
      std::uint64_t sign = value < 0 ? 1 : 0;
      double magnitude = std::fabs(value);
      int exponent = 64;
      while (magnitude >= 1.0) {
        magnitude /= 16.0;
        ++exponent;
      }
      while (magnitude < 1.0 / 16.0) {
        magnitude *= 16.0;
        --exponent;
      }
      auto mantissa = static_cast<std::uint64_t>(std::llround(magnitude * std::ldexp(1.0, 56)));
      if (mantissa >> 56) {
        mantissa >>= 4;
        ++exponent;
      }
      bits = (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }
    for (int shift = 56; shift >= 0; shift -= 8) bytes_.push_back(static_cast<char>((bits >> shift) & 0xFF));
  }

  std::vector<char> bytes_;
};

std::int32_t toCoordinate(Coord value, const std::string &what) {
  if (value > INT32_MAX || value < INT32_MIN) inputError(310, what + " lies outside the GDSII coordinate range");
  return static_cast<std::int32_t>(value);
}

using LayerKey = std::pair<int, int>;

}  // namespace

void writeGds(const Cell &cell, const std::string &path) {
  if (cell.name.empty()) inputError(304, "a cell without a name cannot be written to " + path);

  // SHAPES BY GDS LAYER
  // Magic's sky130A GDS style writes no p-well drawing, and the boundary comes from the outline only.
  std::map<LayerKey, gtl::polygon_90_set_data<Coord>> shapes;
  auto add = [&shapes](GdsPair pair, const Box &box) {
    if (!box.empty())
      shapes[{pair.layer, pair.datatype}].insert(gtl::rectangle_data<Coord>(box.x0, box.y0, box.x1, box.y1));
  };
  for (const auto &rect : cell.rects) {
    if (rect.layer == Layer::Pwell || rect.layer == Layer::Boundary) continue;
    add(gdsDrawing(rect.layer), rect.box);
  }
  for (const auto &box : generateNpc(cell)) add(gdsDrawing(Layer::Npc), box);

  // PINS AND TEXTS
  struct Text {
    LayerKey layer;
    Coord x, y;
    std::string text;
    bool operator<(const Text &other) const {
      return std::tie(layer, x, y, text) < std::tie(other.layer, other.x, other.y, other.text);
    }
  };
  std::vector<Text> texts;
  for (const auto &label : cell.labels) {
    const auto textPair = gdsLabel(label.layer);
    const auto pinPair = gdsPin(label.layer);
    if (!textPair || !pinPair)
      inputError(307, "cell " + cell.name + ": label '" + label.text + "' is on " + std::string(layerName(label.layer)) +
                          ", which has no pin or text layer");
    // Magic streams a port's box on the pin purpose and any other label's box on the text purpose.
    add(label.port ? *pinPair : *textPair, label.box);
    // Magic puts the text at the box centre, halved with truncation toward zero.
    texts.push_back({{textPair->layer, textPair->datatype}, (label.box.x0 + label.box.x1) / 2,
                     (label.box.y0 + label.box.y1) / 2, label.text});
  }
  std::sort(texts.begin(), texts.end());

  // STREAM
  Stream stream;
  stream.record(kHeader, std::vector<std::int16_t>{kStreamVersion});
  stream.record(kBeginLibrary, kDates);
  stream.record(kLibraryName, std::string("kinrow"));
  stream.realRecord(kUnits, {1e-3, 1e-9});
  stream.record(kBeginStructure, kDates);
  stream.record(kStructureName, cell.name);

  auto boundary = [&stream, &cell](LayerKey layer, const Box &box) {
    const std::string what = "cell " + cell.name + ": shape " + formatBox(box);
    stream.empty(kBoundary);
    stream.record(kLayer, std::vector<std::int16_t>{static_cast<std::int16_t>(layer.first)});
    stream.record(kDatatype, std::vector<std::int16_t>{static_cast<std::int16_t>(layer.second)});
    const std::int32_t x0 = toCoordinate(box.x0, what), y0 = toCoordinate(box.y0, what);
    const std::int32_t x1 = toCoordinate(box.x1, what), y1 = toCoordinate(box.y1, what);
    stream.record(kXY, std::vector<std::int32_t>{x0, y0, x1, y0, x1, y1, x0, y1, x0, y0});
    stream.empty(kEndElement);
  };

  const GdsPair outline = gdsDrawing(Layer::Boundary);
  if (!cell.outline.empty()) boundary({outline.layer, outline.datatype}, cell.outline);
  for (const auto &[layer, region] : shapes) {
    std::vector<gtl::rectangle_data<Coord>> pieces;
    region.get_rectangles(pieces);
    std::vector<Box> boxes;
    for (const auto &piece : pieces) boxes.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    std::sort(boxes.begin(), boxes.end());
    for (const auto &box : boxes) boundary(layer, box);
  }

  for (const auto &text : texts) {
    const std::string what = "cell " + cell.name + ": label '" + text.text + "'";
    stream.empty(kText);
    stream.record(kLayer, std::vector<std::int16_t>{static_cast<std::int16_t>(text.layer.first)});
    stream.record(kTextType, std::vector<std::int16_t>{static_cast<std::int16_t>(text.layer.second)});
    stream.record(kXY, std::vector<std::int32_t>{toCoordinate(text.x, what), toCoordinate(text.y, what)});
    stream.record(kString, text.text);
    stream.empty(kEndElement);
  }

  stream.empty(kEndStructure);
  stream.empty(kEndLibrary);

  // FILE
  std::ofstream file(path, std::ios::binary | std::ios::trunc);
  if (!file) inputError(301, "cannot open " + path + " for writing");
  file.write(stream.bytes().data(), static_cast<std::streamsize>(stream.bytes().size()));
  file.close();
  if (!file) inputError(301, "cannot write " + path);
}

}  // namespace kinrow
