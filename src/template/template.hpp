#pragma once

#include <map>
#include <string>

#include "geometry/geometry.hpp"

namespace kinrow {

struct Band {
  Coord low = 0;
  Coord high = 0;
  bool present() const { return high > low; }
};

// Every fixed height of one row, read from templates/NAME.toml.
struct Template {
  std::string name;        // kr272, kr408
  std::string kit;         // sky130 (nothing else is accepted)
  std::string site;        // unithd, kr408site
  Coord siteWidth = 0;
  Coord rowHeight = 0;
  Coord trackPitch = 0;    // 340

  Coord met1RailWidth = 0; // centred on y = 0 and y = rowHeight
  Coord liRailWidth = 0;

  std::string nmosModel;   // nfet_01v8, nfet_01v8_lvt
  std::string pmosModel;   // pfet_01v8_hvt, pfet_01v8
  std::string nmosMagicType;  // scnmos, nmoslvt
  std::string pmosMagicType;  // scpmoshvt, pmos
  Coord nmosMinWidth = 0;  // model bin or rule
  Coord pmosMinWidth = 0;
  Coord nmosMinLength = 0;
  Coord pmosMinLength = 0;

  Band nmosDiff;
  Band pmosDiff;
  Band nwell;
  Band nsdm;
  Band psdm;
  Band lvtn;   // absent on kr272
  Band hvtp;   // absent on kr408
  Band npc;    // full-width band that holds every poly cut, drawn only in cells that have one
  Coord bandOverhang = 0;  // how far implant and threshold bands reach past the cell's left and right edges
  Coord nwellOverhang = 0; // the same for the n-well

  Coord pinOffsetX = 0;    // 230
  Coord pinPitchX = 0;     // 460
  Coord pinOffsetY = 0;    // 170
  Coord pinPitchY = 0;     // 340

  std::map<Layer, Coord> keepOut;  // least distance of each layer from the cell outline (the edge contract)

  std::string file;        // where it was read from

  int tracks() const { return static_cast<int>(rowHeight / trackPitch); }
  Coord keepOutOf(Layer layer) const;  // 0 for a layer the contract does not name
};

// Reads and checks a template. Exits 1 (Error) on a missing key, a value off the 5 nm grid or a kit other than sky130.
Template loadTemplate(const std::string &path);

// The template as the report prints it, one "key = value" line each.
std::string describeTemplate(const Template &row);

}  // namespace kinrow
