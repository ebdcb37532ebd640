// Each table's sequence starts from a power-up state set by RESET_B or by an open latch, puts
// the output at the level opposite to the one the test edges should give it, and names the rule
// that judges the output. The kit's Liberty lists the tables; every listed table needs a sequence.
#include "charlib/constraint_cases.h"

#include <algorithm>
#include <set>

#include <fmt/format.h>

#include "charlib/table2d.h"

namespace cibank::charlib {

namespace {

const std::string flop_plain = "sg13g2_dfrbpq_1";
const std::string flop_scan = "sg13g2_sdfrbp_1";
const std::string latch = "sg13g2_dlhq_1";
const std::string clock_gate = "sg13g2_lgcp_1";

// power-up slots of a flop
constexpr std::size_t release_slot = 0;     // RESET_B released
constexpr std::size_t load_rise_slot = 1;   // CLK pulse that loads a 1
constexpr std::size_t load_fall_slot = 2;
constexpr std::size_t switch_slot = 3;      // data pins move to their test levels

PinWave wave(const std::string& pin, int initial, std::vector<std::pair<std::size_t, int>> prep = {})
{
    return PinWave{pin, initial, std::move(prep)};
}

bool is_flop(const std::string& cell) { return cell == flop_plain || cell == flop_scan; }

// One flop instance that must capture `captured` at the CLK edge. `before` holds the level of
// every input just before the test edges; Q starts at the other value. A 0 comes from RESET_B,
// a 1 from a CLK pulse after it with the input that SCE selects at 1.
CaseInstance flop_instance(const std::string& cell, std::map<std::string, int> before, int captured)
{
    CaseInstance instance;
    instance.output = "Q";
    instance.output_start = 1 - captured;
    instance.stores = captured ? "1" : "0";

    const bool scan = cell == flop_scan;
    std::map<std::string, std::vector<std::pair<std::size_t, int>>> prep;
    std::map<std::string, int> initial = before;
    initial["RESET_B"] = 0;
    prep["RESET_B"].push_back({release_slot, 1});
    if (instance.output_start == 1) {
        const std::string selected = scan && before.at("SCE") == 1 ? "SCD" : "D";
        prep["CLK"] = {{load_rise_slot, 1}, {load_fall_slot, 0}};
        if (before.at(selected) != 1) {
            initial[selected] = 1;
            prep[selected].push_back({switch_slot, before.at(selected)});
        }
    }
    for (const auto& [pin, level] : initial)
        instance.pins.push_back(wave(pin, level, prep[pin]));
    return instance;
}

std::size_t prep_slots_of(const std::vector<CaseInstance>& instances)
{
    std::size_t slots = 0;
    for (const auto& instance : instances)
        for (const auto& pin : instance.pins)
            for (const auto& [slot, level] : pin.prep)
                slots = std::max(slots, slot + 1);
    return slots;
}

// D or SCD of a flop, and SCE of the scan flop with one instance storing each level
ConstraintCase flop_data_case(ConstraintCase c)
{
    const bool setup = c.timing_type == "setup_rising";
    const bool scan = c.cell == flop_scan;
    c.rule = Rule::push_out;
    c.constrained_first = setup;
    c.trigger_constrained = false;
    // the reference keeps the captured value: the constrained edge long before a setup, after a hold
    c.reference_before = setup;

    const int constrained_before = c.constrained_rises ? 0 : 1;
    if (c.pin == "SCE") {
        // SCE at the CLK edge selects the captured input: its new level for setup, its old one for hold
        const int select_at_edge = setup ? 1 - constrained_before : constrained_before;
        const std::string captured_pin = select_at_edge ? "SCD" : "D";
        const std::string other_pin = select_at_edge ? "D" : "SCD";
        for (int captured : {1, 0}) {
            std::map<std::string, int> before = {{"CLK", 0}, {"RESET_B", 1}, {"SCE", constrained_before}};
            before[captured_pin] = captured;
            before[other_pin] = 1 - captured;
            c.instances.push_back(flop_instance(c.cell, before, captured));
        }
    } else {
        // the captured value is the constrained pin's new level for setup and its old one for hold
        const int captured = setup ? 1 - constrained_before : constrained_before;
        std::map<std::string, int> before = {{"CLK", 0}, {"RESET_B", 1}, {c.pin, constrained_before}};
        if (scan) {
            before["SCE"] = c.pin == "SCD" ? 1 : 0;
            before[c.pin == "SCD" ? "D" : "SCD"] = 1 - captured;
        }
        c.instances.push_back(flop_instance(c.cell, before, captured));
    }
    c.prep_slots = prep_slots_of(c.instances);
    return c;
}

// RESET_B released before (recovery) or after (removal) the CLK edge that would store a 1
ConstraintCase flop_reset_case(ConstraintCase c)
{
    const bool recovery = c.timing_type == "recovery_rising";
    c.rule = recovery ? Rule::push_out : Rule::held_value;
    c.constrained_first = recovery;
    c.trigger_constrained = false;
    // removal judges a held 0, so its reference is the stored 1 with RESET_B released long before
    c.reference_before = true;

    CaseInstance instance;
    instance.output = "Q";
    instance.output_start = 0;
    instance.stores = recovery ? "1" : "reset";
    instance.pins = {wave("CLK", 0), wave("D", 1), wave("RESET_B", 0)};
    if (c.cell == flop_scan) {
        instance.pins.push_back(wave("SCD", 0));
        instance.pins.push_back(wave("SCE", 0));
    }
    c.instances.push_back(instance);
    c.prep_slots = 0;
    return c;
}

ConstraintCase flop_pulse_case(ConstraintCase c)
{
    c.rule = Rule::push_out;
    const bool scan = c.cell == flop_scan;
    if (c.pin == "CLK") {
        // a high pulse stores the 1 at its leading edge, a low pulse at its trailing edge
        const bool high = c.table == "rise_constraint";
        c.trigger_constrained = high;
        c.reference_before = !high;
        CaseInstance instance;
        instance.output = "Q";
        instance.output_start = 0;
        instance.stores = "1";
        instance.pins = {wave("CLK", high ? 0 : 1), wave("D", 1), wave("RESET_B", 0, {{release_slot, 1}})};
        if (scan) {
            instance.pins.push_back(wave("SCD", 0));
            instance.pins.push_back(wave("SCE", 0));
        }
        c.instances.push_back(instance);
    } else {
        // RESET_B low pulse on a stored 1, with CLK low in one instance and high in the other
        c.trigger_constrained = true;
        c.reference_before = false;
        for (bool clock_high : {false, true}) {
            CaseInstance instance;
            instance.output = "Q";
            instance.output_start = 1;
            instance.stores = clock_high ? "reset with CLK high" : "reset with CLK low";
            std::vector<std::pair<std::size_t, int>> clock = {{load_rise_slot, 1}};
            if (!clock_high)
                clock.push_back({load_fall_slot, 0});
            instance.pins = {wave("CLK", 0, clock), wave("D", 1), wave("RESET_B", 0, {{release_slot, 1}})};
            if (scan) {
                instance.pins.push_back(wave("SCD", 0));
                instance.pins.push_back(wave("SCE", 0));
            }
            c.instances.push_back(instance);
        }
    }
    c.prep_slots = prep_slots_of(c.instances);
    return c;
}

// D of the latch against GATE falling: setup by the D-to-Q push-out with GATE open, hold by Q
// keeping its value after GATE closes; the high GATE pulse must pass D and hold it
ConstraintCase latch_case(ConstraintCase c)
{
    CaseInstance instance;
    instance.output = "Q";
    if (c.pulse) {
        c.rule = Rule::push_out;
        c.trigger_constrained = true;
        c.reference_before = false;
        instance.output_start = 0;
        instance.stores = "1";
        instance.pins = {wave("GATE", 1, {{0, 0}}), wave("D", 0, {{1, 1}})};
    } else {
        const bool setup = c.timing_type == "setup_falling";
        const int d_before = c.constrained_rises ? 0 : 1;
        c.rule = setup ? Rule::push_out : Rule::held_value;
        c.constrained_first = setup;
        c.trigger_constrained = true;
        c.reference_before = false;
        instance.output_start = d_before;
        instance.stores = setup ? fmt::format("{}", 1 - d_before) : fmt::format("held {}", d_before);
        instance.pins = {wave("GATE", 1), wave("D", d_before)};
    }
    c.instances.push_back(instance);
    c.prep_slots = prep_slots_of(c.instances);
    return c;
}

// GATE against CLK rising: GCLK must pulse where GATE is high at the edge and stay low where it is low
ConstraintCase clock_gate_case(ConstraintCase c)
{
    CaseInstance instance;
    instance.output = "GCLK";
    instance.output_start = 0;
    if (c.pulse) {
        const bool high = c.table == "rise_constraint";
        c.trigger_constrained = high;
        c.reference_before = !high;
        if (high) {
            c.rule = Rule::pulse_height;
            instance.stores = "pulse";
            instance.pins = {wave("CLK", 0), wave("GATE", 1)};
        } else {
            // GATE rises while CLK is high, so it must pass the latch in the low phase
            c.rule = Rule::push_out;
            instance.stores = "enable";
            instance.pins = {wave("CLK", 0, {{0, 1}}), wave("GATE", 0, {{1, 1}})};
        }
    } else {
        const bool setup = c.timing_type == "setup_rising";
        const int gate_at_edge = setup ? (c.constrained_rises ? 1 : 0) : (c.constrained_rises ? 0 : 1);
        c.constrained_first = setup;
        c.trigger_constrained = false;
        c.rule = gate_at_edge ? Rule::push_out : Rule::glitch;
        c.judged_through_clock_high = true;
        // the reference is the GCLK pulse: GATE high long before the edge, or falling long after it
        c.reference_before = c.constrained_rises;
        instance.stores = gate_at_edge ? "pulse" : "low";
        instance.pins = {wave("CLK", 0), wave("GATE", c.constrained_rises ? 0 : 1)};
    }
    c.instances.push_back(instance);
    c.prep_slots = prep_slots_of(c.instances);
    return c;
}

}  // namespace

std::string rule_name(Rule rule)
{
    switch (rule) {
    case Rule::push_out: return "push_out";
    case Rule::held_value: return "held_value";
    case Rule::glitch: return "glitch";
    case Rule::pulse_height: return "pulse_height";
    }
    throw Error("unknown constraint rule");
}

int PinWave::level_after_prep() const
{
    int level = initial;
    std::size_t last = 0;
    for (std::size_t k = 0; k < prep.size(); ++k) {
        if (k > 0 && prep[k].first <= last)
            throw Error(fmt::format("pin {}: power-up slots are not increasing", pin));
        last = prep[k].first;
        level = prep[k].second;
    }
    return level;
}

std::string ConstraintCase::name() const
{
    return fmt::format("{}/{}-{}/{}/{}", cell, pin, related_pin, timing_type, table);
}

ConstraintCase constraint_case(const std::string& cell, const std::string& pin, const std::string& related_pin,
                               const std::string& timing_type, const std::string& table)
{
    ConstraintCase c;
    c.cell = cell;
    c.pin = pin;
    c.related_pin = related_pin;
    c.timing_type = timing_type;
    c.table = table;
    const std::string name = c.name();
    if (table != "rise_constraint" && table != "fall_constraint")
        throw Error(fmt::format("{}: unknown constraint table", name));

    c.pulse = timing_type == "min_pulse_width";
    if (c.pulse) {
        if (related_pin != pin)
            throw Error(fmt::format("{}: a pulse width is related to its own pin", name));
        // rise_constraint is the high pulse, fall_constraint the low one
        c.constrained_rises = table == "rise_constraint";
        c.related_rises = !c.constrained_rises;
        c.constrained_first = true;
    } else {
        c.constrained_rises = table == "rise_constraint";
        const bool rising = timing_type.size() > 7 && timing_type.compare(timing_type.size() - 7, 7, "_rising") == 0;
        const bool falling = timing_type.size() > 8 && timing_type.compare(timing_type.size() - 8, 8, "_falling") == 0;
        if (!rising && !falling)
            throw Error(fmt::format("{}: unknown timing type", name));
        c.related_rises = rising;
    }

    if (is_flop(cell)) {
        const bool scan = cell == flop_scan;
        if (!c.pulse && related_pin == "CLK" && (timing_type == "setup_rising" || timing_type == "hold_rising") &&
            (pin == "D" || (scan && (pin == "SCD" || pin == "SCE"))))
            return flop_data_case(c);
        if (!c.pulse && pin == "RESET_B" && related_pin == "CLK" && table == "rise_constraint" &&
            (timing_type == "recovery_rising" || timing_type == "removal_rising"))
            return flop_reset_case(c);
        if (c.pulse && (pin == "CLK" || (pin == "RESET_B" && table == "fall_constraint")))
            return flop_pulse_case(c);
    }
    if (cell == latch) {
        if (!c.pulse && pin == "D" && related_pin == "GATE" &&
            (timing_type == "setup_falling" || timing_type == "hold_falling"))
            return latch_case(c);
        if (c.pulse && pin == "GATE" && table == "rise_constraint")
            return latch_case(c);
    }
    if (cell == clock_gate) {
        if (!c.pulse && pin == "GATE" && related_pin == "CLK" &&
            (timing_type == "setup_rising" || timing_type == "hold_rising"))
            return clock_gate_case(c);
        if (c.pulse && pin == "CLK")
            return clock_gate_case(c);
    }
    throw Error(fmt::format("{}: no test sequence for this constraint table", name));
}

void check_case(const ConstraintCase& c, const std::vector<std::string>& inputs)
{
    const std::string name = c.name();
    if (c.instances.empty())
        throw Error(fmt::format("{}: no instance", name));
    for (std::size_t k = 0; k < c.instances.size(); ++k) {
        const CaseInstance& instance = c.instances[k];
        const std::string where = fmt::format("{} instance {}", name, k);
        std::set<std::string> seen;
        for (const PinWave& pin : instance.pins) {
            if (std::find(inputs.begin(), inputs.end(), pin.pin) == inputs.end())
                throw Error(fmt::format("{}: {} is no input of the cell", where, pin.pin));
            if (!seen.insert(pin.pin).second)
                throw Error(fmt::format("{}: pin {} has two waves", where, pin.pin));
            if (pin.initial != 0 && pin.initial != 1)
                throw Error(fmt::format("{}: pin {} starts at level {}", where, pin.pin, pin.initial));
            int level = pin.initial;
            for (const auto& [slot, next] : pin.prep) {
                if (slot >= c.prep_slots)
                    throw Error(fmt::format("{}: pin {} moves in slot {} of {}", where, pin.pin, slot, c.prep_slots));
                if (next == level || (next != 0 && next != 1))
                    throw Error(fmt::format("{}: pin {} power-up edge in slot {} is no transition", where, pin.pin, slot));
                level = next;
            }
        }
        for (const std::string& input : inputs)
            if (!seen.count(input))
                throw Error(fmt::format("{}: input {} has no wave", where, input));

        auto level_of = [&](const std::string& pin) {
            for (const PinWave& wave : instance.pins)
                if (wave.pin == pin)
                    return wave.level_after_prep();
            throw Error(fmt::format("{}: no wave for {}", where, pin));
        };
        if (level_of(c.pin) != (c.constrained_rises ? 0 : 1))
            throw Error(fmt::format("{}: {} is already at the level its test edge moves to", where, c.pin));
        if (!c.pulse && level_of(c.related_pin) != (c.related_rises ? 0 : 1))
            throw Error(fmt::format("{}: {} is already at the level its test edge moves to", where, c.related_pin));
        if (c.pulse && c.constrained_rises == c.related_rises)
            throw Error(fmt::format("{}: a pulse needs a leading and a trailing edge of opposite sense", where));
        if (instance.output_start != 0 && instance.output_start != 1)
            throw Error(fmt::format("{}: output starts at level {}", where, instance.output_start));
        if ((c.rule == Rule::glitch || c.rule == Rule::pulse_height) && instance.output_start != 0)
            throw Error(fmt::format("{}: a {} rule needs the output low at the start", where, rule_name(c.rule)));
    }
}

KitCellTiming read_kit_cell_timing(const liberty::Group& library, const std::string& cell, double time_unit,
                                   double capacitance_unit)
{
    const liberty::Group* cell_group = library.find_group("cell", cell);
    if (cell_group == nullptr)
        throw Error(fmt::format("the kit's Liberty has no cell {}", cell));
    if (!(time_unit > 0) || !(capacitance_unit > 0))
        throw Error(fmt::format("{}: time unit {} s or capacitance unit {} F is not positive", cell, time_unit,
                                capacitance_unit));

    KitCellTiming timing;
    timing.flop = !cell_group->find_groups("ff").empty();

    auto axis = [&](const liberty::Group& table, const char* name, double unit, const std::string& where) {
        std::vector<double> values;
        const liberty::Attribute* attribute = table.find_attribute(name);
        if (attribute == nullptr)
            return values;
        if (!attribute->complex || attribute->values.size() != 1)
            throw Error(fmt::format("{}: {} is not one quoted list", where, name));
        for (double value : liberty::number_list(attribute->values[0].text))
            values.push_back(value * unit);
        return values;
    };

    for (const liberty::Group* pin : cell_group->find_groups("pin")) {
        const liberty::Attribute* direction = pin->find_attribute("direction");
        if (direction == nullptr || direction->values.size() != 1)
            continue;
        const std::string sense = direction->values[0].text;
        if (sense == "input")
            timing.inputs.push_back(pin->name());
        if (sense != "output")
            continue;
        timing.outputs.push_back(pin->name());
        for (const liberty::Group* group : pin->find_groups("timing")) {
            const std::vector<const liberty::Group*> tables = group->find_groups("cell_rise");
            if (tables.empty())
                continue;
            const std::vector<double> loads = axis(*tables.front(), "index_2", capacitance_unit,
                                                   fmt::format("{}/{} cell_rise", cell, pin->name()));
            if (loads.empty())
                throw Error(fmt::format("{}/{}: the delay table has no load index", cell, pin->name()));
            timing.first_loads[pin->name()] = loads.front();
            break;
        }
        if (!timing.first_loads.count(pin->name()))
            throw Error(fmt::format("{}/{}: no delay table gives a load index", cell, pin->name()));
    }

    // a constraint group is any timing group with a rise_constraint or fall_constraint table
    for (const liberty::Group* pin : cell_group->find_groups("pin")) {
        for (const liberty::Group* group : pin->find_groups("timing")) {
            if (group->find_groups("rise_constraint").empty() && group->find_groups("fall_constraint").empty())
                continue;
            const liberty::Attribute* type = group->find_attribute("timing_type");
            if (type == nullptr || type->values.size() != 1)
                throw Error(fmt::format("{}/{}: a constraint group without one timing_type", cell, pin->name()));
            KitConstraintGroup entry;
            entry.pin = pin->name();
            entry.timing_type = type->values[0].text;
            entry.related_pin = group->simple_value("related_pin");
            for (const char* name : {"rise_constraint", "fall_constraint"}) {
                for (const liberty::Group* table : group->find_groups(name)) {
                    const std::string where = fmt::format("{}/{}-{}/{}/{}", cell, entry.pin, entry.related_pin,
                                                          entry.timing_type, name);
                    KitConstraintTable kit_table;
                    kit_table.name = name;
                    kit_table.template_name = table->name();
                    kit_table.index_1 = axis(*table, "index_1", time_unit, where);
                    kit_table.index_2 = axis(*table, "index_2", time_unit, where);
                    if (kit_table.index_1.size() < 2)
                        throw Error(fmt::format("{}: the kit's index_1 has fewer than two points", where));
                    const bool pulse = entry.timing_type == "min_pulse_width";
                    if (pulse != kit_table.index_2.empty())
                        throw Error(fmt::format("{}: a {} table with {} index_2 points", where,
                                                pulse ? "pulse width" : "two-dimensional",
                                                kit_table.index_2.size()));
                    if (!pulse && kit_table.index_2.size() < 2)
                        throw Error(fmt::format("{}: the kit's index_2 has fewer than two points", where));
                    entry.tables.push_back(kit_table);
                }
            }
            timing.groups.push_back(entry);
        }
    }

    // the low CLK pulse of a flop, where the kit lists only the high one
    if (timing.flop) {
        for (KitConstraintGroup& group : timing.groups) {
            if (group.timing_type != "min_pulse_width" || group.pin != "CLK")
                continue;
            const bool has_fall = std::any_of(group.tables.begin(), group.tables.end(),
                                              [](const KitConstraintTable& t) { return t.name == "fall_constraint"; });
            if (has_fall)
                continue;
            KitConstraintTable low = group.tables.front();
            low.name = "fall_constraint";
            low.added = true;
            group.tables.push_back(low);
        }
    }
    return timing;
}

}  // namespace cibank::charlib
