#include <CLI/CLI.hpp>

#include <iostream>

#include "geometry/errors.hpp"
#include "tool/commands.hpp"

int main(int argc, char **argv) {
  CLI::App app{"kinrow: retargets SKY130 standard cells between row templates"};
  app.require_subcommand(1);

  kinrow::SizeOptions size;
  auto *sizeCommand = app.add_subcommand("size", "write the target schematic from the source schematic");
  sizeCommand->add_option("--source", size.sourceSchematic, "source schematic")->required();
  sizeCommand->add_option("--cell", size.cell, "target cell name")->required();
  sizeCommand->add_option("--from", size.sourceTemplate, "source template")->required();
  sizeCommand->add_option("--to", size.targetTemplate, "target template")->required();
  sizeCommand->add_option("--sizing", size.sizing, "sizing table of the cell");
  sizeCommand->add_option("-o,--output", size.output, "target schematic")->required();

  kinrow::RetargetOptions retarget;
  auto *retargetCommand = app.add_subcommand("retarget", "compact a source .mag onto the target row");
  retargetCommand->add_option("--source", retarget.sourceMag, "source layout (.mag)")->required();
  retargetCommand->add_option("--cell", retarget.cell, "target cell name")->required();
  retargetCommand->add_option("--from", retarget.sourceTemplate, "source template")->required();
  retargetCommand->add_option("--to", retarget.targetTemplate, "target template")->required();
  retargetCommand->add_option("--schematic", retarget.targetSchematic, "target schematic")->required();
  retargetCommand->add_option("-o,--output", retarget.outputDirectory, "output folder")->required();

  kinrow::CellsOptions cells;
  auto *cellsCommand = app.add_subcommand("cells", "write the tap and fill cells of a template");
  cellsCommand->add_option("--to", cells.targetTemplate, "target template")->required();
  cellsCommand->add_option("-o,--output", cells.outputDirectory, "output folder")->required();

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError &error) {
    int code = app.exit(error);
    return code == 0 ? 0 : kinrow::kExitBadInput;
  }

  try {
    if (*sizeCommand) return kinrow::runSize(size, std::cout);
    if (*retargetCommand) return kinrow::runRetarget(retarget, std::cout);
    if (*cellsCommand) return kinrow::runCells(cells, std::cout);
  } catch (const kinrow::Error &error) {
    std::cerr << "kinrow: " << error.tagged() << "\n";
    return error.exitCode();
  } catch (const std::exception &error) {
    std::cerr << "kinrow: internal error: " << error.what() << "\n";
    return 3;
  }
  return kinrow::kExitBadInput;
}
