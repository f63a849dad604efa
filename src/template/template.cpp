#include "template/template.hpp"

#include <fstream>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "geometry/errors.hpp"
#include "rules/rules.hpp"
#include "template/toml_length.hpp"

namespace kinrow {

namespace {

// MESSAGE IDS
constexpr int kMissingFile = 100;
constexpr int kSyntax = 101;
constexpr int kMissingKey = 102;
constexpr int kWrongType = 103;
constexpr int kOffGrid = 104;
constexpr int kEmptyBand = 105;
constexpr int kWrongKit = 106;
constexpr int kHeightNotTracks = 107;
constexpr int kNotPositive = 108;
constexpr int kBandShape = 109;
constexpr int kUnknownKey = 110;
constexpr int kWrongDevice = 111;
constexpr int kNpcBand = 113;

const Layer kKeepOutLayers[] = {Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Npc};

// Reads one template and remembers every key it used, so a misspelt key is reported rather than ignored.
class TemplateReader {
 public:
  TemplateReader(std::string path, const toml::table &root) : path_(std::move(path)), root_(root) {}

  const toml::table &section(const std::string &name) {
    const toml::node *node = root_.get(name);
    if (!node) inputError(kMissingKey, path_ + ": missing section [" + name + "]");
    if (!node->is_table()) inputError(kWrongType, where(*node) + ": " + name + " must be a section");
    used_.insert(name);
    return *node->as_table();
  }

  std::string text(const toml::table &table, const std::string &prefix, const std::string &key) {
    const toml::node &node = require(table, prefix, key);
    if (!node.is_string()) inputError(kWrongType, where(node) + ": " + dotted(prefix, key) + " must be a string");
    return node.as_string()->get();
  }

  Coord length(const toml::table &table, const std::string &prefix, const std::string &key) {
    return toNanometres(require(table, prefix, key), dotted(prefix, key));
  }

  Coord positiveLength(const toml::table &table, const std::string &prefix, const std::string &key) {
    const toml::node &node = require(table, prefix, key);
    Coord value = toNanometres(node, dotted(prefix, key));
    if (value <= 0) inputError(kNotPositive, where(node) + ": " + dotted(prefix, key) + " must be greater than 0");
    return value;
  }

  Coord nonNegativeLength(const toml::table &table, const std::string &prefix, const std::string &key) {
    const toml::node &node = require(table, prefix, key);
    Coord value = toNanometres(node, dotted(prefix, key));
    if (value < 0) inputError(kNotPositive, where(node) + ": " + dotted(prefix, key) + " must not be negative");
    return value;
  }

  // [low, high] in um, or [] where the row has no such band.
  Band band(const toml::table &table, const std::string &prefix, const std::string &key, bool required) {
    const toml::node &node = require(table, prefix, key);
    std::string name = dotted(prefix, key);
    const toml::array *values = node.as_array();
    if (!values) inputError(kWrongType, where(node) + ": " + name + " must be a list [low, high]");
    if (values->empty()) {
      if (required) inputError(kBandShape, where(node) + ": " + name + " is required on every row and cannot be empty");
      return {};
    }
    if (values->size() != 2)
      inputError(kBandShape, where(node) + ": " + name + " must hold exactly two values [low, high] or none");
    Band result{toNanometres(*values->get(0), name), toNanometres(*values->get(1), name)};
    if (result.high <= result.low)
      inputError(kEmptyBand, where(node) + ": " + name + " top " + formatUm(result.high) + " is not above its bottom " +
                                 formatUm(result.low));
    return result;
  }

  void rejectUnknownKeys() const {
    for (const auto &[key, node] : root_) {
      std::string name(key.str());
      if (!used_.count(name)) inputError(kUnknownKey, where(node) + ": unknown key " + name);
      if (const toml::table *table = node.as_table()) {
        for (const auto &[innerKey, innerNode] : *table) {
          std::string inner = name + "." + std::string(innerKey.str());
          if (!used_.count(inner)) inputError(kUnknownKey, where(innerNode) + ": unknown key " + inner);
        }
      }
    }
  }

  std::string where(const toml::node &node) const {
    return path_ + ":" + std::to_string(node.source().begin.line);
  }

  const std::string &path() const { return path_; }

