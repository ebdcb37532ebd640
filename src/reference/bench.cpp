// The reference bench. Every bench simulates the flat netlist of the whole block, with each input
// port on a source of its own and each output port loaded at the point, so that one transient
// times every bit at once, each with its own data source. Delay benches run the same edge in a few
// side states (what the other bits do, or the clock's level) and judge the slowest; constraint
// benches run each table value plus and minus the bound and judge the pair at each storage cell's
// own pins.
#include "reference/bench.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <functional>
#include <memory>
#include <tuple>
#include <fstream>
#include <sstream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "block/block.h"
#include "charlib/cells.h"
#include "charlib/characterise.h"
#include "gencase/cell_library.h"
#include "gencase/generate.h"
#include "gencase/wires.h"
#include "kit/kit.h"
#include "liberty/ast.h"
#include "rc/spef.h"
#include "reference/flat.h"
#include "rc/tree.h"
#include "spice/deck.h"
#include "spice/runner.h"

namespace cibank::reference {

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double arc_bound_relative = 0.05;
constexpr double arc_bound_absolute = 2e-12;
constexpr double constraint_bound = 5e-12;     // each side of a constraint pair
constexpr double side_ramp = 30e-12;           // full-swing ramp of every edge that is not timed
constexpr double settle_factor = 5;            // expected delays waited after a timed edge
constexpr double window_delays = 4;            // a constraint's judged window, in reference delays
constexpr double push_out = 1.1;               // the push-out limit, in reference delays
constexpr double end_share = 0.1;              // end level within this share of the supply
constexpr double pull_resistance = 20e3;       // disable pull, as in the cell library's disable arc
constexpr double move_fraction = 0.1;          // disable: share of the swing the output must move
constexpr double hold_resistance = 1e3;        // enable: bus pull holding the output at the rail it leaves
constexpr double enable_float_time = 200e-12;  // enable: from the pull's release to the start of the enable ramp

using spice::spice_number;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// a pin as figure names hold it: Q[1] gives q1
std::string figure_tag(const std::string& pin)
{
    std::string tag;
    for (char c : lower(pin))
        if (c != '[' && c != ']')
            tag += c;
    return tag;
}

// ngspice node of a port of the testbench
std::string port_node(const std::string& port)
{
    std::string node = "p_";
    for (char c : port)
        node += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
    return node;
}

// a node inside the block, a cell pin such as storage_1:CLK
std::string pin_node(const std::string& instance, const std::string& pin)
{
    return "xdut." + lower(gencase::spice_name(instance + ":" + pin));
}

// a piecewise-linear source: a start level and edges, each a 50 percent time, a level and a ramp
struct Wave {
    double start = 0;
    struct Edge {
        double time, level, ramp;
    };
    std::vector<Edge> edges;

    Wave& to(double time, double level, double ramp)
    {
        edges.push_back({time, level, ramp});
        return *this;
    }

    // a pulse to `level` and back with its 50 percent crossings at `lead` and `trail`
    Wave& pulse(double lead, double trail, double level, double ramp)
    {
        const double base = edges.empty() ? start : edges.back().level;
        const std::vector<std::pair<double, double>> corners = pulse_corners(base, level, lead, trail, ramp);
        for (std::size_t i = 1; i < corners.size(); ++i)
            if (corners[i].second != corners[i - 1].second)
                to((corners[i - 1].first + corners[i].first) / 2, corners[i].second,
                   corners[i].first - corners[i - 1].first);
        return *this;
    }

    std::string pwl() const
    {
        if (edges.empty())
            return spice_number(start);
        std::string text = "PWL(0 " + spice_number(start);
        double last = 0, level = start;
        for (std::size_t i = 0; i < edges.size(); ++i) {
            const Edge& edge = edges[i];
            const double begin = edge.time - edge.ramp / 2, end = edge.time + edge.ramp / 2;
            // the two halves of a pulse narrower than its ramp meet at its peak and share that corner
            const bool joined = i > 0 && std::abs(begin - last) <= 1e-18;
            if (!joined && !(begin > last))
                throw ReferenceError(fmt::format("edges of a testbench source overlap at {:.1f} ps", begin / ps));
            if (!joined)
                text += fmt::format(" {} {}", spice_number(begin), spice_number(level));
            text += fmt::format(" {} {}", spice_number(end), spice_number(edge.level));
            last = end;
            level = edge.level;
        }
        return text + ")";
    }
};

struct Measure {
    std::string name, line;
};

}  // namespace

// --- unseen points

namespace {

toml::table read_points_file(const fs::path& file)
{
    if (!fs::is_regular_file(file))
        throw ReferenceError(fmt::format("{} is missing", file.string()));
    try {
        return toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw ReferenceError(fmt::format("{}: {}", file.string(), error.description()));
    }
}

double positive_number(const fs::path& file, const toml::node* node, const std::string& what)
{
    const auto value = node ? node->value<double>() : std::nullopt;
    if (!value || !(*value > 0) || !std::isfinite(*value))
        throw ReferenceError(fmt::format("{}: {} is missing or not a positive number", file.string(), what));
    return *value;
}

// The [[key]] entries of a points file, each a place and two positive numbers. A missing array
// gives no point when `optional` holds; an empty one, or one that is not an array, throws.
std::vector<gencase::UnseenPoint> read_point_entries(const fs::path& file, const toml::table& table, const char* key,
                                                     const char* first, double first_unit, const char* second,
                                                     double second_unit, bool optional)
{
    std::vector<gencase::UnseenPoint> result;
    if (optional && !table.contains(key))
        return result;
    const toml::array* entries = table[key].as_array();
    if (!entries || entries->empty())
        throw ReferenceError(fmt::format("{}: no [[{}]] point", file.string(), key));
    for (std::size_t i = 0; i < entries->size(); ++i) {
        const toml::table* entry = (*entries)[i].as_table();
        if (!entry)
            throw ReferenceError(fmt::format("{}: [[{}]] entry {} is not a table", file.string(), key, i + 1));
        gencase::UnseenPoint point;
        const auto place = (*entry)["place"].value<std::string>();
        if (!place || place->empty())
            throw ReferenceError(fmt::format("{}: [[{}]] entry {} has no place", file.string(), key, i + 1));
        point.place = *place;
        point.first =
            positive_number(file, entry->get(first), fmt::format("{} of [[{}]] entry {}", first, key, i + 1)) * first_unit;
        point.second = positive_number(file, entry->get(second), fmt::format("{} of [[{}]] entry {}", second, key, i + 1)) *
                       second_unit;
        for (const auto& [name, value] : *entry)
            if (name != "place" && name != first && name != second)
                throw ReferenceError(fmt::format("{}: [[{}]] entry {} has an unknown key {}", file.string(), key, i + 1,
                                                 std::string(name.str())));
        result.push_back(point);
    }
    return result;
}

}  // namespace

gencase::UnseenPoints read_unseen(const fs::path& file)
{
    const toml::table table = read_points_file(file);
    auto axis = [&](const char* key, double unit) {
        const toml::array* values = table["axes"][key].as_array();
        if (!values || values->size() < 2)
            throw ReferenceError(fmt::format("{}: [axes] {} is missing or shorter than two points", file.string(), key));
        std::vector<double> result;
        for (const auto& value : *values)
            result.push_back(positive_number(file, &value, fmt::format("a value of [axes] {}", key)) * unit);
        if (!std::is_sorted(result.begin(), result.end()))
            throw ReferenceError(fmt::format("{}: [axes] {} is not ascending", file.string(), key));
        return result;
    };
    gencase::UnseenPoints points;
    points.axes.delay_slew = axis("delay_slew_ps", ps);
    points.axes.delay_load = axis("delay_load_ff", 1e-15);
    points.axes.data_slew = axis("data_slew_ps", ps);
    points.axes.clock_slew = axis("clock_slew_ps", ps);
    points.delay = read_point_entries(file, table, "delay", "slew_ps", ps, "load_ff", 1e-15, false);
    points.constraint = read_point_entries(file, table, "constraint", "data_slew_ps", ps, "clock_slew_ps", ps, false);
    return points;
}

ProbePoints read_probes(const fs::path& file)
{
    const toml::table table = read_points_file(file);
    for (const auto& [name, value] : table)
        if (name != "delay" && name != "constraint")
            throw ReferenceError(
                fmt::format("{}: unknown key {}; a probe file holds [[delay]] and [[constraint]] points", file.string(),
                            std::string(name.str())));
    ProbePoints points;
    points.delay = read_point_entries(file, table, "delay", "slew_ps", ps, "load_ff", 1e-15, true);
    points.constraint = read_point_entries(file, table, "constraint", "data_slew_ps", ps, "clock_slew_ps", ps, true);
    if (points.delay.empty() && points.constraint.empty())
        throw ReferenceError(fmt::format("{}: no [[delay]] or [[constraint]] point", file.string()));
    return points;
}

// --- judging

double percent_of_bound(double table, double simulated)
{
    if (!std::isfinite(table) || !std::isfinite(simulated))
        throw ReferenceError("a table or simulated value is not a finite number");
    const double bound = std::max(arc_bound_relative * std::abs(simulated), arc_bound_absolute);
    return 100 * std::abs(table - simulated) / bound;
}

StateJudgement judge_states(double table, const std::vector<double>& simulated)
{
    if (simulated.empty())
        throw ReferenceError("an arc judged with no simulated side state");
    StateJudgement judgement;
    judgement.table = table;
    judgement.slowest = *std::max_element(simulated.begin(), simulated.end());
    judgement.fastest = *std::min_element(simulated.begin(), simulated.end());
    judgement.slowest_percent = percent_of_bound(table, judgement.slowest);
    judgement.fastest_percent = percent_of_bound(table, judgement.fastest);
    return judgement;
}

void Worst::add(double value, const std::string& place)
{
    if (!std::isfinite(value))
        throw ReferenceError(fmt::format("{}: the figure is not a finite number", place));
    if (value > percent) {
        percent = value;
        where = place;
    }
}

std::string PairOutcome::miss() const
{
    if (separates())
        return "";
    if (!safe_works && !unsafe_fails)
        return "both sides";
    return safe_works ? "the unsafe side works" : "the safe side fails";
}

PairOutcome judge_pair(double table_value, const std::function<bool(double)>& works)
{
    if (!std::isfinite(table_value))
        throw ReferenceError("a constraint pair at a table value that is not a finite number");
    PairOutcome outcome;
    outcome.safe_works = works(table_value + constraint_bound);
    outcome.unsafe_fails = !works(table_value - constraint_bound);
    return outcome;
}

bool captured(bool rise, double q_at_limit, double q_at_end, double vdd)
{
    if (!std::isfinite(q_at_limit) || !std::isfinite(q_at_end) || !(vdd > 0))
        throw ReferenceError("a captured-value check with a level that is not a finite number");
    const double half = vdd / 2;
    if (rise)
        return q_at_limit >= half && q_at_end >= (1 - end_share) * vdd;
    return q_at_limit <= half && q_at_end <= end_share * vdd;
}

bool held(bool high, double extreme, double vdd)
{
    if (!std::isfinite(extreme) || !(vdd > 0))
        throw ReferenceError("a held-value check with a level that is not a finite number");
    return high ? extreme >= (1 - end_share) * vdd : extreme <= end_share * vdd;
}

bool glitch_free(double peak, double vdd)
{
    if (!std::isfinite(peak) || !(vdd > 0))
        throw ReferenceError("a glitch check with a level that is not a finite number");
    return peak < end_share * vdd;
}

bool pulse_reached(double peak_by_limit, double at_limit, double peak, double vdd)
{
    if (!std::isfinite(peak_by_limit) || !std::isfinite(at_limit) || !std::isfinite(peak) || !(vdd > 0))
        throw ReferenceError("a pulse-height check with a level that is not a finite number");
    return std::max(peak_by_limit, at_limit) >= vdd / 2 && peak >= (1 - end_share) * vdd;
}

std::vector<std::pair<double, double>> pulse_corners(double base, double level, double lead, double trail,
                                                     double ramp)
{
    for (double value : {base, level, lead, trail, ramp})
        if (!std::isfinite(value))
            throw ReferenceError("a pulse with a time or level that is not a finite number");
    if (!(ramp > 0))
        throw ReferenceError(fmt::format("a pulse with a ramp of {:.2f} ps", ramp / ps));
    if (!(trail > lead))
        throw ReferenceError(fmt::format("a pulse of {:.2f} ps, its trailing edge not after its leading one",
                                         (trail - lead) / ps));
    if (level == base)
        throw ReferenceError("a pulse to the level it starts from");
    const double width = trail - lead;
    if (width > ramp)
        return {{lead - ramp / 2, base}, {lead + ramp / 2, level}, {trail - ramp / 2, level}, {trail + ramp / 2, base}};
    // both ramps meet halfway between the crossings, past the 50 percent level
    const double share = 0.5 + width / (2 * ramp);
    return {{lead - ramp / 2, base}, {(lead + trail) / 2, base + share * (level - base)}, {trail + ramp / 2, base}};
}

// --- the judged Liberty

std::string MacroTables::key(const std::string& pin, const std::string& related, const std::string& timing_type,
                             const std::string& table)
{
    std::string text = pin + "/" + related + "/" + timing_type;
    return table.empty() ? text : text + "/" + table;
}

const charlib::Table2D* MacroTables::table(const std::string& pin, const std::string& related,
                                           const std::string& timing_type, const std::string& table_name) const
{
    const auto found = tables.find(key(pin, related, timing_type, table_name));
    return found == tables.end() ? nullptr : &found->second;
}

const charlib::Table1D* MacroTables::pulse(const std::string& pin, const std::string& table_name) const
{
    const auto found = pulses.find(key(pin, pin, "min_pulse_width", table_name));
    return found == pulses.end() ? nullptr : &found->second;
}

bool MacroTables::has(const std::string& pin, const std::string& related, const std::string& timing_type) const
{
    return timings.count(key(pin, related, timing_type)) > 0;
}

