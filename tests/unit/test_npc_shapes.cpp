#include <gtest/gtest.h>

#include <algorithm>

#include "compact/npc_shapes.hpp"
#include "geometry/errors.hpp"
#include "geometry/region.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

namespace kinrow {
namespace {

const std::string kRoot = KINROW_SOURCE_DIR;

const Template &targetRow() {
  static const Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  return row;
}

Rect rect(Layer layer, const Box &box, Role role = Role::Plain) {
  Rect result;
  result.layer = layer;
  result.box = box;
  result.role = role;
  return result;
}

Box grown(const Box &box, Coord by) { return {box.x0 - by, box.y0 - by, box.x1 + by, box.y1 + by}; }

// A kr408 cell, 1.38 um wide, with the core band and one poly cut; the cut's bump is drawn as the
// compactor draws it.
Cell cellWithCut(const Box &cut, Coord width = 1380) {
  const Template &row = targetRow();
  Cell cell;
  cell.name = "kr408__npc_case";
  cell.outline = {0, 0, width, row.rowHeight};
  cell.rects.push_back(rect(Layer::Licon, cut, Role::PolyCut));
  const Box core{0, row.npc.low, width, row.npc.high};
  for (const auto &box : drawNpc(core, {grown(cut, kNpcGrowth)})) cell.rects.push_back(rect(Layer::Npc, box));
  return cell;
}

size_t polygons(const std::vector<Box> &boxes) {
  std::vector<GtlPolygon> found;
  toRegion(boxes).get(found);
  return found.size();
}

bool mentions(const std::vector<std::string> &faults, const std::string &text) {
  return std::any_of(faults.begin(), faults.end(), [&](const std::string &fault) { return fault.find(text) != std::string::npos; });
}

std::string joined(const std::vector<std::string> &faults) {
  std::string text;
  for (const auto &fault : faults) text += fault + "\n";
  return text;
}

// JOINED OR APART
// Two bumps of 0.37 um side by side: 5 nm under npc.2 apart they are joined into one shape, 5 nm over
// it they stay two, whichever is listed first.
TEST(NpcBumps, AGapUnderNpc2IsBridgedAndOneOverItIsKeptApart) {
  const Box left{0, 0, 370, 370};
  for (Coord gap : {265, 275}) {
    const Box right{370 + gap, 0, 740 + gap, 370};
    const bool under = gap < kNpcSpacing;
    EXPECT_EQ(npcJoined(left, right), under) << gap;
    EXPECT_EQ(npcJoined(right, left), under) << gap;
    EXPECT_EQ(polygons(drawNpc({}, {left, right})), under ? 1u : 2u) << gap;
    EXPECT_EQ(polygons(drawNpc({}, {right, left})), under ? 1u : 2u) << gap;
  }
}

// The same from two poly cuts above the core band of a kr408 cell: 0.465 um apart their npc is
// 0.265 um apart and drawn as one shape, 0.475 um apart it stays two, and either way the finished
// cell meets every npc rule, in either order of the cuts.
TEST(NpcBumps, TwoPolyCutsJustUnderAndOverNpc2AreBridgedOrKeptApart) {
  const Template &row = targetRow();
  for (bool swapped : {false, true})
    for (Coord gap : {465, 475}) {
      const Box left{500, 3000, 670, 3170};
      const Box right{670 + gap, 3000, 840 + gap, 3170};
      Cell cell;
      cell.name = "kr408__two_cuts";
      cell.outline = {0, 0, 2300, row.rowHeight};
      cell.rects.push_back(rect(Layer::Licon, swapped ? right : left, Role::PolyCut));
      cell.rects.push_back(rect(Layer::Licon, swapped ? left : right, Role::PolyCut));
      std::vector<Box> bumps = {grown(cell.rects[0].box, kNpcGrowth), grown(cell.rects[1].box, kNpcGrowth)};
      std::vector<Box> npc = drawNpc({0, row.npc.low, 2300, row.npc.high}, bumps);
      EXPECT_EQ(polygons(npc), gap < kNpcReach ? 2u : 3u) << gap;
      for (const auto &box : npc) cell.rects.push_back(rect(Layer::Npc, box));
      EXPECT_TRUE(npcFaults(cell, row).empty()) << gap << "\n" << joined(npcFaults(cell, row));
    }
}

// Corner to corner, Magic's bridge joins two shapes whose gaps along x and y are both under npc.2
// (0.16 by 0.2 um, and 0.18 by 0.22 um, which is 0.284 um apart). 0.275 um along x and 0.1 um along
// y they stay apart. Each pair in both orders.
TEST(NpcBumps, CornersAreJoinedWhereBothGapsAreUnderNpc2) {
  const Box first{0, 0, 370, 370};
  for (const auto &[other, join] : std::vector<std::pair<Box, bool>>{
           {{530, 570, 900, 940}, true}, {{550, 590, 920, 960}, true}, {{645, 470, 1015, 840}, false}}) {
    EXPECT_EQ(npcJoined(first, other), join) << formatBox(other);
    EXPECT_EQ(npcJoined(other, first), join) << formatBox(other);
    EXPECT_EQ(polygons(drawNpc({}, {first, other})), join ? 1u : 2u) << formatBox(other);
    EXPECT_EQ(polygons(drawNpc({}, {other, first})), join ? 1u : 2u) << formatBox(other);
  }
}

TEST(NpcBumps, ABumpJustOffTheCoreIsJoinedToIt) {
  const Template &row = targetRow();
  const Box core{0, row.npc.low, 1380, row.npc.high};
  const Box bump{400, row.npc.high + 265, 770, row.npc.high + 635};
  std::vector<Box> npc = drawNpc(core, {bump});
  EXPECT_EQ(polygons(npc), 1u);
  const Box apart{400, row.npc.high + 270, 770, row.npc.high + 640};
  EXPECT_EQ(polygons(drawNpc(core, {apart})), 2u);
}

// FAULTS OF A FINISHED CELL
TEST(NpcFaults, ACutInTheCoreBandIsClean) {
  const Template &row = targetRow();
  Cell cell = cellWithCut({500, row.npc.low + 100, 670, row.npc.low + 270});
  EXPECT_TRUE(npcFaults(cell, row).empty()) << joined(npcFaults(cell, row));
  EXPECT_NO_THROW(checkNpc(cell, row));
}

// A bump above the pMOS row keeps the npc keep-out (0.135 um) from the outline: exactly at it the
// cell is clean, 5 nm short the fault names the keep-out and the cut.
TEST(NpcFaults, ABumpAtTheKeepOutPassesAndFiveNanometresShortFails) {
  const Template &row = targetRow();
  const Coord keep = row.keepOutOf(Layer::Npc);
  ASSERT_EQ(keep, 135);
  for (bool right : {false, true}) {
    const Coord at = keep + kNpcGrowth;
    Box cut = right ? Box{1380 - at - 170, 3000, 1380 - at, 3170} : Box{at, 3000, at + 170, 3170};
    Cell cell = cellWithCut(cut);
    EXPECT_TRUE(npcFaults(cell, row).empty()) << joined(npcFaults(cell, row));

    const Coord shift = right ? kGrid : -kGrid;
    cut.x0 += shift;
    cut.x1 += shift;
    Cell shortCell = cellWithCut(cut);
    std::vector<std::string> faults = npcFaults(shortCell, row);
    EXPECT_TRUE(mentions(faults, "npc keep-out of 0.135 um")) << joined(faults);
    EXPECT_TRUE(mentions(faults, "0.130 um from the outline")) << joined(faults);
    EXPECT_TRUE(mentions(faults, "poly cut " + formatBox(cut))) << joined(faults);
  }
}

// A gate beside the bump: 0.09 um away is npc.4 exactly; 0.085 um stops the tool, naming the cut and
// the gate.
TEST(NpcFaults, ABumpThatCannotKeepNpc4FromAGateExitsTwoNamingTheCutAndTheGate) {
  const Template &row = targetRow();
  const Box cut{500, 2900, 670, 3070};
  const Box bump = grown(cut, kNpcGrowth);
  for (Coord gap : {90, 85}) {
    Cell cell = cellWithCut(cut);
    const Box gate{bump.x1 + gap, row.pmosDiff.low, bump.x1 + gap + 150, row.pmosDiff.high};
    cell.rects.push_back(rect(Layer::Diff, gate, Role::Gate));
    if (gap == 90) {
      EXPECT_TRUE(npcFaults(cell, row).empty()) << joined(npcFaults(cell, row));
      continue;
    }
    try {
      checkNpc(cell, row);
      FAIL() << "a bump 0.085 um from a gate passed";
    } catch (const Error &error) {
      const std::string text = error.what();
      EXPECT_EQ(error.exitCode(), kExitInfeasible);
      EXPECT_EQ(error.id(), 812);
      EXPECT_NE(text.find("poly cut " + formatBox(cut)), std::string::npos) << text;
      EXPECT_NE(text.find("gate " + formatBox(gate)), std::string::npos) << text;
      EXPECT_NE(text.find("npc.4"), std::string::npos) << text;
    }
  }
}

TEST(NpcFaults, ADiffCutInsideLicon13OfABumpIsAFault) {
  const Template &row = targetRow();
  const Box cut{500, 2900, 670, 3070};
  const Box bump = grown(cut, kNpcGrowth);
  for (Coord gap : {90, 85}) {
    Cell cell = cellWithCut(cut);
    cell.rects.push_back(rect(Layer::Licon, {bump.x0 - gap - 170, 3000, bump.x0 - gap, 3170}, Role::DiffCut));
    std::vector<std::string> faults = npcFaults(cell, row);
    EXPECT_EQ(mentions(faults, "licon.13"), gap < kNpcToDiffCut) << gap << "\n" << joined(faults);
  }
}

// Two carried npc shapes 0.265 um apart break npc.2; 0.27 um apart they do not. Each order.
TEST(NpcFaults, CarriedNpcUnderNpc2IsAFaultInEitherOrder) {
  const Template &row = targetRow();
  for (bool swapped : {false, true})
    for (Coord gap : {265, 270}) {
      Cell cell;
      cell.name = "kr408__npc_pair";
      cell.outline = {0, 0, 2760, row.rowHeight};
      const Box first{400, 2900, 770, 3270};
      const Box second{770 + gap, 2900, 1140 + gap, 3270};
      cell.rects.push_back(rect(Layer::Npc, {0, row.npc.low, 2760, row.npc.high}));
      cell.rects.push_back(rect(Layer::Npc, swapped ? second : first));
      cell.rects.push_back(rect(Layer::Npc, swapped ? first : second));
      std::vector<std::string> faults = npcFaults(cell, row);
      EXPECT_EQ(mentions(faults, "npc.2"), gap < kNpcSpacing) << gap << "\n" << joined(faults);
    }
}

TEST(NpcFaults, NpcWithoutTheCoreBandIsAFault) {
  const Template &row = targetRow();
  Cell cell;
  cell.name = "kr408__no_core";
  cell.outline = {0, 0, 1380, row.rowHeight};
  const Box cut{500, 2900, 670, 3070};
  cell.rects.push_back(rect(Layer::Licon, cut, Role::PolyCut));
  cell.rects.push_back(rect(Layer::Npc, grown(cut, kNpcGrowth)));
  EXPECT_TRUE(mentions(npcFaults(cell, row), "core band")) << joined(npcFaults(cell, row));
}

TEST(NpcFaults, ALiconWithoutACutRoleIsAnError) {
  const Template &row = targetRow();
  Cell cell = cellWithCut({500, 2900, 670, 3070});
  cell.rects.push_back(rect(Layer::Licon, {900, 300, 1070, 470}));
  try {
    npcFaults(cell, row);
    FAIL();
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), 303);
  }
}

