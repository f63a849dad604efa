#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>
#include <vector>

#include "cells/tapfill.hpp"
#include "geometry/errors.hpp"
#include "template/template.hpp"
#include "tool/commands.hpp"

namespace kinrow {
namespace {

namespace fs = std::filesystem;

std::string repoFile(const std::string &relative) { return std::string(KINROW_SOURCE_DIR) + "/" + relative; }

Template target() { return loadTemplate(repoFile("templates/kr408.toml")); }

std::vector<Box> boxes(const Cell &cell, Layer layer, Doping doping = Doping::None) {
  std::vector<Box> found;
  for (const Rect *rect : cell.onLayer(layer))
    if (doping == Doping::None || rect->doping == doping) found.push_back(rect->box);
  return found;
}

Box only(const Cell &cell, Layer layer, Doping doping = Doping::None) {
  std::vector<Box> found = boxes(cell, layer, doping);
  EXPECT_EQ(found.size(), 1u) << layerName(layer);
  return found.empty() ? Box{} : found.front();
}

// The error that building the tap stops with.
Error tapError(const Template &row) {
  try {
    buildTap(row);
  } catch (const Error &error) {
    return error;
  }
  ADD_FAILURE() << "the tap was built";
  return Error(0, 0, "");
}

fs::path scratchFolder(const std::string &name) {
  fs::path folder = fs::temp_directory_path() / ("kinrow_tapfill_" + name);
  fs::remove_all(folder);
  return folder;
}

// FILL
TEST(Fill, WidthIsWholeSites) {
  Template row = target();
  EXPECT_EQ(buildFill(row, 1).outline, (Box{0, 0, 460, 4080}));
  EXPECT_EQ(buildFill(row, 2).outline, (Box{0, 0, 920, 4080}));
  EXPECT_EQ(buildFill(row, 2).name, "kr408__fill_2");
}

TEST(Fill, RailsAtTheRowEdges) {
  Cell cell = buildFill(target(), 2);
  std::vector<Box> metal = boxes(cell, Layer::Met1);
  ASSERT_EQ(metal.size(), 2u);
  EXPECT_EQ(metal[0], (Box{0, -240, 920, 240}));
  EXPECT_EQ(metal[1], (Box{0, 3840, 920, 4320}));
  std::vector<Box> local = boxes(cell, Layer::Li);
  ASSERT_EQ(local.size(), 2u);
  EXPECT_EQ(local[0], (Box{0, -85, 920, 85}));
  EXPECT_EQ(local[1], (Box{0, 3995, 920, 4165}));
  for (const Rect *rect : cell.onLayer(Layer::Li)) EXPECT_EQ(rect->role, Role::Rail);
}

TEST(Fill, OneMconPerSiteOnEachRail) {
  std::vector<Box> cuts = boxes(buildFill(target(), 2), Layer::Mcon);
  ASSERT_EQ(cuts.size(), 4u);
  EXPECT_EQ(cuts[0], (Box{145, -85, 315, 85}));
  EXPECT_EQ(cuts[1], (Box{605, -85, 775, 85}));
  EXPECT_EQ(cuts[2], (Box{145, 3995, 315, 4165}));
  EXPECT_EQ(cuts[3], (Box{605, 3995, 775, 4165}));
}

TEST(Fill, CarriesTheTemplateBands) {
  Cell cell = buildFill(target(), 1);
  EXPECT_EQ(only(cell, Layer::Nwell), (Box{-190, 2000, 650, 4270}));
  EXPECT_EQ(only(cell, Layer::Nsdm), (Box{0, -190, 460, 2000}));
  EXPECT_EQ(only(cell, Layer::Psdm), (Box{0, 2000, 460, 4270}));
  EXPECT_EQ(only(cell, Layer::Lvtn), (Box{0, -190, 460, 1675}));
  EXPECT_EQ(only(cell, Layer::Standardc), (Box{0, 0, 460, 4080}));
  EXPECT_TRUE(boxes(cell, Layer::Hvtp).empty());
  EXPECT_TRUE(boxes(cell, Layer::Npc).empty()) << "no poly cut, so no npc band";
  EXPECT_TRUE(boxes(cell, Layer::Tap).empty());
  EXPECT_TRUE(boxes(cell, Layer::Diff).empty());
  EXPECT_EQ(cell.properties.at("LEFclass"), "CORE SPACER");
}

TEST(Fill, NoSitesIsAnInputError) {
  try {
    buildFill(target(), 0);
    FAIL() << "a fill of no sites was built";
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), 900);
    EXPECT_EQ(error.exitCode(), kExitBadInput);
  }
}

