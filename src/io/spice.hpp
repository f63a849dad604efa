#pragma once

#include <string>
#include <vector>

#include "geometry/geometry.hpp"

namespace kinrow {

// One MOS instance of a schematic: "XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15".
struct SpiceDevice {
  std::string name;   // XM1
  std::string drain, gate, source, bulk;
  std::string model;  // without the sky130_fd_pr__ prefix: nfet_01v8
  Coord width = 0;    // nm
  Coord length = 0;   // nm
  int multiplier = 1; // m=
  int line = 0;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<SpiceDevice> devices;
  std::string file;
};

// Reads every .subckt of a SPICE or CDL file. Continuation lines, comments and .PININFO are handled;
// an unparsed device line, a missing .ends, or a size off the 5 nm grid exits 1 with file and line.
std::vector<Subckt> readSpice(const std::string &path);
const Subckt &findSubckt(const std::vector<Subckt> &subckts, const std::string &name, const std::string &path);

// Writes one subckt in the project's schematic form (sizes in um, prefix sky130_fd_pr__).
std::string formatSubckt(const Subckt &subckt, const std::string &header);

}  // namespace kinrow
