#pragma once

#include <vector>

#include "compact/shapes.hpp"
#include "rules/rules.hpp"
#include "template/template.hpp"

namespace kinrow {

struct FillOutcome {
  int columns = 0;  // contact columns of source, drain and tap diffusions
  int added = 0;    // licon cuts added to them
  int dropped = 0;  // candidates that did not fit
};

// Fills each contact column of a grown source, drain or tap diffusion with licon at the kit's pitch
// (0.17 um cuts at 0.17 um spacing), as the kit contacts its own diffusions. Candidates go between
// the column's cuts and on past its ends, each with the li1 strap extended over it by li.5. A
// candidate is dropped where the diffusion does not enclose it (licon.5a, licon.5c, licon.7), where
// it comes within a spacing rule of another shape (licon.2, licon.11, licon.13) or within licon.13 of
// the cell's npc (its core band and bumps, `npc`), or where its strap
// would come within li.3 of li1 that it does not join, such as another net's li1 crossing the column;
// a column stops growing at its first dropped candidate, so the strap stays in one piece. The nets
// are compared afterwards: a fill that joins or splits nets exits 2 (KR-0806).
FillOutcome fillContacts(std::vector<Shape> &shapes, const Template &row, const RuleTable &rules, Coord width,
                         const std::vector<Box> &npc);

}  // namespace kinrow