// PORTS
TEST(Ports, KitOrderAndLayers) {
  for (const Cell &cell : {buildTap(target()), buildFill(target(), 1)}) {
    ASSERT_EQ(cell.labels.size(), 4u) << cell.name;
    std::vector<std::string> names;
    for (const Label &label : cell.labels) names.push_back(label.text);
    EXPECT_EQ(names, (std::vector<std::string>{"VGND", "VNB", "VPB", "VPWR"}));
    for (size_t index = 0; index < cell.labels.size(); ++index) {
      EXPECT_TRUE(cell.labels[index].port);
      EXPECT_EQ(cell.labels[index].portIndex, static_cast<int>(index) + 1);
    }
    EXPECT_EQ(cell.labels[0].layer, Layer::Met1);
    EXPECT_EQ(cell.labels[0].portClass, "ground");
    EXPECT_TRUE(cell.labels[0].abutment);
    EXPECT_EQ(cell.labels[1].layer, Layer::Pwell);
    EXPECT_EQ(cell.labels[1].portClass, "ground");
    EXPECT_FALSE(cell.labels[1].abutment);
    EXPECT_EQ(cell.labels[2].layer, Layer::Nwell);
    EXPECT_EQ(cell.labels[2].portClass, "power");
    EXPECT_EQ(cell.labels[3].layer, Layer::Met1);
    EXPECT_EQ(cell.labels[3].portClass, "power");
    EXPECT_TRUE(cell.labels[3].abutment);
    EXPECT_EQ(cell.labels[3].box, (Box{0, 3840, 460, 4320}));
  }
}

TEST(Ports, WellLabelsLieOnTheirWells) {
  Cell cell = buildFill(target(), 1);
  EXPECT_TRUE(only(cell, Layer::Pwell).contains(cell.labels[1].box));
  EXPECT_TRUE(only(cell, Layer::Nwell).contains(cell.labels[2].box));
}

// TAP
TEST(Tap, OneSiteWide) {
  Cell cell = buildTap(target());
  EXPECT_EQ(cell.name, "kr408__tap_1");
  EXPECT_EQ(cell.outline, (Box{0, 0, 460, 4080}));
  EXPECT_EQ(cell.properties.at("LEFclass"), "CORE WELLTAP");
}

TEST(Tap, TapsAndCuts) {
  Cell cell = buildTap(target());
  EXPECT_EQ(only(cell, Layer::Tap, Doping::P), (Box{145, 315, 315, 1405}));
  EXPECT_EQ(only(cell, Layer::Tap, Doping::N), (Box{145, 2675, 315, 3765}));

  std::vector<Box> pCuts = boxes(cell, Layer::Licon, Doping::P);
  ASSERT_EQ(pCuts.size(), 3u);
  EXPECT_EQ(pCuts[0], (Box{145, 435, 315, 605}));
  EXPECT_EQ(pCuts[2], (Box{145, 1115, 315, 1285}));
  std::vector<Box> nCuts = boxes(cell, Layer::Licon, Doping::N);
  ASSERT_EQ(nCuts.size(), 3u);
  EXPECT_EQ(nCuts[0], (Box{145, 2795, 315, 2965}));
  EXPECT_EQ(nCuts[2], (Box{145, 3475, 315, 3645}));
  for (const Rect *rect : cell.onLayer(Layer::Licon)) EXPECT_EQ(rect->role, Role::TapCut);
}

TEST(Tap, StrapsReachTheRails) {
  std::vector<Box> local = boxes(buildTap(target()), Layer::Li);
  ASSERT_EQ(local.size(), 4u);
  EXPECT_EQ(local[2], (Box{85, 85, 375, 1365}));
  EXPECT_EQ(local[3], (Box{85, 2715, 375, 3995}));
}

TEST(Tap, ImplantsStopShortOfTheLogicBands) {
  Cell cell = buildTap(target());
  std::vector<Box> nsdm = boxes(cell, Layer::Nsdm);
  std::vector<Box> psdm = boxes(cell, Layer::Psdm);
  ASSERT_EQ(nsdm.size(), 2u);
  ASSERT_EQ(psdm.size(), 2u);
  EXPECT_EQ(nsdm[0], (Box{0, -190, 460, 190}));
  EXPECT_EQ(psdm[0], (Box{0, 190, 460, 1620}));
  EXPECT_EQ(nsdm[1], (Box{0, 2380, 460, 3890}));
  EXPECT_EQ(psdm[1], (Box{0, 3890, 460, 4270}));
  EXPECT_EQ(only(cell, Layer::Nwell), (Box{-190, 2000, 650, 4270}));
  EXPECT_EQ(only(cell, Layer::Lvtn), (Box{0, -190, 460, 1675}));
  EXPECT_TRUE(boxes(cell, Layer::Npc).empty()) << "no poly cut, so no npc band";
}

// TAP ROOM LIMITS
TEST(TapRoom, NtapAtTheNwellEnclosure) {
  Template row = target();
  row.nwell.low = 3175;
  Box ntap = only(buildTap(row), Layer::Tap, Doping::N);
  EXPECT_EQ(ntap.y0 - row.nwell.low, kNwellAroundNtap);
  EXPECT_EQ(ntap, (Box{145, 3355, 315, 3765}));
}

TEST(TapRoom, NtapPastTheNwellEnclosureFails) {
  Template row = target();
  row.nwell.low = 3180;
  Error error = tapError(row);
  EXPECT_EQ(error.id(), 904);
  EXPECT_EQ(error.exitCode(), kExitInfeasible);
  EXPECT_NE(std::string(error.what()).find("difftap.10"), std::string::npos);
}

