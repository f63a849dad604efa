#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "compact/compactor.hpp"
#include "compact/connectivity.hpp"
#include "compact/constraint_graph.hpp"
#include "compact/npc_shapes.hpp"
#include "geometry/errors.hpp"
#include "geometry/region.hpp"
#include "io/mag.hpp"
#include "io/npc.hpp"
#include "io/spice.hpp"
#include "rules/rules.hpp"
#include "size/sizing.hpp"
#include "template/template.hpp"

namespace kinrow {
namespace {

using namespace boost::polygon::operators;

const std::string kRoot = KINROW_SOURCE_DIR;

struct Rows {
  Template from = loadTemplate(kRoot + "/templates/kr272.toml");
  Template to = loadTemplate(kRoot + "/templates/kr408.toml");
};

Subckt inverterTarget(Coord nmosWidth, Coord pmosWidth) {
  Subckt target;
  target.name = "kr408__inv_1";
  target.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  SpiceDevice nmos{"XM1", "Y", "A", "VGND", "VNB", "nfet_01v8_lvt", nmosWidth, 150, 1, 0};
  SpiceDevice pmos{"XM2", "Y", "A", "VPWR", "VPB", "pfet_01v8", pmosWidth, 150, 1, 0};
  target.devices = {nmos, pmos};
  return target;
}

RetargetResult retargetInverter(Coord nmosWidth = 1160, Coord pmosWidth = 1410) {
  Rows rows;
  Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  return retargetCell(source, rows.from, rows.to, inverterTarget(nmosWidth, pmosWidth), sky130Rules());
}

// CONSTRAINT GRAPH
TEST(ConstraintGraph, EarliestTakesTheGreatestLowerBoundInEitherOrder) {
  for (bool reversed : {false, true}) {
    ConstraintGraph graph;
    int node = graph.addNode("edge");
    if (reversed) {
      graph.atLeast(0, node, 700, "second");
      graph.atLeast(0, node, 300, "first");
    } else {
      graph.atLeast(0, node, 300, "first");
      graph.atLeast(0, node, 700, "second");
    }
    EXPECT_EQ(graph.earliest()[node], 700);
  }
}

TEST(ConstraintGraph, LatestTakesTheLeastUpperBoundInEitherOrder) {
  for (bool reversed : {false, true}) {
    ConstraintGraph graph;
    int node = graph.addNode("edge");
    int far = graph.addNode("far");
    graph.fix(far, 2000, "width");
    if (reversed) {
      graph.atLeast(node, far, 900, "wide");
      graph.atLeast(node, far, 400, "narrow");
    } else {
      graph.atLeast(node, far, 400, "narrow");
      graph.atLeast(node, far, 900, "wide");
    }
    EXPECT_EQ(graph.latest()[node], 1100);
  }
}

TEST(ConstraintGraph, PositiveCycleExitsTwoAndNamesItsRules) {
  ConstraintGraph graph;
  int left = graph.addNode("li1 left");
  int right = graph.addNode("li1 right");
  graph.atLeast(left, right, 170, "li.1");
  graph.atLeast(right, left, -165, "pin size");
  try {
    graph.earliest();
    FAIL() << "an infeasible system was solved";
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitInfeasible);
    std::string text = error.what();
    EXPECT_NE(text.find("li.1"), std::string::npos) << text;
    EXPECT_NE(text.find("pin size"), std::string::npos) << text;
  }
}

TEST(ConstraintGraph, AnExactFitIsFeasible) {
  ConstraintGraph graph;
  int left = graph.addNode("left");
  int right = graph.addNode("right");
  graph.atLeast(left, right, 170, "li.1");
  graph.atLeast(right, left, -170, "pin size");
  EXPECT_NO_THROW(graph.earliest());
}

// TRACKS
TEST(Tracks, LeastTrackAtOrAfterTheEarliestEdge) {
  EXPECT_EQ(chooseTrack(145, 5000, 230, 460, "A"), 230);   // centre exactly on the first track
  EXPECT_EQ(chooseTrack(150, 5000, 230, 460, "A"), 690);   // 5 nm late moves to the next track
  EXPECT_EQ(chooseTrack(-400, 5000, 230, 460, "A"), 230);
}

TEST(Tracks, TwoPinsInEitherOrderTakeTheirOwnTracks) {
  Coord first = chooseTrack(300, 5000, 230, 460, "first");
  Coord second = chooseTrack(800, 5000, 230, 460, "second");
  EXPECT_EQ(first, 690);
  EXPECT_EQ(second, 1150);
  EXPECT_EQ(chooseTrack(800, 5000, 230, 460, "second"), second);
  EXPECT_EQ(chooseTrack(300, 5000, 230, 460, "first"), first);
}

TEST(Tracks, NoTrackInTheWindowExitsTwo) {
  try {
    chooseTrack(150, 600, 230, 460, "A");  // next centre 0.69 needs a left edge of 0.605
    FAIL();
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitInfeasible);
  }
  EXPECT_EQ(chooseTrack(150, 605, 230, 460, "A"), 690);
}

