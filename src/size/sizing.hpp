#pragma once

#include <optional>
#include <string>
#include <vector>

#include "geometry/geometry.hpp"
#include "io/spice.hpp"
#include "template/template.hpp"

namespace kinrow {

// One device's entry of a cell's sizing table (cells/kr272/CELL.sizing).
struct SizingOverride {
  std::string device;  // XM3
  std::optional<Coord> width;
  std::optional<Coord> length;
  int line = 0;
};

struct SizingTable {
  std::string file;
  std::vector<SizingOverride> overrides;

  const SizingOverride *find(const std::string &device) const;
};

// Reads a sizing table: one TOML section per device with width and/or length in um.
SizingTable readSizing(const std::string &path);

// How one device was sized, for the printed table.
struct SizedDevice {
  std::string name;
  Doping type = Doping::N;
  Coord sourceWidth = 0;
  Coord sourceLength = 0;
  Coord width = 0;
  Coord length = 0;
  std::string reason;  // ratio, clamped to band, raised to minimum, override
};

struct SizingResult {
  Subckt subckt;  // renamed to the target cell, target models and sizes
  std::vector<SizedDevice> devices;
};

// Source width times target band over source band, rounded down to the 5 nm grid.
Coord scaleWidth(Coord width, const Band &sourceBand, const Band &targetBand);

// The source cell's name for a target cell: kr408__inv_1 from kr408 to kr272 gives kr272__inv_1.
std::string sourceCellName(const std::string &targetCell, const Template &from, const Template &to);

// Sizes every device of the source subckt for the target row. Exits 1 on a model the source row does not use
// or an override outside the band, under the minimum or off the grid.
SizingResult sizeSubckt(const Subckt &source, const std::string &targetCell, const Template &from,
                        const Template &to, const SizingTable &sizing);

// The device table that `kinrow size` prints.
std::string formatSizing(const SizingResult &result, const Template &from, const Template &to);

}  // namespace kinrow
