#include <filesystem>
#include <ostream>
#include <system_error>
#include <vector>

#include "cells/tapfill.hpp"
#include "geometry/errors.hpp"
#include "io/gds.hpp"
#include "io/mag.hpp"
#include "template/template.hpp"
#include "tool/commands.hpp"

namespace kinrow {

namespace {

// MESSAGE IDS
constexpr int kCannotCreateFolder = 910;

}  // namespace

int runCells(const CellsOptions &options, std::ostream &log) {
  Template row = loadTemplate(options.targetTemplate);

  // Every cell is built before the folder is touched, so a template that fails leaves nothing behind.
  std::vector<Cell> built = {buildTap(row), buildFill(row, 1), buildFill(row, 2)};

  namespace fs = std::filesystem;
  fs::path folder(options.outputDirectory);
  std::error_code error;
  fs::create_directories(folder, error);
  if (error) inputError(kCannotCreateFolder, options.outputDirectory + ": cannot create the output folder: " + error.message());

  log << describeTemplate(row) << "\n";
  for (const Cell &cell : built) {
    std::string stem = (folder / cell.name).string();
    writeGds(cell, stem + ".gds");
    writeMag(cell, row, stem + ".mag");
    log << "wrote " << stem << ".gds and .mag (" << formatUm(cell.outline.width()) << " x "
        << formatUm(cell.outline.height()) << ")\n";
  }
  return kExitOk;
}

}  // namespace kinrow
