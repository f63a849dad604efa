#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

#include "cells/row.hpp"
#include "compact/compactor.hpp"
#include "geometry/errors.hpp"
#include "io/gds.hpp"
#include "io/mag.hpp"
#include "io/npc.hpp"
#include "io/spice.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

namespace kinrow {
namespace {

namespace fs = std::filesystem;

// TEST CELL
// One nfet_01v8_lvt with a contact on each side, a poly contact, li1 straps, rails on li1 and met1 with mcons,
// the row's bands and the ports of a kit cell.
Rect rect(Layer layer, Box box, Role role = Role::Plain, Doping doping = Doping::None, int device = -1) {
  Rect shape;
  shape.layer = layer;
  shape.box = box;
  shape.role = role;
  shape.doping = doping;
  shape.device = device;
  return shape;
}

Label port(const std::string &text, Layer layer, Box box, int index, const std::string &portClass,
           const std::string &use, bool abutment = false) {
  Label label;
  label.text = text;
  label.layer = layer;
  label.box = box;
  label.port = true;
  label.portIndex = index;
  label.portClass = portClass;
  label.portUse = use;
  label.abutment = abutment;
  return label;
}

Cell testCell() {
  Cell cell;
  cell.name = "xorcell";
  cell.outline = {0, 0, 1100, 2720};

  // diffusion and gate
  cell.rects.push_back(rect(Layer::Diff, {150, 400, 435, 1050}, Role::Plain, Doping::N));
  cell.rects.push_back(rect(Layer::Diff, {435, 400, 585, 1050}, Role::Gate, Doping::N, 0));
  cell.rects.push_back(rect(Layer::Diff, {585, 400, 900, 1050}, Role::Plain, Doping::N));
  cell.rects.push_back(rect(Layer::Poly, {435, 400, 585, 1050}, Role::Gate, Doping::None, 0));
  cell.rects.push_back(rect(Layer::Poly, {435, 270, 585, 400}));
  cell.rects.push_back(rect(Layer::Poly, {435, 1050, 585, 1400}));
  cell.rects.push_back(rect(Layer::Poly, {345, 1395, 675, 1725}));

  // contacts
  cell.rects.push_back(rect(Layer::Licon, {200, 640, 370, 810}, Role::DiffCut));
  cell.rects.push_back(rect(Layer::Licon, {650, 640, 820, 810}, Role::DiffCut));
  cell.rects.push_back(rect(Layer::Licon, {425, 1475, 595, 1645}, Role::PolyCut));

  // li1 and met1
  cell.rects.push_back(rect(Layer::Li, {160, 560, 410, 890}));
  cell.rects.push_back(rect(Layer::Li, {160, 0, 410, 560}));
  cell.rects.push_back(rect(Layer::Li, {620, 560, 850, 1250}));
  cell.rects.push_back(rect(Layer::Li, {380, 1430, 640, 1690}));
  cell.rects.push_back(rect(Layer::Li, {0, -85, 1100, 85}, Role::Rail));
  cell.rects.push_back(rect(Layer::Li, {0, 2635, 1100, 2805}, Role::Rail));
  cell.rects.push_back(rect(Layer::Mcon, {145, -85, 315, 85}));
  cell.rects.push_back(rect(Layer::Mcon, {605, -85, 775, 85}));
  cell.rects.push_back(rect(Layer::Mcon, {145, 2635, 315, 2805}));
  cell.rects.push_back(rect(Layer::Met1, {0, -240, 1100, 240}, Role::Rail));
  cell.rects.push_back(rect(Layer::Met1, {0, 2480, 1100, 2960}, Role::Rail));

  // bands
  cell.rects.push_back(rect(Layer::Nwell, {-190, 1900, 1290, 2910}));
  cell.rects.push_back(rect(Layer::Pwell, {0, 0, 1100, 1200}));
  cell.rects.push_back(rect(Layer::Nsdm, {0, -190, 1100, 1900}));
  cell.rects.push_back(rect(Layer::Psdm, {0, 1900, 1100, 2910}));
  cell.rects.push_back(rect(Layer::Lvtn, {0, -190, 1100, 1400}));
  cell.rects.push_back(rect(Layer::Standardc, {0, 0, 1100, 2720}));

  // labels
  cell.labels.push_back(port("VPWR", Layer::Met1, {145, 2635, 315, 2805}, 4, "power", "bidirectional", true));
  cell.labels.push_back(port("A", Layer::Li, {425, 1475, 595, 1645}, 1, "signal", "input"));
  cell.labels.push_back(port("Y", Layer::Li, {650, 900, 820, 1070}, 2, "signal", "output"));
  cell.labels.push_back(port("VGND", Layer::Met1, {145, -85, 315, 85}, 3, "ground", "bidirectional", true));
  cell.labels.push_back(port("VNB", Layer::Pwell, {230, 0, 230, 0}, 5, "ground", "bidirectional"));
  cell.labels.push_back(port("VPB", Layer::Nwell, {145, 2635, 315, 2805}, 6, "power", "bidirectional"));
  Label inner;
  inner.text = "N1";
  inner.layer = Layer::Li;
  inner.box = {200, 300, 370, 470};
  cell.labels.push_back(inner);

  Device device;
  device.model = "nfet_01v8_lvt";
  device.gate = {435, 400, 585, 1050};
  device.width = 650;
  device.length = 150;
  cell.devices.push_back(device);
  return cell;
}

Template testRow() {
  Template row;
  row.name = "kr408";
  row.kit = "sky130";
  row.site = "kr408site";
  row.nmosMagicType = "nmoslvt";
  row.pmosMagicType = "pmos";
  return row;
}

// HELPERS
class Scratch {
 public:
  Scratch() {
    static int count = 0;
    path_ = fs::temp_directory_path() /
            ("kinrow_writers_" + std::to_string(::getpid()) + "_" + std::to_string(count++));
    fs::create_directories(path_);
  }
  ~Scratch() {
    std::error_code ignored;
    fs::remove_all(path_, ignored);
  }
  std::string file(const std::string &name) const { return (path_ / name).string(); }
  std::string directory() const { return path_.string(); }

