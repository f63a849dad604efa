#pragma once

#include <string>

#include <toml++/toml.hpp>

#include "geometry/geometry.hpp"

namespace kinrow {

// A TOML number in um as integer nm. Exits 1 with offGridId when the value is not on the 5 nm grid and with
// wrongTypeId when it is not a finite number; where is "file:line", name the key.
Coord tomlLength(const toml::node &node, const std::string &where, const std::string &name, int offGridId,
                 int wrongTypeId);

}  // namespace kinrow
