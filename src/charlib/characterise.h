// Characterisation of the kit cells at one corner
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "charlib/cells.h"
#include "charlib/constraint.h"
#include "charlib/table2d.h"
#include "kit/header.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace cibank::charlib {

namespace fs = std::filesystem;

// Electrical settings of one corner, all from the kit's header of that corner
struct CornerSetup {
    kit::Corner corner;
    kit::LibertyHeader header;
    double vdd = 0;
    double temperature = 0;
};
CornerSetup corner_setup(const kit::Kit& kit, const kit::Corner& corner);

// Full-swing time of a straight ramp whose slew, between the header's thresholds, is `slew`
double ramp_time(double slew, double lower, double upper, double derate);

// Method constants; each is part of the measurement's definition
struct Method {
    double time_step = 1e-12;              // least internal step, and the grid of every stop time, s
    double largest_step = 20e-12;          // most internal step, s
    double steps_per_edge = 30;            // internal steps across the fastest output edge at a load
    double start_time = 20e-12;            // first input edge, s
    double calibration_gap = 20e-9;        // settle time of the four calibration runs, s
    double calibration_step = 5e-12;       // most internal step of the four calibration runs, s
    double settle_factor = 5;              // a run waits this many expected delays after each edge
    double side_ramp = 30e-12;             // full-swing ramp of every pin but the measured one, s
    double pull_resistance = 20e3;         // three-state disable pull, ohm
    double move_fraction = 0.1;            // three-state disable, share of the swing
    double enable_data_gap = 100e-12;      // three-state enable: from disabling to the data edge, s
    double enable_hold_time = 1e-9;        // three-state enable: output held at its rail by the bus pull, s
    double enable_float_time = 200e-12;    // three-state enable: from the pull's release to the enable edge, s
    double hold_resistance = 1e3;          // three-state enable: the bus pull, ohm
    std::size_t points_per_deck = 12;
    std::size_t decks_per_round = 8;       // a round's points spread over this many decks, at most points_per_deck each
    std::size_t axis_cap = 16;
    Target delay_target{0.025, 1e-12};     // delay and slew refinement target
};

// Run lengths and internal steps of an arc, from four runs at the corners of its seed grid. The
// delay there, bilinear in slew and load, sets how long a run waits after an edge, and the output
// edge at the least slew, the fastest one at each load, sets the largest internal step. A
// disabled output moves with its pull, so a disable run also waits out the pull's time constant.
struct Calibration {
    double slew_low = 0, slew_high = 0;    // s
    double load_low = 0, load_high = 0;    // F
    double fast_delay_low = 0, fast_delay_high = 0;   // largest delay at the least slew, by load, s
    double delay_low = 0, delay_high = 0;  // largest delay at the largest slew, by load, s
    double edge_low = 0, edge_high = 0;    // fastest output edge at the least slew, by load, s
    double pull_resistance = 0;            // three-state disable only, ohm

    double settle(double slew, double load, double settle_factor) const;
    double step(double load, const struct Method& method) const;
};

// Points in each deck of a round. It follows from the method alone, never from the machine,
// because the deck text is part of the cache key.
std::size_t deck_size(std::size_t points, const struct Method& method);

// Start of the measured edge of a three-state enable run, after the output has been driven,
// disabled and held at the rail it will leave
double enable_edge_start(const struct Method& method);

struct ArcResult {
    std::string cell;
    ArcSpec arc;
    RefinedGrid grid;
    Calibration calibration;
};

struct CapacitanceResult {
    std::string pin;
    double rise = 0, fall = 0;             // F
};

struct CellResult {
    std::string cell;
    double area = 0;                       // um2, from the kit's cell LEF
    std::vector<ArcResult> arcs;
    std::vector<CapacitanceResult> capacitances;
    std::vector<ConstraintResult> constraints;
};

// Deck texts for a set of (slew, load) points; exposed for the tests
std::map<std::string, std::string> arc_fields(const CornerSetup& setup, const Method& method,
                                              const std::string& cell, const std::vector<std::string>& subckt_pins,
                                              const ArcSpec& arc);
// Measure names of a deck. A clocked deck measures every table once for each side state k, as
// <table>_<k>.
std::vector<std::string> arc_measures(const ArcSpec& arc);
std::vector<std::string> arc_tables(ArcKind kind);
// Converts one point's raw measures into the Liberty tables of the arc (SI units). A clocked arc
// takes the largest value of each table over its side states.
Sample arc_sample(const ArcSpec& arc, const spice::PointResult& raw, const kit::Thresholds& thresholds);
std::string render_arc_deck(const fs::path& decks_folder, const CornerSetup& setup, const Method& method,
                            const std::string& cell, const std::vector<std::string>& subckt_pins,
                            const ArcSpec& arc, const std::vector<Point>& points,
                            const std::vector<double>& gaps, const std::vector<double>& steps);
std::string render_capacitance_deck(const fs::path& decks_folder, const CornerSetup& setup, const Method& method,
                                    const CellSpec& spec, const std::vector<std::string>& subckt_pins,
                                    const CapacitanceSpec& pin, double slew, double gap);
// Charge over swing of both edges; a missing measure or a capacitance that is not positive throws
CapacitanceResult capacitance_from_charges(const std::string& cell, const std::string& pin,
                                           const spice::PointResult& raw, double vdd);
// Delay-like and edge-like figures of one sample, used by the calibration
double sample_delay(ArcKind kind, const Sample& sample);
double sample_edge(ArcKind kind, const Sample& sample, double pull_resistance, double load);

class Characteriser {
public:
    Characteriser(const kit::Kit& kit, CornerSetup setup, spice::Runner& runner, fs::path decks_folder,
                  Method method = {});

    CellResult characterise(const CellSpec& spec);

    const CornerSetup& setup() const { return setup_; }
    const Method& method() const { return method_; }

private:
    ArcResult characterise_arc(const CellSpec& spec, const ArcSpec& arc,
                               const std::vector<std::string>& subckt_pins);
    std::vector<Sample> simulate(const CellSpec& spec, const ArcSpec& arc,
                                 const std::vector<std::string>& subckt_pins, const std::vector<Point>& points,
                                 const std::vector<double>& gaps, const std::vector<double>& steps,
                                 const std::string& tag);
    CapacitanceResult measure_capacitance(const CellSpec& spec, const CapacitanceSpec& pin,
                                          const std::vector<std::string>& subckt_pins, double slew, double gap);

    const kit::Kit& kit_;
    CornerSetup setup_;
    spice::Runner& runner_;
    fs::path decks_folder_;
    Method method_;
};

}  // namespace cibank::charlib
