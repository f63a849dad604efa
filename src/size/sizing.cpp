#include "size/sizing.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <sstream>

#include <toml++/toml.hpp>

#include "geometry/errors.hpp"
#include "template/toml_length.hpp"

namespace kinrow {

namespace {

// MESSAGE IDS
constexpr int kCellPrefix = 500;
constexpr int kForeignModel = 502;
constexpr int kSizingMissing = 503;
constexpr int kSizingSyntax = 504;
constexpr int kSizingEntry = 505;
constexpr int kUnknownDevice = 506;
constexpr int kAboveBand = 507;
constexpr int kBelowMinimum = 508;
constexpr int kSizingOffGrid = 509;
constexpr int kShortLength = 510;
constexpr int kBandTooNarrow = 511;

// What the two rows hold for one device type.
struct TypeLimits {
  Doping type;
  std::string sourceModel;
  std::string targetModel;
  Band sourceBand;
  Band targetBand;
  Coord minWidth;
  Coord minLength;
};

TypeLimits limitsFor(Doping type, const Template &from, const Template &to) {
  if (type == Doping::N)
    return {type, from.nmosModel, to.nmosModel, from.nmosDiff, to.nmosDiff, to.nmosMinWidth, to.nmosMinLength};
  return {type, from.pmosModel, to.pmosModel, from.pmosDiff, to.pmosDiff, to.pmosMinWidth, to.pmosMinLength};
}

std::string ratioText(const TypeLimits &limits) {
  char text[32];
  double ratio = static_cast<double>(limits.targetBand.high - limits.targetBand.low) /
                 static_cast<double>(limits.sourceBand.high - limits.sourceBand.low);
  std::snprintf(text, sizeof text, "%.3f", ratio);
  return text;
}

std::string place(const std::string &file, int line) { return file + ":" + std::to_string(line); }

std::string pad(const std::string &text, size_t width) {
  return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

}  // namespace

// SIZING TABLE
const SizingOverride *SizingTable::find(const std::string &device) const {
  for (const auto &entry : overrides)
    if (entry.device == device) return &entry;
  return nullptr;
}

SizingTable readSizing(const std::string &path) {
  std::ifstream stream(path);
  if (!stream) inputError(kSizingMissing, path + ": cannot open sizing table");
  std::stringstream buffer;
  buffer << stream.rdbuf();

  toml::table root;
  try {
    root = toml::parse(buffer.str(), path);
  } catch (const toml::parse_error &error) {
    inputError(kSizingSyntax, place(path, static_cast<int>(error.source().begin.line)) + ": " +
                                  std::string(error.description()));
  }

  SizingTable table;
  table.file = path;
  for (const auto &[key, node] : root) {
    std::string device(key.str());
    int line = static_cast<int>(node.source().begin.line);
    const toml::table *entry = node.as_table();
    if (!entry) inputError(kSizingEntry, place(path, line) + ": " + device + " must be a section [" + device + "]");

    SizingOverride item;
    item.device = device;
    item.line = line;
    for (const auto &[field, value] : *entry) {
      std::string name = device + "." + std::string(field.str());
      std::string where = place(path, static_cast<int>(value.source().begin.line));
      if (field == "width")
        item.width = tomlLength(value, where, name, kSizingOffGrid, kSizingEntry);
      else if (field == "length")
        item.length = tomlLength(value, where, name, kSizingOffGrid, kSizingEntry);
      else
        inputError(kSizingEntry, where + ": unknown key " + name + " (width and length are allowed)");
    }
    if (!item.width && !item.length)
      inputError(kSizingEntry, place(path, line) + ": [" + device + "] gives neither width nor length");
    table.overrides.push_back(item);
  }

  std::sort(table.overrides.begin(), table.overrides.end(),
            [](const SizingOverride &a, const SizingOverride &b) { return a.line < b.line; });
  return table;
}

// WIDTH RATIO
Coord scaleWidth(Coord width, const Band &sourceBand, const Band &targetBand) {
  Coord sourceHeight = sourceBand.high - sourceBand.low;
  Coord targetHeight = targetBand.high - targetBand.low;
  return floorToGrid(width * targetHeight / sourceHeight);
}

std::string sourceCellName(const std::string &targetCell, const Template &from, const Template &to) {
  std::string prefix = to.name + "__";
  if (targetCell.size() <= prefix.size() || targetCell.compare(0, prefix.size(), prefix) != 0)
    inputError(kCellPrefix, "cell " + targetCell + " does not start with the target row's prefix " + prefix);
  return from.name + "__" + targetCell.substr(prefix.size());
}

// DEVICE SIZING
SizingResult sizeSubckt(const Subckt &source, const std::string &targetCell, const Template &from,
                        const Template &to, const SizingTable &sizing) {
  for (const auto &entry : sizing.overrides) {
    bool present = std::any_of(source.devices.begin(), source.devices.end(),
                               [&](const SpiceDevice &device) { return device.name == entry.device; });
    if (!present)
      inputError(kUnknownDevice, place(sizing.file, entry.line) + ": device " + entry.device + " is not in " +
                                     source.name + " (" + source.file + ")");
  }

  for (Doping type : {Doping::N, Doping::P}) {
    TypeLimits limits = limitsFor(type, from, to);
    Coord bandHeight = limits.targetBand.high - limits.targetBand.low;
    if (limits.minWidth > bandHeight)
      inputError(kBandTooNarrow, to.file + ": the " + limits.targetModel + " minimum width " +
                                     formatUm(limits.minWidth) + " does not fit its band of " +
                                     formatUm(bandHeight) + " um");
  }

  SizingResult result;
  result.subckt = source;
  result.subckt.name = targetCell;

  for (auto &device : result.subckt.devices) {
    Doping type = device.model == from.nmosModel ? Doping::N : Doping::P;
    if (device.model != from.nmosModel && device.model != from.pmosModel)
      inputError(kForeignModel, place(source.file, device.line) + ": " + device.name + " is a " + device.model +
                                    ", which row " + from.name + " does not use (" + from.nmosModel + ", " +
                                    from.pmosModel + ")");

    TypeLimits limits = limitsFor(type, from, to);
    Coord bandHeight = limits.targetBand.high - limits.targetBand.low;
    SizedDevice sized{device.name, type, device.width, device.length, 0, 0, ""};

    // Width
    std::string widthReason;
    const SizingOverride *entry = sizing.find(device.name);
    if (entry && entry->width) {
      std::string where = place(sizing.file, entry->line) + ": " + device.name + " width " + formatUm(*entry->width);
      if (*entry->width > bandHeight)
        inputError(kAboveBand, where + " is wider than the " + to.name + " band of " + formatUm(bandHeight) + " um");
      if (*entry->width < limits.minWidth)
        inputError(kBelowMinimum, where + " is under the " + limits.targetModel + " minimum of " +
                                      formatUm(limits.minWidth) + " um");
      sized.width = *entry->width;
      widthReason = "width override";
    } else {
      sized.width = scaleWidth(device.width, limits.sourceBand, limits.targetBand);
      widthReason = "ratio " + ratioText(limits);
      if (sized.width > bandHeight) {
        sized.width = bandHeight;
        widthReason += ", clamped to band";
      }
      if (sized.width < limits.minWidth) {
        sized.width = limits.minWidth;
        widthReason += ", raised to minimum";
      }
    }

    // Length
    std::string lengthReason;
    if (entry && entry->length) {
      if (*entry->length < limits.minLength)
        inputError(kShortLength, place(sizing.file, entry->line) + ": " + device.name + " length " +
                                     formatUm(*entry->length) + " is under the " + limits.targetModel +
                                     " minimum of " + formatUm(limits.minLength) + " um");
      sized.length = *entry->length;
      lengthReason = "length override";
    } else {
      sized.length = std::max(device.length, limits.minLength);
      if (sized.length != device.length) lengthReason = "length raised to minimum";
    }

    device.model = limits.targetModel;
    device.width = sized.width;
    device.length = sized.length;
    sized.reason = lengthReason.empty() ? widthReason : widthReason + "; " + lengthReason;
    result.devices.push_back(sized);
  }
  return result;
}

// REPORT
std::string formatSizing(const SizingResult &result, const Template &from, const Template &to) {
  std::ostringstream text;
  text << "kinrow size: " << result.subckt.name << " on " << to.name << " from row " << from.name << "\n";
  for (Doping type : {Doping::N, Doping::P}) {
    TypeLimits limits = limitsFor(type, from, to);
    Coord sourceHeight = limits.sourceBand.high - limits.sourceBand.low;
    Coord targetHeight = limits.targetBand.high - limits.targetBand.low;
    text << (type == Doping::N ? "nMOS" : "pMOS") << " band " << formatUm(sourceHeight) << " -> "
         << formatUm(targetHeight) << " um, ratio " << ratioText(limits) << ", " << limits.sourceModel << " -> "
         << limits.targetModel << "\n";
  }

  text << pad("device", 10) << pad("type", 6) << pad("source W/L", 14) << pad("target W/L", 14) << "reason\n";
  for (const auto &device : result.devices) {
    text << pad(device.name, 10) << pad(device.type == Doping::N ? "n" : "p", 6)
         << pad(formatUm(device.sourceWidth) + "/" + formatUm(device.sourceLength), 14)
         << pad(formatUm(device.width) + "/" + formatUm(device.length), 14) << device.reason << "\n";
  }
  return text.str();
}

}  // namespace kinrow
