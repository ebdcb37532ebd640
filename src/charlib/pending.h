// Grid misses against the rows of signoff/pending
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "charlib/characterise.h"

namespace cibank::charlib {

struct GridMiss {
    std::string key;        // grid:<corner>/<cell>/<related>-<output>/<kind>/<table>
    std::string arc;        // arc_name of its arc
    double worst_ratio = 0; // largest midpoint error over its refinement target
    bool left_out = false;  // the arc misses the sign-off bound too and is left out of the library
};

// A table misses when it reached the axis cap with a midpoint still over target. Its arc is left
// out of the library when that midpoint is more than twice its target, the sign-off bound.
std::vector<GridMiss> grid_misses(const std::string& corner, const std::vector<CellResult>& cells);

// Drops the arcs that grid_misses left out
std::vector<CellResult> without_left_out(const std::vector<CellResult>& cells, const std::vector<GridMiss>& misses);

// Every miss must stand in the pending file as a row whose first word is its key, and every
// grid: row of this corner must name a miss of this run. Throws listing each disagreement.
void check_pending(const std::filesystem::path& pending, const std::string& corner,
                   const std::vector<GridMiss>& misses);

}  // namespace cibank::charlib
