// cibank reference: the macro's Liberty held to flat runs of the whole block at the unseen points
#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "charlib/constraint.h"
#include "charlib/table2d.h"
#include "gencase/unseen.h"

namespace cibank::reference {

namespace fs = std::filesystem;

struct ReferenceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The points of unseen.toml in SI units. A missing or garbled file, key or value throws
// ReferenceError naming the file.
gencase::UnseenPoints read_unseen(const fs::path& file);

// Points that the reference runs besides the unseen ones, each where a finding showed that the
// drawn points leave a part of a table unjudged. A probe file holds [[delay]] points (place,
// slew_ps, load_ff) and [[constraint]] points (place, data_slew_ps, clock_slew_ps), either list
// possibly absent but not both. Missing or garbled input throws ReferenceError naming the file.
struct ProbePoints {
    std::vector<gencase::UnseenPoint> delay, constraint;
};
ProbePoints read_probes(const fs::path& file);

// The error of a table value against a simulated one in percent of the arcs' bound, 5 percent of
// the simulated value or 2 ps, whichever is larger
double percent_of_bound(double table, double simulated);

// One arc table judged at one point over the side states that were simulated. The slowest state
// (largest simulated value) is the gated one; the fastest is printed beside it.
struct StateJudgement {
    double table = 0;
    double slowest = 0, fastest = 0;          // simulated, s
    double slowest_percent = 0, fastest_percent = 0;
};
StateJudgement judge_states(double table, const std::vector<double>& simulated);

// Worst of several judgements, with where it was found; ties keep the first
struct Worst {
    double percent = -1;
    std::string where;
    void add(double value, const std::string& place);
    bool empty() const { return percent < 0; }
};

// A constraint pair: the flat block at the table value plus and minus the bound. The safe side
// must work and the unsafe side must fail; a pair that does not separate is a miss.
struct PairOutcome {
    bool safe_works = false;
    bool unsafe_fails = false;
    bool separates() const { return safe_works && unsafe_fails; }
    std::string miss() const;                 // "" when it separates, else the side or sides that failed
};

// The pair at a table value: `works` tells whether the block works at a separation, and the
// pair runs it at the value plus and minus the bound of 5 ps
PairOutcome judge_pair(double table_value, const std::function<bool(double)>& works);

// The flip-flop rule at a storage cell's own pins: Q crosses half the supply in the captured
// direction by `limit` and ends within 10 percent of its new rail at the window's end
bool captured(bool rise, double q_at_limit, double q_at_end, double vdd);

// The held-value rule: the output's extreme over the judged window (its least level where it holds
// the high rail, its greatest where it holds the low one) stays within 10 percent of the supply of
// that rail
bool held(bool high, double extreme, double vdd);

// The glitch rule of the clock gate where GCLK must stay low: its peak over the judged window stays
// under 10 percent of the supply
bool glitch_free(double peak, double vdd);

// The pulse-height rule of the clock gate's high CLK pulse: GCLK is past half the supply by the
// push-out limit (at its peak before the limit or at the limit itself) and its peak over the judged
// window reaches 90 percent of the supply
bool pulse_reached(double peak_by_limit, double at_limit, double peak, double vdd);

// The corners (time, level) of a pulse from `base` to `level` and back whose 50 percent crossings
// are `lead` and `trail`, each edge a full-swing ramp of `ramp`. A pulse narrower than its ramp is
// the lesser (high pulse) or greater (low pulse) of the two ramps, a triangle with the same
// crossings, as in the cell library's pulse decks.
std::vector<std::pair<double, double>> pulse_corners(double base, double level, double lead, double trail,
                                                     double ramp);

// A table of the judged Liberty in SI units
struct MacroTables {
    std::string cell;
    double time_unit = 0, capacitance_unit = 0;
    // pin (a scalar pin or a bus bit such as Q[1]), related pin, timing type, table name
    std::map<std::string, charlib::Table2D> tables;
    std::map<std::string, charlib::Table1D> pulses;
    std::set<std::string> timings;            // "pin/related/timing_type"

    static std::string key(const std::string& pin, const std::string& related, const std::string& timing_type,
                           const std::string& table = "");
    const charlib::Table2D* table(const std::string& pin, const std::string& related, const std::string& timing_type,
                                  const std::string& table_name) const;
    const charlib::Table1D* pulse(const std::string& pin, const std::string& table_name) const;
    bool has(const std::string& pin, const std::string& related, const std::string& timing_type) const;
};
// Reads one macro cell. A bit's own pin group takes precedence over its bus group's timing.
MacroTables read_macro_tables(const fs::path& liberty, const std::string& cell);

// Arcs left out of the macro by `macro:<corner>/<block>/<pin>/<related>/<timing_type>` rows
std::set<std::string> listed_timings(const fs::path& pending, const std::string& corner, const std::string& block);

// Every timing group that the block implies: "pin/related/timing_type"
std::vector<std::string> implied_timings(int data_bits, int address_bits);

// A delay point's load on an output whose load axis ends elsewhere than the seed axis (AQ and SO
// end at 300 fF, the seed axis at 604.5 fF): the point moves to the interval at the same share of
// the own axis, the last interval kept last, at the same fraction of it, so that it stays off the
// grid. An axis with the seed axis's ends takes the load as it is.
double mapped_load(double load, const std::vector<double>& seed_axis, const std::vector<double>& own_axis);

struct ReferenceOptions {
    std::string kit_name;
    std::string corner = "typ";
    fs::path case_folder;
    fs::path liberty;                         // the judged macro
    fs::path netlist;                         // the flat netlist, or a file that includes it; written when empty
    fs::path header;                          // models and corner; written into the work folder when empty
    fs::path cell_library;                    // pin capacitances for the realisability check
    fs::path pending;                         // its macro: rows leave arcs out
    fs::path work = "build/reference";
    fs::path cache = "build/cache";
    fs::path decks = "decks";
    std::size_t jobs = 0;
    std::vector<std::string> benches;         // names of bench_names(), run in the order given
    bool sample = false;                      // CI's fixed sample: one point a bench, two side states
    fs::path probes;                          // probe points, numbered after the unseen ones; none when empty
    bool probes_alone = false;                // the benches run the probe points alone, not the unseen ones
    std::set<std::string> pins;               // the pins judged (Q[1], SO, D[0]); every pin when empty
    bool each_bit_alone = false;              // the delay benches add each bit switching alone against the others
    bool check = false;                       // run_reference throws, after printing, when a figure is outside its bound
    double step = 2e-12;                      // most internal step of a flat run
};

// Runs the named benches and prints one "name = value" line a figure to out. A figure that
// cannot be measured throws ReferenceError; nothing is printed for it.
void run_reference(const ReferenceOptions& options, std::ostream& out, std::ostream& log);

// The figures over their bounds in printed figure lines: a percent of the bound over 100 (the
// fastest state's excepted, which gates nothing) or a count over 0. A line that does not read as
// name = value throws.
std::vector<std::string> figures_outside_bounds(const std::string& figures);

// The bench names in the order they run
const std::vector<std::string>& bench_names();

}  // namespace cibank::reference
