// The flat transistor-level netlist of a block
#include "reference/flat.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <system_error>
#include <vector>

#include <fmt/format.h>

#include "block/block.h"
#include "charlib/cells.h"
#include "gencase/wires.h"
#include "reference/wire_files.h"

namespace cibank::reference {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// one net's total of one quantity in both wire files
void hold_totals(const std::string& net, const std::string& quantity, const std::string& unit, const PrintedSum& spice,
                 const fs::path& spice_file, const PrintedSum& spef, const fs::path& spef_file)
{
    if (sums_agree(spice, spef))
        return;
    throw FlatError(fmt::format("net {}: the total {} is {:.15g} {} in {} and {:.15g} {} in {}, {:.3g} {} apart, more than "
                                "the {:.3g} {} that their printed digits allow",
                                net, quantity, spice.total, unit, spice_file.string(), spef.total, unit,
                                spef_file.string(), std::fabs(spice.total - spef.total), unit,
                                spice.tolerance() + spef.tolerance(), unit));
}

// ngspice folds case, so two names that differ only in case are one node or one instance
void claim(std::map<std::string, std::string>& taken, const std::string& name, const std::string& what)
{
    const auto [found, fresh] = taken.emplace(lower(name), name);
    if (!fresh)
        throw FlatError(fmt::format("{} {} is the same SPICE name as {}", what, name, found->second));
}

std::string build_netlist(const fs::path& case_folder, const kit::Kit& kit, const std::string& corner_name)
{
    const kit::Corner& corner = kit::find_corner(corner_name);
    const block::Block block = block::read_block(case_folder);
    const std::string& name = block.description.name;
    const auto& corners = block.description.corners;
    if (std::find(corners.begin(), corners.end(), corner.name) == corners.end())
        throw FlatError(fmt::format("case {} has no corner {}", name, corner.name));

    const fs::path cell_spice = fs::absolute(kit.cell_spice()).lexically_normal();
    const fs::path wires_file = case_folder / "wires.sp";
    if (!fs::is_regular_file(wires_file))
        throw FlatError(fmt::format("{} is missing", wires_file.string()));
    const std::vector<WireSubcircuit> wires = read_wire_subcircuits(wires_file);
    const fs::path spef_file = case_folder / "wires.spef";
    if (!fs::is_regular_file(spef_file))
        throw FlatError(fmt::format("{} is missing", spef_file.string()));
    const std::map<std::string, WireTotals> spef = read_spef_totals(spef_file);

    // cells: output pins for the net graph, subcircuit pins from the kit
    std::map<std::string, std::set<std::string>> output_pins;
    std::map<std::string, std::vector<std::string>> subckt_pins;
    for (const block::Instance& instance : block.netlist.instances) {
        if (subckt_pins.count(instance.cell))
            continue;
        const auto& specs = charlib::cell_specs();
        const auto spec = std::find_if(specs.begin(), specs.end(),
                                       [&](const charlib::CellSpec& s) { return s.name == instance.cell; });
        if (spec == specs.end())
            throw FlatError(fmt::format("instance {}: cell {} is not one of the cells cibank characterises",
                                        instance.name, instance.cell));
        for (const charlib::OutputSpec& output : spec->outputs)
            output_pins[instance.cell].insert(output.pin);
        subckt_pins[instance.cell] = charlib::read_subckt_pins(cell_spice, instance.cell);
    }
    const std::vector<block::Net> nets = block::block_nets(block.netlist, output_pins);

    // one node a cell pin, named as in wires.sp, and one a port bit, named as in Liberty
    std::map<std::string, std::string> nodes_taken, instances_taken;
    std::vector<std::string> ports;
    for (const block::Port& port : block.netlist.ports)
        for (int bit : port.bits()) {
            ports.push_back(port.bit_name(bit));
            claim(nodes_taken, ports.back(), "port");
        }
    for (const std::string supply : {"VDD", "VSS"}) {
        ports.push_back(supply);
        claim(nodes_taken, supply, "port");
    }

    std::string cell_lines;
    for (const block::Instance& instance : block.netlist.instances) {
        std::map<std::string, std::string> nodes;
        for (const auto& connection : instance.connections) {
            nodes[connection.first] = gencase::spice_name(block::PinRef{instance.name, connection.first}.node());
            claim(nodes_taken, nodes[connection.first], "node");
        }
        claim(instances_taken, "x" + instance.name, "instance");
        cell_lines += charlib::instance_line("x" + instance.name, instance.cell, subckt_pins.at(instance.cell), nodes) + "\n";
    }

    // each net's wire subcircuit, its driver first and then its sinks in any order
    std::string wire_lines, wire_text;
    std::set<std::string> used;
    for (const block::Net& net : nets) {
        const std::string subcircuit = gencase::wire_subcircuit(net.name);
        const auto found = std::find_if(wires.begin(), wires.end(),
                                        [&](const WireSubcircuit& wire) { return wire.name == subcircuit; });
        if (found == wires.end())
            throw FlatError(fmt::format("net {} has no wire subcircuit {} in {}", net.name, subcircuit,
                                        wires_file.string()));

        std::map<std::string, std::string> node_of;
        std::vector<std::string> expected;
        auto add = [&](const block::PinRef& pin) {
            const std::string wire_pin = gencase::spice_name(pin.node());
            node_of[wire_pin] = pin.instance.empty() ? pin.pin : wire_pin;
            expected.push_back(wire_pin);
        };
        add(net.driver);
        for (const block::PinRef& sink : net.sinks)
            add(sink);

        const std::vector<std::string>& pins = found->pins;
        std::vector<std::string> sorted_pins(pins.begin() + (pins.empty() ? 0 : 1), pins.end());
        std::vector<std::string> sorted_sinks(expected.begin() + 1, expected.end());
        std::sort(sorted_pins.begin(), sorted_pins.end());
        std::sort(sorted_sinks.begin(), sorted_sinks.end());
        if (pins.empty() || pins.front() != expected.front() || sorted_pins != sorted_sinks)
            throw FlatError(fmt::format("wire subcircuit {} of net {} in {} has pins ({}), but the net has the "
                                        "driver {} and the sinks ({})",
                                        subcircuit, net.name, wires_file.string(), joined(pins), expected.front(),
                                        joined({expected.begin() + 1, expected.end()})));

        check_wire_tree(*found, wires_file);

        // the tree against the SPEF twin that the models read
        const auto twin = spef.find(net.name);
        if (twin == spef.end())
            throw FlatError(fmt::format("net {} has the wire subcircuit {} in {} but no *D_NET in {}", net.name,
                                        subcircuit, wires_file.string(), spef_file.string()));
        hold_totals(net.name, "resistance", "ohm", found->totals.resistance, wires_file, twin->second.resistance,
                    spef_file);
        hold_totals(net.name, "capacitance", "F", found->totals.capacitance, wires_file, twin->second.capacitance,
                    spef_file);

        std::vector<std::string> line{"xwire_" + gencase::spice_name(net.name)};
        claim(instances_taken, line.front(), "instance");
        for (const std::string& pin : pins)
            line.push_back(node_of.at(pin));
        line.push_back(subcircuit);
        wire_lines += joined(line) + "\n";
        used.insert(subcircuit);
    }
    for (const auto& twin : spef)
        if (std::none_of(nets.begin(), nets.end(), [&](const block::Net& net) { return net.name == twin.first; }))
            throw FlatError(fmt::format("net {} of {} is no net of {}", twin.first, spef_file.string(),
                                        (case_folder / "block.v").string()));
    for (const WireSubcircuit& wire : wires) {
        if (!used.count(wire.name))
            throw FlatError(fmt::format("wire subcircuit {} in {} is no net of {}", wire.name, wires_file.string(),
                                        (case_folder / "block.v").string()));
        wire_text += wire.text + "\n";
    }

    std::string text;
    text += fmt::format("* Flat netlist of {} at corner {}: kit cells joined by the full RC trees of its wires\n", name,
                        corner.name);
    text += fmt::format("* written by cibank from {} and {}\n",
                        (case_folder / "block.v").lexically_normal().string(),
                        wires_file.lexically_normal().string());
    text += fmt::format(".include {}\n\n", cell_spice.string());
    text += "* wire subcircuits, copied from wires.sp\n" + wire_text;
    text += fmt::format(".subckt {} {}\n", name, joined(ports));
    text += "* cells\n" + cell_lines;
    text += "* wires\n" + wire_lines;
    text += fmt::format(".ends {}\n", name);
    return text;
}

}  // namespace

