// The characteriser run against an ngspice stand-in whose measures are known functions of slew and load
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "temp_folder.h"
#include "charlib/characterise.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;

// Sets an environment variable for one scope and puts the old value back
class ScopedVariable {
public:
    ScopedVariable(const char* name, const std::string& value) : name_(name)
    {
        if (const char* old = std::getenv(name))
            old_ = old;
        ::setenv(name, value.c_str(), 1);
    }
    ~ScopedVariable()
    {
        if (old_)
            ::setenv(name_.c_str(), old_->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }
    ScopedVariable(const ScopedVariable&) = delete;
    ScopedVariable& operator=(const ScopedVariable&) = delete;

private:
    std::string name_;
    std::optional<std::string> old_;
};

// measures of the stand-in (tests/unit/ngspice_stand_in.sh), of input ramp r and load c
double stand_in_cell_rise(double r, double c) { return 20e-12 + 0.3 * r + 400 * c + 1.1e8 * r * r; }
double stand_in_cell_fall(double r, double c) { return 25e-12 + 0.25 * r + 350 * c; }
double stand_in_rise_transition(double r, double c) { return 15e-12 + 360 * c + 0.05 * r; }
double stand_in_fall_transition(double r, double c) { return 12e-12 + 380 * c + 0.08 * r; }
const double stand_in_charge_rise = -2.4e-15;
const double stand_in_charge_fall = 2.52e-15;
double stand_in_pull_low(double c) { return 2100 * c; }
double stand_in_pull_high(double c) { return 2300 * c; }
double stand_in_moved_low(double r, double c) { return 2100 * c + (30e-12 + 0.2 * r + 40 * c); }
double stand_in_moved_high(double r, double c) { return 2300 * c + (60e-12 + 0.1 * r + 90 * c); }
double stand_in_transition_low(double c) { return 2e-12 + 27000 * c; }
double stand_in_transition_high(double c) { return 3e-12 + 28000 * c; }

// method constants as the method states them, kept apart from Method so that a changed
// default shows here
const double time_step = 1e-12;
const double calibration_step = 5e-12;
const double largest_step = 20e-12;
const double steps_per_edge = 30;
const double start_time = 20e-12;
const double calibration_gap = 20e-9;
const double settle_factor = 5;

double whole_picoseconds(double time)
{
    return std::ceil(time / time_step - 1e-9) * time_step;
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// values of "compose <name> values ... 0", without the spare 0; empty when the deck has no such list
std::vector<double> composed(const std::string& deck, const std::string& name)
{
    const std::string head = "compose " + name + " values ";
    const std::size_t at = deck.find(head);
    if (at == std::string::npos)
        return {};
    std::istringstream words(deck.substr(at + head.size(), deck.find('\n', at) - at - head.size()));
    std::vector<double> values;
    for (double value; words >> value;)
        values.push_back(value);
    if (!values.empty())
        values.pop_back();
    return values;
}

// One (slew, load) point as the decks see it: ramps in attoseconds, load in zeptofarads
using PointKey = std::pair<long long, long long>;
PointKey point_key(double ramp, double load)
{
    return {std::llround(ramp * 1e18), std::llround(load * 1e21)};
}

struct DeckPoint {
    double ramp_rise = 0, ramp_fall = 0, load = 0, gap = 0, step = 0, stop = 0;
};

struct CapacitanceRun {
    double ramp = 0, gap = 0, stop = 0;
};

// a disable deck has one input edge and no list of settle times
struct DisablePoint {
    double ramp = 0, load = 0, step = 0, stop = 0;
};

struct Decks {
    std::vector<DeckPoint> arc_points;
    std::vector<DisablePoint> disable_points;
    std::vector<CapacitanceRun> capacitance_runs;
    std::size_t unknown = 0;
};

// every deck the runner wrote into the runs folder
Decks read_decks(const fs::path& runs)
{
    Decks decks;
    for (const auto& entry : fs::directory_iterator(runs)) {
        const fs::path deck_file = entry.path() / "deck.sp";
        if (!fs::is_regular_file(deck_file))
            continue;
        const std::string deck = read_text(deck_file);
        if (deck.rfind("* cibank combinational arc ", 0) == 0) {
            const std::vector<double> rises = composed(deck, "ramp_rises"), falls = composed(deck, "ramp_falls"),
                                      loads = composed(deck, "loads"), gaps = composed(deck, "gaps"),
                                      stops = composed(deck, "stops"), steps = composed(deck, "steps");
            EXPECT_FALSE(rises.empty()) << deck_file;
            for (const auto* list : {&falls, &loads, &gaps, &stops, &steps})
                EXPECT_EQ(list->size(), rises.size()) << deck_file;
            for (std::size_t k = 0; k < rises.size() && k < falls.size() && k < loads.size() && k < gaps.size() &&
                                    k < stops.size() && k < steps.size();
                 ++k)
                decks.arc_points.push_back({rises[k], falls[k], loads[k], gaps[k], steps[k], stops[k]});
        } else if (deck.rfind("* cibank three-state disable arc ", 0) == 0) {
            const std::vector<double> ramps = composed(deck, "ramps"), loads = composed(deck, "loads"),
                                      stops = composed(deck, "stops"), steps = composed(deck, "steps");
            EXPECT_FALSE(ramps.empty()) << deck_file;
            for (const auto* list : {&loads, &stops, &steps})
                EXPECT_EQ(list->size(), ramps.size()) << deck_file;
            for (std::size_t k = 0; k < ramps.size() && k < loads.size() && k < stops.size() && k < steps.size(); ++k)
                decks.disable_points.push_back({ramps[k], loads[k], steps[k], stops[k]});
        } else if (deck.rfind("* cibank pin capacitance ", 0) == 0) {
            const std::vector<double> ramps = composed(deck, "ramps"), gaps = composed(deck, "gaps"),
                                      stops = composed(deck, "stops");
            EXPECT_EQ(ramps.size(), 1u) << deck_file;
            EXPECT_EQ(gaps.size(), 1u) << deck_file;
            EXPECT_EQ(stops.size(), 1u) << deck_file;
            if (!ramps.empty() && !gaps.empty() && !stops.empty())
                decks.capacitance_runs.push_back({ramps[0], gaps[0], stops[0]});
        } else {
            ++decks.unknown;
        }
    }
    return decks;
}

// Calibration corners and run lengths as the method states them, kept apart from Calibration
struct ExpectedCalibration {
    double slew_low = 0, slew_high = 0, load_low = 0, load_high = 0;
    double fast_delay_low = 0, fast_delay_high = 0, delay_low = 0, delay_high = 0;
    double edge_low = 0, edge_high = 0, pull_resistance = 0;

    double along_load(double load) const { return std::clamp((load - load_low) / (load_high - load_low), 0.0, 1.0); }

    double settle(double slew, double load) const
    {
        const double along_slew = std::clamp((slew - slew_low) / (slew_high - slew_low), 0.0, 1.0);
        const double fast = fast_delay_low + along_load(load) * (fast_delay_high - fast_delay_low);
        const double slow = delay_low + along_load(load) * (delay_high - delay_low);
        return whole_picoseconds(settle_factor * (fast + along_slew * (slow - fast) + pull_resistance * load));
    }

    double step(double load) const
    {
        const double fastest = edge_low + along_load(load) * (edge_high - edge_low);
        return std::clamp(fastest / steps_per_edge, time_step, largest_step);
    }
};

void expect_calibration(const Calibration& found, const ExpectedCalibration& expected)
{
    EXPECT_DOUBLE_EQ(found.slew_low, expected.slew_low);
    EXPECT_DOUBLE_EQ(found.slew_high, expected.slew_high);
    EXPECT_DOUBLE_EQ(found.load_low, expected.load_low);
    EXPECT_DOUBLE_EQ(found.load_high, expected.load_high);
    EXPECT_DOUBLE_EQ(found.fast_delay_low, expected.fast_delay_low);
    EXPECT_DOUBLE_EQ(found.fast_delay_high, expected.fast_delay_high);
    EXPECT_DOUBLE_EQ(found.delay_low, expected.delay_low);
    EXPECT_DOUBLE_EQ(found.delay_high, expected.delay_high);
    EXPECT_DOUBLE_EQ(found.edge_low, expected.edge_low);
    EXPECT_DOUBLE_EQ(found.edge_high, expected.edge_high);
    EXPECT_EQ(found.pull_resistance, expected.pull_resistance);
}

// every corner gives its own delay and both loads their own edge, so that a swapped corner shows
void require_distinct_corners(const ExpectedCalibration& expected)
{
    const std::vector<double> delays = {expected.fast_delay_low, expected.fast_delay_high, expected.delay_low,
                                        expected.delay_high};
    for (std::size_t i = 0; i < delays.size(); ++i)
        for (std::size_t j = i + 1; j < delays.size(); ++j)
            ASSERT_GT(std::abs(delays[i] - delays[j]), 20e-12) << "corners " << i << " and " << j;
    ASSERT_GT(std::abs(expected.edge_high - expected.edge_low), 100e-12);
}

std::vector<double> midpoints_and_axis(const std::vector<double>& axis)
{
    std::vector<double> values = axis;
    for (std::size_t k = 0; k + 1 < axis.size(); ++k)
        values.push_back((axis[k] + axis[k + 1]) / 2);
    return values;
}

// The stand-in put first on PATH, the typical corner and a runner of one job
class StandIn : public ::testing::Test {
protected:
    void SetUp() override
    {
        std::ofstream launcher(bin.path() / "ngspice");
        launcher << "#!/bin/sh\nexec /bin/sh '"
                 << (fs::path(CIBANK_SOURCE_DIR) / "tests" / "unit" / "ngspice_stand_in.sh").string()
                 << "' \"$@\"\n";
        launcher.close();
        ASSERT_TRUE(launcher) << "cannot write the ngspice launcher";
        fs::permissions(bin.path() / "ngspice", fs::perms::owner_all | fs::perms::group_read |
                                                    fs::perms::group_exec | fs::perms::others_read |
                                                    fs::perms::others_exec);
        const char* old_path = std::getenv("PATH");
        path.emplace("PATH", bin.path().string() + (old_path ? ":" + std::string(old_path) : std::string()));

        runner.emplace(kit, runs.path(), cache.path(), 1);
        // a real ngspice here would characterise whole arcs for many minutes
        ASSERT_NE(runner->ngspice_version().find("ngspice stand-in of the cibank unit tests"), std::string::npos)
            << runner->ngspice_version();
    }

    CellResult characterise(const CellSpec& spec)
    {
        Characteriser characteriser(kit, setup, *runner, fs::path(CIBANK_SOURCE_DIR) / "decks");
        return characteriser.characterise(spec);
    }

    double ramp_rise(double slew) const
    {
        const kit::Thresholds& t = setup.header.thresholds;
        return slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    }
    double ramp_fall(double slew) const
    {
        const kit::Thresholds& t = setup.header.thresholds;
        return slew * t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall);
    }
    double derate() const { return setup.header.thresholds.slew_derate; }

    // the kit's index values of an arc, which seed its grid
    std::vector<double> seed_slews() const
    {
        std::vector<double> slews;
        for (double value : {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074})
            slews.push_back(value * setup.header.time_unit);
        return slews;
    }
    std::vector<double> loads_of(const std::vector<double>& values) const
    {
        std::vector<double> loads;
        for (double value : values)
            loads.push_back(value * setup.header.capacitance_unit);
        return loads;
    }

    TempFolder bin{"cibank-stand-in-bin"}, runs{"cibank-stand-in-runs"}, cache{"cibank-stand-in-cache"};
    std::optional<ScopedVariable> path;
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    std::optional<spice::Runner> runner;
};

// One characterisation of sg13g2_buf_8. The stand-in's cell_rise has a curvature of 1.1e8 / s
// along the ramp, so the interpolation error at an edge midpoint of the slew axis is
// 1.1e8 h^2 / 4 for a ramp interval h, and every other table is bilinear. At the least load that
// error is 3.8 and 5.8 percent of the delay on the two widest seed intervals (ratios 1.53 and
// 2.31 to the 2.5 percent target) and below 2.2 percent everywhere else, so both are split once
// and the second round splits nothing. A 5 percent target would split only the widest one.
class StandInBuffer : public StandIn {
protected:
    void SetUp() override
    {
        StandIn::SetUp();
        if (HasFatalFailure())
            return;
        result = characterise(find_cell_spec("sg13g2_buf_8"));
        ASSERT_EQ(result.arcs.size(), 1u);
    }

