#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <fstream>
#include <sstream>
#include <string>

#include "geometry/errors.hpp"
#include "size/sizing.hpp"
#include "template/template.hpp"
#include "tool/commands.hpp"

namespace kinrow {
namespace {

std::string repoFile(const std::string &relative) { return std::string(KINROW_SOURCE_DIR) + "/" + relative; }

std::string sizeCase(const std::string &name) { return repoFile("tests/cases/size/" + name); }

SpiceDevice mos(const std::string &name, const std::string &model, Coord width, Coord length) {
  SpiceDevice device;
  device.name = name;
  device.drain = "Y";
  device.gate = "A";
  device.source = model.rfind("nfet", 0) == 0 ? "VGND" : "VPWR";
  device.bulk = model.rfind("nfet", 0) == 0 ? "VNB" : "VPB";
  device.model = model;
  device.width = width;
  device.length = length;
  device.line = 3;
  return device;
}

Subckt cell(const std::string &name, std::vector<SpiceDevice> devices) {
  Subckt subckt;
  subckt.name = name;
  subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  subckt.devices = std::move(devices);
  subckt.file = "test.spice";
  return subckt;
}

SizingOverride widthOverride(const std::string &device, Coord width) {
  SizingOverride entry;
  entry.device = device;
  entry.width = width;
  entry.line = 2;
  return entry;
}

int errorId(const std::function<void()> &run) {
  try {
    run();
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
    return error.id();
  }
  ADD_FAILURE() << "no error";
  return 0;
}

class Sizing : public ::testing::Test {
 protected:
  Template source = loadTemplate(repoFile("templates/kr272.toml"));
  Template target = loadTemplate(repoFile("templates/kr408.toml"));

