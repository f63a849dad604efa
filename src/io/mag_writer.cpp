#include "io/mag.hpp"

#include <algorithm>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geometry/errors.hpp"
#include "geometry/region.hpp"

namespace kinrow {

namespace {

using namespace gtl::operators;

constexpr Coord kCutSize = 170;

// Band layers go in as MASKHINTS_ properties named after the tech file's "mask-hints" layers.
const std::vector<std::pair<Layer, const char *>> kMaskHints = {
    {Layer::Nsdm, "NSDM"}, {Layer::Psdm, "PSDM"},       {Layer::Lvtn, "LVTN"},
    {Layer::Hvtp, "HVTP"}, {Layer::Standardc, "STDCELL"}, {Layer::Npc, "NPC"},
};

// Properties that the writer sets itself.
bool ownProperty(const std::string &key) {
  return key == "FIXED_BBOX" || key == "LEFsite" || key == "LEFsymmetry" || key.rfind("MASKHINTS_", 0) == 0;
}



bool emptyRegion(const Region &region) { return toBoxes(region).empty(); }

class MagWriter {
 public:
  MagWriter(const Cell &cell, const Template &row) : cell_(cell), row_(row) {}
  std::string text();

 private:
  Region layer(Layer which) const;
  Region layer(Layer which, Doping doping) const;
  std::vector<Box> cuts(Role role) const;
  void paint(const std::string &type, const std::vector<Box> &boxes);
  void paint(const std::string &type, const Region &region) { paint(type, toBoxes(region)); }
  std::string units(Coord value, const std::string &what) const;
  std::string units(const Box &box, const std::string &what) const;
  [[noreturn]] void conflict(const std::string &first, const std::string &second, const Region &overlap) const;
  void requireInside(const std::vector<Box> &inner, const Region &outer, const std::string &innerName,
                     const std::string &outerName) const;
  void writeLabels();
  void writeProperties();

