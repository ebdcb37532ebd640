#include "charlib/cells.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "charlib/table2d.h"

namespace cibank::charlib {

namespace {

ArcSpec clocked_arc(ArcKind kind, const std::string& related, const std::string& output, const std::string& clock,
                    const std::string& reset, bool inverted, std::vector<SideState> states)
{
    ArcSpec arc;
    arc.kind = kind;
    arc.related_pin = related;
    arc.output = output;
    arc.clock_pin = clock;
    arc.reset_pin = reset;
    arc.inverted_output = inverted;
    arc.side_states = std::move(states);
    return arc;
}

ArcSpec combinational_arc(const std::string& related, const std::string& output,
                          std::map<std::string, int> side_levels, bool kit_type_absent = false)
{
    ArcSpec arc;
    arc.related_pin = related;
    arc.output = output;
    arc.side_levels = std::move(side_levels);
    arc.kit_timing_type_absent = kit_type_absent;
    return arc;
}

ArcSpec three_state_arc(ArcKind kind, const std::string& enable, const std::string& output, const std::string& data,
                        int disabled_level)
{
    ArcSpec arc;
    arc.kind = kind;
    arc.related_pin = enable;
    arc.output = output;
    arc.positive_unate = kind == ArcKind::three_state_disable;
    arc.data_pin = data;
    arc.disabled_level = disabled_level;
    return arc;
}

SideState data_state(std::map<std::string, int> held, const std::string& data_pin)
{
    SideState state;
    state.held = std::move(held);
    state.data_pin = data_pin;
    return state;
}

// Clear and preset arcs have no when, so the clock may be at either level while the reset falls.
// The data pin keeps the stored 1, because its level and those of SCD and SCE move these delays by
// less than 0.3 ps at the corners of the grid.
std::vector<SideState> reset_states(const std::map<std::string, int>& held, const std::string& data_pin)
{
    std::vector<SideState> states;
    for (int clock : {0, 1})
        states.push_back(SideState{held, data_pin, clock, 1});
    return states;
}

CapacitanceSpec capacitance(const std::string& pin, std::map<std::string, int> side_levels,
                            std::map<std::string, int> start_levels = {}, int pin_start = 0)
{
    CapacitanceSpec spec;
    spec.pin = pin;
    spec.side_levels = std::move(side_levels);
    spec.start_levels = std::move(start_levels);
    spec.pin_start = pin_start;
    return spec;
}

std::vector<CellSpec> make_cell_specs()
{
    std::vector<CellSpec> specs;

    CellSpec buffer;
    buffer.name = "sg13g2_buf_8";
    buffer.inputs = {"A"};
    buffer.outputs = {{"X", "A"}};
    buffer.arcs = {combinational_arc("A", "X", {})};
    buffer.capacitances = {capacitance("A", {})};
    specs.push_back(buffer);

    CellSpec three_state;
    three_state.name = "sg13g2_ebufn_2";
    three_state.inputs = {"A", "TE_B"};
    three_state.outputs = {{"Z", "A"}};
    three_state.arcs = {combinational_arc("A", "Z", {{"TE_B", 0}}),
                        three_state_arc(ArcKind::three_state_enable, "TE_B", "Z", "A", 1),
                        three_state_arc(ArcKind::three_state_disable, "TE_B", "Z", "A", 1)};
    three_state.capacitances = {capacitance("A", {{"TE_B", 0}}), capacitance("TE_B", {{"A", 0}}),
                                capacitance("Z", {{"A", 0}, {"TE_B", 1}})};
    specs.push_back(three_state);

    // storage flop with active-low clear
    CellSpec flop;
    flop.name = "sg13g2_dfrbpq_1";
    flop.inputs = {"CLK", "D", "RESET_B"};
    flop.outputs = {{"Q", "IQ"}};
    flop.arcs = {clocked_arc(ArcKind::rising_edge, "CLK", "Q", "CLK", "RESET_B", false, {data_state({}, "D")}),
                 clocked_arc(ArcKind::clear, "RESET_B", "Q", "CLK", "RESET_B", false, reset_states({}, "D"))};
    flop.capacitances = {capacitance("CLK", {{"D", 0}, {"RESET_B", 1}}, {{"RESET_B", 0}}),
                         capacitance("D", {{"CLK", 0}, {"RESET_B", 1}}, {{"RESET_B", 0}}),
                         capacitance("RESET_B", {{"CLK", 0}, {"D", 0}})};
    flop.storage = {StorageKind::flip_flop, "CLK", "D", "!RESET_B", {"CLK"}, ""};
    specs.push_back(flop);

    // scan flop: SCE selects SCD over D
    CellSpec scan;
    scan.name = "sg13g2_sdfrbp_1";
    scan.inputs = {"CLK", "D", "RESET_B", "SCD", "SCE"};
    scan.outputs = {{"Q", "IQ"}, {"Q_N", "IQN"}};
    // SCE, and the level of the unselected data pin, leave clock to Q unchanged at the grid's corners
    const std::vector<SideState> scan_states = {data_state({{"SCE", 0}, {"SCD", 0}}, "D")};
    const std::vector<SideState> scan_reset_states = reset_states({{"SCE", 0}, {"SCD", 0}}, "D");
    scan.arcs = {clocked_arc(ArcKind::rising_edge, "CLK", "Q", "CLK", "RESET_B", false, scan_states),
                 clocked_arc(ArcKind::rising_edge, "CLK", "Q_N", "CLK", "RESET_B", true, scan_states),
                 clocked_arc(ArcKind::clear, "RESET_B", "Q", "CLK", "RESET_B", false, scan_reset_states),
                 clocked_arc(ArcKind::preset, "RESET_B", "Q_N", "CLK", "RESET_B", true, scan_reset_states)};
    scan.capacitances = {
        capacitance("CLK", {{"D", 0}, {"RESET_B", 1}, {"SCD", 0}, {"SCE", 0}}, {{"RESET_B", 0}}),
        capacitance("D", {{"CLK", 0}, {"RESET_B", 1}, {"SCD", 0}, {"SCE", 0}}, {{"RESET_B", 0}}),
        capacitance("RESET_B", {{"CLK", 0}, {"D", 0}, {"SCD", 0}, {"SCE", 0}}),
        capacitance("SCD", {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}, {"SCE", 1}}, {{"RESET_B", 0}}),
        capacitance("SCE", {{"CLK", 0}, {"D", 0}, {"RESET_B", 1}, {"SCD", 1}}, {{"RESET_B", 0}})};
    scan.storage = {StorageKind::flip_flop, "CLK", "(SCE * SCD) + (!SCE * D)", "!RESET_B", {"CLK"}, ""};
    specs.push_back(scan);

