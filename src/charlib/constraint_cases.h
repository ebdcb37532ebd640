// Test sequences of the constraint tables and the kit's list of constraint timing groups
#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "liberty/ast.h"

namespace cibank::charlib {

// How a trial is judged at the storage cell's own output
enum class Rule {
    push_out,      // the output crosses its threshold no later than (1 + push_out) reference delays after the trigger, stays and settles
    held_value,    // the output stays within the level fraction of the rail it holds
    glitch,        // the output, held low, never rises to the level fraction of the supply
    pulse_height,  // the output crosses inside the push-out limit and reaches the rail within the level fraction
};
std::string rule_name(Rule rule);

// One input of one instance: its level at t = 0 and its power-up edges, each at a slot of the
// power-up sequence. The test edges follow the power-up sequence.
struct PinWave {
    std::string pin;
    int initial = 0;
    std::vector<std::pair<std::size_t, int>> prep;   // (slot, level)

    int level_after_prep() const;
};

struct CaseInstance {
    std::vector<PinWave> pins;             // every input of the cell
    std::string output;                    // the judged output
    int output_start = 0;                  // its level when the test edges start
    std::string stores;                    // what this instance stores, for messages ("1", "0", "reset")
};

// The sequence of one constraint table. The constrained edge and the related edge are the two
// test edges; for a minimum pulse width they are the leading and the trailing edge of the pulse
// on the one pin, and the separation is the pulse width.
struct ConstraintCase {
    std::string cell, pin, related_pin, timing_type, table;
    bool pulse = false;
    Rule rule = Rule::push_out;
    bool constrained_first = true;         // the constrained (leading) edge comes first at a positive separation
    bool constrained_rises = true;         // constrained test edge, or the leading edge of a pulse
    bool related_rises = true;             // related test edge, or the trailing edge of a pulse
    bool trigger_constrained = false;      // the output responds to the constrained (leading) edge
    bool reference_before = true;          // reference trial: the other edge comes long before the trigger
    std::size_t prep_slots = 0;            // power-up edges take slots 0 to prep_slots - 1
    std::vector<CaseInstance> instances;   // a trial passes when every instance passes
    // the clock gate's setup and hold: the output is judged until CLK's high phase ends, the
    // method's clock_high_phase after CLK's crossing, where that is later than the usual window
    bool judged_through_clock_high = false;

    std::string name() const;              // cell/pin-related_pin/timing_type/table
};

// The sequence of a table, from the cell, the pins, the timing type and the table name. Throws
// Error for a table without a sequence, so that no constraint the kit lists is left without one.
ConstraintCase constraint_case(const std::string& cell, const std::string& pin, const std::string& related_pin,
                               const std::string& timing_type, const std::string& table);

// Throws Error when a sequence is inconsistent: a test edge that is no transition, a pin without
// a wave, a slot outside the power-up sequence or an output start that the rule cannot judge
void check_case(const ConstraintCase& c, const std::vector<std::string>& inputs);

struct KitConstraintTable {
    std::string name;                      // rise_constraint or fall_constraint
    std::string template_name;             // CONSTRAINT_4x4, mpw_CONSTRAINT_4x4
    std::vector<double> index_1;           // s, constrained pin transition
    std::vector<double> index_2;           // s, related pin transition; empty for a pulse width
    bool added = false;                    // not listed by the kit (the low CLK pulse of a flop)
};

struct KitConstraintGroup {
    std::string pin, related_pin, timing_type;
    std::vector<KitConstraintTable> tables;
};

struct KitCellTiming {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, double> first_loads;    // F, first load of each output's delay index
    std::vector<KitConstraintGroup> groups;
    bool flop = false;                     // the cell holds an ff group
};

// Constraint timing groups of a cell in the kit's Liberty library group, indices in seconds.
// A flop's CLK min_pulse_width group without a fall_constraint gets one with the rise index.
KitCellTiming read_kit_cell_timing(const liberty::Group& library, const std::string& cell, double time_unit,
                                   double capacitance_unit);

}  // namespace cibank::charlib
