#include <gtest/gtest.h>

#include "compact/compactor.hpp"
#include "compact/contact_areas.hpp"
#include "compact/contact_fill.hpp"
#include "io/mag.hpp"
#include "io/spice.hpp"
#include "rules/rules.hpp"
#include "size/sizing.hpp"
#include "template/template.hpp"

namespace kinrow {
namespace {

const std::string kRoot = KINROW_SOURCE_DIR;

Box cutAt(Coord x, Coord y) { return {x, y, x + 170, y + 170}; }

// A diffusion cut with its diffusion pad on the given diffusion piece.
void addCut(std::vector<Shape> &shapes, const Box &box, int piece) {
  Shape cut;
  cut.kind = Kind::Cut;
  cut.rect.layer = Layer::Licon;
  cut.rect.role = Role::DiffCut;
  cut.rect.box = box;
  cut.group = 0;
  int index = static_cast<int>(shapes.size());
  shapes.push_back(cut);

  Shape pad;
  pad.kind = Kind::Pad;
  pad.cut = index;
  pad.rect.layer = Layer::Diff;
  pad.rect.doping = Doping::P;
  pad.rect.box = {box.x0 - 40, box.y0 - 40, box.x1 + 40, box.y1 + 40};
  pad.group = 0;
  pad.piece = piece;
  shapes.push_back(pad);
}

// BRIDGED PAIRS
TEST(ContactAreas, OverlapInPartAtTheLiconSpacingIsBridgedInEitherOrderAndAxis) {
  Box first = cutAt(0, 0);
  for (Box second : {cutAt(10, 340), cutAt(340, 10), cutAt(-10, -340), cutAt(-340, -10)}) {
    EXPECT_TRUE(bridgedOnRead(first, second)) << formatBox(second);
    EXPECT_TRUE(bridgedOnRead(second, first)) << formatBox(second);
  }
}

TEST(ContactAreas, OneGridStepPastTheLiconSpacingIsNotBridged) {
  Box first = cutAt(0, 0);
  for (Box second : {cutAt(10, 345), cutAt(345, 10), cutAt(-10, -345), cutAt(-345, -10)}) {
    EXPECT_FALSE(bridgedOnRead(first, second)) << formatBox(second);
    EXPECT_FALSE(bridgedOnRead(second, first)) << formatBox(second);
  }
}

TEST(ContactAreas, AnOverlapOfOneGridStepIsBridgedAndSpansThatOnlyMeetAreNot) {
  Box first = cutAt(0, 0);
  EXPECT_TRUE(bridgedOnRead(first, cutAt(165, 340)));
  EXPECT_FALSE(bridgedOnRead(first, cutAt(170, 340)));
  EXPECT_TRUE(bridgedOnRead(first, cutAt(-165, 340)));
  EXPECT_FALSE(bridgedOnRead(first, cutAt(-170, 340)));
}

TEST(ContactAreas, RowsColumnsAndDiagonalsOfAnArrayAreNotBridged) {
  Box first = cutAt(0, 0);
  for (Box second : {cutAt(0, 340), cutAt(340, 0), cutAt(340, 340), cutAt(-340, 340)})
    EXPECT_FALSE(bridgedOnRead(first, second)) << formatBox(second);
}

// TIES OF A PASS
TEST(ContactAreas, CutsOverlappingInPartAcrossThePassKeepOneGridStepMore) {
  for (bool reversed : {false, true}) {
    std::vector<Shape> shapes;
    Box lower = cutAt(0, 0);
    Box upper = cutAt(10, 400);
    addCut(shapes, reversed ? upper : lower, 7);
    addCut(shapes, reversed ? lower : upper, 7);
    std::vector<CutTie> ties = contactAreaTies(shapes, Axis::Y);
    ASSERT_EQ(ties.size(), 1u);
    EXPECT_EQ(ties[0].first, reversed ? 2 : 0);
    EXPECT_EQ(ties[0].second, reversed ? 0 : 2);
    EXPECT_EQ(ties[0].gap, 175);
    EXPECT_FALSE(ties[0].aligned);
    EXPECT_TRUE(contactAreaTies(shapes, Axis::X).empty());
  }
}

TEST(ContactAreas, CutsAtTheLiconSpacingAcrossThePassKeepTheirRowOrTheirOrder) {
  std::vector<Shape> shapes;
  addCut(shapes, cutAt(0, 0), 3);
  addCut(shapes, cutAt(340, 0), 3);  // same row
  addCut(shapes, cutAt(0, 340), 3);  // above the first, apart in x from the second
  std::vector<CutTie> ties = contactAreaTies(shapes, Axis::Y);
  ASSERT_EQ(ties.size(), 2u);
  EXPECT_EQ(ties[0].first, 0);
  EXPECT_EQ(ties[0].second, 2);
  EXPECT_TRUE(ties[0].aligned);
  EXPECT_EQ(ties[1].first, 2);
  EXPECT_EQ(ties[1].second, 4);
  EXPECT_FALSE(ties[1].aligned);
  EXPECT_EQ(ties[1].gap, 0);
}

TEST(ContactAreas, OneGridStepFartherAcrossThePassOrOnAnotherDiffusionIsFree) {
  std::vector<Shape> farther;
  addCut(farther, cutAt(0, 0), 3);
  addCut(farther, cutAt(345, 0), 3);
  addCut(farther, cutAt(-345, 340), 3);
  EXPECT_TRUE(contactAreaTies(farther, Axis::Y).empty());

  std::vector<Shape> apart;
  addCut(apart, cutAt(0, 0), 3);
  addCut(apart, cutAt(10, 340), 4);
  EXPECT_TRUE(contactAreaTies(apart, Axis::Y).empty());
}

// CONTACT FILL
// One p diffusion under one li1 strap, with a cut at (0.5, 0.3) um and another in a column `gap` to
// its right, 0.255 um higher, so that the candidates of each column would overlap the other's cut in part.
FillOutcome fillBesideAColumn(Coord gap, std::vector<Box> &cuts) {
  std::vector<Shape> shapes;
  Shape diff;
  diff.rect.layer = Layer::Diff;
  diff.rect.doping = Doping::P;
  diff.rect.box = {0, 0, 2000, 2000};
  diff.group = 0;
  diff.piece = 0;
  shapes.push_back(diff);
  Shape strap;
  strap.rect.layer = Layer::Li;
  strap.rect.box = {400, 0, 1300, 2000};
  strap.group = 0;
  strap.piece = 1;
  shapes.push_back(strap);
  addCut(shapes, cutAt(500, 300), 0);
  addCut(shapes, cutAt(670 + gap, 555), 0);

  Template row = loadTemplate(kRoot + "/templates/kr408.toml");
  FillOutcome outcome = fillContacts(shapes, row, sky130Rules(), 5000, {});
  for (const auto &shape : shapes)
    if (shape.kind == Kind::Cut) cuts.push_back(shape.rect.box);
  return outcome;
}

TEST(ContactFill, NoCutOverlapsTheNeighbourColumnInPartAtTheLiconSpacing) {
  std::vector<Box> cuts;
  FillOutcome outcome = fillBesideAColumn(170, cuts);
  // The first column takes no cut, and the second grows upwards only, clear of the first column's cut.
  EXPECT_EQ(outcome.added, 3);
  for (size_t first = 0; first < cuts.size(); ++first)
    for (size_t second = first + 1; second < cuts.size(); ++second)
      EXPECT_FALSE(bridgedOnRead(cuts[first], cuts[second])) << formatBox(cuts[first]) << " " << formatBox(cuts[second]);
}

TEST(ContactFill, ANeighbourColumnOneGridStepFartherFillsInFull) {
  std::vector<Box> cuts;
  EXPECT_EQ(fillBesideAColumn(175, cuts).added, 8);
}

// STYLE CASE
// The right licon column of the Y drain is drawn 0.265 um below the left one. The x pass closes the
// columns to licon.2, where Magic's reading of the GDS bridged them into an area 0.07 um from the end
// cuts until the columns kept one grid step more.
TEST(Retarget, StaggeredLiconColumnsAreNotBridged) {
  Template from = loadTemplate(kRoot + "/templates/kr272.toml");
  Template to = loadTemplate(kRoot + "/templates/kr408.toml");
  const std::string name = kRoot + "/tests/cases/styles/kr272__nand2_stagger";
  Subckt source = readSpice(name + ".spice").at(0);
  Subckt target = sizeSubckt(source, "kr408__nand2_stagger", from, to, {}).subckt;
  RetargetResult result = retargetCell(readMag(name + ".mag"), from, to, target, sky130Rules());

  std::vector<Box> cuts;
  for (const auto &rect : result.cell.rects)
    if (rect.layer == Layer::Licon && rect.role == Role::DiffCut) cuts.push_back(rect.box);
  ASSERT_GE(cuts.size(), 6u);
  for (size_t first = 0; first < cuts.size(); ++first)
    for (size_t second = first + 1; second < cuts.size(); ++second)
      EXPECT_FALSE(bridgedOnRead(cuts[first], cuts[second])) << formatBox(cuts[first]) << " " << formatBox(cuts[second]);
}

}  // namespace
}  // namespace kinrow