    // latch, open while GATE is 1
    CellSpec latch;
    latch.name = "sg13g2_dlhq_1";
    latch.inputs = {"D", "GATE"};
    latch.outputs = {{"Q", "IQ"}};
    latch.arcs = {clocked_arc(ArcKind::rising_edge, "GATE", "Q", "GATE", "", false, {data_state({}, "D")}),
                  combinational_arc("D", "Q", {{"GATE", 1}})};
    latch.capacitances = {capacitance("D", {{"GATE", 1}}), capacitance("GATE", {{"D", 0}}, {}, 1)};
    latch.storage = {StorageKind::latch, "GATE", "D", "", {"GATE"}, ""};
    specs.push_back(latch);

    // clock gate: a latch open while CLK is 0 holds GATE, and GCLK is CLK and the held value
    CellSpec gate;
    gate.name = "sg13g2_lgcp_1";
    gate.inputs = {"CLK", "GATE"};
    gate.outputs = {{"GCLK", "CLK * IQ"}};
    gate.arcs = {combinational_arc("CLK", "GCLK", {{"GATE", 1}}, true)};
    gate.capacitances = {capacitance("CLK", {{"GATE", 1}}), capacitance("GATE", {{"CLK", 0}})};
    gate.storage = {StorageKind::clock_gate, "!CLK", "GATE", "", {"CLK"}, "GATE"};
    specs.push_back(gate);
    return specs;
}

}  // namespace

