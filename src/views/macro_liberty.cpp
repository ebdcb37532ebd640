#include "views/macro_liberty.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <utility>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "charlib/library.h"

namespace cibank::views {

namespace {

using charlib::liberty_number;
using liberty::Group;
using liberty::Value;

const std::vector<std::string>& delay_types()
{
    static const std::vector<std::string> types = {"combinational",      "rising_edge",         "falling_edge",
                                                   "clear",              "preset",              "three_state_enable",
                                                   "three_state_disable"};
    return types;
}

const std::vector<std::string>& constraint_types()
{
    static const std::vector<std::string> types = {"setup_rising",    "hold_rising",    "setup_falling",
                                                   "hold_falling",    "recovery_rising", "removal_rising",
                                                   "recovery_falling", "removal_falling"};
    return types;
}

bool contains(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

// tables of each kind of timing group, in the order they are written
const std::vector<std::string> delay_tables = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::vector<std::string> constraint_tables = {"rise_constraint", "fall_constraint"};

// a bus bit as "NAME[k]", k by the block's index
std::optional<std::pair<std::string, int>> split_bit(const std::string& text)
{
    static const std::regex pattern(R"(^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]{1,6})\]$)");
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        return std::nullopt;
    return std::make_pair(match[1].str(), std::stoi(match[2].str()));
}

const macro::Bus* find_bus(const macro::Cell& cell, const std::string& name)
{
    for (const auto& bus : cell.buses)
        if (bus.name == name)
            return &bus;
    return nullptr;
}

bool is_scalar(const macro::Cell& cell, const std::string& name)
{
    return std::any_of(cell.pins.begin(), cell.pins.end(), [&](const macro::Pin& pin) { return pin.name == name; });
}

// The bits of a bus as they are written, from bit_from to bit_to: each entry is the block's bit
// index and its pin group name
std::vector<std::pair<int, std::string>> written_bits(const macro::Bus& bus)
{
    std::vector<std::pair<int, std::pair<int, std::string>>> keyed;
    for (int k = 0; k < static_cast<int>(bus.bits.size()); ++k) {
        const std::string name = bit_pin_name(bus, k);
        const auto split = split_bit(name);
        if (!split || split->first != bus.name)
            throw Error(fmt::format("bus {}: bit {} is named {}, which is no bit of the bus", bus.name, k, name));
        keyed.push_back({split->second, {k, name}});
    }
    const bool descending = bus.bit_from > bus.bit_to;
    std::sort(keyed.begin(), keyed.end(), [&](const auto& a, const auto& b) {
        return descending ? a.first > b.first : a.first < b.first;
    });
    std::vector<std::pair<int, std::string>> bits;
    for (const auto& entry : keyed)
        bits.push_back(entry.second);
    return bits;
}

// The written name of a pin that a related_pin or an expression names: a scalar pin as it
// stands, a bus bit through bit_pin_name
std::string written_pin(const macro::Cell& cell, const std::string& name, const std::string& where)
{
    if (is_scalar(cell, name))
        return name;
    if (const auto split = split_bit(name))
        if (const macro::Bus* bus = find_bus(cell, split->first)) {
            if (split->second >= static_cast<int>(bus->bits.size()))
                throw Error(fmt::format("{}: {} names bit {} of bus {}, which has {} bits", where, name, split->second,
                                        bus->name, bus->bits.size()));
            return bit_pin_name(*bus, split->second);
        }
    throw Error(fmt::format("{}: {} names no scalar pin or bus bit of cell {}", where, name, cell.name));
}

// An expression with every bit of a bus of the cell renamed through bit_pin_name
std::string written_expression(const macro::Cell& cell, const std::string& expression, const std::string& where)
{
    static const std::regex bit_pattern(R"(([A-Za-z_][A-Za-z0-9_]*)\[([0-9]{1,6})\])");
    std::string result;
    auto position = expression.cbegin();
    for (std::sregex_iterator it(expression.begin(), expression.end(), bit_pattern), end; it != end; ++it) {
        const std::smatch& match = *it;
        result.append(position, match[0].first);
        if (find_bus(cell, match[1].str()))
            result += written_pin(cell, match[0].str(), where);
        else
            result += match[0].str();
        position = match[0].second;
    }
    result.append(position, expression.cend());
    return result;
}

void check_axis(const std::vector<double>& axis, const std::string& where)
{
    if (axis.empty())
        throw Error(fmt::format("{}: an axis is empty", where));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw Error(fmt::format("{}: axis point {} is not finite", where, i));
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(fmt::format("{}: axis point {} ({:g}) does not exceed the one before ({:g})", where, i,
                                    axis[i], axis[i - 1]));
    }
}

void check_values(const std::vector<double>& values, std::size_t expected, const std::string& where)
{
    if (values.size() != expected)
        throw Error(fmt::format("{}: {} values for {} points", where, values.size(), expected));
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            throw Error(fmt::format("{}: value {} is not finite", where, i));
}

void check_timing(const macro::Cell& cell, const macro::Timing& timing, const std::string& pin_where)
{
    const std::string where = fmt::format("{} {} related to {}", pin_where, timing.timing_type, timing.related_pin);
    written_pin(cell, timing.related_pin, where);

    const bool delay = contains(delay_types(), timing.timing_type);
    const bool constraint = contains(constraint_types(), timing.timing_type);
    const bool pulse = timing.timing_type == "min_pulse_width";
    if (!delay && !constraint && !pulse)
        throw Error(fmt::format("{}: unknown timing_type", where));

    const std::vector<std::string>& allowed = delay ? delay_tables : constraint_tables;
    for (const auto& [name, table] : timing.tables) {
        if (pulse || !contains(allowed, name))
            throw Error(fmt::format("{}: a {} group has no table {}", where, timing.timing_type, name));
        const std::string table_where = fmt::format("{} {}", where, name);
        check_axis(table.index_1, table_where + " index_1");
        check_axis(table.index_2, table_where + " index_2");
        check_values(table.values, table.index_1.size() * table.index_2.size(), table_where);
    }
    for (const auto& [name, table] : timing.pulses) {
        if (!pulse || !contains(constraint_tables, name))
            throw Error(fmt::format("{}: a {} group has no one-dimensional table {}", where, timing.timing_type, name));
        const std::string table_where = fmt::format("{} {}", where, name);
        check_axis(table.index_1, table_where + " index_1");
        check_values(table.values, table.index_1.size(), table_where);
    }
    if (timing.tables.empty() && timing.pulses.empty())
        throw Error(fmt::format("{}: no table", where));

    // each cell table needs the transition of its edge; OpenSTA warns about a disable arc without one
    if (delay)
        for (const auto& [cell_table, transition] :
             {std::pair<std::string, std::string>{"cell_rise", "rise_transition"}, {"cell_fall", "fall_transition"}})
            if (timing.tables.count(cell_table) && !timing.tables.count(transition))
                throw Error(fmt::format("{}: {} has no {}", where, cell_table, transition));
}

void check_pin(const macro::Cell& cell, const macro::Pin& pin, const std::string& direction, const std::string& where)
{
    if (direction != "input" && direction != "output")
        throw Error(fmt::format("{}: direction '{}' is neither input nor output", where, direction));
    if (!pin.direction.empty() && pin.direction != direction)
        throw Error(fmt::format("{}: direction {} differs from its bus's {}", where, pin.direction, direction));
    for (double capacitance : {pin.capacitance_rise, pin.capacitance_fall})
        if (!std::isfinite(capacitance) || capacitance < 0)
            throw Error(fmt::format("{}: capacitance {:g} F is not a finite value of at least 0", where, capacitance));
    if (direction == "input" && (!pin.function.empty() || !pin.three_state.empty()))
        throw Error(fmt::format("{}: an input has no function or three_state", where));
    written_expression(cell, pin.function, where + " function");
    written_expression(cell, pin.three_state, where + " three_state");
    for (const auto& timing : pin.timings)
        check_timing(cell, timing, where);
}

bool agree(double a, double b, double floor)
{
    return std::abs(a - b) <= std::max(bit_tolerance * std::max(std::abs(a), std::abs(b)), floor);
}

bool agree(const std::vector<double>& a, const std::vector<double>& b, double floor)
{
    if (a.size() != b.size())
        return false;
    for (std::size_t i = 0; i < a.size(); ++i)
        if (!agree(a[i], b[i], floor))
            return false;
    return true;
}

bool agree(const macro::Timing& a, const macro::Timing& b)
{
    if (a.related_pin != b.related_pin || a.timing_type != b.timing_type || a.timing_sense != b.timing_sense ||
        a.tables.size() != b.tables.size() || a.pulses.size() != b.pulses.size())
        return false;
    for (const auto& [name, table] : a.tables) {
        auto other = b.tables.find(name);
        if (other == b.tables.end())
            return false;
        // index_2 is a load in a delay table and a slew in a constraint table
        const double index_2_floor = contains(delay_tables, name) ? capacitance_floor : time_floor;
        if (!agree(table.index_1, other->second.index_1, time_floor) ||
            !agree(table.index_2, other->second.index_2, index_2_floor) ||
            !agree(table.values, other->second.values, time_floor))
            return false;
    }
    for (const auto& [name, table] : a.pulses) {
        auto other = b.pulses.find(name);
        if (other == b.pulses.end())
            return false;
        if (!agree(table.index_1, other->second.index_1, time_floor) ||
            !agree(table.values, other->second.values, time_floor))
            return false;
    }
    return true;
}

bool agree(const macro::Pin& a, const macro::Pin& b)
{
    if (a.clock != b.clock || a.function != b.function || a.three_state != b.three_state ||
        !agree(a.capacitance_rise, b.capacitance_rise, capacitance_floor) ||
        !agree(a.capacitance_fall, b.capacitance_fall, capacitance_floor) || a.timings.size() != b.timings.size())
        return false;
    for (std::size_t i = 0; i < a.timings.size(); ++i)
        if (!agree(a.timings[i], b.timings[i]))
            return false;
    return true;
}

// every pair, so that a bit between two others within the tolerance of each cannot join them
bool bits_agree(const macro::Bus& bus)
{
    for (std::size_t i = 0; i < bus.bits.size(); ++i)
        for (std::size_t j = i + 1; j < bus.bits.size(); ++j)
            if (!agree(bus.bits[i], bus.bits[j]))
                return false;
    return true;
}

std::string type_name(const macro::Bus& bus)
{
    return "bus_" + bus.name;
}

// The array type of a bus, written at the library level where OpenSTA and Yosys look for it
Group bus_type(const macro::Bus& bus)
{
    Group type{"type", {Value{type_name(bus), false}}, {}};
    type.add_simple("base_type", "array");
    type.add_simple("data_type", "bit");
    type.add_simple("bit_width", std::to_string(bus.bits.size()));
    type.add_simple("bit_from", std::to_string(bus.bit_from));
    type.add_simple("bit_to", std::to_string(bus.bit_to));
    type.add_simple("downto", bus.downto ? "true" : "false");
    return type;
}

class CellWriter {
public:
    CellWriter(const charlib::CornerSetup& setup, const macro::Cell& cell)
        : header_(setup.header), cell_(cell), templates_(setup.header)
    {
    }

