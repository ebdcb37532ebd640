#include "charlib/library.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

namespace cibank::charlib {

namespace {

using liberty::Group;
using liberty::Value;

// library attributes taken from the kit's header as they stand
const std::set<std::string>& header_attributes()
{
    static const std::set<std::string> names = {
        "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
        "leakage_power_unit", "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
        "default_operating_conditions"};
    return names;
}

std::string number_row(const std::vector<double>& values, double unit)
{
    std::string row;
    for (double value : values) {
        if (!row.empty())
            row += ", ";
        row += liberty_number(value / unit);
    }
    return row;
}

std::string template_key(const Table2D& table)
{
    return fmt::format("{}x{}", table.index_1.size(), table.index_2.size());
}

// index_2 is in index_2_unit: the capacitance unit for a delay table, the time unit for a constraint
void add_table(Group& timing, const std::string& name, const std::string& template_name, const Table2D& table,
               double time_unit, double index_2_unit)
{
    Group& group = timing.add_group(name, {Value{template_name, false}});
    group.add_complex("index_1", {Value{number_row(table.index_1, time_unit), true}});
    group.add_complex("index_2", {Value{number_row(table.index_2, index_2_unit), true}});
    std::vector<Value> rows;
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
        std::vector<double> row;
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            row.push_back(table.at(i, j));
        rows.push_back(Value{number_row(row, time_unit), true});
    }
    group.add_complex("values", rows);
}

}  // namespace

std::string liberty_number(double value)
{
    if (!std::isfinite(value))
        throw Error("a Liberty value is not finite");
    std::string text = fmt::format("{:.6g}", value);
    return text == "-0" ? "0" : text;
}

liberty::Group replace_cells(const liberty::Group& existing, const liberty::Group& rebuilt,
                             const std::vector<std::string>& cells, const std::string& command)
{
    if (existing.type != "library" || rebuilt.type != "library" || existing.name() != rebuilt.name())
        throw Error(fmt::format("cells of library {} cannot replace those of library {}", rebuilt.name(),
                                existing.name()));
    Group result = existing;

    auto is_template = [](const liberty::Item& item) {
        const auto* group = std::get_if<Group>(&item);
        return group && group->type == "lu_table_template";
    };
    std::size_t after_templates = 0;
    for (std::size_t k = 0; k < result.items.size(); ++k)
        if (is_template(result.items[k]))
            after_templates = k + 1;
    for (const liberty::Item& item : rebuilt.items) {
        if (!is_template(item))
            continue;
        const Group& added = std::get<Group>(item);
        // a template of the same shape stays as it is, since every table writes its own axes
        if (result.find_group("lu_table_template", added.name()))
            continue;
        result.items.insert(result.items.begin() + static_cast<std::ptrdiff_t>(after_templates++), added);
    }

    for (const std::string& cell : cells) {
        const Group* replacement = rebuilt.find_group("cell", cell);
        if (!replacement)
            throw Error(fmt::format("the rebuilt library has no cell {}", cell));
        auto found = std::find_if(result.items.begin(), result.items.end(), [&](const liberty::Item& item) {
            const auto* group = std::get_if<Group>(&item);
            return group && group->type == "cell" && group->name() == cell;
        });
        if (found == result.items.end())
            throw Error(fmt::format("library {} has no cell {} to replace", existing.name(), cell));
        *found = *replacement;
    }

    std::string names;
    for (const std::string& cell : cells)
        names += (names.empty() ? "" : ", ") + cell;
    auto comment = std::find_if(result.items.begin(), result.items.end(),
                                [](const liberty::Item& item) { return std::holds_alternative<liberty::Comment>(item); });
    if (comment == result.items.end())
        throw Error(fmt::format("library {} has no opening comment", existing.name()));
    std::get<liberty::Comment>(*comment).text += fmt::format(" The cells {} were rebuilt in place by {}.", names, command);
    return result;
}