const std::vector<CellSpec>& cell_specs()
{
    static const std::vector<CellSpec> specs = make_cell_specs();
    return specs;
}

const CellSpec& find_cell_spec(const std::string& name)
{
    for (const auto& spec : cell_specs())
        if (spec.name == name)
            return spec;
    throw Error(fmt::format("cell {} is not characterised by cibank", name));
}

const std::vector<ThreeStateSense>& three_state_senses()
{
    static const std::vector<ThreeStateSense> senses = {
        {"sg13g2_ebufn_2", "Z", "TE_B", true},
    };
    return senses;
}

const ThreeStateSense& find_three_state_sense(const std::string& cell, const std::string& output)
{
    for (const auto& sense : three_state_senses())
        if (sense.cell == cell && sense.output == output)
            return sense;
    throw Error(fmt::format("no three-state sense for {}/{}", cell, output));
}

std::string three_state_expression(const ThreeStateSense& sense)
{
    return sense.active_low ? sense.enable_pin : "!" + sense.enable_pin;
}

std::string kind_name(ArcKind kind)
{
    switch (kind) {
    case ArcKind::combinational: return "combinational";
    case ArcKind::three_state_enable: return "three_state_enable";
    case ArcKind::three_state_disable: return "three_state_disable";
    case ArcKind::rising_edge: return "rising_edge";
    case ArcKind::clear: return "clear";
    case ArcKind::preset: return "preset";
    }
    throw Error("unknown arc kind");
}

bool is_clocked(ArcKind kind)
{
    return kind == ArcKind::rising_edge || kind == ArcKind::clear || kind == ArcKind::preset;
}

std::string kit_timing_type(const ArcSpec& arc)
{
    return arc.kit_timing_type_absent ? "" : kind_name(arc.kind);
}

std::string arc_name(const std::string& cell, const ArcSpec& arc)
{
    return fmt::format("{}/{}-{}/{}", cell, arc.related_pin, arc.output, kind_name(arc.kind));
}

std::vector<std::string> read_subckt_pins(const std::filesystem::path& spice_file, const std::string& cell)
{
    std::ifstream in(spice_file);
    if (!in)
        throw Error(fmt::format("cannot read {}", spice_file.string()));

    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        std::transform(keyword.begin(), keyword.end(), keyword.begin(),
                       [](unsigned char c) { return std::tolower(c); });
        if (keyword != ".subckt" || name != cell)
            continue;
        std::vector<std::string> pins;
        std::string pin;
        while (words >> pin) {
            if (pin.find('=') != std::string::npos)
                break;
            pins.push_back(pin);
        }
        if (pins.empty())
            throw Error(fmt::format("{}: subcircuit {} has no pins", spice_file.string(), cell));
        return pins;
    }
    throw Error(fmt::format("{}: no subcircuit {}", spice_file.string(), cell));
}

std::string instance_line(const std::string& instance, const std::string& cell,
                          const std::vector<std::string>& subckt_pins,
                          const std::map<std::string, std::string>& nodes)
{
    std::string line = instance;
    std::set<std::string> used;
    for (const auto& pin : subckt_pins) {
        std::string node;
        if (pin == "VDD")
            node = "vdd";
        else if (pin == "VSS")
            node = "vss";
        else {
            auto found = nodes.find(pin);
            if (found == nodes.end())
                throw Error(fmt::format("{}: pin {} of {} has no node", instance, pin, cell));
            node = found->second;
            used.insert(pin);
        }
        line += " " + node;
    }
    for (const auto& [pin, node] : nodes)
        if (!used.count(pin))
            throw Error(fmt::format("{}: {} has no pin {}", instance, cell, pin));
    return line + " " + cell;
}

}  // namespace cibank::charlib