// JOINED NPC THAT BREAKS A RULE
// Two cuts catercorner, their grown npc 0.205 um apart in x and 0.21 um in y, as a retargeted kit
// and2b_1 had them: Magic bridges the two, and the bridge reaches a pMOS gate at (2.24, 2.345) that
// both cuts and their own npc clear. The pair is named whichever cut is listed first; with the gate
// 0.2 um farther right, or the cuts npc.2 apart, nothing is.
Cell twoCutsBesideAGate(const Box &high, const Box &low, bool swapped, Coord gateShift) {
  const Template &row = targetRow();
  Cell cell;
  cell.name = "kr408__bridge_case";
  cell.outline = {0, 0, 4600, row.rowHeight};
  cell.rects.push_back(rect(Layer::Licon, swapped ? low : high, Role::PolyCut));
  cell.rects.push_back(rect(Layer::Licon, swapped ? high : low, Role::PolyCut));
  cell.rects.push_back(rect(Layer::Diff, {2240 + gateShift, 2345, 2390 + gateShift, 3845}, Role::Gate));
  for (const auto &box : drawNpc({0, row.npc.low, 4600, row.npc.high}, {grown(high, kNpcGrowth)}))
    cell.rects.push_back(rect(Layer::Npc, box));
  return cell;
}

