#include "cells/tapfill.hpp"

#include <algorithm>
#include <stdexcept>

#include "cells/row.hpp"
#include "geometry/errors.hpp"
#include "rules/rules.hpp"

namespace kinrow {

namespace {

// MESSAGE IDS
constexpr int kBadSites = 900;
constexpr int kNarrowSite = 901;
constexpr int kRailTooThin = 902;
constexpr int kNoRoomForPtap = 903;
constexpr int kNoRoomForNtap = 904;
constexpr int kOverhangingImplants = 905;


Coord rule(const std::string &name) {
  const Rule *found = sky130Rules().find(name);
  if (!found) throw std::logic_error("the rule table has no " + name);
  return found->value;
}

std::string where(const Template &row) { return row.file.empty() ? row.name : row.file; }

void addRect(Cell &cell, Layer layer, const Box &box, Role role = Role::Plain, Doping doping = Doping::None) {
  Rect rect;
  rect.layer = layer;
  rect.box = box;
  rect.role = role;
  rect.doping = doping;
  cell.rects.push_back(rect);
}

Label supplyPort(const std::string &text, int index, const std::string &portClass, bool abutment) {
  Label label;
  label.text = text;
  label.port = true;
  label.portIndex = index;
  label.portClass = portClass;
  label.portUse = "bidirectional";
  label.abutment = abutment;
  return label;
}

// RAILS AND PORTS
Cell frame(const Template &row, const std::string &name, int sites) {
  if (sites < 1) inputError(kBadSites, name + ": a cell needs at least one site, not " + std::to_string(sites));
  Coord cut = rule("ct.1");
  if (row.siteWidth - cut < rule("ct.2"))
    infeasibleError(kNarrowSite, where(row) + ": site width " + formatUm(row.siteWidth) +
                                     " leaves less than ct.2 between the rail mcons of neighbouring sites");
  if (row.liRailWidth < cut || row.met1RailWidth < cut + 2 * rule("m1.4"))
    infeasibleError(kRailTooThin, where(row) + ": rails of " + formatUm(row.liRailWidth) + " (li1) and " +
                                      formatUm(row.met1RailWidth) + " (met1) cannot hold a " + formatUm(cut) +
                                      " mcon (ct.4, m1.4)");

  Cell cell;
  cell.name = name;
  cell.outline = {0, 0, sites * row.siteWidth, row.rowHeight};
  addRails(cell, row);
  addSupplyPorts(cell, row,
                 {supplyPort("VGND", 1, "ground", true), supplyPort("VNB", 2, "ground", false),
                  supplyPort("VPB", 3, "power", false), supplyPort("VPWR", 4, "power", true)});
  return cell;
}

// Cuts that fit along a tap with the given room, licon.7 clear at both ends.
int cutsThatFit(Coord room) {
  Coord pitch = rule("licon.1") + rule("licon.2");
  Coord usable = room - 2 * rule("licon.7") + rule("licon.2");
  return usable < pitch ? 0 : static_cast<int>(usable / pitch);
}

Coord tapLength(int cuts) {
  return 2 * rule("licon.7") + cuts * rule("licon.1") + (cuts - 1) * rule("licon.2");
}

// One tap column centred in the site: the tap, its cuts, and an li1 strap from the cuts to the rail at the
// given row edge.
void addTap(Cell &cell, const Template &row, Doping doping, Coord low, int cuts, bool toTop) {
  Coord cut = rule("licon.1");
  Coord centre = row.siteWidth / 2;
  Coord enclosure = rule("licon.7");
  Coord high = low + tapLength(cuts);
  addRect(cell, Layer::Tap, {centre - cut / 2, low, centre + cut / 2, high}, Role::Plain, doping);

  for (int index = 0; index < cuts; ++index) {
    Coord y = low + enclosure + index * (cut + rule("licon.2"));
    addRect(cell, Layer::Licon, {centre - cut / 2, y, centre + cut / 2, y + cut}, Role::TapCut, doping);
  }

  // The strap is as wide as the site allows, and passes the far end cut by li.5.
  Coord strapInset = rule("li.3") / 2;
  Coord railEdge = row.liRailWidth / 2;
  Coord left = strapInset;
  Coord right = row.siteWidth - strapInset;
  Box strap = toTop ? Box{left, low + enclosure - rule("li.5"), right, row.rowHeight - railEdge}
                    : Box{left, railEdge, right, high - enclosure + rule("li.5")};
  addRect(cell, Layer::Li, strap);
}

}  // namespace

std::string tapName(const Template &row) { return row.name + "__tap_1"; }

std::string fillName(const Template &row, int sites) { return row.name + "__fill_" + std::to_string(sites); }

Cell buildFill(const Template &row, int sites) {
  Cell cell = frame(row, fillName(row, sites), sites);
  addRowBands(cell, row);
  cell.properties["LEFclass"] = "CORE SPACER";
  return cell;
}

Cell buildTap(const Template &row) {
  Cell cell = frame(row, tapName(row), 1);
  Coord width = cell.outline.x1;
  Coord height = row.rowHeight;
  Coord cut = rule("licon.1");
  if (row.siteWidth / 2 - cut / 2 < rule("difftap.3") / 2)
    infeasibleError(kNarrowSite, where(row) + ": site width " + formatUm(row.siteWidth) +
                                     " leaves less than half of difftap.3 beside a tap of " + formatUm(cut));

  // The tap's implants are the opposite of its neighbours' at the same height, so theirs must stop at the edge.
  if (row.bandOverhang != 0)
    infeasibleError(kOverhangingImplants, where(row) + ": bands.overhang is " + formatUm(row.bandOverhang) +
                                              ", so a neighbour's nsdm would reach over the tap's psdm");

  // IMPLANT ROOM
  // The logic cells' nsdm reaches below y = 0 and their psdm above the row top; a flipped neighbour row
  // brings the same strips from the other side.
  Coord lowStrip = row.nsdm.present() && row.nsdm.low < 0 ? -row.nsdm.low : 0;
  Coord highStrip = row.psdm.present() && row.psdm.high > height ? row.psdm.high - height : 0;
  Coord psdmTop = row.psdm.present() ? row.psdm.low - kImplantSpacing : height - highStrip;
  Coord nsdmBottom = row.nsdm.present() ? row.nsdm.high + kImplantSpacing : lowStrip;

  // P-TAP
  Coord ptapFloor = lowStrip + kImplantAroundTap;
  Coord ptapCeiling = std::min(psdmTop - kImplantAroundTap, row.nwell.low - kPtapToNwell);
  int ptapCuts = cutsThatFit(ptapCeiling - ptapFloor);
  if (ptapCuts < 1)
    infeasibleError(kNoRoomForPtap, where(row) + ": the p-tap has room from " + formatUm(ptapFloor) + " to " +
                                        formatUm(ptapCeiling) + " (n/psdm.5b, nsdm.1, difftap.11 to the n-well at " +
                                        formatUm(row.nwell.low) + "), less than the " + formatUm(tapLength(1)) +
                                        " of one cut");

  // N-TAP
  Coord ntapFloor = std::max(nsdmBottom + kImplantAroundTap, row.nwell.low + kNwellAroundNtap);
  Coord ntapCeiling = std::min(height - highStrip - kImplantAroundTap, row.nwell.high - kNwellAroundNtap);
  int ntapCuts = cutsThatFit(ntapCeiling - ntapFloor);
  if (ntapCuts < 1)
    infeasibleError(kNoRoomForNtap, where(row) + ": the n-tap has room from " + formatUm(ntapFloor) + " to " +
                                        formatUm(ntapCeiling) + " (difftap.10 in the n-well from " +
                                        formatUm(row.nwell.low) + " to " + formatUm(row.nwell.high) +
                                        ", n/psdm.5b, psdm.1), less than the " + formatUm(tapLength(1)) + " of one cut");

  addTap(cell, row, Doping::P, ptapFloor, ptapCuts, false);
  addTap(cell, row, Doping::N, ntapCeiling - tapLength(ntapCuts), ntapCuts, true);

  // IMPLANTS
  if (lowStrip > 0) addRect(cell, Layer::Nsdm, {0, -lowStrip, width, lowStrip});
  addRect(cell, Layer::Psdm, {0, lowStrip, width, psdmTop});
  addRect(cell, Layer::Nsdm, {0, nsdmBottom, width, height - highStrip});
  if (highStrip > 0) addRect(cell, Layer::Psdm, {0, height - highStrip, width, height + highStrip});

  addRect(cell, Layer::Standardc, cell.outline);
  addBand(cell, Layer::Nwell, row.nwell, row.nwellOverhang);
  addBand(cell, Layer::Lvtn, row.lvtn, row.bandOverhang);
  addBand(cell, Layer::Hvtp, row.hvtp, row.bandOverhang);
  cell.properties["LEFclass"] = "CORE WELLTAP";
  return cell;
}

}  // namespace kinrow