namespace {

double unit_of(const liberty::Group& library, const fs::path& file)
{
    const std::string text = lower(library.simple_value("time_unit"));
    if (text == "1ns")
        return 1e-9;
    if (text == "1ps")
        return 1e-12;
    throw ReferenceError(fmt::format("{}: time_unit {} is not 1ns or 1ps", file.string(), text));
}

double capacitance_unit_of(const liberty::Group& library, const fs::path& file)
{
    const liberty::Attribute* attribute = library.find_attribute("capacitive_load_unit");
    if (!attribute || attribute->values.size() != 2)
        throw ReferenceError(fmt::format("{}: capacitive_load_unit is missing", file.string()));
    const double count = std::stod(attribute->values[0].text);
    const std::string unit = lower(attribute->values[1].text);
    if (unit == "pf")
        return count * 1e-12;
    if (unit == "ff")
        return count * 1e-15;
    throw ReferenceError(fmt::format("{}: capacitive_load_unit {} is not pf or ff", file.string(), unit));
}

std::vector<double> numbers(const liberty::Group& group, const std::string& name, double unit, const fs::path& file)
{
    const liberty::Attribute* attribute = group.find_attribute(name);
    if (!attribute)
        throw ReferenceError(fmt::format("{}: a {} table has no {}", file.string(), group.type, name));
    std::vector<double> values;
    for (const liberty::Value& row : attribute->values)
        for (double value : liberty::number_list(row.text))
            values.push_back(value * unit);
    return values;
}

void read_timings(MacroTables& tables, const liberty::Group& holder, const std::string& pin, bool override_bus,
                  const fs::path& file)
{
    for (const liberty::Group* timing : holder.find_groups("timing")) {
        const std::string related = timing->simple_value("related_pin");
        const std::string type = timing->simple_value("timing_type");
        const std::string name = MacroTables::key(pin, related, type);
        if (!override_bus && tables.timings.count(name))
            continue;
        tables.timings.insert(name);
        const bool constraint = type.find("setup") == 0 || type.find("hold") == 0 || type.find("recovery") == 0 ||
                                type.find("removal") == 0;
        for (const auto& item : timing->items) {
            const liberty::Group* table = std::get_if<liberty::Group>(&item);
            if (!table)
                continue;
            const std::string key = MacroTables::key(pin, related, type, table->type);
            if (type == "min_pulse_width") {
                charlib::Table1D pulse;
                pulse.index_1 = numbers(*table, "index_1", tables.time_unit, file);
                pulse.values = numbers(*table, "values", tables.time_unit, file);
                tables.pulses[key] = pulse;
                continue;
            }
            charlib::Table2D values;
            values.index_1 = numbers(*table, "index_1", tables.time_unit, file);
            values.index_2 = numbers(*table, "index_2", constraint ? tables.time_unit : tables.capacitance_unit, file);
            values.values = numbers(*table, "values", tables.time_unit, file);
            if (values.values.size() != values.index_1.size() * values.index_2.size())
                throw ReferenceError(fmt::format("{}: table {} holds {} values for a {} by {} grid", file.string(), key,
                                                 values.values.size(), values.index_1.size(), values.index_2.size()));
            tables.tables[key] = values;
        }
    }
}

}  // namespace

namespace {
MacroTables read_cell_tables(const liberty::Group& library, const fs::path& liberty_file, const std::string& cell_name);
}  // namespace

MacroTables read_macro_tables(const fs::path& liberty_file, const std::string& cell_name)
{
    if (!fs::is_regular_file(liberty_file))
        throw ReferenceError(fmt::format("{} is missing", liberty_file.string()));
    liberty::Group library;
    try {
        library = liberty::parse_file(liberty_file.string());
        return read_cell_tables(library, liberty_file, cell_name);
    } catch (const liberty::Error& error) {
        throw ReferenceError(error.what());
    }
}

namespace {

MacroTables read_cell_tables(const liberty::Group& library, const fs::path& liberty_file, const std::string& cell_name)
{
    const liberty::Group* cell = library.find_group("cell", cell_name);
    if (!cell)
        throw ReferenceError(fmt::format("{} has no cell {}", liberty_file.string(), cell_name));
    MacroTables tables;
    tables.cell = cell_name;
    tables.time_unit = unit_of(library, liberty_file);
    tables.capacitance_unit = capacitance_unit_of(library, liberty_file);
    for (const liberty::Group* pin : cell->find_groups("pin"))
        read_timings(tables, *pin, pin->name(), true, liberty_file);
    for (const liberty::Group* bus : cell->find_groups("bus")) {
        // every bit of the bus's type, whether or not it has a pin group of its own
        const std::string type_name = bus->simple_value("bus_type");
        const liberty::Group* type = library.find_group("type", type_name);
        if (!type)
            type = cell->find_group("type", type_name);
        if (!type)
            throw ReferenceError(fmt::format("{}: bus {} names the type {}, which is not defined", liberty_file.string(),
                                             bus->name(), type_name));
        const int from = static_cast<int>(type->number("bit_from")), to = static_cast<int>(type->number("bit_to"));
        std::vector<std::string> bits;
        for (int i = std::min(from, to); i <= std::max(from, to); ++i)
            bits.push_back(fmt::format("{}[{}]", bus->name(), i));
        for (const liberty::Group* pin : bus->find_groups("pin")) {
            if (std::find(bits.begin(), bits.end(), pin->name()) == bits.end())
                throw ReferenceError(fmt::format("{}: pin {} is no bit of bus {}", liberty_file.string(), pin->name(),
                                                 bus->name()));
            read_timings(tables, *pin, pin->name(), true, liberty_file);
        }
        // a bus's own timing serves every bit that has no timing of that kind in its pin group
        for (const std::string& bit : bits)
            read_timings(tables, *bus, bit, false, liberty_file);
    }
    return tables;
}

}  // namespace

std::set<std::string> listed_timings(const fs::path& pending, const std::string& corner, const std::string& block)
{
    std::set<std::string> listed;
    if (pending.empty())
        return listed;
    std::ifstream file(pending);
    if (!file)
        throw ReferenceError(fmt::format("{} is missing", pending.string()));
    const std::string prefix = "macro:" + corner + "/" + block + "/";
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string key;
        if (!(words >> key) || key.rfind(prefix, 0) != 0)
            continue;
        std::vector<std::string> parts;
        std::istringstream rest(key.substr(prefix.size()));
        for (std::string part; std::getline(rest, part, '/');)
            parts.push_back(part);
        if (parts.size() < 3)
            throw ReferenceError(fmt::format("{}: row {} names no pin, related pin and timing type", pending.string(), key));
        if (parts.size() > 4)
            throw ReferenceError(fmt::format("{}: row {} has more parts than a table", pending.string(), key));
        listed.insert(MacroTables::key(parts[0], parts[1], parts[2], parts.size() == 4 ? parts[3] : ""));
    }
    return listed;
}

std::vector<std::string> implied_timings(int data_bits, int address_bits)
{
    std::vector<std::string> arcs;
    for (int k = 0; k < data_bits; ++k) {
        const std::string q = fmt::format("Q[{}]", k), d = fmt::format("D[{}]", k);
        for (const char* arc : {"CLK/rising_edge", "RESET_B/clear", "OE_N/three_state_enable", "OE_N/three_state_disable"})
            arcs.push_back(q + "/" + arc);
        arcs.push_back(d + "/CLK/setup_rising");
        arcs.push_back(d + "/CLK/hold_rising");
    }
    for (int j = 0; j < address_bits; ++j) {
        const std::string a = fmt::format("A[{}]", j), aq = fmt::format("AQ[{}]", j);
        arcs.push_back(aq + "/" + a + "/combinational");
        arcs.push_back(aq + "/ALE/rising_edge");
        arcs.push_back(a + "/ALE/setup_falling");
        arcs.push_back(a + "/ALE/hold_falling");
    }
    for (const char* pin : {"WE", "SI", "SE"}) {
        arcs.push_back(std::string(pin) + "/CLK/setup_rising");
        arcs.push_back(std::string(pin) + "/CLK/hold_rising");
    }
    arcs.push_back("SO/CLK/rising_edge");
    arcs.push_back("SO/RESET_B/clear");
    arcs.push_back("RESET_B/CLK/recovery_rising");
    arcs.push_back("RESET_B/CLK/removal_rising");
    for (const char* pin : {"CLK", "ALE", "RESET_B"})
        arcs.push_back(std::string(pin) + "/" + pin + "/min_pulse_width");
    return arcs;
}

double mapped_load(double load, const std::vector<double>& seed_axis, const std::vector<double>& own_axis)
{
    if (seed_axis.size() < 2 || own_axis.size() < 2)
        throw ReferenceError("a load mapped between axes of fewer than two points");
    if (!(load >= seed_axis.front() && load <= seed_axis.back()))
        throw ReferenceError(fmt::format("load {:.3f} fF lies outside the seed axis", load * 1e15));
    // an axis with the seed axis's ends takes the point as it is
    auto close = [](double a, double b) { return std::abs(a - b) <= 1e-6 * std::abs(b); };
    if (close(own_axis.front(), seed_axis.front()) && close(own_axis.back(), seed_axis.back()))
        return load;

    // the same interval by its share of the axis, the last one kept last, at the same fraction
    const std::size_t n = seed_axis.size() - 1, m = own_axis.size() - 1;
    std::size_t i = static_cast<std::size_t>(std::upper_bound(seed_axis.begin(), seed_axis.end(), load) - seed_axis.begin());
    i = std::min(i == 0 ? 0 : i - 1, n - 1);
    const double fraction = (load - seed_axis[i]) / (seed_axis[i + 1] - seed_axis[i]);
    std::size_t j = i + 1 == n ? m - 1
                               : std::min(static_cast<std::size_t>(std::lround(static_cast<double>(i * m) / n)), m - 2);
    if (m == 1)
        j = 0;
    return own_axis[j] + fraction * (own_axis[j + 1] - own_axis[j]);
}

const std::vector<std::string>& bench_names()
{
    static const std::vector<std::string> names = {"structure", "clock", "clear", "enable", "disable", "latch",
                                                   "setup", "hold", "we", "se", "recovery", "removal",
                                                   "address", "pulse"};
    return names;
}

// --- the benches

namespace {

struct Point {
    std::size_t index = 0;
    std::string place;
    double first = 0, second = 0;
};

class Bench {
public:
    Bench(const ReferenceOptions& options, std::ostream& out, std::ostream& log)
        : options_(options), out_(out), log_(log), kit_(kit::Kit::open(options.kit_name)),
          setup_(charlib::corner_setup(kit_, kit::find_corner(options.corner))),
          block_(block::read_block(options.case_folder)),
          points_(read_unseen(options.case_folder / "unseen.toml"))
    {
        if (options.probes_alone && options.probes.empty())
            throw ReferenceError("the probe points alone were asked for, and no probe file was given");
        if (!options.probes.empty())
            probes_ = read_probes(options.probes);
        name_ = block_.description.name;
        for (const block::Port& port : block_.netlist.ports) {
            for (int bit : port.bits())
                ports_.push_back(port.bit_name(bit));
            if (port.name == "D")
                data_bits_ = port.width();
            if (port.name == "A")
                address_bits_ = port.width();
        }
        if (data_bits_ == 0 || address_bits_ == 0)
            throw ReferenceError(fmt::format("case {} has no D or A bus", options.case_folder.string()));
        fs::create_directories(options.work);
        netlist_ = options.netlist;
        if (netlist_.empty()) {
            netlist_ = options.work / (name_ + ".sp");
            write_flat_netlist(options.case_folder, kit_, options.corner, netlist_);
        }
        if (!fs::is_regular_file(netlist_))
            throw ReferenceError(fmt::format("the flat netlist {} is missing", netlist_.string()));
        if (!defines_block(netlist_, 1))
            throw ReferenceError(fmt::format("the flat netlist {} defines no subcircuit {}, itself or in a file it "
                                             "includes",
                                             netlist_.string(), name_));
        tables_ = read_macro_tables(options.liberty, name_);
        listed_ = listed_timings(options.pending, setup_.corner.name, name_);

        header_ = options.header;
        if (header_.empty()) {
            header_ = options.work / "header.spice";
            std::ofstream file(header_);
            file << fmt::format("* models and corner {} of the reference\n.lib {} {}\n.temp {}\n", setup_.corner.name,
                                kit_.corner_library().string(), setup_.corner.mos_section,
                                spice_number(setup_.temperature));
            if (!file)
                throw ReferenceError(fmt::format("cannot write {}", header_.string()));
        }
        if (!fs::is_regular_file(header_))
            throw ReferenceError(fmt::format("the header {} is missing", header_.string()));
        deck_ = std::make_unique<spice::DeckTemplate>(spice::DeckTemplate::load(options.decks / "reference.sp.in"));
        pull_deck_ =
            std::make_unique<spice::DeckTemplate>(spice::DeckTemplate::load(options.decks / "reference_pull.sp.in"));
        runner_ = std::make_unique<spice::Runner>(kit_, options.work / "runs", options.cache, options.jobs);
        vdd_ = setup_.vdd;
        const kit::Thresholds& t = setup_.header.thresholds;
        lower_ = t.slew_lower_rise * vdd_;
        upper_ = t.slew_upper_rise * vdd_;
        half_ = t.input_rise * vdd_;
        output_half_ = t.output_rise * vdd_;
    }

    // true when the file, or a file it includes down to `depth` levels, opens `.subckt <block>`
    bool defines_block(const fs::path& file, int depth) const
    {
        std::ifstream in(file);
        if (!in)
            throw ReferenceError(fmt::format("cannot read {}", file.string()));
        const std::string opening = ".subckt " + lower(name_) + " ";
        for (std::string line; std::getline(in, line);) {
            const std::string text = lower(line);
            if (text.rfind(opening, 0) == 0)
                return true;
            if (depth > 0 && text.rfind(".include", 0) == 0) {
                std::string included = line.substr(8);
                included.erase(0, included.find_first_not_of(" \t\"'"));
                included.erase(included.find_last_not_of(" \t\"'\r") + 1);
                fs::path path = included;
                if (path.is_relative())
                    path = file.parent_path() / path;
                if (fs::is_regular_file(path) && defines_block(path, depth - 1))
                    return true;
            }
        }
        return false;
    }

    // ngspice runs of this bench and their summed time, one thread each
    std::string cost() const
    {
        return fmt::format("{} ngspice runs, {:.1f} core-minutes, {} from the cache", runner_->simulated_runs(),
                           runner_->simulated_seconds() / 60, runner_->cached_runs());
    }

