// Grid misses against the rows of signoff/pending
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "charlib/characterise.h"

namespace cibank::charlib {

// A constraint table's key is grid:<corner>/<cell>/<pin>-<related_pin>/<timing_type>/<table>, and
// what it leaves out is that table alone, named by the key without its grid:<corner>/ prefix.
struct GridMiss {
    std::string key;        // grid:<corner>/<cell>/<related>-<output>/<kind>/<table>
    std::string arc;        // arc_name of its arc, or the name of the constraint table
    double worst_ratio = 0; // largest midpoint error over its refinement target
    bool left_out = false;  // the arc misses the sign-off bound too and is left out of the library
};

// A table misses when it reached the axis cap with a midpoint still over target. Its arc, or its
// constraint table, is left out of the library when that midpoint is more than twice its target,
// the sign-off bound.
std::vector<GridMiss> grid_misses(const std::string& corner, const std::vector<CellResult>& cells);

// Drops the arcs and constraint tables that grid_misses left out, and a constraint group left
// without a table
std::vector<CellResult> without_left_out(const std::vector<CellResult>& cells, const std::vector<GridMiss>& misses);

// The tables a run characterised: its cells, and the cells whose constraint tables it ran
struct PendingScope {
    std::set<std::string> cells;                // empty: every cell
    std::set<std::string> constraint_cells;     // empty with cells empty: every cell
};

// Every miss must stand in the pending file as a row whose first word is its key, and every
// grid: row of this corner inside the run's scope must name a miss of this run. A run of some
// cells, or of some cells' constraints, leaves the rows of the others alone. Throws listing each
// disagreement.
void check_pending(const std::filesystem::path& pending, const std::string& corner,
                   const std::vector<GridMiss>& misses, const PendingScope& scope = {});

}  // namespace cibank::charlib
