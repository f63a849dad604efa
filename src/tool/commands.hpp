#pragma once

#include <iosfwd>
#include <string>

namespace kinrow {

struct SizeOptions {
  std::string sourceSchematic;  // cells/kr272/kr272__inv_1.spice
  std::string cell;             // kr408__inv_1 (target name); the source subckt is found by the source row's prefix
  std::string sourceTemplate;
  std::string targetTemplate;
  std::string sizing;           // optional CELL.sizing
  std::string output;           // target schematic
};

struct RetargetOptions {
  std::string sourceMag;
  std::string sourceTemplate;
  std::string targetTemplate;
  std::string targetSchematic;
  std::string cell;             // target cell name
  std::string outputDirectory;  // CELL.gds, CELL.mag, CELL.report
};

struct CellsOptions {
  std::string targetTemplate;
  std::string outputDirectory;
};

// Each returns the exit code; an Error thrown inside is reported by main.
int runSize(const SizeOptions &options, std::ostream &log);
int runRetarget(const RetargetOptions &options, std::ostream &log);
int runCells(const CellsOptions &options, std::ostream &log);

}  // namespace kinrow