  SizedDevice sizeOne(const SpiceDevice &device, const SizingTable &sizing = {}) {
    SizingResult result = sizeSubckt(cell("kr272__one", {device}), "kr408__one", source, target, sizing);
    return result.devices.at(0);
  }
};

// WIDTH RATIO
// nMOS band 0.65 um grows to 1.26 um, pMOS band 1.0 um to 1.5 um.
TEST_F(Sizing, RatioMatchesHandCalculation) {
  // 0.65 x 1.26 / 0.65 = 1.26
  EXPECT_EQ(sizeOne(mos("XM1", "nfet_01v8", 650, 150)).width, 1260);
  // 0.42 x 1.26 / 0.65 = 0.8142, floored to 0.810
  EXPECT_EQ(sizeOne(mos("XM1", "nfet_01v8", 420, 150)).width, 810);
  // 0.36 x 1.26 / 0.65 = 0.6978, floored to 0.695
  EXPECT_EQ(sizeOne(mos("XM1", "nfet_01v8", 360, 150)).width, 695);
  // 1.0 x 1.5 / 1.0 = 1.5
  EXPECT_EQ(sizeOne(mos("XM2", "pfet_01v8_hvt", 1000, 150)).width, 1500);
  // 0.42 x 1.5 / 1.0 = 0.63
  EXPECT_EQ(sizeOne(mos("XM2", "pfet_01v8_hvt", 420, 150)).width, 630);

  EXPECT_EQ(scaleWidth(420, source.nmosDiff, target.nmosDiff), 810);
  EXPECT_EQ(sizeOne(mos("XM1", "nfet_01v8", 420, 150)).reason, "ratio 1.938");
}

TEST_F(Sizing, WidthPastTheBandIsClamped) {
  // 0.655 x 1.26 / 0.65 = 1.2697, floored to 1.265, over the 1.26 band
  SizedDevice wide = sizeOne(mos("XM1", "nfet_01v8", 655, 150));
  EXPECT_EQ(wide.width, 1260);
  EXPECT_NE(wide.reason.find("clamped to band"), std::string::npos);

  SizedDevice exact = sizeOne(mos("XM1", "nfet_01v8", 650, 150));
  EXPECT_EQ(exact.width, 1260);
  EXPECT_EQ(exact.reason.find("clamped"), std::string::npos);

  // 1.1 x 1.5 / 1.0 = 1.65, over the 1.5 pMOS band
  EXPECT_EQ(sizeOne(mos("XM2", "pfet_01v8_hvt", 1100, 150)).width, 1500);
}

TEST_F(Sizing, WidthUnderTheMinimumIsRaised) {
  // Moving down from kr408 to kr272 shrinks nMOS by 0.65 / 1.26; the kr272 nfet_01v8 minimum is 0.36.
  auto shrink = [&](Coord width) {
    SizingResult result = sizeSubckt(cell("kr408__one", {mos("XM1", "nfet_01v8_lvt", width, 150)}), "kr272__one",
                                     target, source, {});
    return result.devices.at(0);
  };
  // 0.69 x 0.65 / 1.26 = 0.3560, floored to 0.355, raised to 0.36
  SizedDevice under = shrink(690);
  EXPECT_EQ(under.width, 360);
  EXPECT_NE(under.reason.find("raised to minimum"), std::string::npos);
  // 0.70 x 0.65 / 1.26 = 0.3611, floored to 0.360
  SizedDevice at = shrink(700);
  EXPECT_EQ(at.width, 360);
  EXPECT_EQ(at.reason.find("raised"), std::string::npos);
}

TEST_F(Sizing, LengthKeptOrRaised) {
  EXPECT_EQ(sizeOne(mos("XM1", "nfet_01v8", 650, 250)).length, 250);
  SizedDevice shortGate = sizeOne(mos("XM1", "nfet_01v8", 650, 145));
  EXPECT_EQ(shortGate.length, 150);
  EXPECT_NE(shortGate.reason.find("length raised"), std::string::npos);
}

TEST_F(Sizing, ModelsRenamedNetsAndPortsKept) {
  Subckt inverter = cell("kr272__inv_1", {mos("XM1", "nfet_01v8", 650, 150), mos("XM2", "pfet_01v8_hvt", 1000, 150)});
  SizingResult result = sizeSubckt(inverter, "kr408__inv_1", source, target, {});
  EXPECT_EQ(result.subckt.name, "kr408__inv_1");
  EXPECT_EQ(result.subckt.ports, inverter.ports);
  ASSERT_EQ(result.subckt.devices.size(), 2u);
  EXPECT_EQ(result.subckt.devices[0].model, "nfet_01v8_lvt");
  EXPECT_EQ(result.subckt.devices[1].model, "pfet_01v8");
  EXPECT_EQ(result.subckt.devices[0].drain, "Y");
  EXPECT_EQ(result.subckt.devices[0].source, "VGND");
  EXPECT_EQ(result.subckt.devices[1].bulk, "VPB");
  EXPECT_EQ(result.subckt.devices[1].width, 1500);
}

TEST_F(Sizing, ForeignModelFails) {
  EXPECT_EQ(errorId([&] { sizeOne(mos("XM1", "pfet_01v8", 420, 150)); }), 502);
}

TEST_F(Sizing, MinimumWiderThanTheBandFails) {
  Subckt inverter = cell("kr272__inv_1", {mos("XM1", "nfet_01v8", 650, 150)});
  target.nmosMinWidth = 1260;
  EXPECT_EQ(sizeSubckt(inverter, "kr408__inv_1", source, target, {}).devices.at(0).width, 1260);
  target.nmosMinWidth = 1265;
  EXPECT_EQ(errorId([&] { sizeSubckt(inverter, "kr408__inv_1", source, target, {}); }), 511);
}

TEST_F(Sizing, SourceCellName) {
  EXPECT_EQ(sourceCellName("kr408__inv_1", source, target), "kr272__inv_1");
  EXPECT_EQ(errorId([&] { sourceCellName("inv_1", source, target); }), 500);
  EXPECT_EQ(errorId([&] { sourceCellName("kr272__inv_1", source, target); }), 500);
  EXPECT_EQ(errorId([&] { sourceCellName("kr408__", source, target); }), 500);
}

// OVERRIDES
TEST_F(Sizing, OverrideAtTheBandPasses) {
  SizingTable sizing{"test.sizing", {widthOverride("XM1", 1260)}};
  SizedDevice device = sizeOne(mos("XM1", "nfet_01v8", 420, 150), sizing);
  EXPECT_EQ(device.width, 1260);
  EXPECT_EQ(device.reason, "width override");
}

TEST_F(Sizing, OverrideJustPastTheBandFails) {
  SizingTable sizing{"test.sizing", {widthOverride("XM1", 1265)}};
  EXPECT_EQ(errorId([&] { sizeOne(mos("XM1", "nfet_01v8", 420, 150), sizing); }), 507);
}

TEST_F(Sizing, OverrideAtTheMinimumPasses) {
  SizingTable sizing{"test.sizing", {widthOverride("XM1", 420)}};
  EXPECT_EQ(sizeOne(mos("XM1", "nfet_01v8", 650, 150), sizing).width, 420);
}

TEST_F(Sizing, OverrideJustUnderTheMinimumFails) {
  SizingTable sizing{"test.sizing", {widthOverride("XM1", 415)}};
  EXPECT_EQ(errorId([&] { sizeOne(mos("XM1", "nfet_01v8", 650, 150), sizing); }), 508);
}

TEST_F(Sizing, SizingFileReadAndApplied) {
  SizingTable sizing = readSizing(sizeCase("kr272__tgate.sizing"));
  ASSERT_EQ(sizing.overrides.size(), 2u);
  EXPECT_EQ(sizing.overrides[0].device, "XM2");
  EXPECT_EQ(*sizing.overrides[0].length, 250);
  EXPECT_FALSE(sizing.overrides[0].width);
  EXPECT_EQ(sizing.overrides[1].device, "XM3");
  EXPECT_EQ(*sizing.overrides[1].width, 840);

  Subckt gate = cell("kr272__tgate", {mos("XM1", "nfet_01v8", 420, 150), mos("XM2", "pfet_01v8_hvt", 420, 150),
                                      mos("XM3", "nfet_01v8", 360, 150)});
  SizingResult result = sizeSubckt(gate, "kr408__tgate", source, target, sizing);
  EXPECT_EQ(result.devices[0].width, 810);
  EXPECT_EQ(result.devices[1].width, 630);
  EXPECT_EQ(result.devices[1].length, 250);
  EXPECT_EQ(result.devices[1].reason, "ratio 1.500; length override");
  EXPECT_EQ(result.devices[2].width, 840);
  EXPECT_EQ(result.devices[2].length, 150);
}

TEST_F(Sizing, UnknownDeviceInSizingFails) {
  SizingTable sizing = readSizing(sizeCase("unknown_device.sizing"));
  EXPECT_EQ(errorId([&] { sizeOne(mos("XM1", "nfet_01v8", 650, 150), sizing); }), 506);
}

TEST_F(Sizing, OverrideLengthUnderTheMinimumFails) {
  SizingTable sizing = readSizing(sizeCase("short_length.sizing"));
  EXPECT_EQ(errorId([&] { sizeOne(mos("XM2", "pfet_01v8_hvt", 420, 150), sizing); }), 510);
}

TEST(SizingFile, BadFilesFail) {
  EXPECT_EQ(errorId([] { readSizing(sizeCase("no_such.sizing")); }), 503);
  EXPECT_EQ(errorId([] { readSizing(sizeCase("garbled.sizing")); }), 504);
  EXPECT_EQ(errorId([] { readSizing(sizeCase("unknown_key.sizing")); }), 505);
  EXPECT_EQ(errorId([] { readSizing(sizeCase("empty_entry.sizing")); }), 505);
  EXPECT_EQ(errorId([] { readSizing(sizeCase("bare_value.sizing")); }), 505);
  EXPECT_EQ(errorId([] { readSizing(sizeCase("off_grid.sizing")); }), 509);
}

TEST(SizingFile, SyntaxErrorNamesTheLine) {
  try {
    readSizing(sizeCase("garbled.sizing"));
    FAIL() << "garbled.sizing was read";
  } catch (const Error &error) {
    EXPECT_NE(std::string(error.what()).find("garbled.sizing:1:"), std::string::npos) << error.what();
  }
}

// COMMAND
class SizeCommand : public ::testing::Test {
 protected:
  void SetUp() override {
    // One folder per test, so ctest -j never lets two tests share an output
    std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    folder = std::filesystem::path(::testing::TempDir()) / ("kinrow_size_" + test);
    std::filesystem::remove_all(folder);
    options.sourceSchematic = sizeCase("kr272__inv_1.spice");
    options.cell = "kr408__inv_1";
    options.sourceTemplate = repoFile("templates/kr272.toml");
    options.targetTemplate = repoFile("templates/kr408.toml");
    options.output = (folder / "kr408__inv_1.spice").string();
  }