    // the calibration's largest delay and fastest edge of one point
    double delay(double slew, double load) const
    {
        return std::max(stand_in_cell_rise(ramp_rise(slew), load), stand_in_cell_fall(ramp_fall(slew), load));
    }
    double edge(double slew, double load) const
    {
        return std::min(stand_in_rise_transition(ramp_rise(slew), load) / derate(),
                        stand_in_fall_transition(ramp_fall(slew), load) / derate());
    }

    std::vector<double> seed_loads() const { return loads_of({0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4}); }

    // seed slews with the two widest intervals split once
    std::vector<double> refined_slews() const
    {
        std::vector<double> slews = seed_slews();
        slews.insert(slews.begin() + 6, (slews[5] + slews[6]) / 2);
        slews.insert(slews.begin() + 5, (slews[4] + slews[5]) / 2);
        return slews;
    }

    ExpectedCalibration expected_calibration() const
    {
        ExpectedCalibration expected;
        expected.slew_low = seed_slews().front();
        expected.slew_high = seed_slews().back();
        expected.load_low = seed_loads().front();
        expected.load_high = seed_loads().back();
        expected.fast_delay_low = delay(expected.slew_low, expected.load_low);
        expected.fast_delay_high = delay(expected.slew_low, expected.load_high);
        expected.delay_low = delay(expected.slew_high, expected.load_low);
        expected.delay_high = delay(expected.slew_high, expected.load_high);
        expected.edge_low = edge(expected.slew_low, expected.load_low);
        expected.edge_high = edge(expected.slew_low, expected.load_high);
        return expected;
    }

