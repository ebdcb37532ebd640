#include "charlib/cells.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "charlib/table2d.h"

namespace cibank::charlib {

const std::vector<CellSpec>& cell_specs()
{
    static const std::vector<CellSpec> specs = {
        {"sg13g2_buf_8",
         {"A"},
         {{"X", "A"}},
         {{ArcKind::combinational, "A", "X", true, {}, "", -1}},
         {{"A", {}}}},
        {"sg13g2_ebufn_2",
         {"A", "TE_B"},
         {{"Z", "A"}},
         {{ArcKind::combinational, "A", "Z", true, {{"TE_B", 0}}, "", -1},
          {ArcKind::three_state_enable, "TE_B", "Z", false, {}, "A", 1},
          {ArcKind::three_state_disable, "TE_B", "Z", true, {}, "A", 1}},
         {{"A", {{"TE_B", 0}}}, {"TE_B", {{"A", 0}}}, {"Z", {{"A", 0}, {"TE_B", 1}}}}},
    };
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
    }
    throw Error("unknown arc kind");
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