// PASS LIMITS
// On a row whose pin tracks sit 0.07 um off the site grid, the inverter needs one site more than its
// narrowest width. A limit of one extra site retargets it, and a limit of none stops at KR-0813.
TEST(PassLimits, ExtraSitesAtTheLimitAndOneShort) {
  Rows rows;
  const Template offGrid = loadTemplate(kRoot + "/tests/cases/compact/kr408_pins_off_sites.toml");
  const Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  RetargetResult result = retargetCell(source, rows.from, offGrid, inverterTarget(1160, 1410), sky130Rules(), {1, 6});
  EXPECT_EQ(result.extraSites, 1);
  EXPECT_NE(result.report.find("sites added for pin tracks = 1"), std::string::npos) << result.report;
  try {
    retargetCell(source, rows.from, offGrid, inverterTarget(1160, 1410), sky130Rules(), {0, 6});
    FAIL() << "a pin without a track was retargeted";
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), 813);
    EXPECT_EQ(error.exitCode(), kExitInfeasible);
    EXPECT_NE(std::string(error.what()).find("finds no track"), std::string::npos) << error.what();
  }
}

// The inverter settles in one y pass: a limit of one pass retargets it, a limit of none stops at
// KR-0804.
TEST(PassLimits, YPassesAtTheLimitAndOneShort) {
  Rows rows;
  const Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  RetargetResult result = retargetCell(source, rows.from, rows.to, inverterTarget(1160, 1410), sky130Rules(), {3, 1});
  EXPECT_EQ(result.yPasses, 1);
  try {
    retargetCell(source, rows.from, rows.to, inverterTarget(1160, 1410), sky130Rules(), {3, 0});
    FAIL() << "a retarget ran a y pass past its limit";
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), 804);
    EXPECT_EQ(error.exitCode(), kExitInfeasible);
  }
}

// The latch with reset of the style cases: on kr408 D's poly cut rises with its gate, and the npc
// that joins it to CLK_B's cut dips to 0.051 um from D's gate. One pair is held apart in a second y
// pass, which a limit of two passes allows and a limit of one stops at KR-0804. The finished npc
// passes the cell's own check.
TEST(PassLimits, TheLatchWithResetHoldsOnePairApartInItsSecondYPass) {
  Rows rows;
  const std::string name = kRoot + "/tests/cases/styles/kr272__latch_reset";
  const Subckt target = sizeSubckt(readSpice(name + ".spice").at(0), "kr408__latch_reset", rows.from, rows.to, {}).subckt;
  const Cell source = readMag(name + ".mag");
  RetargetResult result = retargetCell(source, rows.from, rows.to, target, sky130Rules(), {3, 2});
  EXPECT_EQ(result.yPasses, 2);
  EXPECT_EQ(result.cutsHeldApart, 1u);
  EXPECT_TRUE(npcFaults(result.cell, rows.to).empty());
  try {
    retargetCell(source, rows.from, rows.to, target, sky130Rules(), {3, 1});
    FAIL() << "a second y pass ran past a limit of one";
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), 804);
  }
}