TEST(NpcJoins, APairThatMagicBridgesIntoAGateIsNamedInEitherOrder) {
  const Template &row = targetRow();
  const Box high{1585, 2445, 1755, 2615};
  const Box low{2160, 1865, 2330, 2035};
  for (bool swapped : {false, true})
    for (Coord shift : {Coord{0}, Coord{200}}) {
      Cell cell = twoCutsBesideAGate(high, low, swapped, shift);
      std::vector<std::pair<size_t, size_t>> pairs = npcJoinFaults(cell, row);
      if (shift == 0) {
        ASSERT_EQ(pairs.size(), 1u) << swapped;
        EXPECT_EQ(pairs.front(), (std::pair<size_t, size_t>{0, 1}));
        EXPECT_TRUE(mentions(npcFaults(cell, row), "npc.4")) << joined(npcFaults(cell, row));
      } else {
        EXPECT_TRUE(pairs.empty()) << swapped;
        EXPECT_TRUE(npcFaults(cell, row).empty()) << joined(npcFaults(cell, row));
      }
    }
  Cell apart = twoCutsBesideAGate({1585, 2505, 1755, 2675}, low, false, 0);
  EXPECT_TRUE(npcJoinFaults(apart, row).empty());
}

// Three cuts side by side above an nMOS gate, as a kit latch with reset comes out of its first y
// pass: the middle cut's npc keeps exactly npc.4 from the gate, and its npc overlaps the right cut's
// by 0.255 um along y, so Magic widens their bridge to npc.1 and it dips 0.01 um toward the gate. The
// left pair's bridge comes within npc.2 of the fault but does not reach it, so only the right pair is
// named, whichever cut is listed first. With the right cut 0.015 um higher the join needs no widening.
Cell threeCutsAboveAGate(const std::vector<Box> &cuts) {
  const Template &row = targetRow();
  Cell cell;
  cell.name = "kr408__level_case";
  cell.outline = {0, 0, 4600, row.rowHeight};
  std::vector<Box> bumps;
  for (const auto &cut : cuts) {
    cell.rects.push_back(rect(Layer::Licon, cut, Role::PolyCut));
    bumps.push_back(grown(cut, kNpcGrowth));
  }
  cell.rects.push_back(rect(Layer::Diff, {2235, 235, 2385, 1045}, Role::Gate));
  for (const auto &box : drawNpc({0, row.npc.low, 4600, row.npc.high}, bumps)) cell.rects.push_back(rect(Layer::Npc, box));
  return cell;
}

TEST(NpcJoins, OnlyThePairWhoseBridgeReachesTheFaultIsNamed) {
  const Template &row = targetRow();
  const Box left{1670, 1365, 1840, 1535};
  const Box middle{2215, 1235, 2385, 1405};
  const Box right{2825, 1120, 2995, 1290};
  for (bool swapped : {false, true}) {
    Cell cell = threeCutsAboveAGate(swapped ? std::vector<Box>{right, middle, left} : std::vector<Box>{left, middle, right});
    EXPECT_TRUE(mentions(npcFaults(cell, row), "npc.4")) << joined(npcFaults(cell, row));
    std::vector<std::pair<size_t, size_t>> pairs = npcJoinFaults(cell, row);
    ASSERT_EQ(pairs.size(), 1u) << swapped;
    EXPECT_EQ(pairs.front(), swapped ? (std::pair<size_t, size_t>{0, 1}) : (std::pair<size_t, size_t>{1, 2}));
  }
  const Box level{2825, 1135, 2995, 1305};
  Cell clean = threeCutsAboveAGate({left, middle, level});
  EXPECT_FALSE(mentions(npcFaults(clean, row), "npc.4")) << joined(npcFaults(clean, row));
}

}  // namespace
}  // namespace kinrow
