// cibank reference: the reference benches of one case at one corner
#pragma once

#include <ostream>

#include "reference/bench.h"

namespace cibank::commands {

// Runs the benches and prints their figures to out, the log to log
void run_reference(const reference::ReferenceOptions& options, std::ostream& out, std::ostream& log);

}  // namespace cibank::commands