// NETS
TEST(Nets, AMergeIsReported) {
  Cell before;
  Rect first;
  first.layer = Layer::Li;
  first.box = {0, 0, 170, 500};
  Rect second = first;
  second.box = {400, 0, 570, 500};
  before.rects = {first, second};
  before.labels = {{"A", Layer::Li, {0, 0, 170, 170}, true, 1, "signal", "input", false},
                   {"Y", Layer::Li, {400, 0, 570, 170}, true, 2, "signal", "output", false}};
  assignNets(before);
  Cell after = before;
  EXPECT_EQ(compareNets(before, after), "");
  after.rects[1].box = {170, 0, 340, 500};  // now touches the first
  std::string change = compareNets(before, after);
  EXPECT_NE(change.find("merge"), std::string::npos) << change;
}

TEST(Nets, ASplitIsReported) {
  Cell before;
  Rect first;
  first.layer = Layer::Li;
  first.box = {0, 0, 170, 500};
  Rect second = first;
  second.box = {170, 0, 340, 500};
  before.rects = {first, second};
  assignNets(before);
  Cell after = before;
  after.rects[1].box = {175, 0, 345, 500};
  std::string change = compareNets(before, after);
  EXPECT_NE(change.find("splits"), std::string::npos) << change;
}

// RETARGETED INVERTER
TEST(Retarget, EveryShapeKeepsHalfItsSpacingFromTheOutline) {
  RetargetResult result = retargetInverter();
  const Cell &cell = result.cell;
  const RuleTable &rules = sky130Rules();
  for (const auto &rect : cell.rects) {
    if (rect.role == Role::Rail || isBand(rect.layer)) continue;
    Coord margin = ceilToGrid(rules.spacing(rect.layer) / 2);
    EXPECT_GE(rect.box.x0, margin) << layerName(rect.layer) << " " << formatBox(rect.box);
    EXPECT_LE(rect.box.x1, cell.outline.x1 - margin) << layerName(rect.layer) << " " << formatBox(rect.box);
    bool railNet = rect.layer == Layer::Li || rect.layer == Layer::Met1;
    if (!railNet) {
      EXPECT_GE(rect.box.y0, margin) << layerName(rect.layer) << " " << formatBox(rect.box);
      EXPECT_LE(rect.box.y1, cell.outline.y1 - margin) << layerName(rect.layer) << " " << formatBox(rect.box);
    }
  }
}

TEST(Retarget, TwoCutsInOneDiffusionStayApartAndInside) {
  RetargetResult result = retargetInverter();
  const Cell &cell = result.cell;
  std::vector<Box> cuts;
  for (const auto &rect : cell.rects)
    if (rect.layer == Layer::Licon && rect.role == Role::DiffCut) cuts.push_back(rect.box);
  // The fill takes the 1.16 um nMOS diffusion to three cuts a side and the 1.41 um pMOS one to four,
  // at the licon pitch from the cuts that the compaction kept.
  ASSERT_EQ(cuts.size(), 14u);
  for (size_t first = 0; first < cuts.size(); ++first) {
    EXPECT_EQ(cuts[first].width(), 170);
    EXPECT_EQ(cuts[first].height(), 170);
    for (size_t second = first + 1; second < cuts.size(); ++second) {
      Coord gapX = std::max(cuts[second].x0 - cuts[first].x1, cuts[first].x0 - cuts[second].x1);
      Coord gapY = std::max(cuts[second].y0 - cuts[first].y1, cuts[first].y0 - cuts[second].y1);
      EXPECT_GE(std::max(gapX, gapY), 170) << formatBox(cuts[first]) << " " << formatBox(cuts[second]);
    }
    bool inside = false;
    for (const auto &rect : cell.rects)
      if (rect.layer == Layer::Diff && rect.role != Role::Gate) {
        Box grown{cuts[first].x0 - 40, cuts[first].y0 - 40, cuts[first].x1 + 40, cuts[first].y1 + 40};
        if (rect.box.contains(grown)) inside = true;
      }
    EXPECT_TRUE(inside) << formatBox(cuts[first]);
  }
}

