// Reads the measure results of a batch run
#pragma once

#include <map>
#include <string>
#include <vector>

#include "spice/deck.h"

namespace cibank::spice {

using PointResult = std::map<std::string, double>;

// A deck prints "cibank_point <k>" before the measures of point k (k from 0) and "cibank_done"
// after the last point. Each measure prints as "name = value ..." in ngspice's own form.
// Throws Error when a point or the done line is missing, a named measure is missing, repeated,
// failed or not finite, a line starting with a named measure does not parse, or any line
// starts with "Error". ngspice prints measure names in lower case, so a name with an upper-case
// letter throws as well.
std::vector<PointResult> parse_measures(const std::string& output,
                                        const std::vector<std::string>& names,
                                        std::size_t points);

}  // namespace cibank::spice