TEST(TapRoom, NtapFloorTakesTheHigherLimit) {
  Template row = target();
  row.nwell.low = 2320;  // 2500 is below the nsdm limit 2505, which leaves room for three cuts
  EXPECT_EQ(boxes(buildTap(row), Layer::Licon, Doping::N).size(), 3u);
  row.nwell.low = 2000;  // 2180 alone would leave room for four
  EXPECT_EQ(boxes(buildTap(row), Layer::Licon, Doping::N).size(), 3u);
  row.nwell.low = 2500;  // 2680 is above the nsdm limit
  EXPECT_EQ(boxes(buildTap(row), Layer::Licon, Doping::N).size(), 2u);
  EXPECT_EQ(only(buildTap(row), Layer::Tap, Doping::N), (Box{145, 3015, 315, 3765}));
}

TEST(TapRoom, NtapCeilingTakesTheLowerLimit) {
  Template row = target();
  row.nwell.high = 3950;  // 3770 is above the strip limit 3765
  EXPECT_EQ(only(buildTap(row), Layer::Tap, Doping::N).y1, 3765);
  row.nwell.high = 3900;  // 3720 is below it
  EXPECT_EQ(only(buildTap(row), Layer::Tap, Doping::N), (Box{145, 2630, 315, 3720}));
}

TEST(TapRoom, PtapAtTheNwellSpacing) {
  Template row = target();
  row.nwell.low = 855;
  Box ptap = only(buildTap(row), Layer::Tap, Doping::P);
  EXPECT_EQ(ptap, (Box{145, 315, 315, 725}));
  EXPECT_EQ(row.nwell.low - ptap.y1, kPtapToNwell);
}

TEST(TapRoom, PtapPastTheNwellSpacingFails) {
  Template row = target();
  row.nwell.low = 850;
  Error error = tapError(row);
  EXPECT_EQ(error.id(), 903);
  EXPECT_EQ(error.exitCode(), kExitInfeasible);
}

TEST(TapRoom, PtapCeilingTakesTheLowerLimit) {
  Template row = target();
  row.nwell.low = 1630;  // 1500 is above the psdm limit 1495
  EXPECT_EQ(only(buildTap(row), Layer::Tap, Doping::P).y1, 1405);
  row.nwell.low = 1200;  // 1070 is below it
  EXPECT_EQ(only(buildTap(row), Layer::Tap, Doping::P), (Box{145, 315, 315, 1065}));
}

TEST(TapRoom, OverhangingImplantsFail) {
  Template row = target();
  row.bandOverhang = 5;
  Error error = tapError(row);
  EXPECT_EQ(error.id(), 905);
  EXPECT_EQ(error.exitCode(), kExitInfeasible);
}

TEST(TapRoom, SourceRowTapMatchesTheKitImplants) {
  Cell cell = buildTap(loadTemplate(repoFile("templates/kr272.toml")));
  std::vector<Box> psdm = boxes(cell, Layer::Psdm);
  std::vector<Box> nsdm = boxes(cell, Layer::Nsdm);
  ASSERT_EQ(psdm.size(), 2u);
  ASSERT_EQ(nsdm.size(), 2u);
  EXPECT_EQ(psdm[0], (Box{0, 190, 460, 975}));
  EXPECT_EQ(nsdm[1], (Box{0, 1395, 460, 2530}));
  EXPECT_EQ(boxes(cell, Layer::Licon, Doping::P).size(), 1u);
}

// COMMAND
TEST(CellsCommand, WritesNothingForAMissingKey) {
  fs::path folder = scratchFolder("missing_key");
  std::ostringstream log;
  try {
    runCells({repoFile("tests/cases/tapfill/missing_key.toml"), folder.string()}, log);
    FAIL() << "runCells accepted a template without rails.li_width";
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
    EXPECT_NE(std::string(error.what()).find("li_width"), std::string::npos);
  }
  EXPECT_FALSE(fs::exists(folder));
}

TEST(CellsCommand, WritesNothingForAnotherKit) {
  fs::path folder = scratchFolder("nokit");
  std::ostringstream log;
  try {
    runCells({repoFile("tests/cases/tapfill/nokit.toml"), folder.string()}, log);
    FAIL() << "runCells accepted the kit nokit";
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
  }
  EXPECT_FALSE(fs::exists(folder));
}

TEST(CellsCommand, ExitsWithOneFromTheCommandLine) {
  fs::path folder = scratchFolder("command_line");
  std::string command = std::string(KINROW_BINARY) + " cells --to " + repoFile("tests/cases/tapfill/nokit.toml") +
                        " -o " + folder.string();
  int status = std::system(command.c_str());
  ASSERT_TRUE(WIFEXITED(status));
  EXPECT_EQ(WEXITSTATUS(status), kExitBadInput);
  EXPECT_FALSE(fs::exists(folder));
}

}  // namespace
}  // namespace kinrow
