#include "macro/leave_out.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "charlib/table2d.h"

namespace cibank::macro {

using charlib::Error;

std::vector<LeftOut> read_left_out(const std::filesystem::path& pending, const std::string& corner,
                                   const std::string& block)
{
    std::ifstream file(pending);
    if (!file)
        throw Error(fmt::format("pending list {} is missing", pending.string()));
    const std::string prefix = fmt::format("macro:{}/{}/", corner, block);
    std::vector<LeftOut> rows;
    int number = 0;
    for (std::string line; std::getline(file, line);) {
        ++number;
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key.rfind(prefix, 0) != 0)
            continue;
        std::string reason;
        std::getline(words, reason);
        if (reason.find_first_not_of(" \t") == std::string::npos)
            throw Error(fmt::format("{} line {}: {} has no reason", pending.string(), number, key));
        std::vector<std::string> parts;
        std::string rest = key.substr(prefix.size());
        for (std::size_t start = 0;;) {
            const std::size_t slash = rest.find('/', start);
            parts.push_back(rest.substr(start, slash == std::string::npos ? std::string::npos : slash - start));
            if (slash == std::string::npos)
                break;
            start = slash + 1;
        }
        if (parts.size() < 3 || parts.size() > 4 ||
            std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); }))
            throw Error(fmt::format("{} line {}: {} is not macro:<corner>/<block>/<pin>/<related_pin>/<timing_type>"
                                    "[/<table>]",
                                    pending.string(), number, key));
        rows.push_back({key, parts[0], parts[1], parts[2], parts.size() == 4 ? parts[3] : ""});
    }
    return rows;
}

std::vector<std::string> remove_left_out(Cell& cell, const std::vector<LeftOut>& rows,
                                         const std::vector<std::string>& absent_allowed)
{
    std::vector<Pin*> pins;
    for (Pin& pin : cell.pins)
        pins.push_back(&pin);
    for (Bus& bus : cell.buses)
        for (std::size_t k = 0; k < bus.bits.size(); ++k)
            pins.push_back(&bus.bits[k]);

    std::vector<std::string> removed;
    for (const LeftOut& row : rows) {
        bool found = false;
        for (Pin* pin : pins) {
            if (pin->name != row.pin)
                continue;
            for (auto timing = pin->timings.begin(); timing != pin->timings.end();) {
                if (timing->related_pin != row.related_pin || timing->timing_type != row.timing_type) {
                    ++timing;
                    continue;
                }
                if (!row.table.empty()) {
                    const std::size_t erased = timing->tables.erase(row.table) + timing->pulses.erase(row.table);
                    found = found || erased > 0;
                    if (timing->tables.empty() && timing->pulses.empty()) {
                        timing = pin->timings.erase(timing);
                        continue;
                    }
                    ++timing;
                    continue;
                }
                found = true;
                timing = pin->timings.erase(timing);
            }
        }
        if (found) {
            removed.push_back(row.key);
            continue;
        }
        if (std::find(absent_allowed.begin(), absent_allowed.end(), row.timing_type) == absent_allowed.end())
            throw Error(fmt::format("pending row {} names no timing group of {}", row.key, cell.name));
    }
    return removed;
}

}  // namespace cibank::macro
