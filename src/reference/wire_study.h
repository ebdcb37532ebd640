// The wire study: every net of every case in ngspice against the moment metrics and the pi
#pragma once

#include <cstddef>
#include <filesystem>
#include <ostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace cibank::reference {

namespace fs = std::filesystem;

struct WireStudyOptions {
    std::string kit_name;
    std::vector<fs::path> cases;                      // case folders
    fs::path cell_library;                            // our typical library
    fs::path decks = "decks";
    fs::path runs = "build/runs";
    fs::path cache = "build/cache";
    std::size_t jobs = 0;
    std::vector<double> slews = {50e-12, 150e-12, 500e-12};   // ramps at each net's driver, Liberty slews
    double pi_slew = 150e-12;                         // input slew of the driver cell in the pi runs
};

// One sink at one input slew, in seconds
struct SinkResult {
    std::string case_name, net, sink;
    double input_slew = 0;
    double spice_delay = 0, spice_slew = 0;
    double elmore = 0, d2m = 0, ramp = 0, reduced = 0; // delay metrics
    double slew_two_moment = 0, slew_elmore = 0, slew_reduced = 0; // slew metrics
};

// One net's driver cell with the pi and with the full tree, at the driver pin
struct PiLossResult {
    std::string case_name, net, cell;
    double input_slew = 0;
    double full_delay = 0, pi_delay = 0;
    double full_slew = 0, pi_slew = 0;
};

struct WireStudy {
    std::vector<SinkResult> sinks;
    std::vector<PiLossResult> pi_losses;
    std::vector<std::string> unrealisable;            // "case/net: reason"
    std::size_t nets = 0;
    std::size_t simulated_runs = 0, cached_runs = 0;
    double simulated_seconds = 0;
};

// Reads each case (block.toml, block.v, wires.spef for the models and wires.sp for ngspice),
// runs one wire deck a net and one pi deck a net with a driver cell, at the typical corner
WireStudy run_wire_study(const WireStudyOptions& options, std::ostream& log);

nlohmann::json study_json(const WireStudy& study);

// The markdown report: per case and metric the median and worst error against ngspice
std::string study_report(const WireStudy& study, const std::string& command, const std::string& revision,
                         const std::string& picture_folder);

// The bound of a macro arc's delay or slew, 5 percent or 2 ps, whichever is larger
double bound(double reference);

// Median and largest of |values|; an empty list throws Error
struct Spread {
    double median = 0, worst = 0;
};
Spread spread(const std::vector<double>& values);

}  // namespace cibank::reference