    void run(const std::string& bench)
    {
        if (bench == "structure")
            structure();
        else if (bench == "clock")
            clock();
        else if (bench == "clear")
            clear();
        else if (bench == "enable")
            enable();
        else if (bench == "disable")
            disable();
        else if (bench == "latch")
            latch();
        else if (bench == "setup")
            constraint_pairs(true);
        else if (bench == "hold")
            constraint_pairs(false);
        else if (bench == "we")
            write_enable_pairs();
        else if (bench == "se")
            scan_enable_pairs();
        else if (bench == "recovery")
            reset_pairs(true);
        else if (bench == "removal")
            reset_pairs(false);
        else if (bench == "address")
            address_pairs();
        else if (bench == "pulse")
            pulse_pairs();
        else
            throw ReferenceError(fmt::format("no bench {}; the benches are structure, clock, clear, enable, disable, "
                                             "latch, setup, hold, we, se, recovery, removal, address and pulse",
                                             bench));
    }

private:
    // The points a bench runs: every unseen point and then every probe point, numbered on from
    // the unseen ones; CI's fixed unseen point alone; or the probe points alone
    std::vector<Point> delay_points() const { return choose(points_.delay, probes_.delay, 0); }
    std::vector<Point> constraint_points() const { return choose(points_.constraint, probes_.constraint, 1); }

    std::vector<Point> choose(const std::vector<gencase::UnseenPoint>& unseen,
                              const std::vector<gencase::UnseenPoint>& probes, std::size_t sample) const
    {
        std::vector<Point> chosen;
        if (!options_.probes_alone)
            for (std::size_t i = 0; i < unseen.size(); ++i)
                if (!options_.sample || i == sample)
                    chosen.push_back({i, unseen[i].place, unseen[i].first, unseen[i].second});
        if (options_.probes_alone || !options_.sample)
            for (std::size_t i = 0; i < probes.size(); ++i)
                chosen.push_back({unseen.size() + i, probes[i].place, probes[i].first, probes[i].second});
        if (chosen.empty())
            throw ReferenceError(options_.probes_alone ? "the probe file has no point of this bench's kind"
                                                       : "the case has no unseen point for the sample");
        return chosen;
    }

    double ramp(double slew) const
    {
        const kit::Thresholds& t = setup_.header.thresholds;
        return charlib::ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    }

    std::string bit(const std::string& bus, int k) const { return fmt::format("{}[{}]", bus, k); }

    // every pin, or those the options name
    bool judged_pin(const std::string& pin) const { return options_.pins.empty() || options_.pins.count(pin) > 0; }

    // a whole timing group left out, or with a table name that one table
    bool listed(const std::string& pin, const std::string& related, const std::string& type,
                const std::string& table = "") const
    {
        return listed_.count(MacroTables::key(pin, related, type)) > 0 ||
               (!table.empty() && listed_.count(MacroTables::key(pin, related, type, table)) > 0);
    }

    // True when signoff/pending leaves out every bit's timing group of each (output bus or pin,
    // related pin, timing type); a related pin "A" names each bit's own A[j]
    bool every_arc_listed(const std::vector<std::tuple<std::string, std::string, std::string>>& arcs) const
    {
        for (const auto& [output, related, type] : arcs) {
            const int width = output == "Q" ? data_bits_ : output == "AQ" ? address_bits_ : 0;
            if (width == 0 && !listed(output, related, type))
                return false;
            for (int k = 0; k < width; ++k)
                if (!listed(bit(output, k), related == "A" ? bit("A", k) : related, type))
                    return false;
        }
        return true;
    }

    // a table of an arc the bench judges: a listed arc gives nullptr, a missing one stops the run
    const charlib::Table2D* arc_table(const std::string& pin, const std::string& related, const std::string& type,
                                      const std::string& table) const
    {
        if (listed(pin, related, type, table))
            return nullptr;
        const charlib::Table2D* found = tables_.table(pin, related, type, table);
        if (!found)
            throw ReferenceError(fmt::format("{} has no {} table of {} to {} {}, and signoff/pending does not leave it out",
                                             options_.liberty.string(), table, related, pin, type));
        return found;
    }

    // the load a point puts on an output: the point's own where the output's axis ends as the seed axis does
    double output_load(const std::string& pin, const std::string& related, const std::string& type, double load) const
    {
        const charlib::Table2D* table = tables_.table(pin, related, type, "cell_rise");
        if (!table)
            table = tables_.table(pin, related, type, "cell_fall");
        if (!table)
            return load;
        return mapped_load(load, points_.axes.delay_load, table->index_2);
    }

    spice::PointResult simulate(const std::string& run_name, const std::map<std::string, Wave>& waves,
                                const std::map<std::string, double>& loads, const std::string& extra,
                                const std::vector<Measure>& measures, double stop)
    {
        std::string sources, nodes, load_lines = extra;
        for (const std::string& port : ports_) {
            const std::string node = port_node(port);
            nodes += " " + node;
            const auto wave = waves.find(port);
            const auto load = loads.find(port);
            if (wave != waves.end())
                sources += fmt::format("V{} {} 0 {}\n", node, node, wave->second.pwl());
            else if (load != loads.end())
                load_lines += fmt::format("C{} {} 0 {}\n", node, node, spice_number(load->second));
            else
                throw ReferenceError(fmt::format("testbench {} leaves port {} with no source or load", run_name, port));
        }
        nodes += " vdd vss";
        std::string measure_lines;
        spice::RunRequest request;
        for (const Measure& measure : measures) {
            if (measure.name.empty()) {
                measure_lines += measure.line + "\n";
                continue;
            }
            measure_lines += "meas tran " + measure.name + " " + measure.line + "\n";
            request.measures.push_back(measure.name);
        }
        const std::map<std::string, std::string> fields = {
            {"name", run_name}, {"header", fs::absolute(header_).string()},
            {"netlist", fs::absolute(netlist_).string()}, {"vdd", spice_number(vdd_)},
            {"sources", sources}, {"ports", nodes.substr(1)}, {"block", name_}, {"loads", load_lines},
            {"step", spice_number(options_.step)}, {"stop", spice_number(stop)}, {"measures", measure_lines}};
        request.name = run_name;
        request.deck_text = deck_->render(fields);
        request.points = 1;
        pending_.push_back(request);
        return {};
    }

    // runs every deck queued by simulate at once
    std::vector<spice::PointResult> flush()
    {
        std::vector<spice::RunRequest> requests;
        requests.swap(pending_);
        std::vector<spice::PointResult> results;
        for (const spice::RunResult& result : runner_->run(requests))
            results.push_back(result.points.at(0));
        return results;
    }

    // edges of a timed arc
    std::vector<Measure> edge_measures(const std::string& tag, const std::string& input, bool input_rise,
                                       const std::string& output, bool output_rise, double after)
    {
        const std::string td = spice_number(after);
        const std::string in = input_rise ? "rise" : "fall", out = output_rise ? "rise" : "fall";
        std::vector<Measure> measures;
        measures.push_back({"tin_" + tag, fmt::format("when v({})={} {}=1 td={}", input, spice_number(half_), in, td)});
        measures.push_back(
            {"tout_" + tag, fmt::format("when v({})={} {}=1 td={}", output, spice_number(output_half_), out, td)});
        const double first = output_rise ? lower_ : upper_, second = output_rise ? upper_ : lower_;
        measures.push_back({"slew_" + tag, fmt::format("trig v({0}) val={1} {3}=1 td={4} targ v({0}) val={2} {3}=1 td={4}",
                                                       output, spice_number(first), spice_number(second), out, td)});
        return measures;
    }

    // simulated values of one arc table in one side state, keyed by "<pin>/<related>/<type>/<table>@<point>"
    void record(const std::string& pin, const std::string& related, const std::string& type, const std::string& table,
                const Point& point, double value)
    {
        simulated_[MacroTables::key(pin, related, type, table) + "@" + std::to_string(point.index)].push_back(value);
    }

    // The figures of one class: every bit's worst slowest-state error over the points and tables,
    // with the fastest state's beside it
    void judge_class(const std::string& figure, const std::vector<std::string>& pins, const std::string& related,
                     const std::string& type, const std::vector<std::string>& table_names,
                     const std::vector<Point>& points, const std::function<double(const std::string&, const Point&)>& load)
    {
        for (const std::string& pin : pins) {
            if (!judged_pin(pin))
                continue;
            if (listed(pin, related, type)) {
                log_ << fmt::format("{} to {} {} is left out by signoff/pending and not judged\n", related, pin, type);
                continue;
            }
            Worst slowest, fastest;
            for (const Point& point : points)
                for (const std::string& name : table_names) {
                    const charlib::Table2D* table = arc_table(pin, related, type, name);
                    if (!table) {
                        log_ << fmt::format("{} of {} to {} {} is left out by signoff/pending and not judged\n", name,
                                            related, pin, type);
                        continue;
                    }
                    const auto found =
                        simulated_.find(MacroTables::key(pin, related, type, name) + "@" + std::to_string(point.index));
                    if (found == simulated_.end())
                        throw ReferenceError(fmt::format("{} {} to {} at point {} was not simulated", type, related,
                                                         pin, point.index + 1));
                    const double x = point.first, y = load(pin, point);
                    double value = 0;
                    try {
                        value = table->interpolate(x, y);
                    } catch (const charlib::Error& error) {
                        throw ReferenceError(fmt::format("{} {} to {} {}: {}", type, related, pin, name, error.what()));
                    }
                    const StateJudgement judged = judge_states(value, found->second);
                    const std::string where = fmt::format("{} at point {} ({:.1f} ps, {:.2f} fF): table {:.2f} ps, "
                                                          "slowest {:.2f} ps, fastest {:.2f} ps",
                                                          name, point.index + 1, x / ps, y * 1e15, value / ps,
                                                          judged.slowest / ps, judged.fastest / ps);
                    log_ << fmt::format("{}_{}: {}, {:.1f} percent of the bound\n", figure, figure_tag(pin), where,
                                        judged.slowest_percent);
                    slowest.add(judged.slowest_percent, where);
                    fastest.add(judged.fastest_percent, where);
                }
            if (slowest.empty())
                continue;
            const std::string name = figure + "_" + figure_tag(pin);
            log_ << fmt::format("{}: worst {:.1f} percent of the bound, {}\n", name, slowest.percent, slowest.where);
            out_ << fmt::format("{}_pct = {:.3f}\n", name, slowest.percent);
            out_ << fmt::format("{}_fastest_pct = {:.3f}\n", name, fastest.percent);
        }
    }

    std::vector<std::string> bus_bits(const std::string& bus, int width) const
    {
        std::vector<std::string> bits;
        for (int k = 0; k < width; ++k)
            bits.push_back(bit(bus, k));
        return bits;
    }

    // the block at rest: every input held, outputs loaded
    std::map<std::string, Wave> rest_waves() const
    {
        std::map<std::string, Wave> waves;
        for (const std::string& port : ports_)
            if (port.rfind("Q[", 0) != 0 && port.rfind("AQ[", 0) != 0 && port != "SO")
                waves[port] = Wave{};
        waves["RESET_B"].to(reset_release, vdd_, side_ramp);
        waves["WE"].start = vdd_;
        return waves;
    }

    std::map<std::string, double> loads_at(const Point& point) const
    {
        std::map<std::string, double> loads;
        for (int k = 0; k < data_bits_; ++k)
            loads[bit("Q", k)] = output_load(bit("Q", k), "CLK", "rising_edge", point.second);
        for (int j = 0; j < address_bits_; ++j)
            loads[bit("AQ", j)] = output_load(bit("AQ", j), "ALE", "rising_edge", point.second);
        loads["SO"] = output_load("SO", "CLK", "rising_edge", point.second);
        return loads;
    }

    // the largest table value of the arcs a testbench times at a point, delay and transition
    double expected(const std::vector<std::tuple<std::string, std::string, std::string>>& arcs, double slew,
                    const std::map<std::string, double>& loads) const
    {
        double largest = 0;
        for (const auto& [pin, related, type] : arcs)
            for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
                const charlib::Table2D* table = tables_.table(pin, related, type, name);
                if (!table)
                    continue;
                const double x = std::clamp(slew, table->index_1.front(), table->index_1.back());
                const double y = std::clamp(loads.at(pin), table->index_2.front(), table->index_2.back());
                largest = std::max(largest, table->interpolate(x, y));
            }
        if (!(largest > 0))
            throw ReferenceError("no table gives an expected delay for a testbench");
        return largest;
    }

    // time for the block to settle after an untimed clock edge at a point's loads
    double settle_time(const std::map<std::string, double>& loads) const
    {
        std::vector<std::tuple<std::string, std::string, std::string>> arcs;
        for (int k = 0; k < data_bits_; ++k)
            arcs.emplace_back(bit("Q", k), "CLK", "rising_edge");
        arcs.emplace_back("SO", "CLK", "rising_edge");
        return 0.5 * ns + 2 * expected(arcs, points_.axes.delay_slew.front(), loads);
    }

    // Measures of a timed edge start where its ramp starts, after every earlier edge of the port
    double edge_start(double time, double slew) const { return time - ramp(slew) / 2 - 1e-12; }

    // From the first, untimed capture to the next timed edge of the given slew: the block has
    // settled, the clock pulse and the data change are over, and the timed edge's ramp starts
    // after them
    double after_first_capture(double slew, const std::map<std::string, double>& loads) const
    {
        return std::max({settle_time(loads), clock_high + side_ramp + ramp(slew) / 2 + 0.2 * ns,
                         data_change + side_ramp + 1 * ns});
    }

    // --- structure

    void structure()
    {
        const gencase::CellLibrary library = gencase::read_cell_library(options_.cell_library);
        const rc::SpefFile wires = rc::read_spef(options_.case_folder / "wires.spef");
        std::size_t unrealisable = 0;
        for (const block::Net& net : block::block_nets(block_.netlist, library.output_pins)) {
            const std::map<std::string, double> pins = gencase::sink_pin_capacitance(net, block_.netlist, library);
            const rc::RcTree tree = rc::RcTree::from_net(wires.net(net.name), net.driver.node(), pins);
            const rc::Realisability check = rc::check_realisable(tree);
            if (!check.realisable) {
                ++unrealisable;
                log_ << fmt::format("net {} is not realisable: {}\n", net.name, check.reason);
            }
        }
        std::size_t missing = 0;
        for (const std::string& arc : implied_timings(data_bits_, address_bits_)) {
            if (tables_.timings.count(arc) || listed_.count(arc))
                continue;
            ++missing;
            log_ << fmt::format("the block implies {}, which {} lacks\n", arc, options_.liberty.string());
        }
        out_ << fmt::format("unrealisable_nets = {}\n", unrealisable);
        out_ << fmt::format("missing_arcs = {}\n", missing);
    }

    // --- clock to Q[k] and to SO

