#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <string>
#include <vector>

#include "geometry/errors.hpp"
#include "io/mag.hpp"

namespace kinrow {
namespace {

std::string magCase(const std::string &name) { return std::string(KINROW_SOURCE_DIR) + "/tests/cases/reader/" + name; }

std::vector<Box> boxesOf(const Cell &cell, Layer layer, Role role) {
  std::vector<Box> boxes;
  for (const auto &rect : cell.rects)
    if (rect.layer == layer && rect.role == role) boxes.push_back(rect.box);
  std::sort(boxes.begin(), boxes.end());
  return boxes;
}

Box cut(Coord x, Coord y) { return {x, y, x + 170, y + 170}; }

void expectInputError(const std::string &path, int id, const std::string &fragment) {
  try {
    readMag(path);
    FAIL() << path << " was read without an error";
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), id) << error.what();
    EXPECT_EQ(error.exitCode(), kExitBadInput);
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

// GOOD CELL
TEST(MagReader, ReadsLayersOfNmosCell) {
  const Cell cell = readMag(magCase("nmos.mag"));
  EXPECT_EQ(cell.name, "nmos");
  EXPECT_EQ(cell.outline, (Box{0, 0, 1500, 2000}));
  EXPECT_TRUE(cell.nets.empty());
  for (const auto &rect : cell.rects) EXPECT_EQ(rect.net, -1);

  // Split ndiffc tiles merge before the diff and li1 get the region
  const std::vector<Box> diff = {{145, 315, 315, 1005}, {145, 1005, 315, 1250}, {315, 315, 400, 1250},
                                 {550, 315, 755, 1250}, {755, 315, 1300, 1250}};
  EXPECT_EQ(boxesOf(cell, Layer::Diff, Role::Plain), diff);
  for (const auto *rect : cell.onLayer(Layer::Diff)) EXPECT_EQ(rect->doping, Doping::N);

  const std::vector<Box> li = {{145, 315, 315, 1005}, {385, 1380, 555, 1550}, {385, 1550, 555, 1720},
                               {385, 1720, 1250, 1890}, {755, 315, 1300, 1250}};
  EXPECT_EQ(boxesOf(cell, Layer::Li, Role::Plain), li);
  const std::vector<Box> met1 = {{300, 1700, 1400, 1910}, {385, 1720, 1250, 1890}};
  EXPECT_EQ(boxesOf(cell, Layer::Met1, Role::Plain), met1);
  const std::vector<Box> poly = {{385, 1380, 555, 1550}, {400, 185, 550, 315}, {400, 1250, 550, 1380}};
  EXPECT_EQ(boxesOf(cell, Layer::Poly, Role::Plain), poly);
  EXPECT_EQ(boxesOf(cell, Layer::Pwell, Role::Plain), (std::vector<Box>{{0, 0, 1500, 1400}}));
}

TEST(MagReader, ExpandsLiconTiles) {
  const Cell cell = readMag(magCase("nmos.mag"));

  // 0.17 x 0.69 at y 0.315 gives two cuts, 0.545 x 0.935 at (0.755, 0.315) gives 2 x 3
  const std::vector<Box> expected = {cut(145, 405),  cut(145, 745),  cut(770, 355),  cut(770, 695),
                                     cut(770, 1035), cut(1110, 355), cut(1110, 695), cut(1110, 1035)};
  EXPECT_EQ(boxesOf(cell, Layer::Licon, Role::DiffCut), expected);
  EXPECT_EQ(boxesOf(cell, Layer::Licon, Role::PolyCut), (std::vector<Box>{cut(385, 1380)}));
  EXPECT_EQ(cell.onLayer(Layer::Licon).size(), 9u);
}

TEST(MagReader, ExpandsMconAtWiderSpacing) {
  const Cell cell = readMag(magCase("nmos.mag"));
  EXPECT_EQ(boxesOf(cell, Layer::Mcon, Role::Plain), (std::vector<Box>{cut(550, 1720), cut(910, 1720)}));
}

TEST(MagReader, AddsSecondCutJustAtPitch) {
  const Cell cell = readMag(magCase("cut_limits.mag"));

  // licon: 0.510 holds two cuts, 0.505 one; mcon: 0.530 two, 0.525 and 0.510 one
  EXPECT_EQ(boxesOf(cell, Layer::Licon, Role::DiffCut), (std::vector<Box>{cut(0, 0), cut(165, 500), cut(340, 0)}));
  EXPECT_EQ(boxesOf(cell, Layer::Mcon, Role::Plain),
            (std::vector<Box>{cut(0, 1000), cut(170, 2000), cut(175, 1500), cut(360, 1000)}));
}

TEST(MagReader, MergesSplitChannelIntoOneDevice) {
  const Cell cell = readMag(magCase("nmos.mag"));
  ASSERT_EQ(cell.devices.size(), 1u);
  const Device &device = cell.devices[0];
  EXPECT_EQ(device.model, "nfet_01v8");
  EXPECT_EQ(device.type, Doping::N);
  EXPECT_EQ(device.gate, (Box{400, 315, 550, 1250}));
  EXPECT_EQ(device.width, 935);
  EXPECT_EQ(device.length, 150);
  EXPECT_TRUE(device.verticalGate);

  int gates = 0;
  for (const auto &rect : cell.rects) {
    if (rect.role != Role::Gate) continue;
    ++gates;
    EXPECT_EQ(rect.box, device.gate);
    EXPECT_EQ(rect.device, 0);
  }
  EXPECT_EQ(gates, 2);
  EXPECT_EQ(boxesOf(cell, Layer::Diff, Role::Gate).size(), 1u);
  EXPECT_EQ(boxesOf(cell, Layer::Poly, Role::Gate).size(), 1u);
}

TEST(MagReader, ReadsLabelsAndProperties) {
  const Cell cell = readMag(magCase("nmos.mag"));
  ASSERT_EQ(cell.labels.size(), 4u);

  const Label &input = cell.labels[0];
  EXPECT_EQ(input.text, "A");
  EXPECT_EQ(input.layer, Layer::Li);
  EXPECT_EQ(input.box, (Box{385, 1550, 555, 1720}));
  EXPECT_TRUE(input.port);
  EXPECT_EQ(input.portIndex, 1);
  EXPECT_EQ(input.portClass, "signal");
  EXPECT_EQ(input.portUse, "input");
  EXPECT_FALSE(input.abutment);

  EXPECT_EQ(cell.labels[1].layer, Layer::Pwell);
  EXPECT_EQ(cell.labels[1].portIndex, 3);

  const Label &rail = cell.labels[2];
  EXPECT_EQ(rail.text, "VGND");
  EXPECT_EQ(rail.layer, Layer::Met1);
  EXPECT_EQ(rail.portClass, "ground");
  EXPECT_EQ(rail.portUse, "bidirectional");
  EXPECT_TRUE(rail.abutment);

  const Label &point = cell.labels[3];
  EXPECT_FALSE(point.port);
  EXPECT_EQ(point.box, (Box{470, 1635, 470, 1635}));

  EXPECT_EQ(cell.properties.at("LEFclass"), "CORE");
  EXPECT_EQ(cell.properties.at("LEFsite"), "unithd");
  EXPECT_EQ(cell.properties.at("LEFsymmetry"), "X Y");
  EXPECT_EQ(cell.properties.count("GDS_FILE"), 0u);
  EXPECT_EQ(cell.properties.count("FIXED_BBOX"), 0u);
}

// DEVICE TYPES
TEST(MagReader, MapsAliasesAndGateDirection) {
  const Cell cell = readMag(magCase("devices.mag"));
  ASSERT_EQ(cell.devices.size(), 3u);

  // Diff above and below the channel: horizontal gate
  EXPECT_EQ(cell.devices[0].model, "pfet_01v8");
  EXPECT_EQ(cell.devices[0].type, Doping::P);
  EXPECT_FALSE(cell.devices[0].verticalGate);
  EXPECT_EQ(cell.devices[0].width, 600);
  EXPECT_EQ(cell.devices[0].length, 150);

  EXPECT_EQ(cell.devices[1].model, "nfet_01v8_lvt");
  EXPECT_TRUE(cell.devices[1].verticalGate);
  EXPECT_EQ(cell.devices[1].width, 500);
  EXPECT_EQ(cell.devices[1].length, 150);

  EXPECT_EQ(cell.devices[2].model, "pfet_01v8_hvt");
  EXPECT_EQ(cell.devices[2].width, 420);

  EXPECT_EQ(boxesOf(cell, Layer::Licon, Role::TapCut), (std::vector<Box>{cut(2800, 0)}));
  const auto taps = cell.onLayer(Layer::Tap);
  ASSERT_EQ(taps.size(), 2u);
  int pTaps = 0;
  for (const auto *tap : taps) pTaps += tap->doping == Doping::P ? 1 : 0;
  EXPECT_EQ(pTaps, 1);
  EXPECT_EQ(cell.properties.at("MASKHINTS_NSDM"), "0 0 620 100");
}

// KIT CELL
TEST(MagReader, ReadsKitInverter) {
  const Cell cell = readMag(std::string(KINROW_SOURCE_DIR) + "/tests/fixtures/reader/sky130_fd_sc_hd__inv_1.mag");
  EXPECT_EQ(cell.name, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(cell.outline, (Box{0, 0, 1380, 2720}));
  ASSERT_EQ(cell.devices.size(), 2u);
  EXPECT_EQ(cell.devices[0].model, "nfet_01v8");
  EXPECT_EQ(cell.devices[0].width, 650);
  EXPECT_EQ(cell.devices[0].length, 150);
  EXPECT_EQ(cell.devices[1].model, "pfet_01v8_hvt");
  EXPECT_EQ(cell.devices[1].width, 1000);
  EXPECT_EQ(cell.devices[1].length, 150);
  EXPECT_TRUE(cell.devices[0].verticalGate && cell.devices[1].verticalGate);

  EXPECT_EQ(cell.onLayer(Layer::Licon).size(), 11u);
  EXPECT_EQ(cell.onLayer(Layer::Mcon).size(), 6u);
  EXPECT_EQ(cell.labels.size(), 9u);
  EXPECT_EQ(cell.properties.at("LEFsymmetry"), "X Y R90");
}

// BAD INPUT
TEST(MagReader, RejectsTruncatedFile) { expectInputError(magCase("truncated.mag"), 210, "truncated.mag:30:"); }

TEST(MagReader, RejectsUnknownType) {
  expectInputError(magCase("unknown_type.mag"), 205, "unknown_type.mag:6: unknown type 'metal2'");
}

TEST(MagReader, RejectsOtherMagscale) { expectInputError(magCase("magscale_1_1.mag"), 204, "magscale_1_1.mag:3:"); }

TEST(MagReader, RejectsNonManhattan) { expectInputError(magCase("tri.mag"), 209, "tri.mag:7: non-Manhattan"); }

TEST(MagReader, RejectsMalformedRect) { expectInputError(magCase("bad_rect.mag"), 206, "bad_rect.mag:7:"); }

TEST(MagReader, RejectsNonIntegerCoordinate) { expectInputError(magCase("non_integer.mag"), 207, "'34.5'"); }

TEST(MagReader, RejectsInvertedRect) { expectInputError(magCase("inverted_rect.mag"), 208, "inverted_rect.mag:7:"); }

TEST(MagReader, RejectsContactBelowOneCut) {
  expectInputError(magCase("small_contact.mag"), 213, "small_contact.mag:7: ndiffc (0.000 0.000) (0.165 0.170)");
}

TEST(MagReader, RejectsNonRectangularContact) { expectInputError(magCase("l_contact.mag"), 212, "l_contact.mag:7:"); }

TEST(MagReader, RejectsNonRectangularChannel) { expectInputError(magCase("l_channel.mag"), 214, "l_channel.mag:7:"); }

TEST(MagReader, RejectsChannelWithoutDiff) {
  expectInputError(magCase("bare_channel.mag"), 215, "bare_channel.mag:7:");
}

TEST(MagReader, RejectsOtherTechnology) { expectInputError(magCase("wrong_tech.mag"), 203, "'nokit'"); }

TEST(MagReader, RejectsMissingOutline) { expectInputError(magCase("no_fixed_bbox.mag"), 211, "FIXED_BBOX"); }

TEST(MagReader, RejectsMissingFile) { expectInputError(magCase("absent.mag"), 201, "absent.mag"); }

}  // namespace
}  // namespace kinrow

// STYLE CASES CUT OR GARBLED
namespace kinrow {
namespace {

std::vector<std::string> styleLines(const std::string &name) {
  std::ifstream stream(std::string(KINROW_SOURCE_DIR) + "/tests/cases/styles/" + name);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

std::string writeLines(const std::string &name, const std::vector<std::string> &lines) {
  std::string path = ::testing::TempDir() + name;
  std::ofstream stream(path);
  for (const auto &line : lines) stream << line << "\n";
  return path;
}

TEST(MagReader, AStyleCaseCutShortIsTruncated) {
  auto lines = styleLines("kr272__nand2_shared.mag");
  ASSERT_GT(lines.size(), 40u);
  lines.resize(lines.size() / 2);
  std::string path = writeLines("kr272__cut_short.mag", lines);
  expectInputError(path, 210, "kr272__cut_short.mag:" + std::to_string(lines.size()) + ":");
}

TEST(MagReader, AStyleCaseWithAGarbledRectNamesItsLine) {
  auto lines = styleLines("kr272__nand2_shared.mag");
  size_t target = 0;
  for (size_t index = 0; index < lines.size() && !target; ++index)
    if (lines[index].rfind("rect ", 0) == 0 && index > 10) target = index;
  ASSERT_GT(target, 0u);
  lines[target] = "rect 98 1x7 155 167";
  std::string path = writeLines("kr272__garbled.mag", lines);
  expectInputError(path, 207, "kr272__garbled.mag:" + std::to_string(target + 1) + ": coordinate '1x7'");
}

// SOURCES THE CONSTRAINTS CANNOT REPRESENT
std::string mutant(const std::string &name) {
  return std::string(KINROW_SOURCE_DIR) + "/tests/cases/mutants/" + name;
}

TEST(MagReader, PolyOverADiffusionContactIsRefusedNamingBothLines) {
  expectInputError(mutant("kr272__poly_on_contacts.mag"), 218,
                   "kr272__poly_on_contacts.mag:63: poly (0.550 0.615) (0.720 0.785) overlaps ndiffc");
  expectInputError(mutant("kr272__poly_on_contacts.mag"), 218, "of line 51");
}

TEST(MagReader, PolyOverDiffusionBesideAGateIsRefused) {
  expectInputError(mutant("kr272__gate_stub.mag"), 218, "kr272__gate_stub.mag:63: poly");
}

TEST(MagReader, NDiffusionOverPDiffusionIsRefused) {
  expectInputError(mutant("kr272__ndiff_in_prow.mag"), 218, "pdiff (0.490 1.585) (0.550 1.755) overlaps ndiff");
}

std::vector<std::string> inverterLines() {
  std::ifstream stream(std::string(KINROW_SOURCE_DIR) + "/cells/kr272/kr272__inv_1.mag");
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(stream, line)) lines.push_back(line);
  return lines;
}

TEST(MagReader, OverlapsOfOneMaterialAreRead) {
  // ndiff drawn again over an ndiffc of the inverter, which Magic keeps as the contact
  std::vector<std::string> lines;
  for (const auto &line : inverterLines()) {
    lines.push_back(line);
    if (line == "<< ndiff >>") lines.push_back("rect 110 123 144 157");
  }
  EXPECT_NO_THROW(readMag(writeLines("kr272__ndiff_on_ndiffc.mag", lines)));
}

TEST(MagReader, AGateWithoutAnEndcapIsRefused) {
  expectInputError(mutant("kr272__no_endcap.mag"), 219,
                   "kr272__no_endcap.mag:13: scpmoshvt channel (0.775 1.545) (0.925 2.485) has no poly past its top end");
  // the nMOS endcap below the gate goes instead
  std::vector<std::string> bottom;
  for (const auto &line : inverterLines())
    if (line != "rect 155 21 185 47") bottom.push_back(line);
  expectInputError(writeLines("kr272__no_bottom_endcap.mag", bottom), 219, "has no poly past its bottom end");
}

TEST(MagReader, RectsKeepTheLineTheyWereReadFrom) {
  const Cell cell = readMag(magCase("nmos.mag"));
  EXPECT_EQ(cell.file, magCase("nmos.mag"));
  for (const auto &rect : cell.rects) EXPECT_GT(rect.line, 0);
  for (const auto &device : cell.devices) EXPECT_GT(device.line, 0);
}

TEST(MagReader, DiffusionAlongPartOfAGateSideIsRefused) {
  // the pdiff row beside the pMOS gate between its second and third contacts goes
  std::vector<std::string> lines;
  for (const auto &line : inverterLines())
    if (line != "rect 98 351 155 385") lines.push_back(line);
  expectInputError(writeLines("kr272__half_side.mag", lines), 220,
                   "has diffusion along 0.770 um of its 0.940 um left side, so Magic would extract another width");
}

std::vector<std::string> withPortLine(const std::string &from, const std::string &to) {
  std::vector<std::string> lines;
  for (const auto &line : inverterLines()) lines.push_back(line == from ? to : line);
  return lines;
}

TEST(MagReader, PortNumbersMustBePositiveAndOneEach) {
  expectInputError(writeLines("kr272__port_negative.mag",
                              withPortLine("port 1 nsew signal input", "port -2 nsew signal input")),
                   221, "port number -2 of A is not a positive integer");
  expectInputError(writeLines("kr272__port_shared.mag",
                              withPortLine("port 6 nsew signal output", "port 1 nsew signal output")),
                   221, "port number 1 is given to both A and Y");
  // VGND's second label, numbered apart from its first
  std::vector<std::string> lines = inverterLines();
  for (size_t index = lines.size(); index-- > 0;)
    if (lines[index] == "port 2 nsew ground bidirectional abutment") {
      lines[index] = "port 7 nsew ground bidirectional abutment";
      break;
    }
  expectInputError(writeLines("kr272__port_twice.mag", lines), 221,
                   "port VGND is numbered 7 here and 2 on an earlier label");
}

}  // namespace
}  // namespace kinrow
