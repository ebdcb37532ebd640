// Per-bit composition of the macro from stage runs and wire models
//
// Every macro arc is a chain of stages. Each stage is a kit cell driving the pi of its net, run
// over a sweep of input slew, and the ramp two-moment metric adds the wire from the driver pin
// to each sink. The last stage of an output arc drives the output wire's tree with the external
// load at the port, swept in slew and load. The chain is evaluated at each point of the macro's
// own axes, so each bit gets its own tables.
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "block/block.h"
#include "charlib/characterise.h"
#include "gencase/cell_library.h"
#include "macro/model.h"
#include "macro/stage.h"
#include "rc/metrics.h"
#include "rc/reduced.h"
#include "rc/spef.h"
#include "rc/tree.h"

namespace cibank::macro {

// The block's nets with their trees, pi models and reduced models, from the case's wire SPEF
struct NetModel {
    block::Net net;
    rc::RcTree tree;
    bool realisable = false;
    std::string reason;                    // why not, for an unrealisable net
    rc::PiModel pi;                        // realisable nets only
    rc::ReducedTree reduced;               // realisable nets only
};

struct BlockModel {
    block::Block block;
    std::map<std::string, NetModel> nets;  // by net name
    std::vector<std::string> unrealisable; // "net: reason"
    rc::SlewThresholds slew_thresholds;
    kit::Thresholds thresholds;

    const NetModel& net(const std::string& name) const;
    // the net whose driver or sink is this pin ("storage_0:CLK", "D[0]")
    const NetModel& net_of(const std::string& node) const;
};

// A net's model from its tree: the realisability check, and the pi and reduced models of a realisable net
NetModel net_model(const block::Net& net, const rc::RcTree& tree);

BlockModel read_block_model(const fs::path& case_folder, const gencase::CellLibrary& library,
                            const kit::Thresholds& thresholds);

// Wire delay and sink slew of one sink of a net for an input slew, from the net's reduced model
struct WireDelay {
    double delay = 0;                      // s
    double slew = 0;                       // s
};
WireDelay wire_delay(const BlockModel& model, const std::string& net, const std::string& sink_node, double slew);

// The port slews that give these slews at a sink of the port's net through its reduced model. A
// slew that no port slew gives (not above the slew that a step gives the sink) throws Error.
std::vector<double> port_slews_giving(const BlockModel& model, const std::string& net, const std::string& sink,
                                      const std::vector<double>& pin_slews);

// Why an output stage's tables miss the cell library's target between their points: its load
// axis or its grid reached the cap with a midpoint over target. Empty when it holds. The arcs
// composed from such a stage are left out of the macro.
std::string refinement_miss(const StageResult& stage);

// The clock path, rising and falling, at each receiver for one CLK port slew
struct ClockPoint {
    double arrival_gate = 0, slew_gate = 0;        // at clock_gate:CLK
    double arrival_scan = 0, slew_scan = 0;        // at scan_bit:CLK
    std::vector<double> arrival_flop, slew_flop;   // at storage_k:CLK
    // the falling edge, for the pulse widths
    double fall_gate = 0, fall_slew_gate = 0, fall_scan = 0, fall_slew_scan = 0;
    std::vector<double> fall_flop, fall_slew_flop;
};

// The clock at every receiver from the clock driver's stage into the trunk and the clock gate's
// stage into the word clock, each read at its pi's far capacitance. Without the gate's stage the
// flops' values stay empty.
ClockPoint clock_point(const BlockModel& model, const StageResult& driver, const StageResult* gate, int width,
                       double slew);

// A composed output arc at one port slew and load
struct ArcValue {
    double delay = 0;                      // s, from the related port
    double transition = 0;                 // s, at the output port
};

// CLK to Q[k] for one output edge: the clock's arrival at storage_k, the flop's clock stage into
// bit_line_k, that wire to read_port_k:A, and the read port's data stage into Q[k] and its load
ArcValue clock_to_q(const BlockModel& model, const ClockPoint& point, int k, const StageResult& flop,
                    const StageResult& read_port, bool rise, double load);

// A constraint at a macro pin from an instance's own table along its data slew, at one port slew
// of the data pin. The data wire adds to a setup or recovery and the clock's arrival at the
// instance takes from it, and a hold or removal is the reverse. The receiver is -1 for the clock
// gate, -2 for the scan bit and k for storage_k.
struct AlongData;
double along_constraint(const BlockModel& model, const AlongData& along, const ClockPoint& point, int receiver,
                        bool setup, const std::string& pin, const std::string& net, const std::string& sink,
                        double data_slew);

// Point by point the largest of tables on the same axes, as a constraint that two receivers feed
// (WE to the clock gate and to the scan bit) or that every flop sees (RESET_B) is written
charlib::Table2D largest_table(const std::vector<charlib::Table2D>& tables);

// Splits every interval of an axis whose midpoint, composed afresh by `values`, differs from the
// linear interpolation of its ends by more than `target` in any value, until none does or the axis
// holds `cap` points. The values at a point are computed once.
std::vector<double> refine_composed(std::vector<double> axis, const std::function<std::vector<double>(double)>& values,
                                    double target, std::size_t cap);

// The macro's own axes: port slew, and the external load of the outputs
// Each output's load axis is the cell library's refined load axis of its driving cell.
struct MacroAxes {
    std::vector<double> slews;             // s
    std::vector<double> data_slews;        // s, constrained pins
};

// Every composed figure of one build, with what was left out and why
struct Composition {
    Cell cell;
    std::vector<std::string> left_out;     // arcs left out of the Liberty, each with its reason
    std::vector<StageResult> stages;
    std::size_t unrealisable_nets = 0;
    std::size_t constraint_tables = 0;
    std::vector<std::string> constraint_log;     // a line for each bisected table
    std::vector<std::string> constraint_misses;  // tables whose rule or target missed
    double constraint_core_seconds = 0;    // ngspice seconds of the constraint runs that were not cached
    double stage_core_seconds = 0;         // ngspice seconds of the stage runs that were not cached
    // the rising clock's arrival and slew at each storage flop's CLK pin, for each CLK port slew
    std::map<double, std::vector<std::pair<double, double>>> flop_clock;
};

struct ComposeOptions {
    fs::path case_folder;
    fs::path cell_library;                 // our own Liberty of the corner
    MacroAxes axes;
    std::vector<double> data_slews;        // s, the constrained port slew axis of the constraint tables
    double one_clock_slew = 0.5e-12;       // s, a clock slew range narrower than this is one slew, its middle
    double open_load = 1e-16;              // F, an open output in a constraint deck
    // CI's fixed sample: every delay, slew, capacitance and pulse width table, and of the
    // constraints the storage flops' D setup and hold alone
    bool sample = false;
    double constraint_target = 1e-12;      // s, composed midpoints of the constraint and pulse tables' slew axes
    std::size_t axis_cap = 16;
    // slews of two instances' axes closer than this are one point of the macro's table, which
    // Liberty's written precision would otherwise show as a repeated index value
    double axis_merge = 0.5e-12;
};

class MacroConstraints;
Composition compose_macro(const ComposeOptions& options, const kit::Kit& kit, StageRunner& stages,
                          MacroConstraints& constraints, const charlib::CornerSetup& setup, std::ostream& log);

}  // namespace cibank::macro