    // Side states: the even and the odd bits rising while the others fall, which give every bit
    // both edges and are CI's sample; then every bit rising and every bit falling; and on request
    // each bit rising or falling alone against all the others, so that each edge meets the others
    // stored at 0, at 1 and mixed before it.
    struct Pattern {
        std::string name;
        std::function<bool(int)> rises;
    };

    std::vector<Pattern> patterns(int width) const
    {
        std::vector<Pattern> all = {{"even", [](int k) { return k % 2 == 0; }},
                                    {"odd", [](int k) { return k % 2 == 1; }}};
        if (!options_.sample) {
            all.push_back({"all_rise", [](int) { return true; }});
            all.push_back({"all_fall", [](int) { return false; }});
        }
        if (options_.each_bit_alone) {
            // each bit against every other bit stored at the other level before the edge
            for (int k = 0; k < width; ++k) {
                all.push_back({fmt::format("bit{}_rises", k), [k](int i) { return i == k; }});
                all.push_back({fmt::format("bit{}_falls", k), [k](int i) { return i != k; }});
            }
        }
        // a pattern that repeats an earlier one over the bus's width runs once
        std::vector<Pattern> unique;
        for (const Pattern& pattern : all) {
            const bool repeats = std::any_of(unique.begin(), unique.end(), [&](const Pattern& other) {
                for (int k = 0; k < width; ++k)
                    if (other.rises(k) != pattern.rises(k))
                        return false;
                return true;
            });
            if (!repeats)
                unique.push_back(pattern);
        }
        return unique;
    }

    void clock()
    {
        if (every_arc_listed({{"Q", "CLK", "rising_edge"}, {"SO", "CLK", "rising_edge"}})) {
            log_ << "every arc of the clock bench is left out by signoff/pending; it runs nothing\n";
            return;
        }
        const std::vector<Point> points = delay_points();
        struct Run {
            Point point;
            Pattern pattern;
        };
        std::vector<Run> runs;
        for (const Point& point : points)
            for (const Pattern& pattern : patterns(data_bits_)) {
                const std::map<std::string, double> loads = loads_at(point);
                const double t1 = 0.4 * ns, t2 = t1 + after_first_capture(point.first, loads);
                std::map<std::string, Wave> waves = rest_waves();
                waves["SE"].start = vdd_;
                waves["CLK"].to(t1, vdd_, side_ramp).to(t1 + clock_high, 0, side_ramp).to(t2, vdd_, ramp(point.first));
                std::vector<Measure> measures;
                const double after = edge_start(t2, point.first);
                for (int k = 0; k < data_bits_; ++k) {
                    const bool rise = pattern.rises(k);
                    waves[bit("D", k)].start = rise ? 0 : vdd_;
                    waves[bit("D", k)].to(t1 + data_change, rise ? vdd_ : 0, side_ramp);
                    for (Measure& m : edge_measures(fmt::format("q{}", k), port_node("CLK"), true,
                                                    port_node(bit("Q", k)), rise, after))
                        measures.push_back(m);
                }
                const bool scan_rise = pattern.rises(0);
                waves["SI"].start = scan_rise ? 0 : vdd_;
                waves["SI"].to(t1 + data_change, scan_rise ? vdd_ : 0, side_ramp);
                for (Measure& m : edge_measures("so", port_node("CLK"), true, port_node("SO"), scan_rise, after))
                    measures.push_back(m);
                std::vector<std::tuple<std::string, std::string, std::string>> arcs;
                for (int k = 0; k < data_bits_; ++k)
                    arcs.emplace_back(bit("Q", k), "CLK", "rising_edge");
                arcs.emplace_back("SO", "CLK", "rising_edge");
                const double stop = t2 + ramp(point.first) + settle_factor * expected(arcs, point.first, loads);
                simulate(fmt::format("clock.p{}.{}", point.index + 1, pattern.name), waves, loads, "", measures, stop);
                runs.push_back({point, pattern});
            }
        const std::vector<spice::PointResult> results = flush();
        for (std::size_t r = 0; r < runs.size(); ++r) {
            const spice::PointResult& result = results[r];
            auto take = [&](const std::string& pin, const std::string& tag, bool rise) {
                const double delay = result.at("tout_" + tag) - result.at("tin_" + tag);
                record(pin, "CLK", "rising_edge", rise ? "cell_rise" : "cell_fall", runs[r].point, delay);
                record(pin, "CLK", "rising_edge", rise ? "rise_transition" : "fall_transition", runs[r].point,
                       result.at("slew_" + tag));
            };
            for (int k = 0; k < data_bits_; ++k)
                take(bit("Q", k), fmt::format("q{}", k), runs[r].pattern.rises(k));
            take("SO", "so", runs[r].pattern.rises(0));
        }
        const auto load = [&](const std::string& pin, const Point& point) {
            return output_load(pin, "CLK", "rising_edge", point.second);
        };
        const std::vector<std::string> all = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
        judge_class("clock", bus_bits("Q", data_bits_), "CLK", "rising_edge", all, points, load);
        judge_class("clock", {"SO"}, "CLK", "rising_edge", all, points, load);
    }

    // --- RESET_B to Q[k] and to SO, with CLK low and with CLK high

    void clear()
    {
        if (every_arc_listed({{"Q", "RESET_B", "clear"}, {"SO", "RESET_B", "clear"}})) {
            log_ << "every arc of the clear bench is left out by signoff/pending; it runs nothing\n";
            return;
        }
        const std::vector<Point> points = delay_points();
        std::vector<Point> runs;
        for (const Point& point : points)
            for (const bool clock_stays_high : {false, true}) {
                const std::map<std::string, double> loads = loads_at(point);
                const double t1 = 0.4 * ns, t2 = t1 + after_first_capture(point.first, loads);
                std::map<std::string, Wave> waves = rest_waves();
                waves["RESET_B"].to(t2, 0, ramp(point.first));
                waves["CLK"].to(t1, vdd_, side_ramp);
                if (!clock_stays_high)
                    waves["CLK"].to(t1 + clock_high, 0, side_ramp);
                waves["SE"].start = vdd_;
                waves["SI"].start = vdd_;
                std::vector<Measure> measures;
                const double after = edge_start(t2, point.first);
                for (int k = 0; k < data_bits_; ++k) {
                    waves[bit("D", k)].start = vdd_;
                    for (Measure& m :
                         edge_measures(fmt::format("q{}", k), port_node("RESET_B"), false, port_node(bit("Q", k)), false, after))
                        measures.push_back(m);
                }
                for (Measure& m : edge_measures("so", port_node("RESET_B"), false, port_node("SO"), false, after))
                    measures.push_back(m);
                std::vector<std::tuple<std::string, std::string, std::string>> arcs;
                for (int k = 0; k < data_bits_; ++k)
                    arcs.emplace_back(bit("Q", k), "RESET_B", "clear");
                arcs.emplace_back("SO", "RESET_B", "clear");
                const double stop = t2 + ramp(point.first) + settle_factor * expected(arcs, point.first, loads);
                simulate(fmt::format("clear.p{}.clock_{}", point.index + 1, clock_stays_high ? "high" : "low"), waves, loads,
                         "", measures, stop);
                runs.push_back(point);
            }
        const std::vector<spice::PointResult> results = flush();
        for (std::size_t r = 0; r < runs.size(); ++r) {
            auto take = [&](const std::string& pin, const std::string& tag) {
                record(pin, "RESET_B", "clear", "cell_fall", runs[r],
                       results[r].at("tout_" + tag) - results[r].at("tin_" + tag));
                record(pin, "RESET_B", "clear", "fall_transition", runs[r], results[r].at("slew_" + tag));
            };
            for (int k = 0; k < data_bits_; ++k)
                take(bit("Q", k), fmt::format("q{}", k));
            take("SO", "so");
        }
        const auto load = [&](const std::string& pin, const Point& point) {
            return output_load(pin, "RESET_B", "clear", point.second);
        };
        judge_class("clear", bus_bits("Q", data_bits_), "RESET_B", "clear", {"cell_fall", "fall_transition"}, points,
                    load);
        judge_class("clear", {"SO"}, "RESET_B", "clear", {"cell_fall", "fall_transition"}, points, load);
    }

    // --- OE_N to Q[k], enable

    // Each bit first drives its output to the rail it will leave, OE_N disables the read ports, the
    // flops take the new data, and a bus pull holds each output where it was until shortly before
    // OE_N enables them again, as the cell library's enable arc does.
    void enable()
    {
        if (every_arc_listed({{"Q", "OE_N", "three_state_enable"}})) {
            log_ << "every arc of the enable bench is left out by signoff/pending; it runs nothing\n";
            return;
        }
        const std::vector<Point> points = delay_points();
        struct Run {
            Point point;
            Pattern pattern;
        };
        std::vector<Run> runs;
        for (const Point& point : points)
            for (const Pattern& pattern : patterns(data_bits_)) {
                const std::map<std::string, double> loads = loads_at(point);
                const double settle = settle_time(loads);
                const double t1 = 0.4 * ns, t_disable = t1 + after_first_capture(side_ramp, loads);
                const double t_capture = t_disable + 0.3 * ns;
                // the pull has let go of every output 200 ps before OE_N's ramp starts, however slow
                const double t_release = t_capture + settle;
                const double t2 = t_release + side_ramp / 2 + enable_float_time + ramp(point.first) / 2;
                std::map<std::string, Wave> waves = rest_waves();
                waves["OE_N"].to(t_disable, vdd_, side_ramp).to(t2, 0, ramp(point.first));
                waves["CLK"]
                    .to(t1, vdd_, side_ramp)
                    .to(t1 + clock_high, 0, side_ramp)
                    .to(t_capture, vdd_, side_ramp)
                    .to(t_capture + clock_high, 0, side_ramp);
                std::string extra = fmt::format("VHOLD hold 0 PWL(0 0 {} 0 {} 1 {} 1 {} 0)",
                                                spice_number(t_disable - 0.2 * ns), spice_number(t_disable - 0.17 * ns),
                                                spice_number(t_release - side_ramp / 2),
                                                spice_number(t_release + side_ramp / 2)) +
                                    "\n";
                std::vector<Measure> measures;
                const double after = edge_start(t2, point.first);
                for (int k = 0; k < data_bits_; ++k) {
                    const bool rise = pattern.rises(k);
                    waves[bit("D", k)].start = rise ? 0 : vdd_;
                    waves[bit("D", k)].to(t1 + data_change, rise ? vdd_ : 0, side_ramp);
                    const std::string q = port_node(bit("Q", k));
                    // the pull toward the rail the output leaves
                    extra += fmt::format("BH{0} {0} 0 I='v(hold)*(v({0})-{1})/{2}'\n", q, rise ? "0" : spice_number(vdd_),
                                         spice_number(hold_resistance));
                    for (Measure& m : edge_measures(fmt::format("q{}", k), port_node("OE_N"), false, q, rise, after))
                        measures.push_back(m);
                }
                std::vector<std::tuple<std::string, std::string, std::string>> arcs;
                for (int k = 0; k < data_bits_; ++k)
                    arcs.emplace_back(bit("Q", k), "OE_N", "three_state_enable");
                const double stop = t2 + ramp(point.first) + settle_factor * expected(arcs, point.first, loads);
                simulate(fmt::format("enable.p{}.{}", point.index + 1, pattern.name), waves, loads, extra, measures, stop);
                runs.push_back({point, pattern});
            }
        const std::vector<spice::PointResult> results = flush();
        for (std::size_t r = 0; r < runs.size(); ++r)
            for (int k = 0; k < data_bits_; ++k) {
                const std::string tag = fmt::format("q{}", k);
                const bool rise = runs[r].pattern.rises(k);
                record(bit("Q", k), "OE_N", "three_state_enable", rise ? "cell_rise" : "cell_fall", runs[r].point,
                       results[r].at("tout_" + tag) - results[r].at("tin_" + tag));
                record(bit("Q", k), "OE_N", "three_state_enable", rise ? "rise_transition" : "fall_transition",
                       runs[r].point, results[r].at("slew_" + tag));
            }
        const auto load = [&](const std::string& pin, const Point& point) {
            return output_load(pin, "OE_N", "three_state_enable", point.second);
        };
        judge_class("enable", bus_bits("Q", data_bits_), "OE_N", "three_state_enable",
                    {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}, points, load);
    }

    // --- OE_N to Q[k], disable