liberty::Group library_header(const CornerSetup& setup, const std::string& name, const std::string& comment)
{
    const kit::LibertyHeader& header = setup.header;
    Group library;
    library.type = "library";
    library.names = {Value{name, false}};
    library.items.push_back(liberty::Comment{comment});

    for (const liberty::Item& item : header.group.items) {
        if (const auto* attribute = std::get_if<liberty::Attribute>(&item)) {
            if (header_attributes().count(attribute->name))
                library.items.push_back(*attribute);
        } else if (const auto* group = std::get_if<Group>(&item)) {
            if (group->type == "operating_conditions" && group->name() == header.default_operating_conditions)
                library.items.push_back(*group);
        }
    }
    for (const auto& attribute : header_attributes())
        if (!library.find_attribute(attribute))
            throw Error(fmt::format("the kit's header has no {}", attribute));
    return library;
}

TableTemplates::TableTemplates(const kit::LibertyHeader& header) : header_(header) {}

std::string TableTemplates::delay(const Table2D& table)
{
    const std::string name = "cibank_delay_" + template_key(table);
    if (names_.insert(name).second) {
        Group group{"lu_table_template", {Value{name, false}}, {}};
        group.add_simple("variable_1", "input_net_transition");
        group.add_simple("variable_2", "total_output_net_capacitance");
        group.add_complex("index_1", {Value{number_row(table.index_1, header_.time_unit), true}});
        group.add_complex("index_2", {Value{number_row(table.index_2, header_.capacitance_unit), true}});
        groups_.push_back(std::move(group));
    }
    return name;
}

std::string TableTemplates::constraint(const Table2D& table)
{
    const std::string name = "cibank_constraint_" + template_key(table);
    if (names_.insert(name).second) {
        Group group{"lu_table_template", {Value{name, false}}, {}};
        group.add_simple("variable_1", "constrained_pin_transition");
        group.add_simple("variable_2", "related_pin_transition");
        group.add_complex("index_1", {Value{number_row(table.index_1, header_.time_unit), true}});
        group.add_complex("index_2", {Value{number_row(table.index_2, header_.time_unit), true}});
        groups_.push_back(std::move(group));
    }
    return name;
}

std::string TableTemplates::pulse(const Table1D& table)
{
    const std::string name = "cibank_pulse_" + std::to_string(table.index_1.size());
    if (names_.insert(name).second) {
        Group group{"lu_table_template", {Value{name, false}}, {}};
        group.add_simple("variable_1", "constrained_pin_transition");
        group.add_complex("index_1", {Value{number_row(table.index_1, header_.time_unit), true}});
        groups_.push_back(std::move(group));
    }
    return name;
}

void add_delay_table(Group& timing, const std::string& name, const std::string& template_name, const Table2D& table,
                     const kit::LibertyHeader& header)
{
    add_table(timing, name, template_name, table, header.time_unit, header.capacitance_unit);
}

void add_constraint_table(Group& timing, const std::string& name, const std::string& template_name,
                          const Table2D& table, const kit::LibertyHeader& header)
{
    add_table(timing, name, template_name, table, header.time_unit, header.time_unit);
}

void add_pulse_table(Group& timing, const std::string& name, const std::string& template_name, const Table1D& table,
                     const kit::LibertyHeader& header)
{
    Group& group = timing.add_group(name, {Value{template_name, false}});
    group.add_complex("index_1", {Value{number_row(table.index_1, header.time_unit), true}});
    group.add_complex("values", {Value{number_row(table.values, header.time_unit), true}});
}

