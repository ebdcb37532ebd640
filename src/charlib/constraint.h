// Constraint tables of the sequential cells: setup, hold, recovery, removal and minimum pulse width
#pragma once

#include <functional>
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
// around the bisected value, once at the coarse step and once at the fine step. A class judged
// by an output edge times that edge's threshold crossing at the bisected value and above it; a
// held-value or glitch class times the output's crossing of its level limit (the level fraction
// of the supply away from the rail it holds) at separations below the bisected value, where it
// fails.
struct StepDecision {
    std::vector<double> separations;       // s
    std::vector<double> coarse_crossings;  // s, at coarse_step, separation-major, one for each instance
    std::vector<double> fine_crossings;    // s, at fine_step
    double coarse_step = 0, fine_step = 0; // s
    double largest_move = 0;               // largest |coarse - fine| crossing, s
    double chosen_step = 0;                // s

    std::size_t instances = 1;
    double bisected_value = 0;             // s, the coarse bisection the separations are placed around
    double crossing_volts = 0;             // V, the level whose crossing is timed
};

// Fills largest_move and chosen_step. The fine step is chosen when a crossing moves by more than
// move_limit. Throws on lists of unequal or zero length, a non-finite value, or steps that are
// not 0 < fine < coarse.
void decide_step(StepDecision& decision, double move_limit);

// One table of a constraint timing group. A two-dimensional table holds index_1 as the
// constrained pin's slew and index_2 as the related pin's slew; a pulse width is one-dimensional.
struct ConstraintTable {
    std::string name;                      // rise_constraint or fall_constraint
    bool one_dimensional = false;
    Table2D table;                         // two-dimensional tables
    Table1D pulse;                         // min_pulse_width
    std::vector<std::string> misses;       // the table reached the axis cap with a midpoint over target
    double worst_midpoint_error = 0;       // largest |error| / target over the midpoints of the last round
    Point worst_midpoint;                  // where it is, (constrained slew, related slew); (slew, 0) for a pulse
    std::size_t rounds = 0;
    std::size_t simulated_points = 0;
    StepDecision step;

    std::string rule;                      // push_out, held_value, glitch or pulse_height
    double load = 0;                       // F, on the judged output
    std::size_t runs = 0;                  // ngspice runs, cached ones included
    std::size_t trials = 0;                // transients, reference trials included
    std::size_t aborted_trials = 0;        // transients that stopped after the judged window
    double core_seconds = 0;               // ngspice time of the runs that were not cached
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

// grid:<corner>/<cell>/<pin>-<related_pin>/<timing_type>/<table>
std::string constraint_miss_key(const std::string& corner, const ConstraintResult& group,
                                const std::string& table);
// <cell>/<pin>-<related_pin>/<timing_type>
std::string constraint_group_name(const ConstraintResult& group);

// One-dimensional counterpart of refine(): simulates the axis and the midpoint of every
// interval, splits the one interval whose midpoint is worst over target and repeats, up to cap
// points. A point of a one-axis table is cheap, so one split a round puts the capped points where
// the error is largest.
struct RefinedTable1D {
    Table1D table;
    bool miss = false;                     // at the cap, or too narrow to split, with a midpoint over target
    double worst_midpoint_error = 0;
    double worst_midpoint = 0;
    std::size_t rounds = 0;
    std::size_t simulated_points = 0;
};
using Simulator1D = std::function<std::vector<double>(const std::vector<double>&)>;
RefinedTable1D refine_1d(std::vector<double> index, const Simulator1D& simulate, const Target& target,
                         std::size_t cap = 16);

// Settings of every constraint transient, kept together so that a change of solver options
// reaches every deck
struct TransientSettings {
    double coarse_step = 5e-12;            // step limit unless the step decision moves a crossing
    double fine_step = 1e-12;
    std::vector<std::string> options;      // netlist lines, such as ".option method=gear"
};

// Method constants; each is part of the definition of a constraint
struct ConstraintMethod {
    double push_out = 0.1;                 // the output may cross this share of the reference delay late
    double level_fraction = 0.1;           // held value and glitch height, share of the supply
    double resolution = 0.5e-12;           // bisection closes at this bracket, s
    double bracket = 32e-12;               // either side of the seed, s
    std::size_t max_widenings = 8;         // a bracket that is widened more often fails the run
    double step_move_limit = 0.5e-12;      // crossing move that selects the fine step, s
    std::vector<double> push_out_offsets = {0, 1e-12, 2e-12};      // step decision, push-out classes
    std::vector<double> level_offsets = {-4e-12, -3e-12, -2e-12};  // step decision, held-value and glitch classes
    double prep_offset = 50e-12;           // first power-up edge, s
    double prep_interval = 400e-12;        // between power-up edges, s
    double long_gap = 2e-9;                // reference trial, other edge this long before the trigger ramp, s
    double reference_window = 4e-9;        // reference trial, run after the trigger crossing, s
    double settle_factor = 2;              // judged window after the later test edge, in reference delays
    double stop_margin = 10e-12;           // transient past the judged window, s
    // the clock gate's setup and hold: GCLK is judged until this long after CLK's crossing, where
    // that ends later than the window of reference delays
    double clock_high_phase = 2e-9;        // s
    std::size_t points_per_deck = 8;
    std::size_t decks_per_round = 8;       // a batch's points spread over this many decks, at most points_per_deck each
    std::size_t axis_cap = 16;
    Target target{0, 1e-12};               // refinement target of every constraint table
    TransientSettings transient;
};

}  // namespace cibank::charlib