    // Each output is driven against a pull to the other rail when OE_N disables it. The delay is
    // the time until the output has moved 10 percent of the swing, less the time the pull alone
    // needs, which a second deck of the disabled read ports with their own output trees gives; the
    // transition is the pulled output's, between the slew thresholds. This is the cell library's
    // definition of the disable arc.
    void disable()
    {
        if (every_arc_listed({{"Q", "OE_N", "three_state_disable"}})) {
            log_ << "every arc of the disable bench is left out by signoff/pending; it runs nothing\n";
            return;
        }
        const std::vector<Point> points = delay_points();
        struct Run {
            Point point;
            Pattern pattern;
            double t2;
            std::map<std::string, double> loads;
        };
        std::vector<Run> runs;
        for (const Point& point : points)
            for (const Pattern& pattern : patterns(data_bits_)) {
                const std::map<std::string, double> loads = loads_at(point);
                const double t1 = 0.4 * ns, t2 = t1 + after_first_capture(point.first, loads);
                std::map<std::string, Wave> waves = rest_waves();
                waves["CLK"].to(t1, vdd_, side_ramp).to(t1 + clock_high, 0, side_ramp);
                waves["OE_N"].to(t2, vdd_, ramp(point.first));
                std::string extra;
                std::vector<Measure> measures;
                const double before = t2 - ramp(point.first) / 2 - 1 * ps;
                measures.push_back({"tin", fmt::format("when v({})={} rise=1 td={}", port_node("OE_N"), spice_number(half_),
                                                       spice_number(before))});
                for (int k = 0; k < data_bits_; ++k) {
                    // a bit that holds 0 is pulled up and gives cell_rise
                    const bool holds_one = !pattern.rises(k);
                    waves[bit("D", k)].start = holds_one ? vdd_ : 0;
                    const std::string q = port_node(bit("Q", k));
                    extra += fmt::format("RP{0} {0} {1} {2}\n", q, holds_one ? "0" : "vdd", spice_number(pull_resistance));
                    measures.push_back({fmt::format("held_q{}", k), fmt::format("find v({}) at={}", q, spice_number(before))});
                    const std::string direction = holds_one ? "fall" : "rise";
                    const double first = holds_one ? upper_ : lower_, second = holds_one ? lower_ : upper_;
                    measures.push_back({fmt::format("slew_q{}", k),
                                        fmt::format("trig v({0}) val={1} {3}=1 td={4} targ v({0}) val={2} {3}=1 td={4}", q,
                                                    spice_number(first), spice_number(second), direction,
                                                    spice_number(before))});
                }
                std::vector<std::tuple<std::string, std::string, std::string>> arcs;
                for (int k = 0; k < data_bits_; ++k)
                    arcs.emplace_back(bit("Q", k), "OE_N", "three_state_disable");
                const double stop = t2 + ramp(point.first) + 2 * expected(arcs, point.first, loads);
                // the moved levels are measured after the held ones are known, in the same run
                simulate(fmt::format("disable.p{}.{}", point.index + 1, pattern.name), waves, loads, extra,
                         with_moves(measures, pattern, before), stop);
                runs.push_back({point, pattern, t2, loads});
            }
        const std::vector<spice::PointResult> results = flush();

        // the pull alone, from each output's held level, each read port's A at that level as the
        // cell library's pull-alone instance has it
        for (std::size_t r = 0; r < runs.size(); ++r) {
            std::string circuits;
            std::vector<Measure> measures;
            double longest = 0;
            for (int k = 0; k < data_bits_; ++k) {
                const bool holds_one = !runs[r].pattern.rises(k);
                const double held = results[r].at(fmt::format("held_q{}", k));
                const double target = holds_one ? held - move_fraction * vdd_ : held + move_fraction * vdd_;
                const std::string z = fmt::format("z{}", k), m = fmt::format("m{}", k);
                circuits += charlib::instance_line(fmt::format("XP{}", k), read_port_cell(),
                                                   read_port_pins(), {{"A", holds_one ? "hi" : "0"}, {"TE_B", "hi"}, {"Z", z}}) +
                            "\n";
                circuits += fmt::format("XW{} {} {} {}\n", k, z, m, gencase::wire_subcircuit(bit("Q", k)));
                circuits += fmt::format("RP{0} {0} {1} {2}\n", m, holds_one ? "0" : "vdd", spice_number(pull_resistance));
                circuits += fmt::format("CL{0} {0} 0 {1}\n", m, spice_number(runs[r].loads.at(bit("Q", k))));
                circuits += fmt::format(".ic v({})={}\n", m, spice_number(held));
                measures.push_back({fmt::format("pull_q{}", k), fmt::format("when v({})={} {}=1", m, spice_number(target),
                                                                             holds_one ? "fall" : "rise")});
                const double total = runs[r].loads.at(bit("Q", k)) + 100e-15;
                longest = std::max(longest, pull_resistance * total);
            }
            spice::RunRequest request;
            request.name = fmt::format("disable.p{}.{}.pull", runs[r].point.index + 1, runs[r].pattern.name);
            std::string measure_lines;
            for (const Measure& measure : measures) {
                measure_lines += "meas tran " + measure.name + " " + measure.line + "\n";
                request.measures.push_back(measure.name);
            }
            request.deck_text = pull_deck_->render({{"name", request.name},
                                                    {"header", fs::absolute(header_).string()},
                                                    {"netlist", fs::absolute(netlist_).string()},
                                                    {"vdd", spice_number(vdd_)},
                                                    {"circuits", circuits},
                                                    {"step", spice_number(options_.step)},
                                                    {"stop", spice_number(longest)},
                                                    {"measures", measure_lines}});
            request.points = 1;
            pending_.push_back(request);
        }
        const std::vector<spice::PointResult> pulls = flush();
        for (std::size_t r = 0; r < runs.size(); ++r)
            for (int k = 0; k < data_bits_; ++k) {
                const bool holds_one = !runs[r].pattern.rises(k);
                const double moved = results[r].at(fmt::format("moved_q{}", k)) - results[r].at("tin");
                const double pull = pulls[r].at(fmt::format("pull_q{}", k));
                record(bit("Q", k), "OE_N", "three_state_disable", holds_one ? "cell_fall" : "cell_rise", runs[r].point,
                       moved - pull);
                record(bit("Q", k), "OE_N", "three_state_disable", holds_one ? "fall_transition" : "rise_transition",
                       runs[r].point, results[r].at(fmt::format("slew_q{}", k)));
            }
        const auto load = [&](const std::string& pin, const Point& point) {
            return output_load(pin, "OE_N", "three_state_disable", point.second);
        };
        judge_class("disable", bus_bits("Q", data_bits_), "OE_N", "three_state_disable",
                    {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}, points, load);
    }

    // the move of each output by 10 percent of the swing from its held level, found in the deck
    std::vector<Measure> with_moves(std::vector<Measure> measures, const Pattern& pattern, double before)
    {
        for (int k = 0; k < data_bits_; ++k) {
            const bool holds_one = !pattern.rises(k);
            const std::string q = port_node(bit("Q", k));
            measures.push_back({"", fmt::format("let target_q{0} = held_q{0} {1} {2}", k, holds_one ? "-" : "+",
                                                spice_number(move_fraction * vdd_))});
            measures.push_back({fmt::format("moved_q{}", k), fmt::format("when v({})=$&target_q{} {}=1 td={}", q, k,
                                                                         holds_one ? "fall" : "rise",
                                                                         spice_number(before))});
        }
        return measures;
    }

    std::string read_port_cell() const { return block_.description.cells.at("read_port"); }
    std::vector<std::string> read_port_pins() const
    {
        return charlib::read_subckt_pins(kit_.cell_spice(), read_port_cell());
    }

    // --- A[j] to AQ[j] while ALE is high, and ALE to AQ[j]

    // ALE is high, A[j] moves and AQ[j] follows; ALE then closes, A[j] moves back, and ALE opens
    // again, so that AQ[j] follows the gate in the other direction.
    void latch()
    {
        if (every_arc_listed({{"AQ", "A", "combinational"}, {"AQ", "ALE", "rising_edge"}})) {
            log_ << "every arc of the latch bench is left out by signoff/pending; it runs nothing\n";
            return;
        }
        const std::vector<Point> points = delay_points();
        struct Run {
            Point point;
            Pattern pattern;
        };
        std::vector<Run> runs;
        for (const Point& point : points)
            for (const Pattern& pattern : patterns(address_bits_)) {
                std::map<std::string, double> loads = loads_at(point);
                std::vector<std::tuple<std::string, std::string, std::string>> data_arcs, gate_arcs;
                for (int j = 0; j < address_bits_; ++j) {
                    data_arcs.emplace_back(bit("AQ", j), bit("A", j), "combinational");
                    gate_arcs.emplace_back(bit("AQ", j), "ALE", "rising_edge");
                }
                const double t2 = std::max(1 * ns, reset_release + side_ramp + ramp(point.first) / 2 + 0.2 * ns);
                const double t_close = t2 + ramp(point.first) + settle_factor * expected(data_arcs, point.first, loads);
                // A moves back while ALE is closed, and ALE opens after it, whatever its slew
                const double t_open = t_close + side_ramp + 0.5 * ns + ramp(point.first) / 2;
                std::map<std::string, Wave> waves = rest_waves();
                waves["ALE"].start = vdd_;
                waves["ALE"].to(t_close, 0, side_ramp).to(t_open, vdd_, ramp(point.first));
                std::vector<Measure> measures;
                for (int j = 0; j < address_bits_; ++j) {
                    const bool rise = pattern.rises(j);
                    waves[bit("A", j)].start = rise ? 0 : vdd_;
                    waves[bit("A", j)].to(t2, rise ? vdd_ : 0, ramp(point.first)).to(t_close + 0.2 * ns, rise ? 0 : vdd_,
                                                                                      side_ramp);
                    const std::string aq = port_node(bit("AQ", j));
                    for (Measure& m : edge_measures(fmt::format("a{}", j), port_node(bit("A", j)), rise, aq, rise,
                                                    edge_start(t2, point.first)))
                        measures.push_back(m);
                    for (Measure& m : edge_measures(fmt::format("g{}", j), port_node("ALE"), true, aq, !rise,
                                                    edge_start(t_open, point.first)))
                        measures.push_back(m);
                }
                const double stop = t_open + ramp(point.first) + settle_factor * expected(gate_arcs, point.first, loads);
                simulate(fmt::format("latch.p{}.{}", point.index + 1, pattern.name), waves, loads, "", measures, stop);
                runs.push_back({point, pattern});
            }
        const std::vector<spice::PointResult> results = flush();
        for (std::size_t r = 0; r < runs.size(); ++r)
            for (int j = 0; j < address_bits_; ++j) {
                const bool rise = runs[r].pattern.rises(j);
                const std::string aq = bit("AQ", j), a = fmt::format("a{}", j), g = fmt::format("g{}", j);
                record(aq, bit("A", j), "combinational", rise ? "cell_rise" : "cell_fall", runs[r].point,
                       results[r].at("tout_" + a) - results[r].at("tin_" + a));
                record(aq, bit("A", j), "combinational", rise ? "rise_transition" : "fall_transition", runs[r].point,
                       results[r].at("slew_" + a));
                record(aq, "ALE", "rising_edge", rise ? "cell_fall" : "cell_rise", runs[r].point,
                       results[r].at("tout_" + g) - results[r].at("tin_" + g));
                record(aq, "ALE", "rising_edge", rise ? "fall_transition" : "rise_transition", runs[r].point,
                       results[r].at("slew_" + g));
            }
        const std::vector<std::string> all = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
        for (int j = 0; j < address_bits_; ++j) {
            const std::string aq = bit("AQ", j);
            judge_class("latch_data", {aq}, bit("A", j), "combinational", all, points, [&](const std::string& pin, const Point& p) {
                return output_load(pin, bit("A", j), "combinational", p.second);
            });
        }
        judge_class("latch_gate", bus_bits("AQ", address_bits_), "ALE", "rising_edge", all, points,
                    [&](const std::string& pin, const Point& p) { return output_load(pin, "ALE", "rising_edge", p.second); });
    }

    // --- D[k] and SI setup and hold to CLK, as pairs

    // A data pin and the flop that receives it, whose own pins judge the pair
    struct Receiver {
        std::string port, instance;
    };

    // A setup captures the new D, so the flop holds its complement before the edge; a hold must
    // keep the old D, so the flop holds the complement of the old one. Each receiver's data edge
    // sits at its own table value plus or minus the bound, every receiver in one transient. SE is
    // high, so that the scan bit takes SI.
    void constraint_pairs(bool setup)
    {
        const std::string type = setup ? "setup_rising" : "hold_rising";
        std::vector<Receiver> receivers;
        for (int k = 0; k < data_bits_; ++k)
            receivers.push_back({bit("D", k), fmt::format("storage_{}", k)});
        receivers.push_back({"SI", "scan_bit"});
        receivers.erase(std::remove_if(receivers.begin(), receivers.end(),
                                       [&](const Receiver& receiver) { return !judged_pin(receiver.port); }),
                        receivers.end());
        if (receivers.empty())
            throw ReferenceError(fmt::format("the {} bench judges none of the pins named", setup ? "setup" : "hold"));
        const int count = static_cast<int>(receivers.size());
        const std::vector<Point> points = constraint_points();
        struct Case {
            Point point;
            bool data_rise;
            std::vector<double> values;        // table value of each bit, nan where the arc is left out
        };
        std::vector<Case> cases;
        for (const Point& point : points)
            for (const bool data_rise : {true, false}) {
                Case c{point, data_rise, {}};
                for (const Receiver& receiver : receivers) {
                    const charlib::Table2D* table =
                        arc_table(receiver.port, "CLK", type, data_rise ? "rise_constraint" : "fall_constraint");
                    c.values.push_back(table ? lookup(*table, point, receiver.port) : std::nan(""));
                }
                if (std::all_of(c.values.begin(), c.values.end(), [](double v) { return std::isnan(v); }))
                    continue;
                cases.push_back(c);
            }
        if (cases.empty()) {
            log_ << fmt::format("every {} arc is left out by signoff/pending; no pair is run\n", type);
            return;
        }

        // every edge of the first capture has ended by t_free; the measured edge t2 leaves room for
        // a data edge far ahead of it, which gives each flop's own clock to Q
        const double t1 = 0.4 * ns, t_free = t1 + data_change + 0.3 * ns;
        auto far_of = [&](const Case& c) { return 1 * ns + ramp(c.point.first); };
        auto edge_of = [&](const Case& c) {
            return std::max(t_free + far_of(c) + ramp(c.point.first) / 2, t_free + ramp(c.point.second) / 2) + 0.1 * ns;
        };
        auto stored_before = [&](bool data_rise) { return setup ? !data_rise : data_rise; };
        auto q_rises = [&](bool data_rise) { return setup ? data_rise : !data_rise; };
        auto waves_for = [&](const Case& c, const std::vector<double>& separations) {
            std::map<std::string, Wave> waves = rest_waves();
            waves["SE"].start = vdd_;
            const bool before = stored_before(c.data_rise);
            const double t2 = edge_of(c), data_ramp = ramp(c.point.first);
            waves["CLK"].to(t1, vdd_, side_ramp).to(t1 + clock_high, 0, side_ramp).to(t2, vdd_, ramp(c.point.second));
            for (int k = 0; k < count; ++k) {
                Wave& d = waves[receivers[k].port];
                const double old_level = c.data_rise ? 0 : vdd_, new_level = c.data_rise ? vdd_ : 0;
                // the stored state from the first edge, then D at the old level, then the tested edge
                d.start = before ? vdd_ : 0;
                if ((before ? vdd_ : 0) != old_level)
                    d.to(t1 + data_change, old_level, side_ramp);
                const double at = setup ? t2 - separations[k] : t2 + separations[k];
                d.to(at, new_level, data_ramp);
            }
            return waves;
        };

        // reference runs: D far from the edge, each flop's own clock to Q
        for (const Case& c : cases) {
            const double t2 = edge_of(c), far = far_of(c);
            std::vector<double> separations(count, far);
            std::vector<Measure> measures;
            for (int k = 0; k < count; ++k) {
                const std::string storage = receivers[k].instance;
                measures.push_back({fmt::format("pin{}", k), fmt::format("when v({})={} rise=1 td={}",
                                                                          pin_node(storage, "CLK"), spice_number(half_),
                                                                          spice_number(edge_start(t2, c.point.second)))});
                measures.push_back({fmt::format("q{}", k), fmt::format("when v({})={} {}=1 td={}", pin_node(storage, "Q"),
                                                                        spice_number(output_half_),
                                                                        q_rises(c.data_rise) ? "rise" : "fall",
                                                                        spice_number(edge_start(t2, c.point.second)))});
            }
            simulate(fmt::format("{}.p{}.{}.reference", setup ? "setup" : "hold", c.point.index + 1,
                                 c.data_rise ? "rise" : "fall"),
                     waves_for(c, separations), loads_for_constraints(), "", measures, t2 + far + 4 * ns);
        }
        const std::vector<spice::PointResult> references = flush();

        // the pairs
        struct Judged {
            std::vector<double> limit, end;
        };
        std::vector<Judged> windows;
        for (std::size_t i = 0; i < cases.size(); ++i) {
            const Case& c = cases[i];
            const double t2 = edge_of(c), far = far_of(c);
            Judged judged;
            double stop = 0;
            for (int k = 0; k < count; ++k) {
                const double pin = references[i].at(fmt::format("pin{}", k));
                const double delay = references[i].at(fmt::format("q{}", k)) - pin;
                judged.limit.push_back(pin + push_out * delay);
                // the later test edge, at the flop's own clock pin or at the data port
                const double data_edge = setup ? 0 : t2 + (std::isnan(c.values[k]) ? far : c.values[k]);
                judged.end.push_back(std::max(pin, data_edge) + window_delays * delay);
                stop = std::max(stop, judged.end.back());
            }
            windows.push_back(judged);
            for (const double side : {+1.0, -1.0}) {
                std::vector<double> separations;
                for (int k = 0; k < count; ++k)
                    separations.push_back(std::isnan(c.values[k]) ? far : c.values[k] + side * constraint_bound);
                std::vector<Measure> measures;
                for (int k = 0; k < count; ++k) {
                    const std::string q = pin_node(receivers[k].instance, "Q");
                    measures.push_back({fmt::format("at_limit{}", k), fmt::format("find v({}) at={}", q,
                                                                                   spice_number(judged.limit[k]))});
                    measures.push_back({fmt::format("at_end{}", k), fmt::format("find v({}) at={}", q,
                                                                                 spice_number(judged.end[k]))});
                }
                simulate(fmt::format("{}.p{}.{}.{}", setup ? "setup" : "hold", c.point.index + 1,
                                     c.data_rise ? "rise" : "fall", side > 0 ? "safe" : "unsafe"),
                         waves_for(c, separations), loads_for_constraints(), "", measures, stop + 0.1 * ns);
            }
        }
        const std::vector<spice::PointResult> pairs = flush();
        std::vector<int> failed(count, 0), judged_pairs(count, 0);
        for (std::size_t i = 0; i < cases.size(); ++i)
            for (int k = 0; k < count; ++k) {
                if (std::isnan(cases[i].values[k]))
                    continue;
                const bool rise = q_rises(cases[i].data_rise);
                const double value = cases[i].values[k];
                const PairOutcome outcome = judge_pair(value, [&](double separation) {
                    // the safe run holds the value plus the bound, the unsafe one the value less it
                    const spice::PointResult& run = pairs[2 * i + (separation > value ? 0 : 1)];
                    return captured(rise, run.at(fmt::format("at_limit{}", k)), run.at(fmt::format("at_end{}", k)), vdd_);
                });
                ++judged_pairs[k];
                if (!outcome.separates()) {
                    ++failed[k];
                    log_ << fmt::format("{} {} {} at point {}: {:.2f} ps does not separate, {}\n", receivers[k].port, type,
                                        cases[i].data_rise ? "rise" : "fall", cases[i].point.index + 1,
                                        cases[i].values[k] / ps, outcome.miss());
                }
            }
        for (int k = 0; k < count; ++k) {
            if (judged_pairs[k] == 0) {
                log_ << fmt::format("{} {} is left out by signoff/pending and not judged\n", receivers[k].port, type);
                continue;
            }
            out_ << fmt::format("{}_{}_failed_pairs = {}\n", setup ? "setup" : "hold", figure_tag(receivers[k].port),
                                failed[k]);
        }
    }

