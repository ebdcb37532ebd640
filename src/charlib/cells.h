// The kit cells we characterise, their arcs and the three-state sense table
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace cibank::charlib {

// rising_edge, clear and preset are the clocked arcs, measured in one deck template
enum class ArcKind { combinational, three_state_enable, three_state_disable, rising_edge, clear, preset };

// One side state of a clocked arc, simulated by its own instance in the same deck
struct SideState {
    std::map<std::string, int> held;         // pins held at 0 or 1 throughout
    std::string data_pin;                    // the pin whose value a clock edge stores
    int clock_level = -1;                    // clear and preset: clock pin level when the reset falls
    int data_level = -1;                     // clear and preset: data pin level when the reset falls
};

struct ArcSpec {
    ArcKind kind = ArcKind::combinational;
    std::string related_pin;                 // A, or TE_B for the three-state arcs
    std::string output;                      // X, Z
    bool positive_unate = true;              // combinational arcs only
    std::map<std::string, int> side_levels;  // other inputs held at 0 or 1
    std::string data_pin;                    // three-state arcs: the input the output follows
    int disabled_level = -1;                 // three-state arcs: enable pin level the decks drive to turn Z off
    std::string clock_pin;                   // clocked arcs: CLK, or GATE of a latch
    std::string reset_pin;                   // clocked arcs: active-low reset; empty for a latch
    bool inverted_output = false;            // clocked arcs: the output holds the complement (Q_N)
    std::vector<SideState> side_states;      // clocked arcs: the slowest at each point is written
    bool kit_timing_type_absent = false;     // the kit's timing group of this arc has no timing_type
};

struct CapacitanceSpec {
    std::string pin;
    std::map<std::string, int> side_levels;  // Z is measured with its driver off
    std::map<std::string, int> start_levels; // side pins that start here and move to side_levels before the pin's edges
    int pin_start = 0;                       // 1: the pin falls first, so that a latch starts open
};

struct OutputSpec {
    std::string pin;
    std::string function;                    // Liberty function, in the kit's pin names
};

// Liberty state of a sequential cell, written as its ff or latch group
enum class StorageKind { none, flip_flop, latch, clock_gate };

struct StorageSpec {
    StorageKind kind = StorageKind::none;
    std::string clocked_on;                  // ff: clocked_on; latch: enable
    std::string next_state;                  // ff: next_state; latch: data_in
    std::string clear;                       // ff: clear, empty for none
    std::vector<std::string> clock_pins;     // pins with clock : true
    std::string gate_enable_pin;             // clock gate: clock_gate_enable_pin
};

struct CellSpec {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<OutputSpec> outputs;
    std::vector<ArcSpec> arcs;
    std::vector<CapacitanceSpec> capacitances;
    StorageSpec storage;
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
// Liberty timing_type of the kind
std::string kind_name(ArcKind kind);
bool is_clocked(ArcKind kind);
// timing_type of the kit's own group for this arc, empty for a group without one
std::string kit_timing_type(const ArcSpec& arc);

// Port order of a subcircuit in the kit's cell netlist (.subckt sg13g2_buf_8 X A VDD VSS)
std::vector<std::string> read_subckt_pins(const std::filesystem::path& spice_file, const std::string& cell);

// X line of one instance: pins are connected to nodes by name, VDD and VSS to vdd and vss.
// Throws when a subcircuit pin has no node or a node names no pin.
std::string instance_line(const std::string& instance, const std::string& cell,
                          const std::vector<std::string>& subckt_pins,
                          const std::map<std::string, std::string>& nodes);

}  // namespace cibank::charlib