    Group run()
    {
        Group group{"cell", {Value{cell_.name, false}}, {}};
        group.add_simple("area", liberty_number(cell_.area));

        // storage
        for (const auto& bank : cell_.ff_banks) {
            Group& ff = group.add_group("ff_bank", {Value{bank.variable_1, false}, Value{bank.variable_2, false},
                                                    Value{std::to_string(bank.bits), false}});
            add_expression(ff, "clocked_on", bank.clocked_on);
            add_expression(ff, "next_state", bank.next_state);
            add_expression(ff, "clear", bank.clear);
        }
        for (const auto& flop : cell_.ffs) {
            Group& ff = group.add_group("ff", {Value{flop.variable_1, false}, Value{flop.variable_2, false}});
            add_expression(ff, "clocked_on", flop.clocked_on);
            add_expression(ff, "next_state", flop.next_state);
            add_expression(ff, "clear", flop.clear);
        }
        for (const auto& bank : cell_.latch_banks) {
            Group& latch = group.add_group("latch_bank", {Value{bank.variable_1, false}, Value{bank.variable_2, false},
                                                          Value{std::to_string(bank.bits), false}});
            add_expression(latch, "enable", bank.enable);
            add_expression(latch, "data_in", bank.data_in);
        }

        for (const auto& pin : cell_.pins) {
            Group& pin_group = group.add_group("pin", {Value{pin.name, false}});
            pin_group.add_simple("direction", pin.direction);
            add_pin_body(pin_group, pin, pin.direction, true);
        }

        for (const auto& bus : cell_.buses) {
            Group& bus_group = group.add_group("bus", {Value{bus.name, false}});
            bus_group.add_simple("bus_type", type_name(bus));
            bus_group.add_simple("direction", bus.direction);
            add_expression(bus_group, "function", bus.function);
            const auto bits = written_bits(bus);
            const bool shared = bits_agree(bus);
            if (shared)
                add_pin_body(bus_group, bus.bits.at(static_cast<std::size_t>(bits.front().first)), bus.direction, false);
            for (const auto& [k, name] : bits) {
                const macro::Pin& bit = bus.bits.at(static_cast<std::size_t>(k));
                if (shared && bit.function.empty())
                    continue;
                Group& pin_group = bus_group.add_group("pin", {Value{name, false}});
                if (shared)
                    add_expression(pin_group, "function", bit.function);
                else
                    add_pin_body(pin_group, bit, bus.direction, true);
            }
        }
        return group;
    }