namespace {

const std::set<std::string>& constraint_types()
{
    static const std::set<std::string> types = {"setup_rising",    "hold_rising",    "setup_falling", "hold_falling",
                                                "recovery_rising", "removal_rising", "min_pulse_width"};
    return types;
}

// A constraint group must be one the writer knows, with tables whose shape fits its type
void check_constraint(const CellSpec& spec, const ConstraintResult& constraint)
{
    const std::string where =
        fmt::format("{}/{} {} related to {}", spec.name, constraint.pin, constraint.timing_type, constraint.related_pin);
    if (constraint.cell != spec.name)
        throw Error(fmt::format("{}: the result names cell {}", where, constraint.cell));
    if (std::find(spec.inputs.begin(), spec.inputs.end(), constraint.pin) == spec.inputs.end())
        throw Error(fmt::format("{}: {} is not an input", where, constraint.pin));
    if (std::find(spec.inputs.begin(), spec.inputs.end(), constraint.related_pin) == spec.inputs.end())
        throw Error(fmt::format("{}: {} is not an input", where, constraint.related_pin));
    if (!constraint_types().count(constraint.timing_type))
        throw Error(fmt::format("{}: unknown constraint type", where));
    const bool pulse = constraint.timing_type == "min_pulse_width";
    if (pulse && constraint.related_pin != constraint.pin)
        throw Error(fmt::format("{}: a pulse width is related to its own pin", where));
    if (constraint.tables.empty())
        throw Error(fmt::format("{}: no table", where));
    std::set<std::string> names;
    for (const auto& table : constraint.tables) {
        if (table.name != "rise_constraint" && table.name != "fall_constraint")
            throw Error(fmt::format("{}: table {} is neither rise_constraint nor fall_constraint", where, table.name));
        if (!names.insert(table.name).second)
            throw Error(fmt::format("{}: table {} is repeated", where, table.name));
        if (table.one_dimensional != pulse)
            throw Error(fmt::format("{}: table {} is {}-dimensional", where, table.name, table.one_dimensional ? 1 : 2));
        const std::size_t expected = pulse ? table.pulse.index_1.size()
                                           : table.table.index_1.size() * table.table.index_2.size();
        const std::size_t found = pulse ? table.pulse.values.size() : table.table.values.size();
        if (expected == 0 || found != expected)
            throw Error(fmt::format("{}: table {} has {} values for {} points", where, table.name, found, expected));
    }
}

std::string timing_sense(const CellResult& cell, const ArcResult& arc)
{
    if (arc.arc.kind == ArcKind::combinational)
        return arc.arc.positive_unate ? "positive_unate" : "negative_unate";
    // a clock edge stores either value; the reset falls to clear Q and to set Q_N
    if (arc.arc.kind == ArcKind::rising_edge)
        return "non_unate";
    if (arc.arc.kind == ArcKind::clear)
        return "positive_unate";
    if (arc.arc.kind == ArcKind::preset)
        return "negative_unate";
    const ThreeStateSense& sense = find_three_state_sense(cell.cell, arc.arc.output);
    // an active-low enable turns the output on with a falling edge
    const bool enable_falls = sense.active_low;
    if (arc.arc.kind == ArcKind::three_state_enable)
        return enable_falls ? "negative_unate" : "positive_unate";
    return enable_falls ? "positive_unate" : "negative_unate";
}

// ff or latch group of the cell's state, IQ and its complement IQN
void add_storage(Group& cell, const StorageSpec& storage)
{
    const std::vector<Value> names = {Value{"IQ", false}, Value{"IQN", false}};
    switch (storage.kind) {
    case StorageKind::none:
        return;
    case StorageKind::flip_flop: {
        Group& ff = cell.add_group("ff", names);
        ff.add_simple("clocked_on", storage.clocked_on, true);
        ff.add_simple("next_state", storage.next_state, true);
        if (!storage.clear.empty())
            ff.add_simple("clear", storage.clear, true);
        return;
    }
    case StorageKind::clock_gate:
        cell.add_simple("clock_gating_integrated_cell", "latch_posedge", true);
        [[fallthrough]];
    case StorageKind::latch: {
        Group& latch = cell.add_group("latch", names);
        latch.add_simple("enable", storage.clocked_on, true);
        latch.add_simple("data_in", storage.next_state, true);
        return;
    }
    }
}

}  // namespace

