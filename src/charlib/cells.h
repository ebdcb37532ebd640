// The kit cells we characterise, their arcs and the three-state sense table
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace cibank::charlib {

enum class ArcKind { combinational, three_state_enable, three_state_disable };

struct ArcSpec {
    ArcKind kind = ArcKind::combinational;
    std::string related_pin;                 // A, or TE_B for the three-state arcs
    std::string output;                      // X, Z
    bool positive_unate = true;              // combinational arcs only
    std::map<std::string, int> side_levels;  // other inputs held at 0 or 1
    std::string data_pin;                    // three-state arcs: the input the output follows
    int disabled_level = -1;                 // three-state arcs: enable pin level the decks drive to turn Z off
};

struct CapacitanceSpec {
    std::string pin;
    std::map<std::string, int> side_levels;  // Z is measured with its driver off
};

struct OutputSpec {
    std::string pin;
    std::string function;                    // Liberty function, in the kit's pin names
};

struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<OutputSpec> outputs;
    std::vector<ArcSpec> arcs;
    std::vector<CapacitanceSpec> capacitances;
};

// Which level of the enable pin turns a three-state output off. The Liberty writer and the
// composition take the sense from here; the enable and disable decks drive their own edges.
struct ThreeStateSense {
    std::string cell;
    std::string output;
    std::string enable_pin;
    bool active_low = true;                  // output driven while the enable pin is 0
};

const std::vector<CellSpec>& cell_specs();
const CellSpec& find_cell_spec(const std::string& name);
const std::vector<ThreeStateSense>& three_state_senses();
const ThreeStateSense& find_three_state_sense(const std::string& cell, const std::string& output);

// Liberty three_state expression of an output: "TE_B" for an active-low enable, "!EN" otherwise
std::string three_state_expression(const ThreeStateSense& sense);

std::string arc_name(const std::string& cell, const ArcSpec& arc);
std::string kind_name(ArcKind kind);

// Port order of a subcircuit in the kit's cell netlist (.subckt sg13g2_buf_8 X A VDD VSS)
std::vector<std::string> read_subckt_pins(const std::filesystem::path& spice_file, const std::string& cell);

// X line of one instance: pins are connected to nodes by name, VDD and VSS to vdd and vss.
// Throws when a subcircuit pin has no node or a node names no pin.
std::string instance_line(const std::string& instance, const std::string& cell,
                          const std::vector<std::string>& subckt_pins,
                          const std::map<std::string, std::string>& nodes);

}  // namespace cibank::charlib