 private:
  static std::string dotted(const std::string &prefix, const std::string &key) {
    return prefix.empty() ? key : prefix + "." + key;
  }

  const toml::node &require(const toml::table &table, const std::string &prefix, const std::string &key) {
    const toml::node *node = table.get(key);
    std::string name = dotted(prefix, key);
    if (!node) inputError(kMissingKey, path_ + ": missing key " + name);
    used_.insert(name);
    return *node;
  }

  Coord toNanometres(const toml::node &node, const std::string &name) const {
    return tomlLength(node, where(node), name, kOffGrid, kWrongType);
  }

  std::string path_;
  const toml::table &root_;
  std::set<std::string> used_;
};

void readDevice(TemplateReader &reader, const std::string &key, std::string &model,
                std::string &magicType, Coord &minWidth, Coord &minLength) {
  const toml::table &device = reader.section(key);
  model = reader.text(device, key, "model");
  magicType = reader.text(device, key, "magic_type");
  minWidth = reader.positiveLength(device, key, "min_width");
  minLength = reader.positiveLength(device, key, "min_length");

  std::string expected = key == "nmos" ? "nfet_" : "pfet_";
  if (model.rfind(expected, 0) != 0)
    inputError(kWrongDevice, reader.where(*device.get("model")) + ": " + key + ".model " + model +
                                 " is not a " + expected + "* device");
}

}  // namespace

Template loadTemplate(const std::string &path) {
  std::ifstream stream(path);
  if (!stream) inputError(kMissingFile, path + ": cannot open template");
  std::stringstream buffer;
  buffer << stream.rdbuf();
  std::string content = buffer.str();

  toml::table root;
  try {
    root = toml::parse(content, path);
  } catch (const toml::parse_error &error) {
    inputError(kSyntax, path + ":" + std::to_string(error.source().begin.line) + ": " +
                            std::string(error.description()));
  }

  TemplateReader reader(path, root);
  Template row;
  row.file = path;

  // IDENTITY
  row.name = reader.text(root, "", "name");
  row.kit = reader.text(root, "", "kit");
  if (row.kit != "sky130")
    inputError(kWrongKit, reader.where(*root.get("kit")) + ": kit \"" + row.kit +
                              "\" is not supported; kinrow retargets sky130 cells only");

  // ROW
  const toml::table &rowSection = reader.section("row");
  row.site = reader.text(rowSection, "row", "site");
  row.siteWidth = reader.positiveLength(rowSection, "row", "site_width");
  row.rowHeight = reader.positiveLength(rowSection, "row", "height");
  row.trackPitch = reader.positiveLength(rowSection, "row", "track_pitch");
  if (row.rowHeight % row.trackPitch != 0)
    inputError(kHeightNotTracks, reader.where(*rowSection.get("height")) + ": row.height " +
                                     formatUm(row.rowHeight) + " is not a whole number of " +
                                     formatUm(row.trackPitch) + " um tracks");

  // RAILS
  const toml::table &rails = reader.section("rails");
  row.met1RailWidth = reader.positiveLength(rails, "rails", "met1_width");
  row.liRailWidth = reader.positiveLength(rails, "rails", "li_width");

  // DEVICES
  readDevice(reader, "nmos", row.nmosModel, row.nmosMagicType, row.nmosMinWidth, row.nmosMinLength);
  readDevice(reader, "pmos", row.pmosModel, row.pmosMagicType, row.pmosMinWidth, row.pmosMinLength);

  // BANDS
  const toml::table &bands = reader.section("bands");
  row.nmosDiff = reader.band(bands, "bands", "nmos_diff", true);
  row.pmosDiff = reader.band(bands, "bands", "pmos_diff", true);
  row.nwell = reader.band(bands, "bands", "nwell", true);
  row.nsdm = reader.band(bands, "bands", "nsdm", true);
  row.psdm = reader.band(bands, "bands", "psdm", true);
  row.lvtn = reader.band(bands, "bands", "lvtn", false);
  row.hvtp = reader.band(bands, "bands", "hvtp", false);
  row.npc = reader.band(bands, "bands", "npc", false);
  row.bandOverhang = reader.nonNegativeLength(bands, "bands", "overhang");
  row.nwellOverhang = reader.nonNegativeLength(bands, "bands", "nwell_overhang");

  // NPC BAND
  // It keeps licon.13 from the diffusion cuts and npc.4 from the gates of both rows, and holds a poly
  // cut with licon.15's npc above and below it.
  if (row.npc.present()) {
    std::string where = reader.where(*bands.get("npc")) + ": bands.npc " + formatUm(row.npc.low) + " " +
                        formatUm(row.npc.high);
    if (row.npc.low < row.nmosDiff.high + kNpcToDiffCut || row.npc.high > row.pmosDiff.low - kNpcToDiffCut)
      inputError(kNpcBand, where + " comes nearer than " + formatUm(kNpcToDiffCut) +
                               " um to a diffusion band (licon.13, npc.4)");
    Coord cut = sky130Rules().find("licon.1")->value;
    if (row.npc.high - row.npc.low < cut + 2 * kNpcGrowth)
      inputError(kNpcBand, where + " is too short for a " + formatUm(cut) + " um poly cut with " +
                               formatUm(kNpcGrowth) + " um of npc above and below it (licon.15)");
  }

  // PIN GRID
  const toml::table &pins = reader.section("pins");
  row.pinOffsetX = reader.length(pins, "pins", "offset_x");
  row.pinPitchX = reader.positiveLength(pins, "pins", "pitch_x");
  row.pinOffsetY = reader.length(pins, "pins", "offset_y");
  row.pinPitchY = reader.positiveLength(pins, "pins", "pitch_y");

  // EDGE CONTRACT
  const toml::table &keepOut = reader.section("keepout");
  for (Layer layer : kKeepOutLayers) {
    std::string key(layerName(layer));
    row.keepOut[layer] = reader.nonNegativeLength(keepOut, "keepout", key);
  }

  reader.rejectUnknownKeys();
  return row;
}

Coord Template::keepOutOf(Layer layer) const {
  auto found = keepOut.find(layer);
  return found == keepOut.end() ? 0 : found->second;
}

std::string describeTemplate(const Template &row) {
  std::ostringstream text;
  auto line = [&](const std::string &key, const std::string &value) { text << key << " = " << value << "\n"; };
  auto band = [&](const std::string &key, const Band &value) {
    line(key, value.present() ? formatUm(value.low) + " " + formatUm(value.high) : "none");
  };

  line("name", row.name);
  line("file", row.file);
  line("kit", row.kit);
  line("row.site", row.site);
  line("row.site_width", formatUm(row.siteWidth));
  line("row.height", formatUm(row.rowHeight));
  line("row.track_pitch", formatUm(row.trackPitch));
  line("row.tracks", std::to_string(row.tracks()));
  line("rails.met1_width", formatUm(row.met1RailWidth));
  line("rails.li_width", formatUm(row.liRailWidth));
  line("nmos.model", row.nmosModel);
  line("nmos.magic_type", row.nmosMagicType);
  line("nmos.min_width", formatUm(row.nmosMinWidth));
  line("nmos.min_length", formatUm(row.nmosMinLength));
  line("pmos.model", row.pmosModel);
  line("pmos.magic_type", row.pmosMagicType);
  line("pmos.min_width", formatUm(row.pmosMinWidth));
  line("pmos.min_length", formatUm(row.pmosMinLength));
  band("bands.nmos_diff", row.nmosDiff);
  band("bands.pmos_diff", row.pmosDiff);
  band("bands.nwell", row.nwell);
  band("bands.nsdm", row.nsdm);
  band("bands.psdm", row.psdm);
  band("bands.lvtn", row.lvtn);
  band("bands.hvtp", row.hvtp);
  band("bands.npc", row.npc);
  line("bands.overhang", formatUm(row.bandOverhang));
  line("bands.nwell_overhang", formatUm(row.nwellOverhang));
  line("pins.offset_x", formatUm(row.pinOffsetX));
  line("pins.pitch_x", formatUm(row.pinPitchX));
  line("pins.offset_y", formatUm(row.pinOffsetY));
  line("pins.pitch_y", formatUm(row.pinPitchY));
  for (const auto &[layer, value] : row.keepOut) line("keepout." + std::string(layerName(layer)), formatUm(value));
  return text.str();
}

}  // namespace kinrow
