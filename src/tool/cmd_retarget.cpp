#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <ostream>

#include "cells/row.hpp"
#include "compact/compactor.hpp"
#include "compact/connectivity.hpp"
#include "geometry/errors.hpp"
#include "io/gds.hpp"
#include "io/mag.hpp"
#include "io/spice.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"
#include "tool/commands.hpp"

namespace kinrow {

namespace {

namespace fs = std::filesystem;

// The result is written beside its final name and renamed only when every file is complete,
// so a failed run leaves no partial output.
struct Staged {
  fs::path temporary;
  fs::path final;
};

void commit(const std::vector<Staged> &files) {
  for (const auto &file : files) fs::rename(file.temporary, file.final);
}

void discard(const std::vector<Staged> &files) {
  std::error_code ignored;
  for (const auto &file : files) fs::remove(file.temporary, ignored);
}

}  // namespace

int runRetarget(const RetargetOptions &options, std::ostream &log) {
  auto started = std::chrono::steady_clock::now();
  Template from = loadTemplate(options.sourceTemplate);
  Template to = loadTemplate(options.targetTemplate);
  Cell source = readMag(options.sourceMag);
  std::vector<Subckt> schematics = readSpice(options.targetSchematic);
  const Subckt &target = findSubckt(schematics, options.cell, options.targetSchematic);

  RetargetResult result = retargetCell(source, from, to, target, sky130Rules());
  Cell &cell = result.cell;
  cell.name = options.cell;

  // ROW
  std::vector<Label> ports;
  for (const auto &label : source.labels)
    if (label.port) ports.push_back(label);
  addRowBands(cell, to);
  addRailCuts(cell, to);
  addSupplyPorts(cell, to, ports);

  // FINAL NETS AND SIZES
  Cell check = cell;
  assignNets(check);
  for (size_t index = 0; index < check.devices.size(); ++index) {
    const Device &device = check.devices[index];
    Coord width = device.verticalGate ? device.gate.height() : device.gate.width();
    Coord length = device.verticalGate ? device.gate.width() : device.gate.height();
    if (width != device.width || length != device.length)
      infeasibleError(805, "device at " + formatBox(device.gate) + " was drawn " + formatUm(width) + " x " +
                               formatUm(length) + " um instead of " + formatUm(device.width) + " x " +
                               formatUm(device.length));
  }

  // WRITE
  fs::path directory(options.outputDirectory);
  fs::create_directories(directory);
  std::vector<Staged> files;
  for (const char *suffix : {".gds", ".mag", ".report"})
    files.push_back({directory / (cell.name + suffix + ".partial"), directory / (cell.name + suffix)});
  try {
    writeGds(cell, files[0].temporary.string());
    writeMag(cell, to, files[1].temporary.string());
    auto elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::ofstream report(files[2].temporary);
    report << "# kinrow retarget " << options.sourceMag << " -> " << cell.name << "\n\n";
    report << "## source template\n" << describeTemplate(from) << "\n";
    report << "## target template\n" << describeTemplate(to) << "\n";
    report << "## result\n" << result.report;
    report.close();
    if (!report) inputError(731, "cannot write " + files[2].temporary.string());
    commit(files);
    char timing[64];
    std::snprintf(timing, sizeof timing, "%.3f", elapsed);
    log << "kinrow retarget: " << cell.name << " " << formatUm(cell.outline.width()) << " um wide, "
        << result.constraintsX + result.constraintsY << " constraints, " << timing << " s\n";
  } catch (...) {
    discard(files);
    throw;
  }
  return kExitOk;
}

}  // namespace kinrow