    CellResult result;
};

TEST_F(StandInBuffer, CalibrationTakesEachSeedCorner)
{
    const ExpectedCalibration expected = expected_calibration();
    require_distinct_corners(expected);
    ASSERT_GT(std::abs(edge(expected.slew_high, expected.load_low) - expected.edge_low), 100e-12);
    // the largest delay and the fastest edge come from both sides of the arc
    const double s0 = expected.slew_low, c0 = expected.load_low, c1 = expected.load_high;
    ASSERT_GT(stand_in_cell_fall(ramp_fall(s0), c0), stand_in_cell_rise(ramp_rise(s0), c0));
    ASSERT_GT(stand_in_cell_rise(ramp_rise(s0), c1), stand_in_cell_fall(ramp_fall(s0), c1));
    ASSERT_LT(stand_in_fall_transition(ramp_fall(s0), c0), stand_in_rise_transition(ramp_rise(s0), c0));
    ASSERT_LT(stand_in_rise_transition(ramp_rise(s0), c1), stand_in_fall_transition(ramp_fall(s0), c1));

    expect_calibration(result.arcs[0].calibration, expected);
}

TEST_F(StandInBuffer, GridIsRefinedToTheTarget)
{
    const RefinedGrid& grid = result.arcs[0].grid;
    const std::vector<double> slews = refined_slews(), loads = seed_loads();
    ASSERT_EQ(slews.size(), 9u);

    EXPECT_EQ(grid.rounds, 2u);
    EXPECT_TRUE(grid.misses.empty());
    // 13 by 13 points in the first round, then four new slew midpoints at 13 loads
    EXPECT_EQ(grid.simulated_points, 221u);
    EXPECT_GT(grid.worst_midpoint_error, 0.8);
    EXPECT_LT(grid.worst_midpoint_error, 1.0);

    ASSERT_EQ(grid.tables.size(), 4u);
    for (const auto& [name, table] : grid.tables) {
        EXPECT_EQ(table.index_1, slews) << name;
        EXPECT_EQ(table.index_2, loads) << name;
        if (table.index_1 != slews || table.index_2 != loads)
            continue;
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                const double rise = ramp_rise(slews[i]), fall = ramp_fall(slews[i]), load = loads[j];
                double expected = 0;
                if (name == "cell_rise")
                    expected = stand_in_cell_rise(rise, load);
                else if (name == "cell_fall")
                    expected = stand_in_cell_fall(fall, load);
                else if (name == "rise_transition")
                    expected = stand_in_rise_transition(rise, load) / derate();
                else if (name == "fall_transition")
                    expected = stand_in_fall_transition(fall, load) / derate();
                else
                    ADD_FAILURE() << "unexpected table " << name;
                EXPECT_NEAR(table.at(i, j), expected, 1e-12 * expected) << name << " " << i << " " << j;
            }
    }