    double lookup(const charlib::Table2D& table, const Point& point, const std::string& pin) const
    {
        try {
            return table.interpolate(point.first, point.second);
        } catch (const charlib::Error& error) {
            throw ReferenceError(fmt::format("{} at point {}: {}", pin, point.index + 1, error.what()));
        }
    }

    std::map<std::string, double> loads_for_constraints() const
    {
        std::map<std::string, double> loads;
        for (int k = 0; k < data_bits_; ++k)
            loads[bit("Q", k)] = 5e-15;
        for (int j = 0; j < address_bits_; ++j)
            loads[bit("AQ", j)] = 5e-15;
        loads["SO"] = 5e-15;
        return loads;
    }

    // --- pairs of WE, SE, RESET_B, A[j] and the pulse widths

    // The rule of a receiver's cell library constraint
    enum class PairRule { push_out, held_value, glitch, pulse_height };

    // One receiver in one transient of a pair. Its reference delay runs from its own trigger pin
    // to its own output in a reference run, and its push-out limit from the trigger's crossing
    // there, as in the D[k] pairs. A trigger edge that moves with the separation (A[j] at a latch)
    // is timed in each side run instead. The judged window ends four reference delays after the
    // later test edge at the ports.
    struct Watch {
        std::string instance, trigger_pin, output_pin;
        bool trigger_rise = true;
        bool output_rise = true;               // the reference edge, and the captured edge of a push-out
        PairRule rule = PairRule::push_out;
        std::size_t reference = 0;             // the reference run that times it
        std::array<double, 2> later{};         // the later test edge of the safe and the unsafe side
        bool trigger_moves = false;
        double trigger_time = 0, delay = 0;    // from the reference run
        // the clock gate: judged at least until this long after its trigger's crossing, the end of
        // CLK's high phase as the cell library's rule for the clock gate takes it
        double through_high = 0;
    };

    // A reference run, or a run at both sides of a pair. The edges before `quiet` set the block up,
    // and the first crossing after it of a watched pin is the tested one.
    struct PairRun {
        std::string name;
        std::array<std::map<std::string, Wave>, 2> waves;   // safe and unsafe side; a reference has the first
        double quiet = 0;
        double stop = 0;                       // of a reference; a side run ends after its windows
        std::vector<Watch> watches;            // of a side run
    };

    // A pair at one table value, judged at the watches of one or more side runs
    struct Pair {
        std::string figure, label;
        double value = 0;
        std::vector<std::pair<std::size_t, std::size_t>> watches;   // side run, watch
    };

    struct PairPlan {
        std::vector<PairRun> references, runs;
        std::map<std::string, std::size_t> reference_names;
        std::vector<Pair> pairs;
        std::vector<std::string> figures;      // in print order; one with no pair is not printed

        // a reference run by name, made once, so that the cases of a class can share one
        std::size_t reference(const std::string& name, const std::function<PairRun()>& make)
        {
            const auto found = reference_names.find(name);
            if (found != reference_names.end())
                return found->second;
            references.push_back(make());
            references.back().name = name;
            reference_names[name] = references.size() - 1;
            return references.size() - 1;
        }
    };

    std::string crossing(const std::string& instance, const std::string& pin, double level, bool rise,
                         double after) const
    {
        return fmt::format("when v({})={} {}=1 td={}", pin_node(instance, pin), spice_number(level),
                           rise ? "rise" : "fall", spice_number(after));
    }

    // Runs the reference runs of a plan and then both sides of its side runs, prints the failed
    // pairs of each figure and logs each pair that does not separate with its receivers' levels
    void run_plan(PairPlan& plan)
    {
        // reference delays, one measure a receiver and reference run
        std::vector<std::map<std::string, std::vector<Watch*>>> timed(plan.references.size());
        for (PairRun& run : plan.runs)
            for (Watch& watch : run.watches)
                timed.at(watch.reference)[fmt::format("{}/{}/{}/{}/{}", watch.instance, watch.trigger_pin,
                                                      watch.trigger_rise, watch.output_pin, watch.output_rise)]
                    .push_back(&watch);
        for (std::size_t r = 0; r < plan.references.size(); ++r) {
            const PairRun& reference = plan.references[r];
            std::vector<Measure> measures;
            std::size_t n = 0;
            for (const auto& [key, watches] : timed[r]) {
                const Watch& watch = *watches.front();
                measures.push_back({fmt::format("trig{}", n), crossing(watch.instance, watch.trigger_pin, half_,
                                                                       watch.trigger_rise, reference.quiet)});
                measures.push_back({fmt::format("out{}", n), crossing(watch.instance, watch.output_pin, output_half_,
                                                                      watch.output_rise, reference.quiet)});
                ++n;
            }
            simulate(reference.name, reference.waves[0], loads_for_constraints(), "", measures, reference.stop);
        }
        const std::vector<spice::PointResult> references = flush();
        for (std::size_t r = 0; r < plan.references.size(); ++r) {
            std::size_t n = 0;
            for (const auto& [key, watches] : timed[r]) {
                const Watch& watch = *watches.front();
                const double delay = references[r].at(fmt::format("out{}", n)) - references[r].at(fmt::format("trig{}", n));
                if (!(delay > 0))
                    throw ReferenceError(fmt::format("{}: {} of {} crosses {:.2f} ps after its own {}",
                                                     plan.references[r].name, watch.output_pin, watch.instance,
                                                     delay / ps, watch.trigger_pin));
                for (Watch* each : watches) {
                    each->trigger_time = references[r].at(fmt::format("trig{}", n));
                    each->delay = delay;
                }
                ++n;
            }
        }

        // both sides of every run
        for (const PairRun& run : plan.runs)
            for (const int side : {0, 1}) {
                std::vector<Measure> measures;
                double stop = 0;
                for (std::size_t n = 0; n < run.watches.size(); ++n) {
                    const Watch& watch = run.watches[n];
                    const std::string output = pin_node(watch.instance, watch.output_pin);
                    const double end = std::max(watch.later[side] + window_delays * watch.delay,
                                                watch.trigger_time + watch.through_high);
                    stop = std::max(stop, end);
                    std::string limit = spice_number(watch.trigger_time + push_out * watch.delay);
                    if (watch.trigger_moves) {
                        measures.push_back({fmt::format("trig{}", n), crossing(watch.instance, watch.trigger_pin, half_,
                                                                               watch.trigger_rise, run.quiet)});
                        measures.push_back({"", fmt::format("let limit{0} = trig{0} + {1}", n,
                                                            spice_number(push_out * watch.delay))});
                        limit = fmt::format("$&limit{}", n);
                    }
                    if (watch.rule == PairRule::push_out || watch.rule == PairRule::pulse_height)
                        measures.push_back({fmt::format("at_limit{}", n), fmt::format("find v({}) at={}", output, limit)});
                    switch (watch.rule) {
                    case PairRule::push_out:
                        measures.push_back({fmt::format("at_end{}", n), fmt::format("find v({}) at={}", output,
                                                                                     spice_number(end))});
                        break;
                    case PairRule::held_value:
                    case PairRule::glitch: {
                        const bool low = watch.rule == PairRule::glitch || watch.output_rise;
                        measures.push_back({fmt::format("extreme{}", n), fmt::format("{} v({}) from={} to={}",
                                                                                      low ? "max" : "min", output,
                                                                                      spice_number(run.quiet),
                                                                                      spice_number(end))});
                        break;
                    }
                    case PairRule::pulse_height:
                        measures.push_back({fmt::format("early{}", n), fmt::format("max v({}) from={} to={}", output,
                                                                                    spice_number(run.quiet), limit)});
                        measures.push_back({fmt::format("extreme{}", n), fmt::format("max v({}) from={} to={}", output,
                                                                                      spice_number(run.quiet),
                                                                                      spice_number(end))});
                        break;
                    }
                }
                simulate(run.name + (side == 0 ? ".safe" : ".unsafe"), run.waves[side], loads_for_constraints(), "",
                         measures, stop + 0.1 * ns);
            }
        const std::vector<spice::PointResult> sides = flush();

        // each receiver at each side, with the levels that decided it
        auto judge = [&](std::size_t r, int side, std::size_t n, std::string& levels) {
            const Watch& watch = plan.runs[r].watches[n];
            const spice::PointResult& result = sides.at(2 * r + side);
            auto level = [&](const char* name) { return result.at(fmt::format("{}{}", name, n)); };
            switch (watch.rule) {
            case PairRule::push_out:
                levels = fmt::format("{:.3f} V at the limit, {:.3f} V at the end", level("at_limit"), level("at_end"));
                return captured(watch.output_rise, level("at_limit"), level("at_end"), vdd_);
            case PairRule::held_value:
                levels = fmt::format("{} {:.3f} V", watch.output_rise ? "peak" : "least", level("extreme"));
                return held(!watch.output_rise, level("extreme"), vdd_);
            case PairRule::glitch:
                levels = fmt::format("peak {:.3f} V", level("extreme"));
                return glitch_free(level("extreme"), vdd_);
            case PairRule::pulse_height:
                levels = fmt::format("peak {:.3f} V by the limit, {:.3f} V at it, {:.3f} V in the window",
                                     level("early"), level("at_limit"), level("extreme"));
                return pulse_reached(level("early"), level("at_limit"), level("extreme"), vdd_);
            }
            throw ReferenceError("a receiver with no rule");
        };
        std::map<std::string, int> failed, judged;
        for (const Pair& pair : plan.pairs) {
            std::array<std::string, 2> report;
            auto works = [&](int side) {
                bool all = true;
                for (const auto& [r, n] : pair.watches) {
                    std::string levels;
                    const bool passes = judge(r, side, n, levels);
                    const Watch& watch = plan.runs[r].watches[n];
                    report[side] += fmt::format("\n  {} side, {} {} in {}: {}, {}", side == 0 ? "safe" : "unsafe",
                                                watch.instance, watch.output_pin, plan.runs[r].name,
                                                passes ? "works" : "fails", levels);
                    all = all && passes;
                }
                return all;
            };
            const PairOutcome outcome =
                judge_pair(pair.value, [&](double separation) { return works(separation > pair.value ? 0 : 1); });
            ++judged[pair.figure];
            if (!outcome.separates()) {
                ++failed[pair.figure];
                log_ << fmt::format("{}: {:.2f} ps does not separate, {}{}{}\n", pair.label, pair.value / ps,
                                    outcome.miss(), report[0], report[1]);
            }
        }
        for (const std::string& figure : plan.figures)
            if (judged[figure] > 0)
                out_ << fmt::format("{} = {}\n", figure, failed[figure]);
    }

