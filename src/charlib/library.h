// The cell library's Liberty text
#pragma once

#include <string>
#include <vector>

#include "charlib/characterise.h"
#include "liberty/ast.h"

namespace cibank::charlib {

// Library sg13g2_cibank_<corner>: the kit's header attributes and operating conditions, our own
// table templates, and every cell under its kit name. `command` is the command line that made it.
liberty::Group library_group(const CornerSetup& setup, const std::vector<CellResult>& cells,
                             const std::string& command);

// Number in the header's units, as written in every table
std::string liberty_number(double value);

}  // namespace cibank::charlib
