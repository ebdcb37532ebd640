// The composed macro cell at one corner, as the Liberty and Verilog writers read it
#pragma once

#include <map>
#include <string>
#include <vector>

#include "charlib/constraint.h"
#include "charlib/table2d.h"

namespace cibank::macro {

// One Liberty timing group on a pin. Internal units are SI (s, F).
struct Timing {
    std::string related_pin;               // a scalar pin or one bus bit by its block index: CLK, A[1]
    std::string timing_type;               // combinational, rising_edge, clear, three_state_enable,
                                           // three_state_disable, setup_rising, hold_rising,
                                           // setup_falling, hold_falling, recovery_rising,
                                           // removal_rising, min_pulse_width
    std::string timing_sense;              // positive_unate, negative_unate or non_unate; empty for a constraint
    // delay arcs: cell_rise, cell_fall, rise_transition, fall_transition with index_1 the related
    // pin's slew and index_2 the load; constraints: rise_constraint, fall_constraint with index_1
    // the constrained pin's slew and index_2 the related pin's slew
    std::map<std::string, charlib::Table2D> tables;
    // min_pulse_width: rise_constraint is the high pulse and fall_constraint the low pulse, in the pin's own slew
    std::map<std::string, charlib::Table1D> pulses;
};

struct Pin {
    std::string name;                      // CLK, or a bus bit such as Q[2]
    std::string direction;                 // input or output
    bool clock = false;
    double capacitance_rise = 0;           // F
    double capacitance_fall = 0;           // F
    std::string function;                  // outputs
    std::string three_state;               // three-state outputs: the expression that turns them off
    std::vector<Timing> timings;
};

// bits[k] holds the block's bit k of the bus (D[k] reaches storage_k), whatever the order the bus
// is written in. The writer names each bit's pin group, and each bus bit named in a related_pin,
// through its one mapping from bit index to pin group; Pin::name of a bit is not read.
struct Bus {
    std::string name;                      // D, Q, A, AQ
    std::string direction;                 // input or output
    int bit_from = 0;
    int bit_to = 0;
    bool downto = true;
    // A function of the whole bus, a bank's variable (IQ), written on the bus group. OpenSTA pairs
    // a bank's bits with the bus's bits by position and signoff by index, so a per-bit function
    // naming one bank bit reads differently in the two on an ascending bus; the bus-level one does not.
    std::string function;
    std::vector<Pin> bits;                 // by the block's bit index
};

struct FfBank {
    std::string variable_1, variable_2;    // IQ, IQN
    int bits = 0;
    std::string clocked_on, next_state, clear;
};

struct Ff {
    std::string variable_1, variable_2;
    std::string clocked_on, next_state, clear;
};

struct LatchBank {
    std::string variable_1, variable_2;
    int bits = 0;
    std::string enable, data_in;
};

struct Cell {
    std::string name;                      // the block's name, rb4x2
    double area = 0;                       // um2, the sum of its instances' kit areas
    std::vector<Pin> pins;                 // scalar pins, in the block's port order
    std::vector<Bus> buses;                // in the block's port order
    std::vector<std::string> port_order;   // every scalar pin and bus, as the block's module header has them
    std::vector<FfBank> ff_banks;
    std::vector<Ff> ffs;
    std::vector<LatchBank> latch_banks;
};

}  // namespace cibank::macro