    // a constraint table of a pair, or nullptr with a log line where signoff/pending leaves it out
    const charlib::Table2D* pair_table(const std::string& pin, const std::string& related, const std::string& type,
                                       const std::string& table) const
    {
        const charlib::Table2D* found = arc_table(pin, related, type, table);
        if (!found)
            log_ << fmt::format("{} to {} {} {} is left out by signoff/pending and not judged\n", related, pin, type,
                                table);
        return found;
    }

    // the measured edge of a pair, late enough after the set-up edges for a data edge far ahead
    // of it, as in the D[k] pairs
    struct PairTiming {
        double quiet = 0, far = 0, edge = 0;
    };
    PairTiming pair_timing(const Point& point, double quiet) const
    {
        PairTiming timing;
        timing.quiet = quiet;
        timing.far = 1 * ns + ramp(point.first);
        timing.edge = std::max(quiet + timing.far + ramp(point.first) / 2, quiet + ramp(point.second) / 2) + 0.1 * ns;
        return timing;
    }

    // a side run's waves at the table value plus and minus the bound
    static std::array<std::map<std::string, Wave>, 2> sides_of(
        double value, const std::function<std::map<std::string, Wave>(double)>& waves)
    {
        return {waves(value + constraint_bound), waves(value - constraint_bound)};
    }

    std::string point_label(const Point& point) const { return fmt::format("at point {}", point.index + 1); }

    // --- WE setup and hold to CLK

    // WE reaches the clock gate's GATE and the scan bit's D (SE low), and the macro writes the
    // larger constraint of the two, so the safe side must work at both and the unsafe side fail at
    // one. The scan bit holds the complement of what it must capture, and SI holds it too, as SCD
    // does in the cell library. GCLK must pulse where WE is high at the edge and stay low where it
    // is low. A gate that stays low has no edge of its own, so its window comes from the reference
    // with the same WE edge on the other side of CLK, where GCLK pulses.
    void write_enable_pairs()
    {
        PairPlan plan;
        plan.figures = {"we_setup_failed_pairs", "we_hold_failed_pairs"};
        std::map<std::pair<bool, bool>, const charlib::Table2D*> tables;
        for (const bool setup : {true, false})
            for (const bool rise : {true, false})
                tables[{setup, rise}] = pair_table("WE", "CLK", setup ? "setup_rising" : "hold_rising",
                                                   rise ? "rise_constraint" : "fall_constraint");
        for (const Point& point : constraint_points()) {
            // the scan bit stores the complement at t1, and the data take their old levels after it
            const double t1 = 0.4 * ns;
            const PairTiming timing = pair_timing(point, t1 + data_change + 0.3 * ns);
            const double edge = timing.edge;
            auto data_at = [&](bool setup, double separation) { return setup ? edge - separation : edge + separation; };
            auto waves = [&](bool setup, bool rise, double separation) {
                const double old_level = rise ? 0 : vdd_, new_level = rise ? vdd_ : 0;
                const double stored = vdd_ - (setup ? new_level : old_level);
                std::map<std::string, Wave> w = rest_waves();
                w["CLK"].to(t1, vdd_, side_ramp).to(t1 + clock_high, 0, side_ramp).to(edge, vdd_, ramp(point.second));
                w["SI"].start = stored;
                w["WE"] = Wave{};
                w["WE"].start = stored;
                if (stored != old_level)
                    w["WE"].to(t1 + data_change, old_level, side_ramp);
                w["WE"].to(data_at(setup, separation), new_level, ramp(point.first));
                return w;
            };
            auto reference = [&](bool setup, bool rise) {
                return plan.reference(fmt::format("we.p{}.{}.{}.reference", point.index + 1, setup ? "setup" : "hold",
                                                  rise ? "rise" : "fall"),
                                      [&] {
                                          PairRun run;
                                          run.waves[0] = waves(setup, rise, timing.far);
                                          run.quiet = timing.quiet;
                                          run.stop = edge + timing.far + 4 * ns;
                                          return run;
                                      });
            };
            for (const bool setup : {true, false})
                for (const bool rise : {true, false}) {
                    const std::string type = setup ? "setup_rising" : "hold_rising";
                    const charlib::Table2D* table = tables.at({setup, rise});
                    if (!table)
                        continue;
                    const double value = lookup(*table, point, "WE");
                    PairRun run;
                    run.name = fmt::format("we.p{}.{}.{}", point.index + 1, setup ? "setup" : "hold", rise ? "rise" : "fall");
                    run.waves = sides_of(value, [&](double separation) { return waves(setup, rise, separation); });
                    run.quiet = timing.quiet;
                    const std::array<double, 2> later = {std::max(edge, data_at(setup, value + constraint_bound)),
                                                         std::max(edge, data_at(setup, value - constraint_bound))};
                    const bool gate_pulses = setup ? rise : !rise;
                    Watch gate{"clock_gate", "CLK", "GCLK", true, true, gate_pulses ? PairRule::push_out : PairRule::glitch,
                               gate_pulses ? reference(setup, rise) : reference(!setup, rise), later};
                    gate.through_high = charlib::ConstraintMethod{}.clock_high_phase;
                    Watch scan{"scan_bit", "CLK", "Q", true, setup == rise, PairRule::push_out, reference(setup, rise), later};
                    run.watches = {gate, scan};
                    plan.runs.push_back(run);
                    plan.pairs.push_back({setup ? "we_setup_failed_pairs" : "we_hold_failed_pairs",
                                          fmt::format("WE {} {} {}", type, rise ? "rise" : "fall", point_label(point)),
                                          value,
                                          {{plan.runs.size() - 1, 0}, {plan.runs.size() - 1, 1}}});
                }
        }
        run_plan(plan);
    }

    // --- SE setup and hold to CLK at the scan bit

    // SE selects SI or WE at the scan bit, which hold opposite levels, so the input selected at the
    // edge (by SE's new level for a setup, its old one for a hold) decides the captured value. As
    // in the cell library, a pair runs once capturing a 1 and once a 0, and both must work.
    void scan_enable_pairs()
    {
        PairPlan plan;
        plan.figures = {"se_setup_failed_pairs", "se_hold_failed_pairs"};
        std::map<std::pair<bool, bool>, const charlib::Table2D*> tables;
        for (const bool setup : {true, false})
            for (const bool rise : {true, false})
                tables[{setup, rise}] = pair_table("SE", "CLK", setup ? "setup_rising" : "hold_rising",
                                                   rise ? "rise_constraint" : "fall_constraint");
        for (const Point& point : constraint_points()) {
            // the scan bit stores the complement at t1, and the data take their old levels after it
            const double t1 = 0.4 * ns;
            const PairTiming timing = pair_timing(point, t1 + data_change + 0.3 * ns);
            const double edge = timing.edge;
            auto data_at = [&](bool setup, double separation) { return setup ? edge - separation : edge + separation; };
            auto waves = [&](bool setup, bool rise, bool capture_one, double separation) {
                const double old_level = rise ? 0 : vdd_, new_level = rise ? vdd_ : 0;
                const bool scan_selected = (setup ? new_level : old_level) > 0;
                const double captured_level = capture_one ? vdd_ : 0, stored = vdd_ - captured_level;
                std::map<std::string, Wave> w = rest_waves();
                w["CLK"].to(t1, vdd_, side_ramp).to(t1 + clock_high, 0, side_ramp).to(edge, vdd_, ramp(point.second));
                // both inputs give the first edge the complement, then the selected one moves
                w["SI"] = Wave{};
                w["WE"] = Wave{};
                w["SI"].start = w["WE"].start = stored;
                w[scan_selected ? "SI" : "WE"].to(t1 + data_change, captured_level, side_ramp);
                w["SE"].start = old_level;
                w["SE"].to(data_at(setup, separation), new_level, ramp(point.first));
                return w;
            };
            for (const bool setup : {true, false})
                for (const bool rise : {true, false}) {
                    const std::string type = setup ? "setup_rising" : "hold_rising";
                    const charlib::Table2D* table = tables.at({setup, rise});
                    if (!table)
                        continue;
                    const double value = lookup(*table, point, "SE");
                    const std::array<double, 2> later = {std::max(edge, data_at(setup, value + constraint_bound)),
                                                         std::max(edge, data_at(setup, value - constraint_bound))};
                    Pair pair{setup ? "se_setup_failed_pairs" : "se_hold_failed_pairs",
                              fmt::format("SE {} {} {}", type, rise ? "rise" : "fall", point_label(point)), value, {}};
                    for (const bool capture_one : {true, false}) {
                        const std::string name = fmt::format("se.p{}.{}.{}.capture_{}", point.index + 1,
                                                             setup ? "setup" : "hold", rise ? "rise" : "fall",
                                                             capture_one ? 1 : 0);
                        const std::size_t reference = plan.reference(name + ".reference", [&] {
                            PairRun run;
                            run.waves[0] = waves(setup, rise, capture_one, timing.far);
                            run.quiet = timing.quiet;
                            run.stop = edge + timing.far + 4 * ns;
                            return run;
                        });
                        PairRun run;
                        run.name = name;
                        run.waves = sides_of(value, [&](double separation) {
                            return waves(setup, rise, capture_one, separation);
                        });
                        run.quiet = timing.quiet;
                        run.watches = {Watch{"scan_bit", "CLK", "Q", true, capture_one, PairRule::push_out, reference, later}};
                        plan.runs.push_back(run);
                        pair.watches.push_back({plan.runs.size() - 1, 0});
                    }
                    plan.pairs.push_back(pair);
                }
        }
        run_plan(plan);
    }

    // --- RESET_B recovery and removal to CLK

    // RESET_B is one pin for every storage flop and the scan bit, which hold their reset 0 from the
    // start with D at 1 (WE high, SE low). Recovery releases RESET_B ahead of the CLK edge and
    // every flop must capture the 1 within its push-out limit; removal releases it after the edge
    // and every flop must hold its 0. The macro writes the worst flop, so the unsafe side must fail
    // at one flop at least. The reference, shared by both, releases RESET_B far ahead of the edge.
    void reset_pairs(bool recovery)
    {
        const std::string type = recovery ? "recovery_rising" : "removal_rising";
        const std::string figure = recovery ? "recovery_failed_pairs" : "removal_failed_pairs";
        PairPlan plan;
        plan.figures = {figure};
        std::vector<std::string> flops;
        for (int k = 0; k < data_bits_; ++k)
            flops.push_back(fmt::format("storage_{}", k));
        flops.push_back("scan_bit");
        const charlib::Table2D* table = pair_table("RESET_B", "CLK", type, "rise_constraint");
        for (const Point& point : constraint_points()) {
            if (!table)
                continue;
            const double value = lookup(*table, point, "RESET_B");
            const PairTiming timing = pair_timing(point, 0.4 * ns);
            const double quiet = timing.quiet, far = timing.far, edge = timing.edge;
            auto release_at = [&](double separation) { return recovery ? edge - separation : edge + separation; };
            auto waves = [&](double release) {
                std::map<std::string, Wave> w = rest_waves();
                w["RESET_B"] = Wave{};
                w["RESET_B"].to(release, vdd_, ramp(point.first));
                w["CLK"].to(edge, vdd_, ramp(point.second));
                for (int k = 0; k < data_bits_; ++k)
                    w[bit("D", k)].start = vdd_;
                return w;
            };
            const std::size_t reference = plan.reference(fmt::format("reset.p{}.reference", point.index + 1), [&] {
                PairRun run;
                run.waves[0] = waves(edge - far);
                run.quiet = quiet;
                run.stop = edge + far + 4 * ns;
                return run;
            });
            PairRun run;
            run.name = fmt::format("{}.p{}", recovery ? "recovery" : "removal", point.index + 1);
            run.waves = sides_of(value, [&](double separation) { return waves(release_at(separation)); });
            run.quiet = quiet;
            const std::array<double, 2> later = {std::max(edge, release_at(value + constraint_bound)),
                                                 std::max(edge, release_at(value - constraint_bound))};
            Pair pair{figure, fmt::format("RESET_B {} {}", type, point_label(point)), value, {}};
            for (const std::string& flop : flops) {
                run.watches.push_back(Watch{flop, "CLK", "Q", true, true,
                                            recovery ? PairRule::push_out : PairRule::held_value, reference, later});
                pair.watches.push_back({plan.runs.size(), run.watches.size() - 1});
            }
            plan.runs.push_back(run);
            plan.pairs.push_back(pair);
        }
        run_plan(plan);
    }

    // --- A[j] setup and hold to ALE falling

