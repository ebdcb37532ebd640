// The macro's axes from a case's unseen.toml
#pragma once

#include <filesystem>

#include "macro/compose.h"

namespace cibank::macro {

// The macro's axes: the port slews and the constraint tables' seed data slews of the case's seed
// axes, which come from the kit
MacroAxes read_macro_axes(const fs::path& unseen_file);

}  // namespace cibank::macro
