// Characterisation of the kit cells at one corner
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "charlib/cells.h"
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
    double time_step = 1e-12;              // tran step and largest internal step, s
    double start_time = 20e-12;            // first input edge, s
    double calibration_gap = 20e-9;        // settle time of the two stop-time calibration points, s
    double settle_factor = 5;              // a run waits this many expected delays after each edge
    double pull_resistance = 20e3;         // three-state disable pull, ohm
    double move_fraction = 0.1;            // three-state disable, share of the swing
    std::size_t points_per_deck = 12;
    std::size_t axis_cap = 16;
    Target delay_target{0.025, 1e-12};     // delay and slew refinement target
};

struct ArcResult {
    std::string cell;
    ArcSpec arc;
    RefinedGrid grid;
    double expected_low = 0, expected_high = 0;   // calibrated settle scale at the least and largest load, s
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
};

// Deck texts for a set of (slew, load) points; exposed for the tests
std::map<std::string, std::string> arc_fields(const CornerSetup& setup, const Method& method,
                                              const std::string& cell, const std::vector<std::string>& subckt_pins,
                                              const ArcSpec& arc);
std::vector<std::string> arc_measures(ArcKind kind);
std::vector<std::string> arc_tables(ArcKind kind);
// Converts one point's raw measures into the Liberty tables of the arc (SI units)
Sample arc_sample(ArcKind kind, const spice::PointResult& raw, const kit::Thresholds& thresholds);
std::string render_arc_deck(const fs::path& decks_folder, const CornerSetup& setup, const Method& method,
                            const std::string& cell, const std::vector<std::string>& subckt_pins,
                            const ArcSpec& arc, const std::vector<Point>& points,
                            const std::vector<double>& gaps);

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
                                 const std::vector<double>& gaps, const std::string& tag);
    CapacitanceResult measure_capacitance(const CellSpec& spec, const CapacitanceSpec& pin,
                                          const std::vector<std::string>& subckt_pins, double slew, double gap);

    const kit::Kit& kit_;
    CornerSetup setup_;
    spice::Runner& runner_;
    fs::path decks_folder_;
    Method method_;
};

}  // namespace cibank::charlib
