// Arcs of the macro that signoff found outside their bounds, left out by their rows in signoff/pending
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "macro/model.h"

namespace cibank::macro {

// A row's key is macro:<corner>/<block>/<pin>/<related_pin>/<timing_type>, or with /<table> after
// it for one table of the group; a pin is a scalar pin or a bus bit by the block's index (D[1]).
struct LeftOut {
    std::string key;
    std::string pin, related_pin, timing_type, table;
};

// The rows of this corner and block, in file order. A row of another shape under this corner and
// block throws naming the line.
std::vector<LeftOut> read_left_out(const std::filesystem::path& pending, const std::string& corner,
                                   const std::string& block);

// Removes each listed timing group or table, and a group left without a table, and returns the
// keys it removed. A key that names nothing in the cell throws, unless `absent_allowed` names its
// timing type as one the build never makes.
std::vector<std::string> remove_left_out(Cell& cell, const std::vector<LeftOut>& rows,
                                         const std::vector<std::string>& absent_allowed);

}  // namespace cibank::macro
