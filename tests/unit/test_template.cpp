#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>

#include <unistd.h>

#include "geometry/errors.hpp"
#include "template/template.hpp"

namespace kinrow {
namespace {

std::string repoFile(const std::string &relative) { return std::string(KINROW_SOURCE_DIR) + "/" + relative; }

std::string badCase(const std::string &name) { return repoFile("tests/cases/templates/" + name); }

// The id and text of the error that loading a template stops with.
Error loadError(const std::string &path) {
  try {
    loadTemplate(path);
  } catch (const Error &error) {
    return error;
  }
  ADD_FAILURE() << path << " loaded without an error";
  return Error(0, 0, "");
}

// TEMPLATE VALUES
TEST(Template, SourceRowValues) {
  Template row = loadTemplate(repoFile("templates/kr272.toml"));
  EXPECT_EQ(row.name, "kr272");
  EXPECT_EQ(row.kit, "sky130");
  EXPECT_EQ(row.site, "unithd");
  EXPECT_EQ(row.siteWidth, 460);
  EXPECT_EQ(row.rowHeight, 2720);
  EXPECT_EQ(row.trackPitch, 340);
  EXPECT_EQ(row.tracks(), 8);
  EXPECT_EQ(row.met1RailWidth, 480);
  EXPECT_EQ(row.liRailWidth, 170);
  EXPECT_EQ(row.nmosModel, "nfet_01v8");
  EXPECT_EQ(row.nmosMagicType, "scnmos");
  EXPECT_EQ(row.nmosMinWidth, 360);
  EXPECT_EQ(row.nmosMinLength, 150);
  EXPECT_EQ(row.pmosModel, "pfet_01v8_hvt");
  EXPECT_EQ(row.pmosMagicType, "scpmoshvt");
  EXPECT_EQ(row.pmosMinWidth, 420);
  EXPECT_EQ(row.pmosMinLength, 150);
  EXPECT_EQ(row.nmosDiff.low, 235);
  EXPECT_EQ(row.nmosDiff.high, 885);
  EXPECT_EQ(row.pmosDiff.low, 1485);
  EXPECT_EQ(row.pmosDiff.high, 2485);
  EXPECT_EQ(row.nwell.low, 1305);
  EXPECT_EQ(row.nwell.high, 2910);
  EXPECT_EQ(row.nsdm.low, -190);
  EXPECT_EQ(row.nsdm.high, 1015);
  EXPECT_EQ(row.psdm.low, 1355);
  EXPECT_EQ(row.psdm.high, 2910);
  EXPECT_FALSE(row.lvtn.present());
  EXPECT_EQ(row.hvtp.low, 1250);
  EXPECT_EQ(row.hvtp.high, 2720);
  EXPECT_EQ(row.npc.low, 975);
  EXPECT_EQ(row.npc.high, 1345);
  EXPECT_EQ(row.bandOverhang, 0);
  EXPECT_EQ(row.nwellOverhang, 190);
  EXPECT_EQ(row.pinOffsetX, 230);
  EXPECT_EQ(row.pinPitchX, 460);
  EXPECT_EQ(row.pinOffsetY, 170);
  EXPECT_EQ(row.pinPitchY, 340);
}

TEST(Template, TargetRowValues) {
  Template row = loadTemplate(repoFile("templates/kr408.toml"));
  EXPECT_EQ(row.name, "kr408");
  EXPECT_EQ(row.kit, "sky130");
  EXPECT_EQ(row.site, "kr408site");
  EXPECT_EQ(row.siteWidth, 460);
  EXPECT_EQ(row.rowHeight, 4080);
  EXPECT_EQ(row.trackPitch, 340);
  EXPECT_EQ(row.tracks(), 12);
  EXPECT_EQ(row.met1RailWidth, 480);
  EXPECT_EQ(row.liRailWidth, 170);
  EXPECT_EQ(row.nmosModel, "nfet_01v8_lvt");
  EXPECT_EQ(row.nmosMagicType, "nmoslvt");
  EXPECT_EQ(row.nmosMinWidth, 420);
  EXPECT_EQ(row.nmosMinLength, 150);
  EXPECT_EQ(row.pmosModel, "pfet_01v8");
  EXPECT_EQ(row.pmosMagicType, "pmos");
  EXPECT_EQ(row.pmosMinWidth, 420);
  EXPECT_EQ(row.pmosMinLength, 150);
  EXPECT_EQ(row.nmosDiff.low, 235);
  EXPECT_EQ(row.nmosDiff.high, 1495);
  EXPECT_EQ(row.pmosDiff.low, 2345);
  EXPECT_EQ(row.pmosDiff.high, 3845);
  EXPECT_EQ(row.nwell.low, 2000);
  EXPECT_EQ(row.nwell.high, 4270);
  EXPECT_EQ(row.nsdm.low, -190);
  EXPECT_EQ(row.nsdm.high, 2000);
  EXPECT_EQ(row.psdm.low, 2000);
  EXPECT_EQ(row.psdm.high, 4270);
  EXPECT_EQ(row.lvtn.low, -190);
  EXPECT_EQ(row.lvtn.high, 1675);
  EXPECT_FALSE(row.hvtp.present());
  EXPECT_EQ(row.npc.low, 1585);
  EXPECT_EQ(row.npc.high, 2255);
  EXPECT_EQ(row.bandOverhang, 0);
  EXPECT_EQ(row.nwellOverhang, 190);
  EXPECT_EQ(row.pinOffsetX, 230);
  EXPECT_EQ(row.pinPitchX, 460);
  EXPECT_EQ(row.pinOffsetY, 170);
  EXPECT_EQ(row.pinPitchY, 340);
}

TEST(Template, DescriptionListsEveryValue) {
  std::string text = describeTemplate(loadTemplate(repoFile("templates/kr272.toml")));
  EXPECT_NE(text.find("name = kr272\n"), std::string::npos);
  EXPECT_NE(text.find("row.height = 2.720\n"), std::string::npos);
  EXPECT_NE(text.find("row.tracks = 8\n"), std::string::npos);
  EXPECT_NE(text.find("nmos.model = nfet_01v8\n"), std::string::npos);
  EXPECT_NE(text.find("bands.nsdm = -0.190 1.015\n"), std::string::npos);
  EXPECT_NE(text.find("bands.lvtn = none\n"), std::string::npos);
  EXPECT_NE(text.find("bands.hvtp = 1.250 2.720\n"), std::string::npos);
  EXPECT_NE(text.find("bands.npc = 0.975 1.345\n"), std::string::npos);
  EXPECT_NE(text.find("pins.pitch_y = 0.340\n"), std::string::npos);
  EXPECT_NE(text.find("keepout.licon1 = 0.100\n"), std::string::npos);

  // One line for each field of Template, the tracks count and the eight keep-outs included
  size_t lines = 0;
  for (char c : text) lines += c == '\n';
  EXPECT_EQ(lines, 40u);
}

// Every type name and alias of the types section of the kit's Magic tech file.
std::set<std::string> magicTypes() {
  const char *root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set");
  std::string path = std::string(root) + "/sky130A/libs.tech/magic/sky130A.tech";
  std::ifstream stream(path);
  if (!stream) throw std::runtime_error(path + ": cannot open");

  std::set<std::string> names;
  bool inTypes = false;
  for (std::string line; std::getline(stream, line);) {
    if (line.rfind("types", 0) == 0) inTypes = true;
    else if (line.rfind("end", 0) == 0 && inTypes) break;
    else if (inTypes) {
      std::istringstream words(line);
      std::string plane, list;
      words >> plane >> list;
      std::stringstream items(list);
      for (std::string name; std::getline(items, name, ',');) names.insert(name);
    }
  }
  if (names.empty()) throw std::runtime_error(path + ": no types section");
  return names;
}

TEST(Template, MagicTypesExistInTheKit) {
  std::set<std::string> types = magicTypes();
  for (const char *name : {"templates/kr272.toml", "templates/kr408.toml"}) {
    Template row = loadTemplate(repoFile(name));
    EXPECT_TRUE(types.count(row.nmosMagicType)) << name << ": " << row.nmosMagicType;
    EXPECT_TRUE(types.count(row.pmosMagicType)) << name << ": " << row.pmosMagicType;
  }
  EXPECT_FALSE(types.count("nokit_fet"));
}

// LOAD ERRORS
TEST(Template, MissingFileFails) {
  Error error = loadError(badCase("no_such_template.toml"));
  EXPECT_EQ(error.id(), 100);
  EXPECT_EQ(error.exitCode(), kExitBadInput);
}

TEST(Template, SyntaxErrorNamesTheLine) {
  Error error = loadError(badCase("syntax_error.toml"));
  EXPECT_EQ(error.id(), 101);
  EXPECT_NE(std::string(error.what()).find("syntax_error.toml:7:"), std::string::npos) << error.what();
}

TEST(Template, MissingKeyIsNamed) {
  Error error = loadError(badCase("missing_pitch.toml"));
  EXPECT_EQ(error.id(), 102);
  EXPECT_NE(std::string(error.what()).find("row.track_pitch"), std::string::npos) << error.what();
}

TEST(Template, TextForNumberFails) {
  Error error = loadError(badCase("text_for_number.toml"));
  EXPECT_EQ(error.id(), 103);
  EXPECT_NE(std::string(error.what()).find("min_length"), std::string::npos) << error.what();
}

TEST(Template, OffGridBandFails) {
  Error error = loadError(badCase("off_grid.toml"));
  EXPECT_EQ(error.id(), 104);
  EXPECT_NE(std::string(error.what()).find("bands.nmos_diff"), std::string::npos) << error.what();
}

TEST(Template, OffGridPinFails) {
  Error error = loadError(badCase("off_grid_pin.toml"));
  EXPECT_EQ(error.id(), 104);
  EXPECT_NE(std::string(error.what()).find("pins.offset_x"), std::string::npos) << error.what();
}

TEST(Template, InvertedBandFails) {
  Error error = loadError(badCase("inverted_band.toml"));
  EXPECT_EQ(error.id(), 105);
  EXPECT_NE(std::string(error.what()).find("bands.pmos_diff"), std::string::npos) << error.what();
}

TEST(Template, FlatBandFails) {
  EXPECT_EQ(loadError(badCase("flat_band.toml")).id(), 105);
}

TEST(Template, WrongKitFails) {
  Error error = loadError(badCase("nokit.toml"));
  EXPECT_EQ(error.id(), 106);
  EXPECT_NE(std::string(error.what()).find("nokit"), std::string::npos) << error.what();
}

TEST(Template, HeightOffTheTracksFails) {
  EXPECT_EQ(loadError(badCase("height_not_tracks.toml")).id(), 107);
}

TEST(Template, NegativeOverhangFails) {
  EXPECT_EQ(loadError(badCase("negative_overhang.toml")).id(), 108);
}

TEST(Template, BandWithOneValueFails) {
  EXPECT_EQ(loadError(badCase("one_value_band.toml")).id(), 109);
}

TEST(Template, EmptyRequiredBandFails) {
  Error error = loadError(badCase("empty_required_band.toml"));
  EXPECT_EQ(error.id(), 109);
  EXPECT_NE(std::string(error.what()).find("bands.psdm"), std::string::npos) << error.what();
}

TEST(Template, UnknownKeyFails) {
  Error error = loadError(badCase("unknown_key.toml"));
  EXPECT_EQ(error.id(), 110);
  EXPECT_NE(std::string(error.what()).find("rails.met2_width"), std::string::npos) << error.what();
}

TEST(Template, PfetAsNmosFails) {
  EXPECT_EQ(loadError(badCase("swapped_models.toml")).id(), 111);
}

// NPC BAND
// The target's band sits 0.09 um from both diff bands and is 0.67 um tall. Each case moves one edge
// 5 nm past what licon.13 or licon.15 allows, or takes the band away.
class TargetWithNpc {
 public:
  TargetWithNpc(const std::string &name, const std::string &band)
      : path_(std::string(::testing::TempDir()) + name + "_" + std::to_string(::getpid()) + ".toml") {
    std::ifstream in(repoFile("templates/kr408.toml"));
    std::ofstream out(path_);
    for (std::string line; std::getline(in, line);) out << (line.rfind("npc = [", 0) == 0 ? "npc = " + band : line) << "\n";
  }
  ~TargetWithNpc() { std::remove(path_.c_str()); }
  const std::string &path() const { return path_; }