TEST(Retarget, DevicesHaveTheTargetSizesAndSitOnTheirBands) {
  RetargetResult result = retargetInverter();
  Rows rows;
  ASSERT_EQ(result.cell.devices.size(), 2u);
  for (const auto &device : result.cell.devices) {
    if (device.type == Doping::N) {
      EXPECT_EQ(device.gate.height(), 1160);
      EXPECT_EQ(device.gate.y0, rows.to.nmosDiff.low);
      EXPECT_EQ(device.model, "nfet_01v8_lvt");
    } else {
      EXPECT_EQ(device.gate.height(), 1410);
      EXPECT_EQ(device.gate.y1, rows.to.pmosDiff.high);
      EXPECT_EQ(device.model, "pfet_01v8");
    }
    EXPECT_EQ(device.gate.width(), 150);
  }
}

// Hand calculation of the width from the rules. Along x from the left keep-out of diff (0.135): source
// contact licon.5c 0.06 -> 0.195, cut 0.17 -> 0.365, licon.11 0.055 -> gate at 0.42, L 0.15 ->
// 0.57, licon.11 0.055 -> drain cut at 0.625 to 0.795. The drain's li1 column reaches li.5 0.08
// past that cut (0.085 as drawn), and the Y pin shares the column's right edge as drawn, so the
// pin's left edge is 0.705 or later and its centre takes the track at 1.15 (0.69 needs 0.605).
// The pin ends at 1.235 and li1 keeps 0.085 from the outline: 1.32 um, rounded up to whole
// 0.46 um sites: 1.38 um.
TEST(Retarget, InverterWidthAgreesWithTheHandCalculation) {
  RetargetResult result = retargetInverter();
  const RuleTable &rules = sky130Rules();
  Coord diffKeepOut = rules.spacing(Layer::Diff) / 2;
  Coord gateLeft = diffKeepOut + 60 + 170 + rules.find("licon.11")->value;
  Coord drainCut = gateLeft + 150 + rules.find("licon.11")->value;
  Coord pinLeft = drainCut + 170 + 80 - 170;
  Coord pinCentre = 230 + ((pinLeft + 85 - 230 + 459) / 460) * 460;
  Coord width = pinCentre + 85 + rules.spacing(Layer::Li) / 2;
  Coord sites = (width + 459) / 460 * 460;
  EXPECT_EQ(gateLeft, 420);
  EXPECT_EQ(pinLeft, 705);
  EXPECT_EQ(pinCentre, 1150);
  EXPECT_EQ(sites, 1380);
  EXPECT_EQ(result.cell.outline.width(), sites);
}

TEST(Retarget, AWidthOverTheBandIsBadInput) {
  try {
    retargetInverter(1265, 1410);  // the nMOS band is 1.26 um
    FAIL();
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
  }
  EXPECT_NO_THROW(retargetInverter(1260, 1410));
}

TEST(Retarget, ASchematicWithoutTheLayoutDeviceIsBadInput) {
  Rows rows;
  Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  Subckt target = inverterTarget(1160, 1410);
  target.devices[0].gate = "B";
  try {
    retargetCell(source, rows.from, rows.to, target, sky130Rules());
    FAIL();
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
  }
}

// NPC BAND
// Every poly cut sits inside the target row's npc band with licon.15's 0.1 um of npc around it, and
// every diff and tap cut keeps licon.13 from the band, so the npc that Magic grows lies inside the
// band. The band meets a neighbour's across the abutment, so a poly cut needs only the licon keep-out.
Subckt bufferTarget() {
  Subckt target;
  target.name = "kr408__buf_2";
  target.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "X"};
  target.devices = {{"XMN0", "N", "A", "VGND", "VNB", "nfet_01v8_lvt", 810, 150, 1, 0},
                    {"XMP0", "N", "A", "VPWR", "VPB", "pfet_01v8", 960, 150, 1, 0},
                    {"XMN1", "X", "N", "VGND", "VNB", "nfet_01v8_lvt", 1160, 150, 1, 0},
                    {"XMN2", "X", "N", "VGND", "VNB", "nfet_01v8_lvt", 1160, 150, 1, 0},
                    {"XMP1", "X", "N", "VPWR", "VPB", "pfet_01v8", 1410, 150, 1, 0},
                    {"XMP2", "X", "N", "VPWR", "VPB", "pfet_01v8", 1410, 150, 1, 0}};
  return target;
}