liberty::Group library_group(const CornerSetup& setup, const std::vector<CellResult>& cells,
                             const std::string& command)
{
    const kit::LibertyHeader& header = setup.header;
    Group library = library_header(
        setup, "sg13g2_cibank_" + setup.corner.name,
        fmt::format("Generated by {}. Every table and capacitance comes from ngspice runs of the kit's transistor "
                    "netlists at corner {} ({}); units, thresholds and operating conditions are those of the kit's "
                    "{} header.",
                    command, setup.corner.name, setup.corner.mos_section, setup.corner.liberty_stem));

    // one template for each table shape
    TableTemplates templates(header);
    for (const auto& cell : cells)
        for (const auto& arc : cell.arcs)
            for (const auto& [table_name, table] : arc.grid.tables)
                templates.delay(table);
    for (const auto& cell : cells)
        for (const auto& constraint : cell.constraints) {
            check_constraint(find_cell_spec(cell.cell), constraint);
            for (const auto& table : constraint.tables) {
                if (table.one_dimensional)
                    templates.pulse(table.pulse);
                else
                    templates.constraint(table.table);
            }
        }
    for (const Group& group : templates.groups())
        library.items.push_back(group);

    for (const auto& cell : cells) {
        const CellSpec& spec = find_cell_spec(cell.cell);
        Group& cell_group = library.add_group("cell", {Value{cell.cell, false}});
        cell_group.add_simple("area", liberty_number(cell.area));
        add_storage(cell_group, spec.storage);

        auto add_capacitance = [&](Group& pin, const std::string& pin_name) {
            auto found = std::find_if(cell.capacitances.begin(), cell.capacitances.end(),
                                      [&](const CapacitanceResult& c) { return c.pin == pin_name; });
            if (found == cell.capacitances.end())
                throw Error(fmt::format("{}/{} has no measured capacitance", cell.cell, pin_name));
            const double unit = header.capacitance_unit;
            pin.add_simple("capacitance", liberty_number(std::max(found->rise, found->fall) / unit));
            pin.add_simple("rise_capacitance", liberty_number(found->rise / unit));
            pin.add_simple("fall_capacitance", liberty_number(found->fall / unit));
        };

        const StorageSpec& storage = spec.storage;
        for (const auto& input : spec.inputs) {
            Group& pin = cell_group.add_group("pin", {Value{input, false}});
            pin.add_simple("direction", "input");
            if (std::find(storage.clock_pins.begin(), storage.clock_pins.end(), input) != storage.clock_pins.end()) {
                pin.add_simple("clock", "true");
                if (storage.kind == StorageKind::clock_gate)
                    pin.add_simple("clock_gate_clock_pin", "true");
            }
            if (storage.kind == StorageKind::clock_gate && input == storage.gate_enable_pin)
                pin.add_simple("clock_gate_enable_pin", "true");
            add_capacitance(pin, input);

            for (const auto& constraint : cell.constraints) {
                if (constraint.pin != input)
                    continue;
                Group& timing = pin.add_group("timing", {});
                timing.add_simple("related_pin", constraint.related_pin, true);
                timing.add_simple("timing_type", constraint.timing_type);
                for (const auto& table : constraint.tables) {
                    if (table.one_dimensional)
                        add_pulse_table(timing, table.name, templates.pulse(table.pulse), table.pulse, header);
                    else
                        add_constraint_table(timing, table.name, templates.constraint(table.table), table.table,
                                             header);
                }
            }
        }

        for (const auto& output : spec.outputs) {
            Group& pin = cell_group.add_group("pin", {Value{output.pin, false}});
            pin.add_simple("direction", "output");
            pin.add_simple("function", output.function, true);
            if (storage.kind == StorageKind::clock_gate)
                pin.add_simple("clock_gate_out_pin", "true");
            bool three_state = false;
            for (const auto& sense : three_state_senses())
                if (sense.cell == cell.cell && sense.output == output.pin) {
                    pin.add_simple("three_state", three_state_expression(sense), true);
                    three_state = true;
                }
            if (three_state)
                add_capacitance(pin, output.pin);

            double max_load = 0;
            for (const auto& arc : cell.arcs)
                if (arc.arc.output == output.pin)
                    for (const auto& [table_name, table] : arc.grid.tables)
                        max_load = std::max(max_load, table.index_2.back());
            if (max_load > 0)
                pin.add_simple("max_capacitance", liberty_number(max_load / header.capacitance_unit));

            for (const auto& arc : cell.arcs) {
                if (arc.arc.output != output.pin)
                    continue;
                Group& timing = pin.add_group("timing", {});
                timing.add_simple("related_pin", arc.arc.related_pin, true);
                timing.add_simple("timing_sense", timing_sense(cell, arc));
                timing.add_simple("timing_type", kind_name(arc.arc.kind));
                for (const auto& table_name : arc_tables(arc.arc.kind)) {
                    auto found = arc.grid.tables.find(table_name);
                    if (found == arc.grid.tables.end())
                        throw Error(fmt::format("{}: table {} is missing", arc_name(cell.cell, arc.arc), table_name));
                    add_delay_table(timing, table_name, templates.delay(found->second), found->second, header);
                }
            }
        }
    }
    return library;
}

}  // namespace cibank::charlib
