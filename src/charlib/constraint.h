// Constraint tables of the sequential cells: setup, hold, recovery, removal and minimum pulse width
#pragma once

#include <string>
#include <vector>

#include "charlib/table2d.h"

namespace cibank::charlib {

// One-dimensional table of a minimum pulse width, in the slew of the pulse's own edges
struct Table1D {
    std::vector<double> index_1;           // constrained pin slew, s
    std::vector<double> values;            // s

    // Linear inside the axis, exact on its points; outside the axis throws Error
    double interpolate(double x) const;
};

// Step limit of one table class, decided by Q's crossing time at three fixed separations
// around the bisected value, once at the coarse step and once at the fine step
struct StepDecision {
    std::vector<double> separations;       // s
    std::vector<double> coarse_crossings;  // s, at coarse_step
    std::vector<double> fine_crossings;    // s, at fine_step
    double coarse_step = 0, fine_step = 0; // s
    double largest_move = 0;               // largest |coarse - fine| crossing, s
    double chosen_step = 0;                // s
};

// One table of a constraint timing group. A two-dimensional table holds index_1 as the
// constrained pin's slew and index_2 as the related pin's slew; a pulse width is one-dimensional.
struct ConstraintTable {
    std::string name;                      // rise_constraint or fall_constraint
    bool one_dimensional = false;
    Table2D table;                         // two-dimensional tables
    Table1D pulse;                         // min_pulse_width
    std::vector<std::string> misses;       // the table reached the axis cap with a midpoint over target
    double worst_midpoint_error = 0;       // largest |error| / target over the midpoints of the last round
    std::size_t rounds = 0;
    std::size_t simulated_points = 0;
    StepDecision step;
};

// A Liberty timing group on the constrained pin
struct ConstraintResult {
    std::string cell;
    std::string pin;                       // constrained pin: D, SCD, SCE, RESET_B, GATE or CLK
    std::string related_pin;               // CLK or GATE; the pin itself for min_pulse_width
    std::string timing_type;               // setup_rising, hold_rising, setup_falling, hold_falling,
                                           // recovery_rising, removal_rising or min_pulse_width
    std::vector<ConstraintTable> tables;
};

}  // namespace cibank::charlib
