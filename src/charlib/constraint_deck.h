// Constraint decks: netlist, trial timing and judging lines, and the points they print
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "charlib/characterise.h"
#include "charlib/constraint.h"
#include "charlib/constraint_cases.h"
#include "spice/measure.h"

namespace cibank::charlib {

enum class DeckMode { bisection, fixed };

struct DeckPoint {
    double constrained_slew = 0;           // s; a pulse width drives both edges at this slew
    double related_slew = 0;               // s
    double seed = 0;                       // s, bisection mode
    bool seed_given = false;               // else extrapolated in the deck from the points before
    double axis = 0;                       // position along the deck's axis, for that extrapolation
    double step = 0;                       // s, step limit of the transients
    double fixed_separation = 0;           // s, fixed mode
};

// An output's wire as a pi: near at the cell's pin, the resistance, far at the wire's other end.
// A pi without resistance or without far capacitance is one capacitor of near + far at the pin.
struct PiLoad {
    double near = 0;                       // F
    double resistance = 0;                 // ohm
    double far = 0;                        // F
};

// What a deck needs besides its points
struct DeckSetup {
    const CornerSetup* setup = nullptr;
    const ConstraintMethod* method = nullptr;
    const ConstraintCase* sequence = nullptr;
    std::vector<std::string> subckt_pins;
    std::map<std::string, double> loads;   // F, on each output of the cell
    std::map<std::string, PiLoad> pi_loads;   // outputs loaded by a wire instead, each named in one map only
    double prep_slew = 0;                  // s, slew of the power-up edges
};

// Slew of the edge the output responds to; points with equal keys share a reference trial
double reference_key(const ConstraintCase& c, const DeckPoint& point);

// The power-up sequence ends and the test edges may start at t_ready
double ready_time(const ConstraintCase& c, const ConstraintMethod& method);

// history holds up to two (axis, value) pairs known before the first point, oldest first
std::string render_constraint_deck(const std::filesystem::path& decks_folder, const DeckSetup& deck, DeckMode mode,
                                   const std::vector<DeckPoint>& points,
                                   const std::vector<std::pair<double, double>>& history);
std::vector<std::string> constraint_deck_measures(const ConstraintCase& c, DeckMode mode);

struct BisectionPoint {
    double value = 0;                      // s, the passing end of the closed bracket
    std::vector<double> references;        // s, one for each instance
    std::size_t trials = 0;                // bisection trials, without the reference trial
    std::size_t widenings = 0;
    std::size_t aborts = 0;                // trials whose transient stopped after the judged window
};
// Throws Error naming the point for a missing, non-integer, negative or non-finite figure
BisectionPoint read_bisection_point(const ConstraintCase& c, const spice::PointResult& raw);

struct FixedPoint {
    bool pass = false;
    std::vector<double> values;            // s, one for each instance: the timed crossing after the trigger crossing
    std::size_t aborts = 0;
};
FixedPoint read_fixed_point(const ConstraintCase& c, const spice::PointResult& raw);

// True for the rules judged by an output edge, false for the held-value and glitch rules
bool judged_by_crossing(Rule rule);

}  // namespace cibank::charlib
