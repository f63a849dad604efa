#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "compact/layout_check.hpp"
#include "geometry/errors.hpp"
#include "rules/rules.hpp"

namespace kinrow {
namespace {

Region regionOf(const std::vector<Box> &boxes) { return toRegion(boxes); }

// WIDTH ON MERGED POLYGONS
TEST(NarrowPlaces, ASliverAtTheWidthPassesAndFiveNanometresUnderFails) {
  // m1.1 is 0.14 um: a lone met1 bar 0.14 wide, then 0.135 wide, each way round
  EXPECT_TRUE(narrowPlaces(regionOf({{0, 0, 140, 600}}), 140).empty());
  EXPECT_TRUE(narrowPlaces(regionOf({{0, 0, 600, 140}}), 140).empty());
  auto thin = narrowPlaces(regionOf({{0, 0, 135, 600}}), 140);
  ASSERT_EQ(thin.size(), 1u);
  EXPECT_EQ(thin[0].edge, (Box{0, 0, 0, 600}));
  EXPECT_EQ(thin[0].missing, (Box{135, 0, 140, 600}));
  auto flat = narrowPlaces(regionOf({{0, 0, 600, 135}}), 140);
  ASSERT_EQ(flat.size(), 1u);
  EXPECT_EQ(flat[0].missing, (Box{0, 135, 600, 140}));
}

TEST(NarrowPlaces, AlongOneAxisJudgesOnlyTheRunsAlongIt) {
  Region flat = regionOf({{0, 0, 600, 135}});
  EXPECT_TRUE(narrowPlaces(flat, 140, Axis::X).empty());
  EXPECT_EQ(narrowPlaces(flat, 140, Axis::Y).size(), 1u);
}

// The li1 neck of the mutant with one li1 rect deleted: a strap whose top meets the row above it
// over 0.085 um only. Each tile is 0.17 um wide, so only the corner rule sees it.
TEST(NarrowPlaces, ANeckAtAConcaveCornerFailsAndAFullOverlapPasses) {
  const Box strap{1065, 785, 1235, 1585};
  auto neck = narrowPlaces(regionOf({strap, {900, 1585, 1150, 1755}}), 170);
  ASSERT_FALSE(neck.empty());
  EXPECT_EQ(neck[0].edge, (Box{1065, 785, 1065, 1585}));
  EXPECT_EQ(neck[0].missing, (Box{1150, 1585, 1235, 1755}));
  EXPECT_TRUE(narrowPlaces(regionOf({strap, {900, 1585, 1235, 1755}}), 170).empty());
  // 5 nm short of the strap's right edge is a neck again, 5 nm wide
  auto almost = narrowPlaces(regionOf({strap, {900, 1585, 1230, 1755}}), 170);
  ASSERT_FALSE(almost.empty());
  EXPECT_EQ(almost[0].missing, (Box{1230, 1585, 1235, 1755}));
}

// Euclidean DRC counts what lacks past an edge's end only within the width of that end. This li1
// piece is from kit cell a221oi_1 as retargeted by an earlier kinrow, in Magic units of 5 nm; Magic's
// drc check (euclidean on) found no li.1 error in it. Past the left end of the bottom edge at
// (321, 435) the li1 lacks (287..291, 461..469), which is 39.7 units away, more than the 34 of li.1.
TEST(NarrowPlaces, WhatLacksPastAnEndCountsOnlyWithinTheWidth) {
  auto scaled = [](Coord x0, Coord y0, Coord x1, Coord y1) { return Box{5 * x0, 5 * y0, 5 * x1, 5 * y1}; };
  std::vector<Box> piece = {scaled(35, 427, 321, 435), scaled(35, 435, 707, 461), scaled(35, 461, 69, 481),
                            scaled(291, 461, 707, 469), scaled(673, 165, 707, 435)};
  EXPECT_TRUE(narrowPlaces(regionOf(piece), 170).empty());
  // moved 20 units nearer, the lack is 26 units from that end, and counts
  piece[3] = scaled(311, 461, 707, 469);
  auto near = narrowPlaces(regionOf(piece), 170);
  ASSERT_FALSE(near.empty());
  EXPECT_EQ(near[0].edge, (Box{5 * 321, 5 * 435, 5 * 673, 5 * 435}));
}

// DEVICES AGAIN
Shape shapeOf(Layer layer, Box box, Kind kind = Kind::Plain, int device = -1, Doping doping = Doping::None) {
  Shape shape;
  shape.rect.layer = layer;
  shape.rect.box = box;
  shape.rect.doping = doping;
  shape.kind = kind;
  if (kind == Kind::Gate) {
    shape.rect.role = Role::Gate;
    shape.rect.device = device;
  }
  return shape;
}

// One transistor: source and drain diff beside a gate at x 400..550, poly past both ends.
void addDevice(std::vector<Shape> &shapes, int device, Doping type, Coord bottom, Coord width) {
  const Box gate{400, bottom, 550, bottom + width};
  shapes.push_back(shapeOf(Layer::Diff, {0, bottom, 400, bottom + width}, Kind::Plain, -1, type));
  shapes.push_back(shapeOf(Layer::Diff, gate, Kind::Gate, device, type));
  shapes.push_back(shapeOf(Layer::Poly, gate, Kind::Gate, device));
  shapes.push_back(shapeOf(Layer::Diff, {550, bottom, 950, bottom + width}, Kind::Plain, -1, type));
  shapes.push_back(shapeOf(Layer::Poly, {400, bottom - 130, 550, bottom}));
  shapes.push_back(shapeOf(Layer::Poly, {400, bottom + width, 550, bottom + width + 130}));
}

struct Inverter {
  Context context;
  std::vector<Shape> shapes;
};

Inverter inverter(Coord nmosWidth, Coord pmosWidth, bool pmosFirst = false) {
  Inverter cell;
  cell.context.rules = &sky130Rules();
  cell.context.targets = {{"XMN", 1160, 150, "nfet_01v8_lvt"}, {"XMP", 1410, 150, "pfet_01v8"}};
  Device n, p;
  n.type = Doping::N;
  p.type = Doping::P;
  cell.context.devices = {n, p};
  if (pmosFirst) addDevice(cell.shapes, 1, Doping::P, 2000, pmosWidth);
  addDevice(cell.shapes, 0, Doping::N, 300, nmosWidth);
  if (!pmosFirst) addDevice(cell.shapes, 1, Doping::P, 2000, pmosWidth);
  return cell;
}

void expectLayoutError(const Inverter &cell, int id, const std::string &fragment) {
  try {
    checkLayout(cell.shapes, cell.context, "the y pass");
    FAIL() << "the layout was accepted";
  } catch (const Error &error) {
    EXPECT_EQ(error.id(), id) << error.what();
    EXPECT_EQ(error.exitCode(), kExitInfeasible);
    EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
  }
}

TEST(CheckLayout, DevicesAtTheirTargetsPassInEitherOrder) {
  EXPECT_NO_THROW(checkLayout(inverter(1160, 1410).shapes, inverter(1160, 1410).context, "the y pass"));
  Inverter swapped = inverter(1160, 1410, true);
  EXPECT_NO_THROW(checkLayout(swapped.shapes, swapped.context, "the y pass"));
}

TEST(CheckLayout, ADeviceFiveNanometresTooWideOrTooNarrowStops) {
  expectLayoutError(inverter(1165, 1410), 807, "device XMN is 1.165 x 0.150 um, not its target 1.160 x 0.150 um");
  expectLayoutError(inverter(1160, 1405), 807, "device XMP is 1.405 x 0.150 um, not its target 1.410 x 0.150 um");
}

TEST(CheckLayout, TwoDevicesWithTheirWidthsSwappedStopAtTheFirst) {
  expectLayoutError(inverter(1410, 1160), 807, "device XMN is 1.410 x 0.150 um");
  expectLayoutError(inverter(1410, 1160, true), 807, "device XMN is 1.410 x 0.150 um");
}

TEST(CheckLayout, WidthsBeforeTheYPassAreNotJudged) {
  Inverter cell = inverter(1000, 1410);
  EXPECT_NO_THROW(checkLayout(cell.shapes, cell.context, "the x pass", Axis::X));
  expectLayoutError(cell, 807, "device XMN is 1.000 x 0.150 um");
}

TEST(CheckLayout, PolyOverDiffusionBesideAGateIsADeviceTheSchematicDoesNotHold) {
  Inverter stub = inverter(1160, 1410);
  stub.shapes.push_back(shapeOf(Layer::Poly, {345, 2400, 400, 2570}));  // grows XMP's channel
  expectLayoutError(stub, 807, "device XMP has a channel of");
  Inverter apart = inverter(1160, 1410);
  apart.shapes.push_back(shapeOf(Layer::Poly, {100, 100, 250, 1600}));  // crosses XMN's source diff
  expectLayoutError(apart, 807, "a device that the target schematic does not hold");
}

TEST(CheckLayout, AGateWhosePolyNoLongerCrossesItsDiffusionStops) {
  Inverter cell = inverter(1160, 1410);
  cell.shapes[1].rect.box = {400, 300, 550, 400};  // the nMOS gate diff shrinks away from the gate poly
  expectLayoutError(cell, 807, "XMN");
}

TEST(CheckLayout, ANarrowPolygonAfterAPassStopsNamingItsShapes) {
  Inverter cell = inverter(1160, 1410);
  cell.shapes.push_back(shapeOf(Layer::Met1, {2000, 300, 2135, 1000}));
  expectLayoutError(cell, 808, "met1 is narrower than m1.1 (0.140 um)");
}

TEST(CheckLayout, APolygonUnderItsAreaStops) {
  Inverter cell = inverter(1160, 1410);
  cell.shapes.push_back(shapeOf(Layer::Met1, {2000, 300, 2140, 880}));  // 0.0812 um2 < 0.083
  expectLayoutError(cell, 809, "less than m1.6");
  Inverter enough = inverter(1160, 1410);
  enough.shapes.push_back(shapeOf(Layer::Met1, {2000, 300, 2140, 895}));  // 0.0833 um2
  EXPECT_NO_THROW(checkLayout(enough.shapes, enough.context, "the y pass"));
}

// POLY.7 AND POLY.8
TEST(CheckLayout, AnEndcapFiveNanometresShortOfPoly8Stops) {
  Inverter cell = inverter(1160, 1410);
  cell.shapes[4].rect.box.y0 += 5;  // the nMOS endcap below the gate, 0.125 um
  expectLayoutError(cell, 807, "device XMN lacks poly within (0.400 0.170) (0.550 0.300), 0.130 um past its diffusion by poly.8");
}

TEST(CheckLayout, SourceDiffusionShortOfPoly7Stops) {
  Inverter cell = inverter(1160, 1410);
  cell.shapes[0].rect.box.x0 = 155;  // 0.245 um of source beside the nMOS gate
  expectLayoutError(cell, 807, "device XMN lacks diffusion within (0.150 0.300) (0.400 1.460), 0.250 um past its gate by poly.7");
}

TEST(CheckLayout, SourceDiffusionAlongPartOfTheGateStops) {
  // Magic takes the width from the channel edge that source and drain share
  Inverter cell = inverter(1160, 1410);
  cell.shapes[0].rect.box.y1 = 1000;
  expectLayoutError(cell, 807, "device XMN lacks diffusion");
}

// ENCLOSURES
// A licon on a diffusion island of its own, with an li1 pad that keeps li.5 above and below.
Inverter withContact(Box island) {
  Inverter cell = inverter(1160, 1410);
  Shape cut = shapeOf(Layer::Licon, {2060, 360, 2230, 530}, Kind::Cut);
  cut.rect.role = Role::DiffCut;
  cell.shapes.push_back(cut);
  cell.shapes.push_back(shapeOf(Layer::Diff, island, Kind::Plain, -1, Doping::N));
  cell.shapes.push_back(shapeOf(Layer::Li, {2060, 280, 2230, 610}));
  return cell;
}

TEST(CheckLayout, LiconEnclosedOnBothSidesOfOneAxisPasses) {
  Inverter both = withContact({2000, 300, 2290, 600});  // 0.06 left, right and below, 0.07 above
  EXPECT_NO_THROW(checkLayout(both.shapes, both.context, "the contact fill"));
  Inverter upright = withContact({2000, 300, 2285, 600});  // 0.055 on the right: the y axis holds
  EXPECT_NO_THROW(checkLayout(upright.shapes, upright.context, "the contact fill"));
}

TEST(CheckLayout, LiconEnclosedOnlyOnAdjacentSidesStops) {
  Inverter corner = withContact({2000, 300, 2285, 585});  // 0.06 left and below, 0.055 right and above
  expectLayoutError(corner, 810, "licon1 (2.060 0.360) (2.230 0.530) is not enclosed by diff by 0.060 um on both sides of one axis (licon.5c)");
}

TEST(CheckLayout, LiconFiveNanometresShortOfLicon5aStops) {
  Inverter cell = withContact({2025, 300, 2290, 600});  // 0.035 on the left
  expectLayoutError(cell, 810, "by 0.040 um on every side (licon.5a)");
}

// THE AXIS THAT TAKES THE LARGER ENCLOSURE
TEST(EnclosureAxis, TheAxisWhoseNearerSideIsFartherOutInEitherOrder) {
  EXPECT_EQ(enclosureAxis({55, 55, 50, 60}), 0);  // x: 55 against y: 50
  EXPECT_EQ(enclosureAxis({50, 60, 55, 55}), 2);
  EXPECT_EQ(enclosureAxis({40, 60, 45, 45}), 2);  // the nearer side counts, not the sum
  EXPECT_EQ(enclosureAxis({55, 50, 50, 55}), 0);  // a tie keeps x
}

}  // namespace
}  // namespace kinrow