    // 4 calibration points, the refinement and one capacitance run
    EXPECT_EQ(runner->simulated_points(), 4u + 221u + 1u);
    EXPECT_EQ(runner->cached_runs(), 0u);
}

TEST_F(StandInBuffer, RunLengthsFollowTheCalibration)
{
    const Decks decks = read_decks(runs.path());
    EXPECT_EQ(decks.unknown, 0u);
    EXPECT_TRUE(decks.disable_points.empty());
    const ExpectedCalibration expected = expected_calibration();
    const double s0 = expected.slew_low, s1 = expected.slew_high, c0 = expected.load_low, c1 = expected.load_high;

    // every grid point and midpoint of the refinement once, and the four calibration corners
    const std::vector<double> slews = refined_slews();
    std::map<PointKey, double> expected_slews;   // key to slew
    for (double slew : midpoints_and_axis(slews))
        for (double load : midpoints_and_axis(seed_loads()))
            expected_slews[point_key(ramp_rise(slew), load)] = slew;
    ASSERT_EQ(expected_slews.size(), 221u);

    EXPECT_EQ(decks.arc_points.size(), 4u + 221u);
    std::map<PointKey, std::size_t> calibration_seen, refinement_seen;
    for (const DeckPoint& point : decks.arc_points) {
        const PointKey key = point_key(point.ramp_rise, point.load);
        if (point.gap == calibration_gap) {
            ++calibration_seen[key];
            EXPECT_EQ(point.step, calibration_step);
            EXPECT_NEAR(point.stop,
                        whole_picoseconds(start_time + point.ramp_rise + calibration_gap + point.ramp_fall +
                                          calibration_gap),
                        1e-16);
            continue;
        }
        ++refinement_seen[key];
        const auto found = expected_slews.find(key);
        if (found == expected_slews.end()) {
            ADD_FAILURE() << "a deck simulates ramp " << point.ramp_rise << " s at " << point.load
                          << " F, which is no point of the refinement";
            continue;
        }
        const double slew = found->second;
        EXPECT_EQ(point.ramp_fall, ramp_fall(slew));
        EXPECT_NEAR(point.gap, expected.settle(slew, point.load), 1e-16) << slew << " s, " << point.load << " F";
        EXPECT_NEAR(point.step, expected.step(point.load), 1e-9 * expected.step(point.load)) << point.load << " F";
        EXPECT_NEAR(point.stop,
                    whole_picoseconds(start_time + point.ramp_rise + point.gap + point.ramp_fall + point.gap), 1e-16);
    }

    const std::map<PointKey, std::size_t> corners = {{point_key(ramp_rise(s0), c0), 1},
                                                     {point_key(ramp_rise(s0), c1), 1},
                                                     {point_key(ramp_rise(s1), c0), 1},
                                                     {point_key(ramp_rise(s1), c1), 1}};
    EXPECT_EQ(calibration_seen, corners);
    EXPECT_EQ(refinement_seen.size(), expected_slews.size());
    for (const auto& [key, times] : refinement_seen)
        EXPECT_EQ(times, 1u) << key.first << " as " << key.second << " zF";

    // the largest load's fastest edge is past 30 largest steps, the least load's under 30 least steps
    EXPECT_GT(expected.edge_high, steps_per_edge * largest_step * 1.2);
    EXPECT_LT(expected.edge_low, steps_per_edge * time_step * 0.8);
    EXPECT_EQ(expected.step(c1), largest_step);
    EXPECT_EQ(expected.step(c0), time_step);

    // pin capacitance at the middle slew of the refined grid, settled as at the least load
    ASSERT_EQ(decks.capacitance_runs.size(), 1u);
    const CapacitanceRun& capacitance = decks.capacitance_runs[0];
    const double middle = slews[slews.size() / 2];
    EXPECT_EQ(capacitance.ramp, ramp_rise(middle));
    EXPECT_NEAR(capacitance.gap, expected.settle(middle, c0), 1e-16);
    EXPECT_NEAR(capacitance.stop, whole_picoseconds(start_time + 2 * capacitance.ramp + 2 * capacitance.gap), 1e-16);

    ASSERT_EQ(result.capacitances.size(), 1u);
    EXPECT_EQ(result.capacitances[0].pin, "A");
    EXPECT_NEAR(result.capacitances[0].rise, -stand_in_charge_rise / setup.vdd, 1e-27);
    EXPECT_NEAR(result.capacitances[0].fall, stand_in_charge_fall / setup.vdd, 1e-27);
}