Subckt celementTarget() {
  Subckt target;
  target.name = "kr408__ce2_1";
  target.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  target.devices = {{"XMN1", "n1", "A", "VGND", "VNB", "nfet_01v8_lvt", 1160, 150, 1, 0},
                    {"XMN2", "Y", "B", "n1", "VNB", "nfet_01v8_lvt", 1160, 150, 1, 0},
                    {"XMP1", "p1", "A", "VPWR", "VPB", "pfet_01v8", 1410, 150, 1, 0},
                    {"XMP2", "Y", "B", "p1", "VPB", "pfet_01v8", 1410, 150, 1, 0}};
  return target;
}

// The least distance of a poly cut from the left or right edge.
Coord closestPolyCut(const Cell &cell) {
  Coord closest = cell.outline.width();
  for (const auto &rect : cell.rects)
    if (rect.layer == Layer::Licon && rect.role == Role::PolyCut)
      closest = std::min({closest, rect.box.x0, cell.outline.x1 - rect.box.x1});
  return closest;
}

void expectCutsHeldToTheBand(const Cell &cell, const Template &row, int polyCuts) {
  const Box band{cell.outline.x0, row.npc.low, cell.outline.x1, row.npc.high};
  int found = 0;
  for (const auto &rect : cell.rects) {
    if (rect.layer != Layer::Licon) continue;
    if (rect.role == Role::PolyCut) {
      ++found;
      EXPECT_GE(rect.box.y0 - band.y0, kNpcGrowth) << formatBox(rect.box);
      EXPECT_GE(band.y1 - rect.box.y1, kNpcGrowth) << formatBox(rect.box);
    } else {
      EXPECT_TRUE(rect.box.y1 + kNpcToDiffCut <= band.y0 || rect.box.y0 - kNpcToDiffCut >= band.y1) << formatBox(rect.box);
    }
  }
  EXPECT_EQ(found, polyCuts);
  std::vector<Box> npc = generateNpc(cell);
  EXPECT_FALSE(npc.empty());
  for (const auto &box : npc) EXPECT_EQ(box.unite(band), band) << formatBox(box);
}

TEST(Retarget, EveryPolyCutOfTheBufferSitsInTheNpcBand) {
  Rows rows;
  Cell source = readMag(kRoot + "/cells/kr272/kr272__buf_2.mag");
  RetargetResult result = retargetCell(source, rows.from, rows.to, bufferTarget(), sky130Rules());
  expectCutsHeldToTheBand(result.cell, rows.to, 2);
  EXPECT_GE(closestPolyCut(result.cell), rows.to.keepOutOf(Layer::Licon));
}

// The C-element's pad cuts sit 0.18 um from either edge of its source. Beside the band they keep the
// licon keep-out of 0.10 um rather than 0.235 um, and the cell is three sites wide, as on the source row.
TEST(Retarget, EveryPolyCutOfTheCElementSitsInTheNpcBand) {
  Rows rows;
  Cell source = readMag(kRoot + "/cells/kr272/kr272__ce2_1.mag");
  RetargetResult result = retargetCell(source, rows.from, rows.to, celementTarget(), sky130Rules());
  expectCutsHeldToTheBand(result.cell, rows.to, 2);
  EXPECT_GE(closestPolyCut(result.cell), rows.to.keepOutOf(Layer::Licon));
  EXPECT_LT(closestPolyCut(result.cell), rows.to.keepOutOf(Layer::Npc) + kNpcGrowth);
  EXPECT_EQ(result.cell.outline.width(), 3 * rows.to.siteWidth);
}

// A row without the band gives every poly cut a bump, which keeps the npc keep-out, half of npc.2,
// from the outline. The buffer's A cut is packed toward the right edge and stops 0.235 um from it.
TEST(Retarget, WithoutAnNpcBandAPolyCutKeepsHalfOfNpc2FromTheOutline) {
  Rows rows;
  rows.to.npc = {};
  Cell source = readMag(kRoot + "/cells/kr272/kr272__buf_2.mag");
  RetargetResult result = retargetCell(source, rows.from, rows.to, bufferTarget(), sky130Rules());
  EXPECT_EQ(rows.to.keepOutOf(Layer::Npc), kNpcSpacing / 2);
  EXPECT_EQ(closestPolyCut(result.cell), 235);
}