    // Every address latch has its own A[j] at its own table value, in one transient. ALE is high,
    // so AQ[j] follows A[j], until ALE falls. A setup is judged by the push-out of D to Q from the
    // latch's own D crossing while GATE is open, and a hold by Q keeping its old level through the
    // window after GATE closes. The reference moves every A[j] far ahead of ALE's fall, which times
    // D to Q with the latch open for both.
    void address_pairs()
    {
        PairPlan plan;
        for (const bool setup : {true, false})
            for (int j = 0; j < address_bits_; ++j)
                plan.figures.push_back(
                    fmt::format("address_{}_{}_failed_pairs", setup ? "setup" : "hold", figure_tag(bit("A", j))));
        std::map<std::tuple<bool, bool, int>, const charlib::Table2D*> tables;
        for (const bool rise : {true, false})
            for (const bool setup : {true, false})
                for (int j = 0; j < address_bits_; ++j)
                    tables[{rise, setup, j}] = pair_table(bit("A", j), "ALE", setup ? "setup_falling" : "hold_falling",
                                                          rise ? "rise_constraint" : "fall_constraint");
        for (const Point& point : constraint_points()) {
            const PairTiming timing = pair_timing(point, 0.4 * ns);
            const double quiet = timing.quiet, far = timing.far, edge = timing.edge;
            auto data_at = [&](bool setup, double separation) { return setup ? edge - separation : edge + separation; };
            auto waves = [&](bool setup, bool rise, const std::vector<double>& separations) {
                std::map<std::string, Wave> w = rest_waves();
                w["ALE"].start = vdd_;
                w["ALE"].to(edge, 0, ramp(point.second));
                for (int j = 0; j < address_bits_; ++j) {
                    w[bit("A", j)].start = rise ? 0 : vdd_;
                    w[bit("A", j)].to(data_at(setup, separations[j]), rise ? vdd_ : 0, ramp(point.first));
                }
                return w;
            };
            for (const bool rise : {true, false})
                for (const bool setup : {true, false}) {
                    const std::string type = setup ? "setup_falling" : "hold_falling";
                    std::vector<double> values;
                    for (int j = 0; j < address_bits_; ++j) {
                        const charlib::Table2D* table = tables.at({rise, setup, j});
                        values.push_back(table ? lookup(*table, point, bit("A", j)) : std::nan(""));
                    }
                    if (std::all_of(values.begin(), values.end(), [](double v) { return std::isnan(v); }))
                        continue;
                    const std::size_t reference =
                        plan.reference(fmt::format("address.p{}.{}.reference", point.index + 1, rise ? "rise" : "fall"), [&] {
                            PairRun run;
                            run.waves[0] = waves(true, rise, std::vector<double>(address_bits_, far));
                            run.quiet = quiet;
                            run.stop = edge + 4 * ns;
                            return run;
                        });
                    PairRun run;
                    run.name = fmt::format("address.p{}.{}.{}", point.index + 1, setup ? "setup" : "hold",
                                           rise ? "rise" : "fall");
                    run.quiet = quiet;
                    for (const int side : {0, 1}) {
                        std::vector<double> separations;
                        for (int j = 0; j < address_bits_; ++j) {
                            // a bit whose arc is left out moves as in the reference
                            separations.push_back(std::isnan(values[j]) ? (setup ? far : -far)
                                                                        : values[j] + (side == 0 ? 1 : -1) * constraint_bound);
                        }
                        run.waves[side] = waves(setup, rise, separations);
                    }
                    std::vector<Pair> pairs;
                    for (int j = 0; j < address_bits_; ++j) {
                        if (std::isnan(values[j]))
                            continue;
                        const std::array<double, 2> later = {std::max(edge, data_at(setup, values[j] + constraint_bound)),
                                                             std::max(edge, data_at(setup, values[j] - constraint_bound))};
                        run.watches.push_back(Watch{fmt::format("address_latch_{}", j), "D", "Q", rise, rise,
                                                    setup ? PairRule::push_out : PairRule::held_value, reference, later,
                                                    setup});
                        plan.pairs.push_back({fmt::format("address_{}_{}_failed_pairs", setup ? "setup" : "hold",
                                                          figure_tag(bit("A", j))),
                                              fmt::format("{} {} {} {}", bit("A", j), type, rise ? "rise" : "fall",
                                                          point_label(point)),
                                              values[j],
                                              {{plan.runs.size(), run.watches.size() - 1}}});
                    }
                    plan.runs.push_back(run);
                }
        }
        run_plan(plan);
    }

    // --- minimum pulse widths of ALE, RESET_B and CLK

    // a pulse width table the bench judges: nullptr with a log line where signoff/pending leaves
    // it out, and a missing one stops the run
    const charlib::Table1D* pulse_table(const std::string& pin, const std::string& table) const
    {
        if (listed(pin, pin, "min_pulse_width")) {
            log_ << fmt::format("{} min_pulse_width is left out by signoff/pending and not judged\n", pin);
            return nullptr;
        }
        const charlib::Table1D* found = tables_.pulse(pin, table);
        if (!found)
            throw ReferenceError(fmt::format("{} has no {} table of the {} min_pulse_width, and signoff/pending does "
                                             "not leave it out",
                                             options_.liberty.string(), table, pin));
        return found;
    }

    double pulse_lookup(const charlib::Table1D& table, double slew, const std::string& pin, const Point& point) const
    {
        try {
            return table.interpolate(slew);
        } catch (const charlib::Error& error) {
            throw ReferenceError(fmt::format("{} pulse width at point {}: {}", pin, point.index + 1, error.what()));
        }
    }

    // a pulse pair's run at one side state: the reference with the wide pulse, and both sides
    void add_pulse_run(PairPlan& plan, Pair& pair, const std::string& name, double value, double wide, double quiet,
                       double reference_stop, const std::array<double, 2>& later,
                       const std::function<std::map<std::string, Wave>(double)>& waves, std::vector<Watch> watches)
    {
        const std::size_t reference = plan.reference(name + ".reference", [&] {
            PairRun run;
            run.waves[0] = waves(wide);
            run.quiet = quiet;
            run.stop = reference_stop;
            return run;
        });
        PairRun run;
        run.name = name;
        run.waves = sides_of(value, waves);
        run.quiet = quiet;
        for (Watch& watch : watches) {
            watch.reference = reference;
            watch.later = later;
            run.watches.push_back(watch);
            pair.watches.push_back({plan.runs.size(), run.watches.size() - 1});
        }
        plan.runs.push_back(run);
    }

    // The tables are one-dimensional in the pin's own slew, and both edges take the point's clock
    // slew. The edge that triggers the receivers stays in place while the other one moves with the
    // width, and the reference pulse is wider than the table value by 1 ns and a ramp. Each
    // receiver is judged by the rule of its cell library pulse width: push-out at a flop or a
    // latch, pulse height at the clock gate's high CLK pulse and push-out of GCLK at its low one.
    void pulse_pairs()
    {
        PairPlan plan;
        plan.figures = {"pulse_ale_failed_pairs", "pulse_reset_b_failed_pairs", "pulse_clk_failed_pairs"};
        std::vector<Watch> flops_from_clock, flops_from_reset;
        for (int k = 0; k <= data_bits_; ++k) {
            const std::string flop = k < data_bits_ ? fmt::format("storage_{}", k) : "scan_bit";
            flops_from_clock.push_back(Watch{flop, "CLK", "Q", true, true, PairRule::push_out});
            flops_from_reset.push_back(Watch{flop, "RESET_B", "Q", false, false, PairRule::push_out});
        }
        const charlib::Table1D* address_enable = pulse_table("ALE", "rise_constraint");
        const charlib::Table1D* reset = pulse_table("RESET_B", "fall_constraint");
        const charlib::Table1D* clock_high = pulse_table("CLK", "rise_constraint");
        const charlib::Table1D* clock_low = clock_high ? pulse_table("CLK", "fall_constraint") : nullptr;

        for (const Point& point : constraint_points()) {
            const double slew = point.second, edge_ramp = ramp(slew);
            auto wide_of = [&](double value) { return value + 1 * ns + edge_ramp; };
            auto trailing = [&](double lead, double value) {
                return std::array<double, 2>{lead + value + constraint_bound, lead + value - constraint_bound};
            };

            // ALE high at the address latches, closed with D at 1 before the pulse
            if (address_enable) {
                const double value = pulse_lookup(*address_enable, slew, "ALE", point);
                const double close = 0.4 * ns, quiet = close + 0.8 * ns, lead = quiet + edge_ramp / 2 + 0.1 * ns;
                auto waves = [&](double width) {
                    std::map<std::string, Wave> w = rest_waves();
                    w["ALE"].start = vdd_;
                    w["ALE"].to(close, 0, side_ramp).pulse(lead, lead + width, vdd_, edge_ramp);
                    for (int j = 0; j < address_bits_; ++j)
                        w[bit("A", j)].to(close + 0.5 * ns, vdd_, side_ramp);
                    return w;
                };
                std::vector<Watch> latches;
                for (int j = 0; j < address_bits_; ++j)
                    latches.push_back(Watch{fmt::format("address_latch_{}", j), "GATE", "Q", true, true, PairRule::push_out});
                Pair pair{"pulse_ale_failed_pairs", fmt::format("ALE min_pulse_width rise_constraint {}", point_label(point)),
                          value, {}};
                add_pulse_run(plan, pair, fmt::format("pulse.p{}.ale", point.index + 1), value, wide_of(value), quiet,
                              lead + wide_of(value) + edge_ramp + 4 * ns, trailing(lead, value), waves, latches);
                plan.pairs.push_back(pair);
            }

            // RESET_B low at every flop holding a 1, once with CLK low and once with CLK high
            if (reset) {
                const double value = pulse_lookup(*reset, slew, "RESET_B", point);
                const double t1 = 0.4 * ns, quiet = t1 + data_change + 0.3 * ns, lead = quiet + edge_ramp / 2 + 0.1 * ns;
                Pair pair{"pulse_reset_b_failed_pairs",
                          fmt::format("RESET_B min_pulse_width fall_constraint {}", point_label(point)), value, {}};
                for (const bool clock_high_state : {false, true}) {
                    auto waves = [&](double width) {
                        std::map<std::string, Wave> w = rest_waves();
                        w["CLK"].to(t1, vdd_, side_ramp);
                        if (!clock_high_state)
                            w["CLK"].to(t1 + Bench::clock_high, 0, side_ramp);
                        for (int k = 0; k < data_bits_; ++k)
                            w[bit("D", k)].start = vdd_;
                        w["RESET_B"].pulse(lead, lead + width, 0, edge_ramp);
                        return w;
                    };
                    add_pulse_run(plan, pair,
                                  fmt::format("pulse.p{}.reset_b.clock_{}", point.index + 1, clock_high_state ? "high" : "low"),
                                  value, wide_of(value), quiet, lead + wide_of(value) + edge_ramp + 4 * ns,
                                  trailing(lead, value), waves, flops_from_reset);
                }
                plan.pairs.push_back(pair);
            }

            // CLK high: WE and every D at 1, so that each flop stores a 1 at the leading edge
            if (clock_high) {
                const double value = pulse_lookup(*clock_high, slew, "CLK", point);
                const double quiet = 0.4 * ns, lead = quiet + edge_ramp / 2 + 0.1 * ns;
                auto waves = [&](double width) {
                    std::map<std::string, Wave> w = rest_waves();
                    for (int k = 0; k < data_bits_; ++k)
                        w[bit("D", k)].start = vdd_;
                    w["CLK"].pulse(lead, lead + width, vdd_, edge_ramp);
                    return w;
                };
                std::vector<Watch> receivers = {Watch{"clock_gate", "CLK", "GCLK", true, true, PairRule::pulse_height}};
                receivers.insert(receivers.end(), flops_from_clock.begin(), flops_from_clock.end());
                Pair pair{"pulse_clk_failed_pairs", fmt::format("CLK min_pulse_width rise_constraint {}", point_label(point)),
                          value, {}};
                add_pulse_run(plan, pair, fmt::format("pulse.p{}.clk_high", point.index + 1), value, wide_of(value), quiet,
                              lead + wide_of(value) + edge_ramp + 4 * ns, trailing(lead, value), waves, receivers);
                plan.pairs.push_back(pair);
            }

            // CLK low: WE rises while CLK is high, so the clock gate must pass it during the pulse,
            // and each flop stores a 1 at the trailing edge
            if (clock_low) {
                const double value = pulse_lookup(*clock_low, slew, "CLK", point);
                const double t1 = 0.4 * ns, quiet = t1 + 0.6 * ns;
                const double trail = quiet + wide_of(value) + edge_ramp / 2 + 0.1 * ns;
                auto waves = [&](double width) {
                    std::map<std::string, Wave> w = rest_waves();
                    w["WE"] = Wave{};
                    w["WE"].to(t1 + 0.3 * ns, vdd_, side_ramp);
                    for (int k = 0; k < data_bits_; ++k)
                        w[bit("D", k)].start = vdd_;
                    w["CLK"].to(t1, vdd_, side_ramp).pulse(trail - width, trail, 0, edge_ramp);
                    return w;
                };
                std::vector<Watch> receivers = {Watch{"clock_gate", "CLK", "GCLK", true, true, PairRule::push_out}};
                receivers.insert(receivers.end(), flops_from_clock.begin(), flops_from_clock.end());
                Pair pair{"pulse_clk_failed_pairs", fmt::format("CLK min_pulse_width fall_constraint {}", point_label(point)),
                          value, {}};
                add_pulse_run(plan, pair, fmt::format("pulse.p{}.clk_low", point.index + 1), value, wide_of(value), quiet,
                              trail + edge_ramp + 4 * ns, {trail, trail}, waves, receivers);
                plan.pairs.push_back(pair);
            }
        }
        run_plan(plan);
    }

    static constexpr double reset_release = 0.1e-9;
    // An untimed clock pulse is high this long at the port, so that the word clock reaches the
    // rail at every flop: a 300 ps pulse reached 0.51 V at storage_0's CLK pin. A data port moves
    // this long after an untimed clock edge, past the clock tree's insertion delay, the pulse and
    // the flops' hold.
    static constexpr double clock_high = 1e-9;
    static constexpr double data_change = 1.6e-9;

    const ReferenceOptions& options_;
    std::ostream& out_;
    std::ostream& log_;
    kit::Kit kit_;
    charlib::CornerSetup setup_;
    block::Block block_;
    gencase::UnseenPoints points_;
    ProbePoints probes_;
    std::string name_;
    std::vector<std::string> ports_;
    int data_bits_ = 0, address_bits_ = 0;
    MacroTables tables_;
    std::set<std::string> listed_;
    fs::path header_, netlist_;
    std::unique_ptr<spice::DeckTemplate> deck_, pull_deck_;
    std::unique_ptr<spice::Runner> runner_;
    std::vector<spice::RunRequest> pending_;
    std::map<std::string, std::vector<double>> simulated_;
    double vdd_ = 0, lower_ = 0, upper_ = 0, half_ = 0, output_half_ = 0;
};

}  // namespace

std::vector<std::string> figures_outside_bounds(const std::string& figures)
{
    std::vector<std::string> outside;
    std::istringstream lines(figures);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string name, equals, rest;
        double value = 0;
        if (!(words >> name >> equals >> value) || equals != "=" || (words >> rest) || !std::isfinite(value))
            throw ReferenceError(fmt::format("figure line '{}' does not read as name = value", line));
        auto ends = [&](const std::string& tail) {
            return name.size() >= tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0;
        };
        if (ends("_fastest_pct"))
            continue;
        const bool over = ends("_pct") ? value > 100 : value > 0;
        if (over)
            outside.push_back(name);
    }
    return outside;
}

void run_reference(const ReferenceOptions& options, std::ostream& out, std::ostream& log)
{
    if (options.benches.empty())
        throw ReferenceError("no bench is named");
    std::ostringstream figures;
    try {
        Bench bench(options, figures, log);
        for (const std::string& name : options.benches)
            bench.run(name);
        log << "cibank reference: " << bench.cost() << "\n";
    } catch (const ReferenceError&) {
        throw;
    } catch (const std::exception& error) {
        throw ReferenceError(error.what());
    }
    // nothing is printed until every bench has run, so a run that stops prints no figure
    out << figures.str();
    if (options.check) {
        const std::vector<std::string> outside = figures_outside_bounds(figures.str());
        if (!outside.empty()) {
            std::string names;
            for (const std::string& name : outside)
                names += (names.empty() ? "" : ", ") + name;
            throw ReferenceError(fmt::format("{} figures outside their bounds: {}", outside.size(), names));
        }
    }
}

}  // namespace cibank::reference