std::string flat_netlist(const fs::path& case_folder, const kit::Kit& kit, const std::string& corner)
{
    try {
        return build_netlist(case_folder, kit, corner);
    } catch (const FlatError& error) {
        throw FlatError(fmt::format("flat netlist of {}: {}", case_folder.string(), error.what()));
    } catch (const std::runtime_error& error) {
        // the block, kit and cell readers name their own file
        throw FlatError(fmt::format("flat netlist of {}: {}", case_folder.string(), error.what()));
    }
}

void write_flat_netlist(const fs::path& case_folder, const kit::Kit& kit, const std::string& corner,
                        const fs::path& out_path)
{
    const std::string text = flat_netlist(case_folder, kit, corner);

    // a temporary file renamed into place, so a failed write leaves no partial netlist
    std::error_code error;
    if (out_path.has_parent_path())
        fs::create_directories(out_path.parent_path(), error);
    if (error)
        throw FlatError(fmt::format("cannot make the folder of {}: {}", out_path.string(), error.message()));
    fs::path temporary = out_path;
    temporary += ".partial";
    {
        std::ofstream out(temporary);
        out << text;
        out.close();
        if (!out) {
            fs::remove(temporary, error);
            throw FlatError(fmt::format("cannot write {}", out_path.string()));
        }
    }
    fs::rename(temporary, out_path, error);
    if (error) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw FlatError(fmt::format("cannot write {}: {}", out_path.string(), error.message()));
    }
}

}  // namespace cibank::reference
