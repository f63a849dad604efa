#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <sys/wait.h>
#include <vector>

namespace {

namespace fs = std::filesystem;

const std::string kRoot = KINROW_SOURCE_DIR;

struct Outcome {
  int exitCode = -1;
  std::string errors;
};

fs::path scratch(const std::string &name) {
  fs::path folder = fs::temp_directory_path() / ("kinrow_retarget_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  return folder;
}

Outcome retarget(const std::string &source, const std::string &target, const fs::path &output,
                 const std::string &schematic = kRoot + "/views/kr408/spice/kr408__inv_1.spice") {
  fs::path errors = output.string() + ".stderr";
  std::string command = std::string(KINROW_BINARY) + " retarget --source " + source + " --cell kr408__inv_1" +
                        " --from " + kRoot + "/templates/kr272.toml --to " + target + " --schematic " + schematic +
                        " -o " + output.string() + " >/dev/null 2>" + errors.string();
  int status = std::system(command.c_str());
  Outcome outcome;
  outcome.exitCode = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  std::ifstream stream(errors);
  std::stringstream text;
  text << stream.rdbuf();
  outcome.errors = text.str();
  fs::remove(errors);
  return outcome;
}

bool emptyOrMissing(const fs::path &folder) { return !fs::exists(folder) || fs::is_empty(folder); }

const std::string kInverter = kRoot + "/cells/kr272/kr272__inv_1.mag";
const std::string kTarget = kRoot + "/templates/kr408.toml";
const std::string kSchematic = kRoot + "/views/kr408/spice/kr408__inv_1.spice";

// Runs a retarget that must stop with `exitCode`, print every fragment and write nothing.
void expectStop(const std::string &name, const std::string &source, const std::string &target, int exitCode,
                const std::vector<std::string> &fragments, const std::string &schematic = kSchematic) {
  fs::path output = scratch(name);
  Outcome outcome = retarget(source, target, output, schematic);
  EXPECT_EQ(outcome.exitCode, exitCode) << outcome.errors;
  for (const auto &fragment : fragments)
    EXPECT_NE(outcome.errors.find(fragment), std::string::npos) << fragment << " not in: " << outcome.errors;
  EXPECT_TRUE(emptyOrMissing(output));
  fs::remove_all(output);
}

TEST(RetargetCommand, WritesAllThreeFilesWithTheTemplatesOnTop) {
  fs::path output = scratch("good");
  Outcome outcome = retarget(kRoot + "/cells/kr272/kr272__inv_1.mag", kRoot + "/templates/kr408.toml", output);
  ASSERT_EQ(outcome.exitCode, 0) << outcome.errors;
  for (const char *suffix : {".gds", ".mag", ".report"})
    EXPECT_TRUE(fs::exists(output / (std::string("kr408__inv_1") + suffix))) << suffix;
  std::ifstream report(output / "kr408__inv_1.report");
  std::string first, second, third;
  std::getline(report, first);
  std::getline(report, second);
  std::getline(report, third);
  EXPECT_EQ(third, "## source template");

  std::ifstream layout(output / "kr408__inv_1.mag");
  std::string line, band;
  while (std::getline(layout, line))
    if (line.rfind("string MASKHINTS_NPC ", 0) == 0) band = line;
  EXPECT_EQ(band, "string MASKHINTS_NPC 0 317 276 451") << "the npc band across the cell";
  fs::remove_all(output);
}

TEST(RetargetCommand, TruncatedLayoutExitsOneAndWritesNothing) {
  expectStop("truncated", kRoot + "/tests/cases/reader/truncated.mag", kTarget, 1, {"truncated.mag"});
}

TEST(RetargetCommand, TemplateOfAnotherKitExitsOne) {
  expectStop("nokit", kInverter, kRoot + "/tests/cases/templates/nokit.toml", 1, {"nokit"});
}

// The n-well starts at 1.6 um, so diff/tap.9 ends the nMOS diffusion at 1.26 um while the target
// width puts its top at 1.395 um.
TEST(RetargetCommand, InfeasibleRowExitsTwoNamingTheRulesAndWritesNothing) {
  expectStop("infeasible", kInverter, kRoot + "/tests/cases/compact/kr408_low_nwell.toml", 2,
             {"diff/tap.9", "gate width of XMN"});
}

// TARGET SCHEMATIC
TEST(RetargetCommand, AMissingTargetSchematicExitsOne) {
  expectStop("no_schematic", kInverter, kTarget, 1, {"absent.spice"}, kRoot + "/tests/cases/reader/absent.spice");
}

TEST(RetargetCommand, AGarbledTargetSchematicExitsOne) {
  expectStop("garbled_schematic", kInverter, kTarget, 1, {"garbled_target.spice:4"},
             kRoot + "/tests/cases/mutants/garbled_target.spice");
}

TEST(RetargetCommand, ATargetSchematicWithoutTheCellExitsOne) {
  expectStop("other_cell", kInverter, kTarget, 1, {"kr408__inv_1"}, kRoot + "/tests/cases/mutants/kr272__no_endcap.spice");
}

// SOURCES OUTSIDE THE CONSTRAINTS
TEST(RetargetCommand, NDiffusionInThePmosRowExitsOneNamingItsLine) {
  expectStop("ndiff_row", kRoot + "/tests/cases/mutants/ndiff_alone_in_prow.mag", kTarget, 1,
             {"KR-0725", "ndiff_alone_in_prow.mag:15: n diffusion"});
}

// The neck lies beside an li1 contact pad; the pad keeps li.5 on both sides of one axis, which
// fills the neck. signoff's drc and lvs judge the output with the style cases.
TEST(RetargetCommand, ALiNeckBesideAContactIsFilledByItsPad) {
  fs::path output = scratch("li_neck");
  Outcome outcome = retarget(kRoot + "/tests/cases/mutants/kr272__li_neck.mag", kRoot + "/templates/kr408.toml", output);
  EXPECT_EQ(outcome.exitCode, 0) << outcome.errors;
  fs::remove_all(output);
}

// A lone met1 sliver 0.055 um wide is grown to m1.1 and to the m1.6 area.
TEST(RetargetCommand, AMet1SliverGrowsToItsWidthAndArea) {
  fs::path output = scratch("sliver");
  Outcome outcome = retarget(kRoot + "/tests/cases/mutants/kr272__met1_sliver.mag", kRoot + "/templates/kr408.toml",
                             output);
  ASSERT_EQ(outcome.exitCode, 0) << outcome.errors;
  std::ifstream stream(output / "kr408__inv_1.mag");
  std::string line;
  bool inMetal = false;
  int slivers = 0;
  while (std::getline(stream, line)) {
    if (line.rfind("<< ", 0) == 0) inMetal = line == "<< metal1 >>";
    long x0, y0, x1, y1;
    if (!inMetal || std::sscanf(line.c_str(), "rect %ld %ld %ld %ld", &x0, &y0, &x1, &y1) != 4) continue;
    if (y1 <= 48 || y0 >= 768) continue;  // the rails
    ++slivers;
    EXPECT_GE(5 * (x1 - x0), 140) << line;
    EXPECT_GE(25 * (x1 - x0) * (y1 - y0), 83000) << line;
  }
  EXPECT_EQ(slivers, 1);
  fs::remove_all(output);
}

// PORTS
fs::path inverterWith(const std::string &name, const std::string &from, const std::string &to) {
  std::ifstream in(kRoot + "/cells/kr272/kr272__inv_1.mag");
  fs::path path = fs::temp_directory_path() / (name + "_" + std::to_string(::getpid()) + ".mag");
  std::ofstream out(path);
  std::string line;
  bool replaced = false;
  while (std::getline(in, line)) {
    if (!replaced && line == from) {
      replaced = true;
      if (to.empty()) continue;
      line = to;
    }
    out << line << "\n";
  }
  return path;
}

TEST(RetargetCommand, APortLabelThatIsNoLongerAPortExitsOne) {
  fs::path source = inverterWith("kr272__no_y_port", "port 6 nsew signal output", "");
  expectStop("no_y_port", source.string(), kTarget, 1,
             {"KR-0726", "(A VGND VNB VPB VPWR) are not the pins of kr408__inv_1 (A VGND VNB VPB VPWR Y)"});
  fs::remove(source);
}

TEST(RetargetCommand, PortsNumberedInAnotherOrderExitOne) {
  fs::path source = inverterWith("kr272__late_a", "port 1 nsew signal input", "port 9 nsew signal input");
  expectStop("late_a", source.string(), kTarget, 1, {"(VGND VNB VPB VPWR Y A)"});
  fs::remove(source);
}

}  // namespace
