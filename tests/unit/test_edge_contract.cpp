#include <gtest/gtest.h>

#include <algorithm>

#include "compact/npc_shapes.hpp"
#include "geometry/errors.hpp"
#include "rules/edge_contract.hpp"

namespace kinrow {
namespace {

const std::string kRoot = KINROW_SOURCE_DIR;

TEST(EdgeContract, BothTemplatesMeetEveryRuleAcrossAnAbutment) {
  for (const char *name : {"kr272", "kr408"}) {
    Template row = loadTemplate(kRoot + "/templates/" + name + ".toml");
    EXPECT_TRUE(edgeContractFaults(row, sky130Rules()).empty()) << name;
    EXPECT_NO_THROW(checkEdgeContract(row, sky130Rules()));
  }
}

TEST(EdgeContract, AKeepOutFiveNanometresShortFails) {
  // licon.9 + psdm.5a needs 0.235 um between a poly cut and p-diffusion: 0.10 + 0.135 exactly
  Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  row.keepOut[Layer::Licon] -= kGrid;
  auto faults = edgeContractFaults(row, sky130Rules());
  ASSERT_FALSE(faults.empty());
  EXPECT_NE(faults.front().find("licon.9+psdm.5a"), std::string::npos) << faults.front();
  try {
    checkEdgeContract(row, sky130Rules());
    FAIL();
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
    EXPECT_EQ(error.id(), 112);
  }
}

TEST(EdgeContract, EachLayerShortByOneStepBreaksASameLayerRule) {
  for (Layer layer : {Layer::Diff, Layer::Poly, Layer::Li, Layer::Mcon, Layer::Met1}) {
    Template row = loadTemplate(kRoot + "/templates/kr408.toml");
    row.keepOut[layer] -= kGrid;
    EXPECT_FALSE(edgeContractFaults(row, sky130Rules()).empty()) << layerName(layer);
  }
}

// poly.6 (0.30 um from a gate to a tap that butts its diffusion) is left out: a neighbour's tap
// never butts a cell's diffusion, because difftap.3 keeps them 0.27 um apart. Held to it, poly would
// need 0.165 um from the edge and the tap cell would lose its cut.
TEST(EdgeContract, TheButtingRuleIsLeftOut) {
  Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  const Rule *rule = sky130Rules().find("poly.6");
  ASSERT_NE(rule, nullptr);
  EXPECT_TRUE(rule->butting);
  EXPECT_LT(row.keepOutOf(Layer::Poly) + row.keepOutOf(Layer::Tap), rule->value);
  EXPECT_TRUE(edgeContractFaults(row, sky130Rules()).empty());
}

TEST(EdgeContract, AMissingKeepOutIsBadInput) {
  try {
    loadTemplate(kRoot + "/tests/cases/templates/missing_keepout.toml");
    FAIL();
  } catch (const Error &error) {
    EXPECT_EQ(error.exitCode(), kExitBadInput);
    EXPECT_EQ(error.id(), 102);
    EXPECT_NE(std::string(error.what()).find("keepout.mcon"), std::string::npos) << error.what();
  }
}

TEST(EdgeContract, AnNpcKeepOutFiveNanometresShortBreaksNpc2) {
  Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  EXPECT_EQ(row.keepOutOf(Layer::Npc), 135);
  row.keepOut[Layer::Npc] -= kGrid;
  auto faults = edgeContractFaults(row, sky130Rules());
  ASSERT_FALSE(faults.empty());
  EXPECT_NE(faults.front().find("npc.2"), std::string::npos) << faults.front();
}

// NPC ACROSS AN ABUTMENT
// Two kr408 cells with the core band and a bump at the npc keep-out beside one side of the outline,
// abutted in both orders and with either one flipped about its vertical axis. Wherever the bumps
// meet across the junction they are npc.2 apart, and every core band runs into the next.
Rect npcRect(Layer layer, const Box &box, Role role = Role::Plain) {
  Rect result;
  result.layer = layer;
  result.box = box;
  result.role = role;
  return result;
}

Cell bumpCell(const Template &row, Coord width, bool bumpOnRight, Coord keepOut, Coord height) {
  Cell cell;
  cell.name = bumpOnRight ? "right" : "left";
  cell.outline = {0, 0, width, row.rowHeight};
  const Coord from = bumpOnRight ? width - keepOut - kNpcGrowth - 170 : keepOut + kNpcGrowth;
  const Box cut{from, height, from + 170, height + 170};
  cell.rects.push_back(npcRect(Layer::Licon, cut, Role::PolyCut));
  cell.rects.push_back(npcRect(Layer::Npc, {0, row.npc.low, width, row.npc.high}));
  cell.rects.push_back(npcRect(Layer::Npc, {cut.x0 - kNpcGrowth, cut.y0 - kNpcGrowth, cut.x1 + kNpcGrowth, cut.y1 + kNpcGrowth}));
  return cell;
}

Cell flipped(const Cell &cell) {
  Cell result = cell;
  for (auto &rect : result.rects) rect.box = {cell.outline.x1 - rect.box.x1, rect.box.y0, cell.outline.x1 - rect.box.x0, rect.box.y1};
  return result;
}

Cell abutted(const Cell &left, const Cell &right) {
  Cell result = left;
  result.name = left.name + "|" + right.name;
  for (auto rect : right.rects) {
    rect.box = {rect.box.x0 + left.outline.x1, rect.box.y0, rect.box.x1 + left.outline.x1, rect.box.y1};
    result.rects.push_back(rect);
  }
  result.outline.x1 = left.outline.x1 + right.outline.x1;
  return result;
}

bool rulesMentioned(const std::vector<std::string> &faults, const std::string &rule) {
  return std::any_of(faults.begin(), faults.end(), [&](const std::string &fault) { return fault.find(rule) != std::string::npos; });
}

TEST(EdgeContract, BumpsAtTheNpcKeepOutMeetEveryNeighbourInEveryOrderAndFlip) {
  const Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  const Coord keep = row.keepOutOf(Layer::Npc);
  // above the core, and joined to it just above its top
  for (Coord height : {Coord{3000}, row.npc.high + kNpcGrowth})
    for (bool firstRight : {false, true})
      for (bool secondRight : {false, true})
        for (bool flipFirst : {false, true})
          for (bool flipSecond : {false, true}) {
            Cell first = bumpCell(row, 1380, firstRight, keep, height);
            Cell second = bumpCell(row, 920, secondRight, keep, height);
            if (flipFirst) first = flipped(first);
            if (flipSecond) second = flipped(second);
            for (bool order : {false, true}) {
              Cell pair = order ? abutted(first, second) : abutted(second, first);
              std::vector<std::string> faults = npcFaults(pair, row);
              std::string text;
              for (const auto &fault : faults) text += fault + "\n";
              EXPECT_TRUE(faults.empty()) << pair.name << " at " << height << "\n" << text;
            }
          }
}

// A bump 5 nm inside the keep-out facing a neighbour's bump at it across the junction: 0.265 um
// apart, under npc.2. (Two bumps both 5 nm inside would be 0.26 um apart, which Magic's own closing
// of the npc it grows joins when both sit in one cell, so the pair is judged with one short.)
TEST(EdgeContract, ABumpInsideTheNpcKeepOutBreaksNpc2AcrossTheJunction) {
  const Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  const Coord keep = row.keepOutOf(Layer::Npc);
  for (bool order : {false, true}) {
    Cell right = bumpCell(row, 1380, true, keep - kGrid, 3000);
    Cell left = bumpCell(row, 920, false, keep, 3000);
    Cell pair = order ? abutted(right, left) : abutted(flipped(left), flipped(right));
    EXPECT_TRUE(rulesMentioned(npcFaults(pair, row), "npc.2")) << pair.name;
  }
}

}  // namespace
}  // namespace kinrow
