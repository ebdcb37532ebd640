// Per-bit constraints of the macro's storage cells. Each request bisects one constraint table of
// one instance in ngspice with the instance's own output wires as pi loads. A flop's table runs
// along the data slew at the two ends of the clock slew range the instance sees and is checked at
// the middle of that range; a latch's table stays two-dimensional. Every request of a batch runs
// in its own thread, and the decks of one round of all requests go to the runner together.
#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "charlib/characterise.h"
#include "charlib/constraint.h"
#include "charlib/constraint_cases.h"
#include "charlib/constraint_deck.h"
#include "kit/kit.h"
#include "liberty/ast.h"
#include "spice/runner.h"

namespace cibank::macro {

using Error = charlib::Error;
using PiLoad = charlib::PiLoad;            // near F, resistance ohm, far F

struct ConstraintRequest {
    std::string cell;
    std::string table;                     // cell/pin-related_pin/timing_type/table, as the cell library names it
    std::map<std::string, PiLoad> loads;   // every output of the cell
    std::string tag;                       // run-name prefix, unique per instance (rb4x2.typ.storage_2)
};

// Linear interpolation in the clock slew is held to a bisection at the middle of the range
struct MiddleCheck {
    double resolution = 0.1e-12;           // the middle bisection closes at this bracket, s
    double bracket = 25.6e-12;             // either side of its seed, 256 resolutions so that halving ends on the resolution
    double limit = 0.5e-12;                // largest |middle - interpolation| that agrees, s
};

// Ends of the clock slew range closer than this are one clock slew
constexpr double one_clock_slew = 1e-15;

// One constraint table of one instance along the constrained (data) pin's slew, at both ends of
// the related (clock) slew range, linear in the clock slew between them.
//
// When the ends are one clock slew, only that end is bisected and refined, there is no middle
// check, and value() takes a clock slew within one_clock_slew of it.
struct AlongData {
    std::vector<double> data_slews;        // s, the refined axis
    double clock_low = 0, clock_high = 0;  // s
    std::vector<double> low_values;        // s, at clock_low, one for each data slew
    std::vector<double> high_values;       // s, at clock_high
    double clock_middle = 0;               // s
    std::vector<double> middle_values;     // s, at clock_middle and the middle resolution; empty for one clock slew
    double worst_middle_error = 0;         // s, largest |middle - interpolation of the ends|
    double worst_middle_data_slew = 0;     // s, where it is, the lowest data slew of equal ones
    bool miss = false;                     // a middle error over the limit, or an end still over target
    std::string miss_text;                 // a sentence for each miss, joined by "; "
    double worst_midpoint_error = 0;       // largest |error| / target of the last round's midpoints, either end
    std::size_t rounds = 0;                // refinement rounds, both ends
    std::size_t simulated_points = 0;      // points the rule asked for, the middle ones included

    // filled by MacroConstraints
    std::string rule;
    charlib::StepDecision step;
    std::size_t runs = 0;                  // ngspice runs, cached ones included
    std::size_t bisections = 0;            // bisected points, the anchor's and the middle's included
    std::size_t trials = 0;                // transients, reference and step decision trials included
    std::size_t aborted_trials = 0;
    double core_seconds = 0;               // ngspice time of the runs that were not cached

    // Linear in each slew, exact on the axes; a slew outside them throws Error
    double value(double data_slew, double clock_slew) const;
};

// Bisected values at (data slew, clock slew) points, at the middle check's resolution when middle is set
using AlongSimulator = std::function<std::vector<double>(const std::vector<charlib::Point>& points, bool middle)>;

// The rule on any simulator. Both ends share one data slew axis, refined from the seed: each
// round simulates the midpoint of every interval not yet judged at each end and splits every
// interval whose midpoint is over target at either, up to the cap. The middle of the clock range
// is then simulated at every data slew of the final axis.
AlongData along_data_rule(std::vector<double> seed_data_slews, double clock_low, double clock_high,
                          const AlongSimulator& simulate, const charlib::Target& target, std::size_t cap,
                          const MiddleCheck& check);

// One bisected point of a table
struct PointValue {
    double value = 0;                      // s
    std::vector<double> references;        // s, reference delay of each instance of the sequence
    std::string rule;
    charlib::StepDecision step;
    std::size_t runs = 0, bisections = 0, trials = 0, aborted_trials = 0;
    double core_seconds = 0;
};

struct AlongDataJob {
    ConstraintRequest request;
    std::vector<double> seed_data_slews;   // s
    double clock_low = 0, clock_high = 0;  // s
};

struct Table2DJob {
    ConstraintRequest request;
    std::vector<double> index_1;           // s, constrained pin slew
    std::vector<double> index_2;           // s, related pin slew
};

struct PointJob {
    ConstraintRequest request;
    double constrained_slew = 0, related_slew = 0;   // s
};

struct Batch {
    std::vector<AlongDataJob> along_data;
    std::vector<Table2DJob> tables;
    std::vector<PointJob> points;
};

struct BatchResult {
    std::vector<AlongData> along_data;     // in the batch's order
    std::vector<charlib::ConstraintTable> tables;
    std::vector<PointValue> points;
};

// A task's view of the lockstep: run() returns when the batch that holds its requests has ended
class Exchange {
public:
    virtual ~Exchange() = default;
    virtual std::vector<spice::RunResult> run(std::vector<spice::RunRequest> requests) = 0;
};
using Serve = std::function<std::vector<spice::RunResult>(const std::vector<spice::RunRequest>&)>;

// Runs every task in its own thread. Once every task still running waits in Exchange::run, the
// requests of all of them are served in one call, in task order. The first error of a task, in
// task order, or of serve is thrown after every thread has ended; the other tasks are stopped at
// their next exchange.
void run_in_lockstep(const std::vector<std::function<void(Exchange&)>>& tasks, const Serve& serve);

class MacroConstraints {
public:
    MacroConstraints(const kit::Kit& kit, charlib::CornerSetup setup, spice::Runner& runner,
                     std::filesystem::path decks_folder, charlib::ConstraintMethod method = {},
                     MiddleCheck check = {});

    AlongData along_data(const ConstraintRequest& request, std::vector<double> seed_data_slews, double clock_low,
                         double clock_high);
    charlib::ConstraintTable table_2d(const ConstraintRequest& request, std::vector<double> index_1,
                                      std::vector<double> index_2);
    // Anchor and step decision of the table at this one point, as along_data starts
    PointValue point(const ConstraintRequest& request, double constrained_slew, double related_slew);

    // Every request checked before the first run, then all run in lockstep
    BatchResult run(const Batch& batch);

    const charlib::ConstraintMethod& method() const { return method_; }
    const MiddleCheck& middle_check() const { return check_; }

private:
    struct CellData {
        charlib::KitCellTiming timing;
        std::vector<std::string> subckt_pins;
    };
    const CellData& cell_data(const std::string& cell, const std::string& where);

    const kit::Kit& kit_;
    charlib::CornerSetup setup_;
    spice::Runner& runner_;
    std::filesystem::path decks_folder_;
    charlib::ConstraintMethod method_;
    charlib::ConstraintMethod middle_method_;
    MiddleCheck check_;
    std::unique_ptr<liberty::Group> library_;
    std::map<std::string, CellData> cells_;
};

}  // namespace cibank::macro