// The inverter's A pin sits on its poly cut, so the cut's centre lies on a track (y 1.87 um) and its
// bottom at 1.785 um. A band from 1.685 um holds it with 0.1 um of npc below; 5 nm higher it cannot,
// and the message names the cut by its source line.
TEST(Retarget, APolyCutAtTheFootOfTheNpcBandFits) {
  Rows rows;
  rows.to.npc = {1685, 2255};
  Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  RetargetResult result = retargetCell(source, rows.from, rows.to, inverterTarget(1160, 1410), sky130Rules());
  expectCutsHeldToTheBand(result.cell, rows.to, 1);
  for (const auto &rect : result.cell.rects) {
    if (rect.layer == Layer::Licon && rect.role == Role::PolyCut) {
      EXPECT_EQ(rect.box.y0, 1785);
    }
  }
}

TEST(Retarget, APolyCutThatCannotSitInTheNpcBandIsNamed) {
  Rows rows;
  rows.to.npc = {1690, 2255};
  Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  try {
    retargetCell(source, rows.from, rows.to, inverterTarget(1160, 1410), sky130Rules());
    FAIL() << "the inverter was retargeted";
  } catch (const Error &error) {
    std::string text = error.what();
    EXPECT_EQ(error.id(), 811);
    EXPECT_EQ(error.exitCode(), kExitInfeasible);
    EXPECT_NE(text.find("kr272__inv_1.mag:72: poly cut (0.520 1.105) (0.690 1.275)"), std::string::npos) << text;
    EXPECT_NE(text.find("npc band of kr408 (y 1.690 to 2.255 um)"), std::string::npos) << text;
    EXPECT_NE(text.find("licon.15"), std::string::npos) << text;
  }
}

// A latch drawn as the kit draws one (tests/cases/styles), with poly cuts at three heights, none
// inside the source's strip: every cut outside the core band carries npc 0.1 um around it, every diff
// and tap cut keeps licon.13 from the cell's npc, the finished cell meets every npc rule, and npc
// reaches below the core band as well as above it.
TEST(Retarget, TheStackedPolyCutsOfALatchCarryBumps) {
  Rows rows;
  const std::string name = kRoot + "/tests/cases/styles/kr272__latch_stack";
  Subckt target = sizeSubckt(readSpice(name + ".spice").at(0), "kr408__latch_stack", rows.from, rows.to, {}).subckt;
  RetargetResult result = retargetCell(readMag(name + ".mag"), rows.from, rows.to, target, sky130Rules());
  const Cell &cell = result.cell;
  Region npc;
  for (const auto &rect : cell.rects)
    if (rect.layer == Layer::Npc) npc.insert(toGtl(rect.box));
  int outside = 0;
  for (const auto &rect : cell.rects) {
    if (rect.layer != Layer::Licon) continue;
    const Box &box = rect.box;
    if (rect.role == Role::PolyCut) {
      const Box around{box.x0 - kNpcGrowth, box.y0 - kNpcGrowth, box.x1 + kNpcGrowth, box.y1 + kNpcGrowth};
      Region missing;
      missing.insert(toGtl(around));
      missing -= npc;
      EXPECT_TRUE(missing.empty()) << formatBox(box);
      if (box.y0 < rows.to.npc.low + kNpcGrowth || box.y1 > rows.to.npc.high - kNpcGrowth) ++outside;
    } else {
      for (const auto &piece : toBoxes(npc)) {
        const Coord dx = std::max<Coord>({0, piece.x0 - box.x1, box.x0 - piece.x1});
        const Coord dy = std::max<Coord>({0, piece.y0 - box.y1, box.y0 - piece.y1});
        EXPECT_GE(std::max(dx, dy), kNpcToDiffCut) << formatBox(box) << " " << formatBox(piece);
      }
    }
  }
  EXPECT_GT(outside, 0) << "no poly cut needed a bump";
  EXPECT_TRUE(npcFaults(cell, rows.to).empty());
  // the cuts drawn below the strip keep their bumps below the core, those above it above
  bool below = false, above = false;
  for (const auto &piece : toBoxes(npc)) {
    below = below || piece.y0 < rows.to.npc.low;
    above = above || piece.y1 > rows.to.npc.high;
  }
  EXPECT_TRUE(below);
  EXPECT_TRUE(above);
}

