#include "charlib/pending.h"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace cibank::charlib {

namespace {

std::string miss_key(const std::string& corner, const ArcResult& arc, const std::string& table)
{
    return fmt::format("grid:{}/{}/{}-{}/{}/{}", corner, arc.cell, arc.arc.related_pin, arc.arc.output,
                       kind_name(arc.arc.kind), table);
}

}  // namespace

std::vector<GridMiss> grid_misses(const std::string& corner, const std::vector<CellResult>& cells)
{
    std::vector<GridMiss> misses;
    for (const auto& cell : cells)
        for (const auto& arc : cell.arcs)
            for (const auto& table : arc.grid.misses) {
                GridMiss miss;
                miss.key = miss_key(corner, arc, table);
                miss.arc = arc_name(arc.cell, arc.arc);
                miss.worst_ratio = arc.grid.worst_midpoint_error;
                miss.left_out = arc.grid.worst_midpoint_error > 2.0;
                misses.push_back(miss);
            }
    for (const auto& cell : cells)
        for (const auto& group : cell.constraints)
            for (const auto& table : group.tables)
                for (const auto& name : table.misses) {
                    GridMiss miss;
                    miss.key = constraint_miss_key(corner, group, name);
                    miss.arc = constraint_group_name(group) + "/" + name;
                    miss.worst_ratio = table.worst_midpoint_error;
                    miss.left_out = table.worst_midpoint_error > 2.0;
                    misses.push_back(miss);
                }
    return misses;
}

std::vector<CellResult> without_left_out(const std::vector<CellResult>& cells, const std::vector<GridMiss>& misses)
{
    std::set<std::string> left_out;
    for (const auto& miss : misses)
        if (miss.left_out)
            left_out.insert(miss.arc);

    std::vector<CellResult> kept;
    for (const auto& cell : cells) {
        CellResult copy = cell;
        copy.arcs.clear();
        for (const auto& arc : cell.arcs)
            if (!left_out.count(arc_name(arc.cell, arc.arc)))
                copy.arcs.push_back(arc);
        copy.constraints.clear();
        for (const auto& group : cell.constraints) {
            ConstraintResult group_copy = group;
            group_copy.tables.clear();
            for (const auto& table : group.tables)
                if (!left_out.count(constraint_group_name(group) + "/" + table.name))
                    group_copy.tables.push_back(table);
            if (!group_copy.tables.empty())
                copy.constraints.push_back(group_copy);
        }
        kept.push_back(copy);
    }
    return kept;
}

namespace {

// grid:<corner>/<cell>/<pins>/<kind or timing_type>/<table>: inside the scope when its cell ran,
// and, for a constraint table, when that cell's constraints ran
bool in_scope(const std::string& row, const std::string& prefix, const PendingScope& scope)
{
    std::vector<std::string> parts;
    std::istringstream fields(row.substr(prefix.size()));
    std::string part;
    while (std::getline(fields, part, '/'))
        parts.push_back(part);
    if (parts.size() != 4)
        return true;
    if (scope.cells.empty())
        return true;
    if (!scope.cells.count(parts[0]))
        return false;
    static const std::set<std::string> arc_kinds = {"combinational", "three_state_enable", "three_state_disable",
                                                    "rising_edge", "clear", "preset"};
    return arc_kinds.count(parts[2]) || scope.constraint_cells.count(parts[0]);
}

}  // namespace

void check_pending(const std::filesystem::path& pending, const std::string& corner,
                   const std::vector<GridMiss>& misses, const PendingScope& scope)
{
    std::ifstream in(pending);
    if (!in)
        throw Error(fmt::format("cannot read the pending list {}", pending.string()));

    std::set<std::string> rows;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key[0] == '#')
            continue;
        std::string reason;
        std::getline(words, reason);
        if (reason.find_first_not_of(" \t") == std::string::npos)
            throw Error(fmt::format("{}: row {} has no reason", pending.string(), key));
        rows.insert(key);
    }

    std::vector<std::string> problems;
    std::set<std::string> missed;
    for (const auto& miss : misses) {
        missed.insert(miss.key);
        if (!rows.count(miss.key))
            problems.push_back(fmt::format("{} misses its target ({:.2f} times) and has no pending row", miss.key,
                                           miss.worst_ratio));
    }
    const std::string prefix = "grid:" + corner + "/";
    for (const auto& row : rows)
        if (row.rfind(prefix, 0) == 0 && !missed.count(row) && in_scope(row, prefix, scope))
            problems.push_back(fmt::format("{} stands in {} but met its target in this run", row, pending.string()));

    if (!problems.empty()) {
        std::string text;
        for (const auto& problem : problems)
            text += "\n  " + problem;
        throw Error("the pending list disagrees with the grid:" + text);
    }
}

}  // namespace cibank::charlib