// The disable arc of sg13g2_ebufn_2 alone, without its pins' capacitances. A disabled output
// moves with its pull, so the calibrated edge is the pull's time constant at each load and a
// run also waits five of them. Every stand-in table of this arc is bilinear, so the seed grid
// is kept after one round.
TEST_F(StandIn, DisableArcCalibrationFollowsThePull)
{
    CellSpec spec = find_cell_spec("sg13g2_ebufn_2");
    const auto disable = std::find_if(spec.arcs.begin(), spec.arcs.end(),
                                      [](const ArcSpec& arc) { return arc.kind == ArcKind::three_state_disable; });
    ASSERT_NE(disable, spec.arcs.end());
    spec.arcs = {*disable};
    spec.capacitances.clear();
    const CellResult result = characterise(spec);
    ASSERT_EQ(result.arcs.size(), 1u);
    EXPECT_TRUE(result.capacitances.empty());

    const double pull = 20e3;
    const std::vector<double> slews = seed_slews();
    const std::vector<double> loads =
        loads_of({0.0054993, 0.0512993, 0.0824993, 0.134099, 0.220499, 0.364499, 0.604499});
    // 0 to Z is cell_rise and 1 to Z cell_fall
    auto delay = [&](double slew, double load) {
        const double r = ramp_rise(slew);
        return std::max(std::abs(stand_in_moved_low(r, load) - stand_in_pull_low(load)),
                        std::abs(stand_in_moved_high(r, load) - stand_in_pull_high(load)));
    };
    ExpectedCalibration expected;
    expected.slew_low = slews.front();
    expected.slew_high = slews.back();
    expected.load_low = loads.front();
    expected.load_high = loads.back();
    expected.fast_delay_low = delay(expected.slew_low, expected.load_low);
    expected.fast_delay_high = delay(expected.slew_low, expected.load_high);
    expected.delay_low = delay(expected.slew_high, expected.load_low);
    expected.delay_high = delay(expected.slew_high, expected.load_high);
    expected.edge_low = pull * expected.load_low;
    expected.edge_high = pull * expected.load_high;
    expected.pull_resistance = pull;
    require_distinct_corners(expected);
    expect_calibration(result.arcs[0].calibration, expected);

    // the least load's edge is between 30 least and 30 largest steps, the largest load's past them
    EXPECT_GT(expected.step(expected.load_low), time_step);
    EXPECT_LT(expected.step(expected.load_low), largest_step);
    EXPECT_EQ(expected.step(expected.load_high), largest_step);

    const RefinedGrid& grid = result.arcs[0].grid;
    EXPECT_EQ(grid.rounds, 1u);
    EXPECT_EQ(grid.simulated_points, 169u);
    EXPECT_TRUE(grid.misses.empty());
    ASSERT_EQ(grid.tables.size(), 4u);
    for (const auto& [name, table] : grid.tables) {
        EXPECT_EQ(table.index_1, slews) << name;
        EXPECT_EQ(table.index_2, loads) << name;
    }
    for (const auto& [name, table] : grid.tables) {
        if (table.index_1 != slews || table.index_2 != loads)
            continue;
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                const double r = ramp_rise(slews[i]), load = loads[j];
                double expected = 0;
                if (name == "cell_rise")
                    expected = stand_in_moved_low(r, load) - stand_in_pull_low(load);
                else if (name == "cell_fall")
                    expected = stand_in_moved_high(r, load) - stand_in_pull_high(load);
                else if (name == "rise_transition")
                    expected = stand_in_transition_low(load) / derate();
                else if (name == "fall_transition")
                    expected = stand_in_transition_high(load) / derate();
                else
                    ADD_FAILURE() << "unexpected table " << name;
                EXPECT_NEAR(table.at(i, j), expected, 1e-12 * expected) << name << " " << i << " " << j;
            }
    }

    // the four corners at the calibration's run length, then every point once at its own
    const Decks decks = read_decks(runs.path());
    EXPECT_EQ(decks.unknown, 0u);
    EXPECT_TRUE(decks.arc_points.empty());
    EXPECT_TRUE(decks.capacitance_runs.empty());
    EXPECT_EQ(decks.disable_points.size(), 4u + 169u);
    std::map<PointKey, double> expected_slews;
    for (double slew : midpoints_and_axis(slews))
        for (double load : midpoints_and_axis(loads))
            expected_slews[point_key(ramp_rise(slew), load)] = slew;
    std::map<PointKey, std::size_t> calibration_seen, refinement_seen;
    for (const DisablePoint& point : decks.disable_points) {
        const PointKey key = point_key(point.ramp, point.load);
        const auto found = expected_slews.find(key);
        if (found == expected_slews.end()) {
            ADD_FAILURE() << "a deck simulates ramp " << point.ramp << " s at " << point.load
                          << " F, which is no point of the refinement";
            continue;
        }
        const double calibration_stop =
            whole_picoseconds(start_time + point.ramp + whole_picoseconds(calibration_gap));
        if (point.stop == calibration_stop && point.step == calibration_step) {
            ++calibration_seen[key];
            continue;
        }
        ++refinement_seen[key];
        const double settle = expected.settle(found->second, point.load);
        EXPECT_NEAR(point.stop, whole_picoseconds(start_time + point.ramp + settle), 1e-16)
            << found->second << " s, " << point.load << " F";
        EXPECT_NEAR(point.step, expected.step(point.load), 1e-9 * expected.step(point.load)) << point.load << " F";
    }
    const std::map<PointKey, std::size_t> corners = {
        {point_key(ramp_rise(expected.slew_low), expected.load_low), 1},
        {point_key(ramp_rise(expected.slew_low), expected.load_high), 1},
        {point_key(ramp_rise(expected.slew_high), expected.load_low), 1},
        {point_key(ramp_rise(expected.slew_high), expected.load_high), 1}};
    EXPECT_EQ(calibration_seen, corners);
    EXPECT_EQ(refinement_seen.size(), 169u);
    for (const auto& [key, times] : refinement_seen)
        EXPECT_EQ(times, 1u) << key.first << " as " << key.second << " zF";
}

}  // namespace
}  // namespace cibank::charlib