// Bumps joined to the core band from opposite sides merge through it, whatever their gap in the
// source. With the source's strip taken as y 1.05 to 1.40 um, the latch's cuts at y 0.845 and 1.525
// carry bumps joined below and above it whose npc lies 0.285 um apart in the source, over the same
// x at 2.47 um; in the target both reach into the core.
TEST(Retarget, BumpsJoinedToTheCoreFromOppositeSidesNeedNoNpc2BetweenThem) {
  Rows rows;
  rows.from.npc = {1050, 1400};
  const std::string name = kRoot + "/tests/cases/styles/kr272__latch_stack";
  Subckt target = sizeSubckt(readSpice(name + ".spice").at(0), "kr408__latch_stack", rows.from, rows.to, {}).subckt;
  RetargetResult result = retargetCell(readMag(name + ".mag"), rows.from, rows.to, target, sky130Rules());
  EXPECT_TRUE(npcFaults(result.cell, rows.to).empty());
}

// CONTACT FILL
// The nMOS cuts sit at y 0.275 and 0.615 (0.04 um above the band's foot, then the licon pitch), so a
// third cut from 0.955 to 1.125 needs the diffusion to reach 1.165 with licon.5a: a width of 0.93 um.
size_t nmosCuts(const RetargetResult &result) {
  size_t count = 0;
  for (const auto &rect : result.cell.rects)
    if (rect.layer == Layer::Licon && rect.role == Role::DiffCut && rect.box.y1 < 2000) ++count;
  return count;
}

TEST(ContactFill, OneMoreCutWhereTheDiffusionIsJustTallEnough) {
  EXPECT_EQ(nmosCuts(retargetInverter(930, 1410)), 6u);
}

TEST(ContactFill, NoCutWhereTheDiffusionIsFiveNanometresShort) {
  EXPECT_EQ(nmosCuts(retargetInverter(925, 1410)), 4u);
}

RuleTable without(const std::string &name) {
  std::vector<Rule> kept;
  for (const auto &rule : sky130Rules().all())
    if (rule.name != name) kept.push_back(rule);
  return RuleTable(kept);
}

TEST(Retarget, CutsStayApartWithoutTheirSpacingRule) {
  Rows rows;
  Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  RuleTable rules = without("licon.2");
  RetargetResult result = retargetCell(source, rows.from, rows.to, inverterTarget(1160, 1410), rules);
  std::vector<Box> cuts;
  for (const auto &rect : result.cell.rects)
    if (rect.layer == Layer::Licon) cuts.push_back(rect.box);
  Coord closest = 1000000;
  for (size_t first = 0; first < cuts.size(); ++first)
    for (size_t second = first + 1; second < cuts.size(); ++second) {
      Coord gapX = std::max(cuts[second].x0 - cuts[first].x1, cuts[first].x0 - cuts[second].x1);
      Coord gapY = std::max(cuts[second].y0 - cuts[first].y1, cuts[first].y0 - cuts[second].y1);
      closest = std::min(closest, std::max(gapX, gapY));
    }
  EXPECT_GE(closest, kGrid);
  EXPECT_LT(closest, 170);  // the rule binds in this cell, so the planted fault is visible to DRC
}

TEST(Retarget, DifferentNetsStayApartWithoutTheLiSpacingRule) {
  Rows rows;
  Cell source = readMag(kRoot + "/cells/kr272/kr272__inv_1.mag");
  RuleTable rules = without("li.3");
  RetargetResult result = retargetCell(source, rows.from, rows.to, inverterTarget(1160, 1410), rules);
  Cell cell = result.cell;
  EXPECT_NO_THROW(assignNets(cell));
}

}  // namespace
}  // namespace kinrow
