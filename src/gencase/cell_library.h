// What the case generator and the wire study take from our own cell library
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "kit/header.h"

namespace cibank::gencase {

// A transition table of one arc, in seconds and farads; values[i * index_2.size() + j]
struct TransitionTable {
    std::vector<double> index_1;     // input slew
    std::vector<double> index_2;     // load
    std::vector<double> values;

    // Bilinear inside the grid. Outside it, each axis goes on along its end interval, as STA
    // tools extrapolate a Liberty table.
    double lookup(double input_slew, double load) const;
};

struct CellLibrary {
    kit::LibertyHeader header;
    std::map<std::string, std::map<std::string, double>> pin_capacitance;   // cell, pin: F
    std::map<std::string, std::set<std::string>> output_pins;               // cell: pins of direction output
    std::map<std::string, TransitionTable> rise_transition;                 // "cell/output/related"
};

// Reads every cell of a Liberty file we wrote: each input pin's capacitance, the output pins and
// the rise_transition table of every timing group. A missing file, a pin without direction or an
// input without capacitance throws Error naming the file.
CellLibrary read_cell_library(const std::filesystem::path& liberty_file);

// throws Error naming the arc when the library has no such table
const TransitionTable& find_rise_transition(const CellLibrary& library, const std::string& cell,
                                            const std::string& output, const std::string& related);
double pin_capacitance(const CellLibrary& library, const std::string& cell, const std::string& pin);

// every value times unit, as from a Liberty file's units to SI
std::vector<double> scaled(const std::vector<double>& values, double unit);

}  // namespace cibank::gencase
