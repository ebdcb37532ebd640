// Stage runs of the macro: one kit cell driving the pi model or the tree of the net it drives
//
// A stage is one cell arc simulated with the cell library's deck templates, its load capacitor
// replaced by what the cell drives in the block. Inside the block that is the pi model of the
// net, measured at the driver pin. At a macro output it is the output wire's RC tree with the
// external load at the port end, measured at the port. A stage that a port drives through a wire
// sees its input through the wire's reduced model. Every stage of a batch runs in the same
// rounds, so that the cores stay busy while each stage's slew axis is refined.
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "charlib/characterise.h"
#include "liberty/ast.h"
#include "rc/metrics.h"
#include "rc/tree.h"
#include "spice/runner.h"

namespace cibank::macro {

namespace fs = std::filesystem;

// One resistor or capacitor of a load network. Node "root" is the driver pin, "port" the port
// end of a tree, and any other name an inner node of it; a capacitor's second node is "0".
struct Element {
    char kind = 'R';
    std::string from, to;
    double value = 0;                      // ohm or F
};

// What a stage's cell drives. A pi puts its near capacitance at the pin and the point's load
// behind its resistance, so a pi stage's only load value is the pi's far capacitance.
struct StageLoad {
    bool tree = false;
    rc::PiModel pi;
    std::vector<Element> elements;         // tree only
};

// The network of a tree from its driver to one port node, with every inner node's capacitance
StageLoad tree_load(const rc::RcTree& tree, const std::string& port_node);
StageLoad pi_load(const rc::PiModel& pi);

// Replaces every load capacitor of a cell library deck (a line "C... NODE 0 'cload'") by the
// network. For a tree the cell pins of NODE move to NODE_root and NODE becomes the port end,
// where the deck's measures and the load capacitor stay. Throws when the deck has no load line.
std::string attach_load(const std::string& deck_text, const StageLoad& load);

// The wire through which an input port drives a stage's input pin, as the pin's reduced model:
// H(s) = 1 + sum_j residues[j] s / (s + rates[j]). The deck's ramp then stands at the port and
// reaches the pin through a network of that response, so the stage's slews are port slews and its
// delays run from the pin's own crossing.
struct InputWire {
    std::vector<double> rates;             // 1/s
    std::vector<double> residues;
};

// Puts the wire between the source of the input pin and the pin, the pin being the one node that
// a measure starts at and a source drives: the source drives NODE_port, and NODE follows through
// one RC low-pass a pole and a behavioural source. Throws when no such node or several are found.
std::string attach_input(const std::string& deck_text, const InputWire& wire);

struct StageRequest {
    std::string name;                      // unique in a batch, part of the run names
    std::string cell;
    charlib::ArcSpec arc;
    StageLoad load;
    std::vector<double> slews;             // s, the seed of the input slew axis
    std::vector<double> loads;             // F; a pi stage has one, the pi's far capacitance
    // A refined stage's slew axis gains midpoints until interpolating in it meets the target. A
    // stage that is only ever read at its own seed slews runs at those alone.
    bool refined = true;
    // The load axis of a stage into an output tree gains the midpoint of every interval where, at
    // any slew of the stage's axis, the simulated midpoint misses the linear interpolation by
    // more than the load target. A stage refines one axis at most.
    bool refine_loads = false;
    // The grid of a stage whose input slew is a port's slew through its wire is refined by the cell
    // library's own rule (charlib::refine): edge midpoints along both axes and cell centres, the
    // cell library's delay target and 16 points an axis. A stage takes one of the three rules.
    bool library_rule = false;
    // a stage that a port drives through a wire
    std::optional<InputWire> input = std::nullopt;
};

struct StageResult {
    std::string name;
    std::map<std::string, charlib::Table2D> tables;    // (input slew, load), SI units
    double worst_midpoint_error = 0;       // largest error over its target, over every slew midpoint
    std::string worst_midpoint;            // table and place
    bool miss = false;                     // an interval over target at the axis cap
    // the same for the load axis of a stage that refines it: the largest error over its target of
    // the last midpoint of every interval, and where
    double worst_load_midpoint_error = 0;
    std::string worst_load_midpoint;
    bool load_miss = false;                // a load interval over target at the load axis cap
    // a stage under the cell library's rule: its tables at the cap with an interval over target
    std::vector<std::string> grid_misses;
    std::size_t simulated_points = 0;
};

struct StageMethod {
    // interpolation along the slew axis. A transition feeds the next stage's slew, which moves its
    // delay by a fraction of the change, so it has a target of its own.
    double target = 0.2e-12;               // s, delays
    double transition_target = 0.5e-12;    // s
    double transition_share = 0.0025;      // of the transition, where that is larger
    std::size_t axis_cap = 24;
    double merge = 0.5e-12;                // s, seed slews closer than this are one point
    double bracket = 0.02;                 // a seed of one slew gains points this share either side
    // the load axis of an output stage: the cell library's target, 2.5 percent of the simulated
    // value or 1 ps, whichever is larger, in every table, and its cap of 16 points
    double load_target = 1e-12;            // s
    double load_share = 0.025;
    std::size_t load_axis_cap = 16;
};

// Run lengths and steps of a stage from our own cell library's tables of the same arc, looked up
// at the stage's slews and at its loads plus the network's own capacitance (a table extrapolates
// along its end interval). The library's delays and edges stand in for the four calibration runs
// that a cell arc makes, because the stage's cell has been characterised already.
charlib::Calibration library_calibration(const liberty::Group& library, const std::string& cell,
                                         const charlib::ArcSpec& arc, double slew_low, double slew_high,
                                         double load_low, double load_high, const charlib::Method& method,
                                         const kit::LibertyHeader& header);

class StageRunner {
public:
    // With a cell library, every stage is calibrated from its tables; without one, by four runs
    // at the corners of its seed grid
    StageRunner(const kit::Kit& kit, charlib::CornerSetup setup, spice::Runner& runner, fs::path decks_folder,
                charlib::Method method = {}, StageMethod stage_method = {}, const liberty::Group* library = nullptr);

    // Calibrates every stage, simulates its grid and, for a refined stage, every slew midpoint at
    // the end loads, or for a stage that refines its loads every load midpoint at every slew, and
    // splits intervals over target until each axis holds or reaches its cap
    std::vector<StageResult> run(const std::vector<StageRequest>& requests);

    const charlib::CornerSetup& setup() const { return setup_; }
    // ngspice seconds of the runner's runs that were not cached, stages and anything else alike
    double simulated_seconds() const { return runner_.simulated_seconds(); }

private:
    const kit::Kit& kit_;
    charlib::CornerSetup setup_;
    spice::Runner& runner_;
    fs::path decks_folder_;
    charlib::Method method_;
    StageMethod stage_method_;
    const liberty::Group* library_;
};

// Linear along the slew axis and the load axis of a stage table; outside either axis throws
double stage_value(const charlib::Table2D& table, double slew, double load);

// The seed slews sorted, with slews closer than `merge` taken as one; the last point is the
// largest seed, so the axis spans them all
std::vector<double> merged_axis(std::vector<double> values, double merge);

}  // namespace cibank::macro
