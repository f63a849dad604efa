#include "template/toml_length.hpp"

#include <cmath>
#include <sstream>

#include "geometry/errors.hpp"

namespace kinrow {

Coord tomlLength(const toml::node &node, const std::string &where, const std::string &name, int offGridId,
                 int wrongTypeId) {
  double micrometres = 0;
  if (const auto *integer = node.as_integer())
    micrometres = static_cast<double>(integer->get());
  else if (const auto *floating = node.as_floating_point())
    micrometres = floating->get();
  else
    inputError(wrongTypeId, where + ": " + name + " must be a number in um");

  double nanometres = micrometres * 1000.0;
  if (!std::isfinite(nanometres)) inputError(wrongTypeId, where + ": " + name + " is not a finite number");

  // A float such as 0.235 is 234.99999 nm, so only a sub-nanometre remainder counts as off the grid.
  Coord rounded = std::llround(nanometres);
  if (std::fabs(nanometres - static_cast<double>(rounded)) > 1e-6 || !onGrid(rounded)) {
    std::ostringstream text;
    text << where << ": " << name << " = " << micrometres << " um is off the 5 nm grid";
    inputError(offGridId, text.str());
  }
  return rounded;
}

}  // namespace kinrow