    const charlib::TableTemplates& templates() const { return templates_; }

private:
    void add_expression(Group& group, const std::string& attribute, const std::string& expression)
    {
        if (expression.empty())
            return;
        const std::string where = fmt::format("cell {} {} {}", cell_.name, group.type, attribute);
        group.add_simple(attribute, written_expression(cell_, expression, where), true);
    }

    // Everything of a pin but its direction; the function only when `function` is set, since a
    // bus writes its bits' functions on their own pin groups. An output has a capacitance when it
    // was measured, as a three-state output's is.
    void add_pin_body(Group& group, const macro::Pin& pin, const std::string& direction, bool function)
    {
        const double unit = header_.capacitance_unit;
        if (pin.clock)
            group.add_simple("clock", "true");
        if (direction == "input" || pin.capacitance_rise > 0 || pin.capacitance_fall > 0) {
            group.add_simple("capacitance", liberty_number(std::max(pin.capacitance_rise, pin.capacitance_fall) / unit));
            group.add_simple("rise_capacitance", liberty_number(pin.capacitance_rise / unit));
            group.add_simple("fall_capacitance", liberty_number(pin.capacitance_fall / unit));
        }
        if (function)
            add_expression(group, "function", pin.function);
        add_expression(group, "three_state", pin.three_state);

        double max_load = 0;
        for (const auto& timing : pin.timings)
            if (contains(delay_types(), timing.timing_type))
                for (const auto& [name, table] : timing.tables)
                    max_load = std::max(max_load, table.index_2.back());
        if (max_load > 0)
            group.add_simple("max_capacitance", liberty_number(max_load / unit));

        for (const auto& timing : pin.timings)
            add_timing(group, timing);
    }

