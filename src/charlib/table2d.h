// Two-dimensional lookup tables and the grid refinement rule
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace cibank::charlib {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// values[i * index_2.size() + j] belongs to (index_1[i], index_2[j]). Internal units are SI.
struct Table2D {
    std::vector<double> index_1;     // input slew, s
    std::vector<double> index_2;     // load capacitance, F
    std::vector<double> values;

    double at(std::size_t i, std::size_t j) const;
    // Bilinear inside the grid, exact on grid points; outside the grid throws Error
    double interpolate(double x, double y) const;
};

// Refinement target: an error is over target when |simulated - interpolated| > max(relative * |simulated|, absolute)
struct Target {
    double relative = 0;             // 0.025 for delay and slew, 0 for constraints
    double absolute = 0;             // 1e-12 s
};
bool over_target(double simulated, double interpolated, const Target& target);

using Point = std::pair<double, double>;                 // (index_1 value, index_2 value)
using Sample = std::map<std::string, double>;             // table name to value
using Simulator = std::function<std::vector<Sample>(const std::vector<Point>&)>;

struct RefinedGrid {
    std::map<std::string, Table2D> tables;
    std::vector<std::string> misses;         // tables at the cap with an interval still over target
    double worst_midpoint_error = 0;         // largest |error| / allowed over every midpoint of the last round
    std::string worst_midpoint_table;
    Point worst_midpoint;
    std::size_t rounds = 0;
    std::size_t simulated_points = 0;
};

// Starts from the seed axes, simulates the grid and the midpoints of every interval (edge
// midpoints along each axis and cell centres), splits intervals over target and repeats.
// An axis stops at cap points. Every sample must hold every table name the first one holds.
RefinedGrid refine(std::vector<double> index_1, std::vector<double> index_2, const Simulator& simulate,
                   const std::map<std::string, Target>& targets, std::size_t cap = 16);

}  // namespace cibank::charlib