  void expectNothingWritten() {
    EXPECT_FALSE(std::filesystem::exists(options.output));
    EXPECT_FALSE(std::filesystem::exists(options.output + ".partial"));
  }

  std::filesystem::path folder;
  SizeOptions options;
};

TEST_F(SizeCommand, WritesTargetSchematic) {
  std::ostringstream log;
  ASSERT_EQ(runSize(options, log), kExitOk);

  std::ifstream written(options.output);
  std::stringstream text;
  text << written.rdbuf();
  EXPECT_EQ(text.str().rfind("* Generated by kinrow size", 0), 0u) << text.str();
  std::string sourceLine = "*   source schematic " + options.sourceSchematic + " (kr272__inv_1)\n";
  EXPECT_NE(text.str().find(sourceLine), std::string::npos);
  EXPECT_NE(text.str().find("*   target template " + options.targetTemplate + "\n"), std::string::npos);
  EXPECT_NE(text.str().find(".subckt kr408__inv_1 A VGND VNB VPB VPWR Y"), std::string::npos) << text.str();
  EXPECT_NE(text.str().find("sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15"), std::string::npos) << text.str();
  EXPECT_NE(text.str().find("sky130_fd_pr__pfet_01v8 w=1.5 l=0.15"), std::string::npos) << text.str();
  EXPECT_FALSE(std::filesystem::exists(options.output + ".partial"));

  EXPECT_NE(log.str().find("0.650/0.150   1.260/0.150   ratio 1.938"), std::string::npos) << log.str();
}

TEST_F(SizeCommand, MissingSourceSubcktFails) {
  options.cell = "kr408__nand2_1";
  std::ostringstream log;
  EXPECT_EQ(errorId([&] { runSize(options, log); }), 501);
  expectNothingWritten();
}

TEST_F(SizeCommand, GarbledSizingWritesNothing) {
  options.sizing = sizeCase("garbled.sizing");
  std::ostringstream log;
  EXPECT_EQ(errorId([&] { runSize(options, log); }), 504);
  expectNothingWritten();
}

TEST_F(SizeCommand, UnknownDeviceWritesNothing) {
  options.sizing = sizeCase("unknown_device.sizing");
  std::ostringstream log;
  EXPECT_EQ(errorId([&] { runSize(options, log); }), 506);
  expectNothingWritten();
}

TEST_F(SizeCommand, UnwritableOutputFails) {
  options.output = sizeCase("kr272__inv_1.spice") + "/kr408__inv_1.spice";
  std::ostringstream log;
  EXPECT_EQ(errorId([&] { runSize(options, log); }), 512);
}

TEST_F(SizeCommand, WrongKitWritesNothing) {
  options.targetTemplate = repoFile("tests/cases/templates/nokit.toml");
  std::ostringstream log;
  EXPECT_EQ(errorId([&] { runSize(options, log); }), 106);
  expectNothingWritten();
}

}  // namespace
}  // namespace kinrow