 private:
  std::string path_;
};

TEST(Template, NpcBandAtTheLimitsLoads) {
  Template row = loadTemplate(TargetWithNpc("npc_limits", "[1.585, 2.255]").path());
  EXPECT_EQ(row.npc.low - row.nmosDiff.high, 90);
  EXPECT_EQ(row.pmosDiff.low - row.npc.high, 90);
  EXPECT_EQ(loadTemplate(TargetWithNpc("npc_short", "[1.6, 1.97]").path()).npc.high, 1970);
  EXPECT_FALSE(loadTemplate(TargetWithNpc("npc_none", "[]").path()).npc.present());
}

TEST(Template, NpcBandTooNearADiffBandFails) {
  for (const char *band : {"[1.58, 2.255]", "[1.585, 2.26]"}) {
    Error error = loadError(TargetWithNpc("npc_near", band).path());
    EXPECT_EQ(error.id(), 113) << band;
    EXPECT_NE(std::string(error.what()).find("licon.13"), std::string::npos) << error.what();
  }
}

TEST(Template, NpcBandTooShortForAPolyCutFails) {
  Error error = loadError(TargetWithNpc("npc_too_short", "[1.6, 1.965]").path());
  EXPECT_EQ(error.id(), 113);
  EXPECT_NE(std::string(error.what()).find("bands.npc 1.600 1.965 is too short"), std::string::npos) << error.what();
}

}  // namespace
}  // namespace kinrow