 private:
  fs::path path_;
};

std::string readText(const std::string &path) {
  std::ifstream file(path, std::ios::binary);
  std::stringstream content;
  content << file.rdbuf();
  return content.str();
}

struct CommandResult {
  int status = -1;
  std::string output;
};

CommandResult runCommand(const std::string &command) {
  CommandResult result;
  FILE *pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return result;
  std::array<char, 4096> buffer;
  size_t count = 0;
  while ((count = fread(buffer.data(), 1, buffer.size(), pipe)) > 0) result.output.append(buffer.data(), count);
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

std::string python() {
  const char *configured = std::getenv("PYTHON_EXE");
  return configured && *configured ? configured : "python3";
}

template <typename Call>
int errorId(Call call) {
  try {
    call();
  } catch (const Error &error) {
    return error.id();
  }
  return 0;
}

// .mag paint by type, in nm
std::map<std::string, std::vector<Box>> magPaint(const std::string &text) {
  std::map<std::string, std::vector<Box>> paint;
  std::istringstream lines(text);
  std::string line, type;
  while (std::getline(lines, line)) {
    if (line.rfind("<< ", 0) == 0) {
      type = line.substr(3, line.size() - 6);
    } else if (line.rfind("rect ", 0) == 0) {
      std::istringstream words(line.substr(5));
      Box box;
      words >> box.x0 >> box.y0 >> box.x1 >> box.y1;
      paint[type].push_back({box.x0 * 5, box.y0 * 5, box.x1 * 5, box.y1 * 5});
    }
  }
  return paint;
}

std::vector<std::string> magLines(const std::string &text, const std::string &prefix) {
  std::vector<std::string> found;
  std::istringstream lines(text);
  std::string line;
  while (std::getline(lines, line))
    if (line.rfind(prefix, 0) == 0) found.push_back(line);
  return found;
}

// GDSII records as (type, payload)
std::vector<std::pair<int, std::string>> gdsRecords(const std::string &bytes) {
  std::vector<std::pair<int, std::string>> records;
  size_t at = 0;
  while (at + 4 <= bytes.size()) {
    const size_t length = (static_cast<unsigned char>(bytes[at]) << 8) | static_cast<unsigned char>(bytes[at + 1]);
    const int type = (static_cast<unsigned char>(bytes[at + 2]) << 8) | static_cast<unsigned char>(bytes[at + 3]);
    if (length < 4 || at + length > bytes.size()) break;
    records.push_back({type, bytes.substr(at + 4, length - 4)});
    at += length;
  }
  return records;
}

// Boxes of one GDS layer, from the BOUNDARY records of five points that the writer streams.
std::vector<Box> gdsBoxes(const std::string &bytes, int layer, int datatype) {
  std::vector<Box> found;
  int currentLayer = -1, currentType = -1;
  auto word = [](const std::string &payload, size_t at) {
    return static_cast<std::int16_t>((static_cast<unsigned char>(payload[at]) << 8) |
                                     static_cast<unsigned char>(payload[at + 1]));
  };
  auto number = [](const std::string &payload, size_t at) {
    std::uint32_t bits = 0;
    for (size_t index = 0; index < 4; ++index) bits = (bits << 8) | static_cast<unsigned char>(payload[at + index]);
    return static_cast<Coord>(static_cast<std::int32_t>(bits));
  };
  for (const auto &[type, payload] : gdsRecords(bytes)) {
    if (type == 0x0D02) currentLayer = word(payload, 0);
    if (type == 0x0E02) currentType = word(payload, 0);
    if (type != 0x1003 || currentLayer != layer || currentType != datatype || payload.size() != 40) continue;
    Box box{number(payload, 0), number(payload, 4), number(payload, 0), number(payload, 4)};
    for (size_t point = 1; point < 5; ++point) {
      Coord x = number(payload, 8 * point), y = number(payload, 8 * point + 4);
      box = {std::min(box.x0, x), std::min(box.y0, y), std::max(box.x1, x), std::max(box.y1, y)};
    }
    found.push_back(box);
  }
  return found;
}

// GEOMETRY EQUALITY
TEST(Writers, MagicStreamsTheMagToTheSameGds) {
  Scratch scratch;
  const Cell cell = testCell();
  writeGds(cell, scratch.file("xorcell.gds"));
  writeMag(cell, testRow(), scratch.file("xorcell.mag"));

  const CommandResult check = runCommand(std::string(KINROW_SOURCE_DIR) + "/tests/xor/xor_check.sh " + scratch.directory() + " xorcell");
  EXPECT_EQ(check.status, 0) << check.output;
  EXPECT_NE(check.output.find("PASS xorcell"), std::string::npos) << check.output;
  EXPECT_NE(check.output.find("1 passed, 0 failed"), std::string::npos) << check.output;
}

TEST(Writers, KlayoutReadsTheGdsBack) {
  Scratch scratch;
  writeGds(testCell(), scratch.file("xorcell.gds"));
  const std::string script =
      "import sys, klayout.db as db\n"
      "ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell('xorcell')\n"
      "print('dbu', ly.dbu, 'cells', ly.cells())\n"
      "for i in ly.layer_indexes():\n"
      "  info = ly.get_info(i); shapes = top.shapes(i)\n"
      "  boxes = sum(1 for s in shapes.each() if s.is_box() or s.is_polygon())\n"
      "  texts = sorted(s.text.string for s in shapes.each() if s.is_text())\n"
      "  print('%d/%d' % (info.layer, info.datatype), boxes, ','.join(texts))\n";
  std::ofstream(scratch.file("dump.py")) << script;
  const CommandResult dump = runCommand(python() + " " + scratch.file("dump.py") + " " + scratch.file("xorcell.gds"));
  ASSERT_EQ(dump.status, 0) << dump.output;

  std::map<std::string, std::string> layers;
  std::istringstream lines(dump.output);
  std::string line;
  while (std::getline(lines, line)) {
    const auto space = line.find(' ');
    if (line.rfind("dbu", 0) != 0 && space != std::string::npos) layers[line.substr(0, space)] = line.substr(space + 1);
  }
  EXPECT_NE(dump.output.find("dbu 0.001 cells 1"), std::string::npos) << dump.output;
  for (const char *drawn : {"65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "64/20", "93/44", "94/20", "95/20",
                            "125/44", "81/4", "235/4", "67/16", "68/16", "64/16"})
    EXPECT_EQ(layers.count(drawn), 1u) << drawn << "\n" << dump.output;
  EXPECT_EQ(layers["235/4"], "1 ");
  EXPECT_EQ(layers["66/44"], "3 ");
  EXPECT_EQ(layers["67/5"], "1 A,N1,Y") << "Magic streams a plain label's box on the text purpose";
  EXPECT_EQ(layers["68/5"], "0 VGND,VPWR");
  EXPECT_EQ(layers["64/59"], "0 VNB");
  EXPECT_EQ(layers["64/5"], "0 VPB");
  EXPECT_EQ(layers.count("64/44"), 0u) << "p-well drawing is not part of Magic's GDS";
  EXPECT_EQ(layers.count("122/16"), 0u) << "a point label has no pin rectangle";
}

// DETERMINISM
TEST(Writers, WritingTwiceGivesTheSameBytes) {
  Scratch scratch;
  const Cell cell = testCell();
  writeGds(cell, scratch.file("first.gds"));
  writeGds(cell, scratch.file("second.gds"));
  writeMag(cell, testRow(), scratch.file("first.mag"));
  writeMag(cell, testRow(), scratch.file("second.mag"));
  const std::string gds = readText(scratch.file("first.gds"));
  EXPECT_FALSE(gds.empty());
  EXPECT_EQ(gds, readText(scratch.file("second.gds")));
  EXPECT_EQ(readText(scratch.file("first.mag")), readText(scratch.file("second.mag")));
}

TEST(Writers, GdsRecordsCarryFixedDatesAndUnits) {
  Scratch scratch;
  writeGds(testCell(), scratch.file("xorcell.gds"));
  const auto records = gdsRecords(readText(scratch.file("xorcell.gds")));
  ASSERT_GE(records.size(), 6u);
  EXPECT_EQ(records[0].first, 0x0002);
  EXPECT_EQ(records[0].second, std::string("\x02\x58", 2));
  EXPECT_EQ(records[1].first, 0x0102);
  EXPECT_EQ(records[1].second, std::string("\x07\xd0\x00\x01\x00\x01\x00\x00\x00\x00\x00\x00"
                                           "\x07\xd0\x00\x01\x00\x01\x00\x00\x00\x00\x00\x00",
                                           24));
  EXPECT_EQ(records[3].first, 0x0305);
  // 1e-3 and 1e-9 in the GDSII real format
  EXPECT_EQ(records[3].second, std::string("\x3e\x41\x89\x37\x4b\xc6\xa7\xf0\x39\x44\xb8\x2f\xa0\x9b\x5a\x54", 16));
  EXPECT_EQ(records.back().first, 0x0400);
}

// MAGIC DECOMPOSITION
TEST(Writers, MagHasOneTypePerSpotOfEachPlane) {
  Scratch scratch;
  writeMag(testCell(), testRow(), scratch.file("xorcell.mag"));
  const auto paint = magPaint(readText(scratch.file("xorcell.mag")));

  // Contacts sit on both planes they join.
  const std::map<std::string, std::vector<std::string>> planes = {
      {"nwell", {"well"}},          {"pwell", {"well"}},          {"nmoslvt", {"active"}},
      {"pmos", {"active"}},         {"ndiff", {"active"}},        {"pdiff", {"active"}},
      {"psubdiff", {"active"}},     {"nsubdiff", {"active"}},     {"poly", {"active"}},
      {"ndiffc", {"active", "li"}}, {"pdiffc", {"active", "li"}}, {"psubdiffcont", {"active", "li"}},
      {"nsubdiffcont", {"active", "li"}}, {"polycont", {"active", "li"}}, {"locali", {"li"}},
      {"viali", {"li", "met1"}},    {"metal1", {"met1"}},
  };
  for (const auto &[type, boxes] : paint) ASSERT_EQ(planes.count(type), 1u) << "unexpected type " << type;

  int pairs = 0;
  for (const auto &[first, firstBoxes] : paint)
    for (const auto &[second, secondBoxes] : paint) {
      if (first == second) {
        for (size_t one = 0; one < firstBoxes.size(); ++one)
          for (size_t other = one + 1; other < firstBoxes.size(); ++other)
            EXPECT_FALSE(firstBoxes[one].overlaps(firstBoxes[other])) << first;
        continue;
      }
      bool shared = false;
      for (const auto &plane : planes.at(first))
        for (const auto &otherPlane : planes.at(second)) shared = shared || plane == otherPlane;
      // A licon contact and viali may overlap: Magic stacks them on li1, as the kit's cells do.
      if (planes.at(first).size() == 2 && planes.at(second).size() == 2) continue;
      if (!shared) continue;
      ++pairs;
      for (const auto &one : firstBoxes)
        for (const auto &other : secondBoxes)
          EXPECT_FALSE(one.overlaps(other)) << first << " " << formatBox(one) << " and " << second << " "
                                            << formatBox(other);
    }
  EXPECT_GT(pairs, 10);

  EXPECT_EQ(paint.at("nmoslvt"), (std::vector<Box>{{435, 400, 585, 1050}}));
  EXPECT_EQ(paint.at("ndiffc").size(), 2u);
  EXPECT_EQ(paint.at("polycont"), (std::vector<Box>{{425, 1475, 595, 1645}}));
  EXPECT_EQ(paint.at("viali").size(), 3u);
  EXPECT_EQ(paint.count("pmos"), 0u);
}

TEST(Writers, StackedLiconAndMconStreamTheSame) {
  Scratch scratch;
  Cell cell = testCell();
  cell.name = "stacked";
  cell.rects.push_back(rect(Layer::Mcon, {650, 700, 820, 870}));
  cell.rects.push_back(rect(Layer::Met1, {600, 650, 870, 920}));
  writeGds(cell, scratch.file("stacked.gds"));
  writeMag(cell, testRow(), scratch.file("stacked.mag"));
  const auto paint = magPaint(readText(scratch.file("stacked.mag")));
  EXPECT_EQ(paint.at("viali").size(), 4u);

  const CommandResult check =
      runCommand(std::string(KINROW_SOURCE_DIR) + "/tests/xor/xor_check.sh " + scratch.directory() + " stacked");
  EXPECT_EQ(check.status, 0) << check.output;
}

// Magic streams the MASKHINTS_NPC band together with the npc that it grows around the poly cut. The
// band covers only the top of the cut's npc (y 1.375 to 1.745 um), so the GDS holds their union.
TEST(Writers, NpcBandStreamsWithTheCutsNpc) {
  Scratch scratch;
  Cell cell = testCell();
  cell.name = "npcband";
  cell.rects.push_back(rect(Layer::Npc, {0, 1550, 1100, 1850}));
  writeGds(cell, scratch.file("npcband.gds"));
  writeMag(cell, testRow(), scratch.file("npcband.mag"));
  EXPECT_EQ(magLines(readText(scratch.file("npcband.mag")), "string MASKHINTS_NPC"),
            std::vector<std::string>{"string MASKHINTS_NPC 0 310 220 370"});
  EXPECT_EQ(gdsBoxes(readText(scratch.file("npcband.gds")), 95, 20),
            (std::vector<Box>{{0, 1550, 1100, 1850}, {325, 1375, 695, 1550}}));

  const CommandResult check =
      runCommand(std::string(KINROW_SOURCE_DIR) + "/tests/xor/xor_check.sh " + scratch.directory() + " npcband");
  EXPECT_EQ(check.status, 0) << check.output;
  EXPECT_NE(check.output.find("PASS npcband"), std::string::npos) << check.output;
}

// A retargeted cell with poly cuts carries the row's npc band across its width, as MASKHINTS_NPC in the
// .mag, and its GDS npc is the band alone, since every cut's npc lies inside it.
TEST(Writers, RetargetedCellsCarryTheNpcBand) {
  const std::string root = KINROW_SOURCE_DIR;
  const Template from = loadTemplate(root + "/templates/kr272.toml");
  const Template to = loadTemplate(root + "/templates/kr408.toml");
  for (const std::string name : {"buf_2", "ce2_1"}) {
    Scratch scratch;
    const std::string cellName = "kr408__" + name;
    const std::string schematic = root + "/views/kr408/spice/" + cellName + ".spice";
    const std::vector<Subckt> subckts = readSpice(schematic);
    const Subckt &target = findSubckt(subckts, cellName, schematic);
    Cell cell = retargetCell(readMag(root + "/cells/kr272/kr272__" + name + ".mag"), from, to, target, sky130Rules()).cell;
    cell.name = cellName;
    addRowBands(cell, to);
    writeGds(cell, scratch.file(cellName + ".gds"));
    writeMag(cell, to, scratch.file(cellName + ".mag"));

    const Coord width = cell.outline.width();
    EXPECT_EQ(magLines(readText(scratch.file(cellName + ".mag")), "string MASKHINTS_NPC"),
              std::vector<std::string>{"string MASKHINTS_NPC 0 317 " + std::to_string(width / 5) + " 451"})
        << name;
    EXPECT_EQ(gdsBoxes(readText(scratch.file(cellName + ".gds")), 95, 20), (std::vector<Box>{{0, 1585, width, 2255}}))
        << name;
  }
}

TEST(Writers, MagCarriesHeaderPropertiesAndPortsInOrder) {
  Scratch scratch;
  writeMag(testCell(), testRow(), scratch.file("xorcell.mag"));
  const std::string text = readText(scratch.file("xorcell.mag"));
  EXPECT_EQ(text.rfind("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n", 0), 0u);
  EXPECT_EQ(magLines(text, "<< end >>").size(), 1u);

  const std::vector<std::string> properties = magLines(text, "string ");
  const std::vector<std::string> expected = {
      "string FIXED_BBOX 0 0 220 544",
      "string LEFclass CORE",
      "string LEFsite kr408site",
      "string LEFsymmetry X Y",
      "string MASKHINTS_LVTN 0 -38 220 280",
      "string MASKHINTS_NSDM 0 -38 220 380",
      "string MASKHINTS_PSDM 0 380 220 582",
      "string MASKHINTS_STDCELL 0 0 220 544",
  };
  EXPECT_EQ(properties, expected);

  const std::vector<std::string> ports = magLines(text, "port ");
  const std::vector<std::string> expectedPorts = {
      "port 1 nsew signal input",
      "port 2 nsew signal output",
      "port 3 nsew ground bidirectional abutment",
      "port 4 nsew power bidirectional abutment",
      "port 5 nsew ground bidirectional",
      "port 6 nsew power bidirectional",
  };
  EXPECT_EQ(ports, expectedPorts);
  const std::vector<std::string> labels = magLines(text, "flabel ");
  ASSERT_EQ(labels.size(), 7u);
  EXPECT_EQ(labels[0], "flabel locali s 85 295 119 329 0 FreeSans 340 0 0 0 A");
  EXPECT_EQ(labels[4], "flabel pwell s 46 0 46 0 0 FreeSans 200 0 0 0 VNB");
  EXPECT_EQ(labels[6], "flabel locali s 40 60 74 94 0 FreeSans 340 0 0 0 N1");
}

TEST(Writers, CellPropertiesAreKeptButRowPropertiesWin) {
  Scratch scratch;
  Cell cell = testCell();
  cell.properties["LEFclass"] = "CORE WELLTAP";
  cell.properties["LEFsite"] = "unithd";
  cell.properties["LEFsymmetry"] = "X Y R90";
  cell.properties["MASKHINTS_NSDM"] = "0 0 1 1";
  cell.properties["origin"] = "kr272__tap_1";
  writeMag(cell, testRow(), scratch.file("xorcell.mag"));
  const std::string text = readText(scratch.file("xorcell.mag"));
  EXPECT_EQ(magLines(text, "string LEFclass"), std::vector<std::string>{"string LEFclass CORE WELLTAP"});
  EXPECT_EQ(magLines(text, "string LEFsite"), std::vector<std::string>{"string LEFsite kr408site"});
  EXPECT_EQ(magLines(text, "string LEFsymmetry"), std::vector<std::string>{"string LEFsymmetry X Y"});
  EXPECT_EQ(magLines(text, "string MASKHINTS_NSDM"), std::vector<std::string>{"string MASKHINTS_NSDM 0 -38 220 380"});
  EXPECT_EQ(magLines(text, "string origin"), std::vector<std::string>{"string origin kr272__tap_1"});
}

// WRITER ERRORS
TEST(Writers, OffGridCoordinateIsAnError) {
  Scratch scratch;
  Cell cell = testCell();
  cell.rects.push_back(rect(Layer::Met1, {0, 1000, 502, 1300}));
  EXPECT_EQ(errorId([&] { writeMag(cell, testRow(), scratch.file("bad.mag")); }), 302);

  Cell labelled = testCell();
  labelled.labels[1].box.x1 = 597;
  EXPECT_EQ(errorId([&] { writeMag(labelled, testRow(), scratch.file("bad.mag")); }), 302);

  Cell outlined = testCell();
  outlined.outline.x1 = 1101;
  EXPECT_EQ(errorId([&] { writeMag(outlined, testRow(), scratch.file("bad.mag")); }), 302);

  // on the grid by one step
  Cell justOn = testCell();
  justOn.rects.push_back(rect(Layer::Met1, {0, 1000, 505, 1300}));
  EXPECT_EQ(errorId([&] { writeMag(justOn, testRow(), scratch.file("good.mag")); }), 0);
}

TEST(Writers, LiconWithoutCutRoleIsAnError) {
  Scratch scratch;
  Cell cell = testCell();
  cell.rects.push_back(rect(Layer::Licon, {200, 2000, 370, 2170}));
  EXPECT_EQ(errorId([&] { writeMag(cell, testRow(), scratch.file("bad.mag")); }), 303);
  EXPECT_EQ(errorId([&] { writeGds(cell, scratch.file("bad.gds")); }), 303);
}

TEST(Writers, ShapesOneMagicTileCannotHoldAreErrors) {
  Scratch scratch;
  Cell cutOnGate = testCell();
  cutOnGate.rects.push_back(rect(Layer::Licon, {430, 850, 600, 1020}, Role::DiffCut));
  EXPECT_EQ(errorId([&] { writeMag(cutOnGate, testRow(), scratch.file("bad.mag")); }), 305);

  Cell mixed = testCell();
  mixed.rects.push_back(rect(Layer::Diff, {800, 900, 1000, 1100}, Role::Plain, Doping::P));
  EXPECT_EQ(errorId([&] { writeMag(mixed, testRow(), scratch.file("bad.mag")); }), 305);

  Cell tapUnderPoly = testCell();
  tapUnderPoly.rects.push_back(rect(Layer::Tap, {300, 1400, 500, 1500}, Role::Plain, Doping::P));
  EXPECT_EQ(errorId([&] { writeMag(tapUnderPoly, testRow(), scratch.file("bad.mag")); }), 305);
}

TEST(Writers, CutOutsideItsLayersIsAnError) {
  Scratch scratch;
  Cell bare = testCell();
  bare.rects.push_back(rect(Layer::Licon, {950, 640, 1120, 810}, Role::DiffCut));
  EXPECT_EQ(errorId([&] { writeMag(bare, testRow(), scratch.file("bad.mag")); }), 306);

  Cell noMetal = testCell();
  noMetal.rects.push_back(rect(Layer::Mcon, {650, 1000, 820, 1170}));
  EXPECT_EQ(errorId([&] { writeMag(noMetal, testRow(), scratch.file("bad.mag")); }), 306);
}

TEST(Writers, CutThatIsNotOneSquareIsAnError) {
  Scratch scratch;
  Cell cell = testCell();
  for (auto &shape : cell.rects)
    if (shape.layer == Layer::Mcon) shape.box.x1 += 5;
  EXPECT_EQ(errorId([&] { writeMag(cell, testRow(), scratch.file("bad.mag")); }), 308);
}

TEST(Writers, LabelWithoutTextLayerIsAnError) {
  Scratch scratch;
  Cell cell = testCell();
  cell.labels[1].layer = Layer::Poly;
  EXPECT_EQ(errorId([&] { writeGds(cell, scratch.file("bad.gds")); }), 307);
  EXPECT_EQ(errorId([&] { writeMag(cell, testRow(), scratch.file("bad.mag")); }), 307);
}

TEST(Writers, UnwritablePathIsAnError) {
  const std::string nowhere = "/nonexistent_kinrow_directory/xorcell";
  EXPECT_EQ(errorId([&] { writeGds(testCell(), nowhere + ".gds"); }), 301);
  EXPECT_EQ(errorId([&] { writeMag(testCell(), testRow(), nowhere + ".mag"); }), 301);
}

TEST(Writers, CellWithoutNameOrOutlineIsAnError) {
  Scratch scratch;
  Cell unnamed = testCell();
  unnamed.name.clear();
  EXPECT_EQ(errorId([&] { writeGds(unnamed, scratch.file("bad.gds")); }), 304);
  Cell unbounded = testCell();
  unbounded.outline = {};
  EXPECT_EQ(errorId([&] { writeMag(unbounded, testRow(), scratch.file("bad.mag")); }), 304);
}

// NPC
// Expected shapes are the npc that Magic 8.3 writes on sky130A for the same cuts (polycont and ndiffc tiles
// streamed with "gds write"), given as the strips that generateNpc returns.
Cell cutsCell(const std::vector<Box> &polyCuts, const std::vector<Box> &diffCuts) {
  Cell cell;
  cell.name = "npc";
  for (const auto &box : polyCuts) cell.rects.push_back(rect(Layer::Licon, box, Role::PolyCut));
  for (const auto &box : diffCuts) cell.rects.push_back(rect(Layer::Licon, box, Role::DiffCut));
  return cell;
}

std::vector<Box> reversed(std::vector<Box> boxes) {
  std::reverse(boxes.begin(), boxes.end());
  return boxes;
}

TEST(Npc, OnePolyContactIsItsCutGrownByOneTenth) {
  EXPECT_EQ(generateNpc(cutsCell({{65, 65, 235, 235}}, {})), (std::vector<Box>{{-35, -35, 335, 335}}));
  EXPECT_TRUE(generateNpc(cutsCell({}, {{65, 65, 235, 235}})).empty());
}

TEST(Npc, TwoCloseContactsAreBridgedAsMagicDoes) {
  // grown cuts sit catecorner, 0.03 um apart in x and 0.1 um in y: the outside corners are bridged
  const std::vector<Box> diagonal = {{0, 0, 170, 170}, {400, 470, 570, 640}};
  const std::vector<Box> expected = {{-100, -100, 270, 185}, {-100, 185, 560, 270}, {10, 270, 560, 370},
                                     {10, 370, 670, 455},    {300, 455, 670, 740}};
  EXPECT_EQ(generateNpc(cutsCell(diagonal, {})), expected);
  EXPECT_EQ(generateNpc(cutsCell(reversed(diagonal), {})), expected);
}

TEST(Npc, OverlappingContactsAreWidenedAtTheirInsideCorners) {
  // grown cuts overlap by 0.02 um in x and 0.17 um in y: the neck is widened
  const std::vector<Box> overlapping = {{0, 0, 170, 170}, {350, 200, 520, 370}};
  const std::vector<Box> expected = {{-100, -100, 270, 50}, {-100, 50, 410, 100}, {-100, 100, 620, 270},
                                     {110, 270, 620, 320},  {250, 320, 620, 470}};
  EXPECT_EQ(generateNpc(cutsCell(overlapping, {})), expected);
  EXPECT_EQ(generateNpc(cutsCell(reversed(overlapping), {})), expected);
}

TEST(Npc, DiffContactCutsTheNpcAndTheRestIsBridgedAgain) {
  const std::vector<Box> polyCuts = {{0, 0, 170, 170}, {340, 120, 510, 290}};
  const std::vector<Box> diffCuts = {{-60, 350, 110, 520}};
  const std::vector<Box> expected = {{-100, -100, 270, 5}, {-100, 5, 320, 20},   {-100, 20, 610, 260},
                                     {195, 260, 610, 275}, {200, 275, 610, 280}, {240, 280, 610, 390}};
  EXPECT_EQ(generateNpc(cutsCell(polyCuts, diffCuts)), expected);
}

TEST(Npc, BridgeMatchesMagicOnShapesTouchingAtACorner) {
  // squares of 0.37 um meeting at one corner, bridged by "bridge 270 270" alone
  const std::vector<Box> shapes = {{-100, -100, 270, 270}, {270, 270, 640, 640}};
  const std::vector<Box> expected = {{-100, -100, 270, 135}, {-100, 135, 505, 270}, {35, 270, 640, 405},
                                     {270, 405, 640, 640}};
  EXPECT_EQ(magicBridge(shapes, 270, 270), expected);
  EXPECT_EQ(magicBridge(reversed(shapes), 270, 270), expected);
}

TEST(Npc, LiconWithoutCutRoleIsAnError) {
  Cell cell = cutsCell({{0, 0, 170, 170}}, {});
  cell.rects.push_back(rect(Layer::Licon, {400, 0, 570, 170}));
  EXPECT_EQ(errorId([&] { generateNpc(cell); }), 303);
}

}  // namespace
}  // namespace kinrow