    void add_timing(Group& pin, const macro::Timing& timing)
    {
        const std::string where = fmt::format("cell {} timing related to {}", cell_.name, timing.related_pin);
        Group& group = pin.add_group("timing", {});
        group.add_simple("related_pin", written_pin(cell_, timing.related_pin, where), true);
        if (!timing.timing_sense.empty())
            group.add_simple("timing_sense", timing.timing_sense);
        group.add_simple("timing_type", timing.timing_type);

        if (timing.timing_type == "min_pulse_width") {
            for (const auto& name : constraint_tables)
                if (auto found = timing.pulses.find(name); found != timing.pulses.end())
                    charlib::add_pulse_table(group, name, templates_.pulse(found->second), found->second, header_);
        } else if (contains(constraint_types(), timing.timing_type)) {
            for (const auto& name : constraint_tables)
                if (auto found = timing.tables.find(name); found != timing.tables.end())
                    charlib::add_constraint_table(group, name, templates_.constraint(found->second), found->second,
                                                  header_);
        } else {
            for (const auto& name : delay_tables)
                if (auto found = timing.tables.find(name); found != timing.tables.end())
                    charlib::add_delay_table(group, name, templates_.delay(found->second), found->second, header_);
        }
    }

    const kit::LibertyHeader& header_;
    const macro::Cell& cell_;
    charlib::TableTemplates templates_;
};

}  // namespace

std::string bit_pin_name(const macro::Bus& bus, int bit)
{
    return fmt::format("{}[{}]", bus.name, bit);
}

void check_macro_cell(const macro::Cell& cell)
{
    if (cell.name.empty())
        throw Error("the macro cell has no name");
    if (!std::isfinite(cell.area) || cell.area <= 0)
        throw Error(fmt::format("cell {}: area {:g} is not a finite positive value", cell.name, cell.area));

    std::set<std::string> names;
    auto add_name = [&](const std::string& name, const std::string& what) {
        if (name.empty())
            throw Error(fmt::format("cell {}: a {} has no name", cell.name, what));
        if (!names.insert(name).second)
            throw Error(fmt::format("cell {}: {} is named twice", cell.name, name));
    };
    for (const auto& pin : cell.pins)
        add_name(pin.name, "pin");
    for (const auto& bus : cell.buses)
        add_name(bus.name, "bus");
    for (const auto& bank : cell.ff_banks)
        for (const auto& variable : {bank.variable_1, bank.variable_2})
            add_name(variable, "ff_bank variable");
    for (const auto& flop : cell.ffs)
        for (const auto& variable : {flop.variable_1, flop.variable_2})
            add_name(variable, "ff variable");
    for (const auto& bank : cell.latch_banks)
        for (const auto& variable : {bank.variable_1, bank.variable_2})
            add_name(variable, "latch_bank variable");

    // bus ranges and the order the bits will be written in
    for (const auto& bus : cell.buses) {
        const std::string where = fmt::format("cell {} bus {}", cell.name, bus.name);
        if (!bus.function.empty()) {
            if (bus.direction == "input")
                throw Error(fmt::format("{}: an input bus has no function", where));
            for (const auto& bit : bus.bits)
                if (!bit.function.empty())
                    throw Error(fmt::format("{}: a bus function and a function of its own bit", where));
            written_expression(cell, bus.function, where + " function");
        }
        const int width = std::abs(bus.bit_from - bus.bit_to) + 1;
        if (static_cast<int>(bus.bits.size()) != width)
            throw Error(fmt::format("{}: bit_width {} (bit_from {}, bit_to {}) differs from its {} bits in the model",
                                    where, width, bus.bit_from, bus.bit_to, bus.bits.size()));

        std::vector<int> indices;
        for (const auto& [k, name] : written_bits(bus))
            indices.push_back(split_bit(name)->second);
        std::vector<int> range;
        for (int i = bus.bit_from;; i += bus.bit_from > bus.bit_to ? -1 : 1) {
            range.push_back(i);
            if (i == bus.bit_to)
                break;
        }
        if (indices != range)
            throw Error(fmt::format("{}: its bits are named {} and do not cover bit_from {} to bit_to {} once each",
                                    where, fmt::join(indices, ", "), bus.bit_from, bus.bit_to));
        const bool written_descending = indices.size() > 1 && indices.front() > indices.back();
        if (bus.downto != written_descending)
            throw Error(fmt::format("{}: downto is {} but its bits are written {} from {} to {}", where,
                                    bus.downto ? "true" : "false", written_descending ? "descending" : "ascending",
                                    indices.front(), indices.back()));
    }

    for (const auto& pin : cell.pins)
        check_pin(cell, pin, pin.direction, fmt::format("cell {} pin {}", cell.name, pin.name));
    for (const auto& bus : cell.buses)
        for (std::size_t k = 0; k < bus.bits.size(); ++k)
            check_pin(cell, bus.bits[k], bus.direction,
                      fmt::format("cell {} bus {} bit {}", cell.name, bus.name, k));

    auto check_bank = [&](int bits, const std::string& variable) {
        if (bits < 1)
            throw Error(fmt::format("cell {}: bank {} has {} bits", cell.name, variable, bits));
    };
    for (const auto& bank : cell.ff_banks) {
        check_bank(bank.bits, bank.variable_1);
        for (const auto& expression : {bank.clocked_on, bank.next_state, bank.clear})
            written_expression(cell, expression, fmt::format("cell {} ff_bank {}", cell.name, bank.variable_1));
    }
    for (const auto& flop : cell.ffs)
        for (const auto& expression : {flop.clocked_on, flop.next_state, flop.clear})
            written_expression(cell, expression, fmt::format("cell {} ff {}", cell.name, flop.variable_1));
    for (const auto& bank : cell.latch_banks) {
        check_bank(bank.bits, bank.variable_1);
        for (const auto& expression : {bank.enable, bank.data_in})
            written_expression(cell, expression, fmt::format("cell {} latch_bank {}", cell.name, bank.variable_1));
    }
}

liberty::Group macro_library(const charlib::CornerSetup& setup, const macro::Cell& cell, const std::string& command)
{
    check_macro_cell(cell);

    CellWriter writer(setup, cell);
    Group cell_group = writer.run();

    Group library = charlib::library_header(
        setup, cell.name + "_" + setup.corner.name,
        fmt::format("Generated by {}. Macro cell {} at corner {} ({}); units, thresholds and operating conditions "
                    "are those of the kit's {} header.",
                    command, cell.name, setup.corner.name, setup.corner.mos_section, setup.corner.liberty_stem));
    for (const Group& group : writer.templates().groups())
        library.items.push_back(group);
    for (const auto& bus : cell.buses)
        library.items.push_back(bus_type(bus));
    library.items.push_back(std::move(cell_group));
    return library;
}

std::filesystem::path write_macro_library(const charlib::CornerSetup& setup, const macro::Cell& cell,
                                          const std::string& command, const std::filesystem::path& out)
{
    const std::string text = liberty::write(macro_library(setup, cell, command));

    std::filesystem::create_directories(out);
    const std::filesystem::path path = out / (cell.name + "_" + setup.corner.name + ".lib");
    const std::filesystem::path partial = path.string() + ".partial";
    {
        std::ofstream stream(partial, std::ios::binary);
        stream << text;
        if (!stream)
            throw Error(fmt::format("cannot write {}", partial.string()));
    }
    std::filesystem::rename(partial, path);
    return path;
}

}  // namespace cibank::views