  const Cell &cell_;
  const Template &row_;
  std::ostringstream out_;
};

Region MagWriter::layer(Layer which) const {
  Region region;
  for (const auto &rect : cell_.rects)
    if (rect.layer == which && !rect.box.empty()) region.insert(GtlRect(rect.box.x0, rect.box.y0, rect.box.x1, rect.box.y1));
  return region;
}

Region MagWriter::layer(Layer which, Doping doping) const {
  Region region;
  for (const auto &rect : cell_.rects) {
    if (rect.layer != which || rect.box.empty()) continue;
    if (rect.doping == Doping::None)
      inputError(309, "cell " + cell_.name + ": " + std::string(layerName(which)) + " shape " + formatBox(rect.box) +
                          " has no doping, so it has no Magic type");
    if (rect.doping == doping) region.insert(GtlRect(rect.box.x0, rect.box.y0, rect.box.x1, rect.box.y1));
  }
  return region;
}

std::vector<Box> MagWriter::cuts(Role role) const {
  std::vector<Box> found;
  for (const auto &rect : cell_.rects) {
    if (rect.layer != Layer::Licon) continue;
    if (rect.role != Role::DiffCut && rect.role != Role::TapCut && rect.role != Role::PolyCut)
      inputError(303, "cell " + cell_.name + ": licon cut at " + formatBox(rect.box) +
                          " is marked as neither a diff, tap nor poly cut");
    if (rect.role == role) found.push_back(rect.box);
  }
  return found;
}

std::string MagWriter::units(Coord value, const std::string &what) const {
  if (!onGrid(value))
    inputError(302, "cell " + cell_.name + ": " + what + " has coordinate " + formatUm(value) + " off the 5 nm grid");
  return std::to_string(value / kGrid);
}

std::string MagWriter::units(const Box &box, const std::string &what) const {
  return units(box.x0, what) + " " + units(box.y0, what) + " " + units(box.x1, what) + " " + units(box.y1, what);
}

void MagWriter::conflict(const std::string &first, const std::string &second, const Region &overlap) const {
  inputError(305, "cell " + cell_.name + ": " + first + " and " + second + " overlap at " +
                      formatBox(toBoxes(overlap).front()) + ", which one Magic tile cannot hold");
}

void MagWriter::requireInside(const std::vector<Box> &inner, const Region &outer, const std::string &innerName,
                              const std::string &outerName) const {
  for (const auto &box : inner) {
    Region outside = toRegion({box}) - outer;
    if (!emptyRegion(outside))
      inputError(306, "cell " + cell_.name + ": " + innerName + " at " + formatBox(box) + " is not covered by " +
                          outerName + ", which its Magic contact would add");
  }
}

void MagWriter::paint(const std::string &type, const std::vector<Box> &boxes) {
  if (boxes.empty()) return;
  out_ << "<< " << type << " >>\n";
  for (const auto &box : boxes) out_ << "rect " << units(box, type + " " + formatBox(box)) << "\n";
}

std::string MagWriter::text() {
  if (row_.nmosMagicType.empty() || row_.pmosMagicType.empty())
    inputError(309, "template " + row_.name + " names no Magic device type for nmos or pmos");

  // CUTS
  const std::vector<Box> diffCuts = cuts(Role::DiffCut);
  const std::vector<Box> tapCuts = cuts(Role::TapCut);
  const std::vector<Box> polyCuts = cuts(Role::PolyCut);
  std::vector<Box> mcons;
  for (const auto &rect : cell_.rects)
    if (rect.layer == Layer::Mcon) mcons.push_back(rect.box);
  std::vector<Box> allLicons = diffCuts;
  allLicons.insert(allLicons.end(), tapCuts.begin(), tapCuts.end());
  allLicons.insert(allLicons.end(), polyCuts.begin(), polyCuts.end());
  // Magic cuts a larger contact tile into several squares, so every cut must be exactly one square.
  for (const auto *group : {&allLicons, &mcons})
    for (const auto &box : *group)
      if (box.width() != kCutSize || box.height() != kCutSize)
        inputError(308, "cell " + cell_.name + ": cut " + formatBox(box) + " is not a 0.17 um square");

  // ACTIVE PLANE
  const Region diffN = layer(Layer::Diff, Doping::N);
  const Region diffP = layer(Layer::Diff, Doping::P);
  const Region tapN = layer(Layer::Tap, Doping::N);
  const Region tapP = layer(Layer::Tap, Doping::P);
  const Region poly = layer(Layer::Poly);
  const Region diff = diffN + diffP;
  const Region tap = tapN + tapP;
  if (Region overlap = diffN & diffP; !emptyRegion(overlap)) conflict("n diff", "p diff", overlap);
  if (Region overlap = tapN & tapP; !emptyRegion(overlap)) conflict("n tap", "p tap", overlap);
  if (Region overlap = diff & tap; !emptyRegion(overlap)) conflict("diff", "tap", overlap);
  if (Region overlap = tap & poly; !emptyRegion(overlap)) conflict("tap", "poly", overlap);

  const Region gatesN = diffN & poly;
  const Region gatesP = diffP & poly;
  const Region diffCutRegion = toRegion(diffCuts);
  const Region tapCutRegion = toRegion(tapCuts);
  const Region polyCutRegion = toRegion(polyCuts);
  requireInside(diffCuts, diff, "diff cut", "diff");
  requireInside(tapCuts, tap, "tap cut", "tap");
  requireInside(polyCuts, poly, "poly cut", "poly");
  if (Region overlap = diffCutRegion & poly; !emptyRegion(overlap)) conflict("diff cut", "poly", overlap);
  if (Region overlap = polyCutRegion & (diff + tap); !emptyRegion(overlap)) conflict("poly cut", "diff or tap", overlap);

  // CUTS BY DOPING
  auto splitByDoping = [&](const std::vector<Box> &cuts, const Region &first, const Region &second,
                           std::vector<Box> &inFirst, std::vector<Box> &inSecond, const std::string &kind) {
    for (const auto &box : cuts) {
      if (emptyRegion(toRegion({box}) - first))
        inFirst.push_back(box);
      else if (emptyRegion(toRegion({box}) - second))
        inSecond.push_back(box);
      else
        conflict(kind + " cut", "both n and p " + kind, toRegion({box}));
    }
  };
  std::vector<Box> ndiffc, pdiffc, psubdiffcont, nsubdiffcont;
  splitByDoping(diffCuts, diffN, diffP, ndiffc, pdiffc, "diff");
  splitByDoping(tapCuts, tapP, tapN, psubdiffcont, nsubdiffcont, "tap");
  std::sort(ndiffc.begin(), ndiffc.end());
  std::sort(pdiffc.begin(), pdiffc.end());
  std::sort(psubdiffcont.begin(), psubdiffcont.end());
  std::sort(nsubdiffcont.begin(), nsubdiffcont.end());
  std::vector<Box> polycont = polyCuts;
  std::sort(polycont.begin(), polycont.end());

  // LOCAL INTERCONNECT AND METAL1 PLANES
  const Region li = layer(Layer::Li);
  const Region met1 = layer(Layer::Met1);
  const Region liconRegion = toRegion(allLicons);
  const Region mconRegion = toRegion(mcons);
  requireInside(allLicons, li, "licon cut", "li1");
  requireInside(mcons, li, "mcon cut", "li1");
  requireInside(mcons, met1, "mcon cut", "met1");
  std::vector<Box> viali = mcons;
  std::sort(viali.begin(), viali.end());

  // WELL PLANE
  const Region nwell = layer(Layer::Nwell);
  const Region pwell = layer(Layer::Pwell) - nwell;

  // HEADER AND PAINT
  out_ << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
  paint("nwell", nwell);
  paint("pwell", pwell);
  if (row_.nmosMagicType == row_.pmosMagicType) {
    paint(row_.nmosMagicType, gatesN + gatesP);
  } else {
    paint(row_.nmosMagicType, gatesN);
    paint(row_.pmosMagicType, gatesP);
  }
  paint("ndiff", diffN - gatesN - diffCutRegion);
  paint("pdiff", diffP - gatesP - diffCutRegion);
  paint("ndiffc", ndiffc);
  paint("pdiffc", pdiffc);
  paint("psubdiff", tapP - tapCutRegion);
  paint("nsubdiff", tapN - tapCutRegion);
  paint("psubdiffcont", psubdiffcont);
  paint("nsubdiffcont", nsubdiffcont);
  paint("poly", poly - gatesN - gatesP - polyCutRegion);
  paint("polycont", polycont);
  paint("locali", li - liconRegion - mconRegion);
  paint("viali", viali);
  paint("metal1", met1 - mconRegion);

  writeLabels();
  writeProperties();
  out_ << "<< end >>\n";
  return out_.str();
}

void MagWriter::writeLabels() {
  std::vector<const Label *> ordered;
  for (const auto &label : cell_.labels) ordered.push_back(&label);
  std::stable_sort(ordered.begin(), ordered.end(), [](const Label *first, const Label *second) {
    if (first->port != second->port) return first->port;
    return first->port && first->portIndex < second->portIndex;
  });
  if (ordered.empty()) return;

  out_ << "<< labels >>\n";
  for (const Label *label : ordered) {
    std::string type;
    switch (label->layer) {
      case Layer::Li:
        type = "locali";
        break;
      case Layer::Met1:
        type = "metal1";
        break;
      case Layer::Nwell:
        type = "nwell";
        break;
      case Layer::Pwell:
        type = "pwell";
        break;
      default:
        inputError(307, "cell " + cell_.name + ": label '" + label->text + "' is on " +
                            std::string(layerName(label->layer)) + ", which has no pin or text layer");
    }
    if (label->text.empty() || label->text.find_first_of(" \t\n") != std::string::npos)
      inputError(307, "cell " + cell_.name + ": label text '" + label->text + "' is empty or holds white space");
    const int size = label->portClass == "signal" || label->portClass.empty() ? 340 : 200;
    out_ << "flabel " << type << " s " << units(label->box, "label '" + label->text + "'") << " 0 FreeSans " << size
         << " 0 0 0 " << label->text << "\n";
    if (label->port) {
      out_ << "port " << label->portIndex << " nsew";
      if (!label->portClass.empty() || !label->portUse.empty())
        out_ << " " << (label->portClass.empty() ? "default" : label->portClass);
      if (!label->portUse.empty()) out_ << " " << label->portUse;
      if (label->abutment) out_ << " abutment";
      out_ << "\n";
    }
  }
}

void MagWriter::writeProperties() {
  std::map<std::string, std::string> properties;
  properties["LEFclass"] = "CORE";
  for (const auto &[key, value] : cell_.properties)
    if (!ownProperty(key)) properties[key] = value;
  properties["FIXED_BBOX"] = units(cell_.outline, "outline");
  properties["LEFsite"] = row_.site;
  properties["LEFsymmetry"] = "X Y";
  for (const auto &[which, name] : kMaskHints) {
    std::string value;
    for (const auto &box : toBoxes(layer(which)))
      value += (value.empty() ? "" : " ") + units(box, std::string(layerName(which)) + " " + formatBox(box));
    if (!value.empty()) properties[std::string("MASKHINTS_") + name] = value;
  }

  out_ << "<< properties >>\n";
  for (const auto &[key, value] : properties) out_ << "string " << key << " " << value << "\n";
}

}  // namespace

void writeMag(const Cell &cell, const Template &row, const std::string &path) {
  if (cell.outline.empty()) inputError(304, "cell " + cell.name + " has no outline to write as FIXED_BBOX");
  if (row.site.empty()) inputError(309, "template " + row.name + " names no site for LEFsite");
  MagWriter writer(cell, row);
  const std::string text = writer.text();

  std::ofstream file(path, std::ios::trunc);
  if (!file) inputError(301, "cannot open " + path + " for writing");
  file << text;
  file.close();
  if (!file) inputError(301, "cannot write " + path);
}

}  // namespace kinrow
