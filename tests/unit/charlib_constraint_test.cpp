// Pulse-width tables, their refinement, the step decision, the sequences and the deck's printed points
#include "expect_error.h"
#include "charlib/constraint.h"
#include "charlib/constraint_cases.h"
#include "charlib/constraint_deck.h"
#include "kit/kit.h"
#include "liberty/ast.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <set>
#include <string>

namespace cibank::charlib {
namespace {

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const double nan = std::numeric_limits<double>::quiet_NaN();
const double ps = 1e-12;

// Table1D::interpolate

Table1D unequal_table() {
    Table1D table;
    table.index_1 = {10 * ps, 30 * ps, 70 * ps, 150 * ps};
    table.values = {5 * ps, 9 * ps, 21 * ps, 13 * ps};
    return table;
}

TEST(Table1D, ExactOnAxisPoints) {
    const Table1D table = unequal_table();
    for (std::size_t k = 0; k < table.index_1.size(); ++k)
        EXPECT_DOUBLE_EQ(table.interpolate(table.index_1[k]), table.values[k]) << k;
}

TEST(Table1D, LinearOffTheAxisPoints) {
    const Table1D table = unequal_table();
    // a quarter into the second interval
    EXPECT_NEAR(table.interpolate(40 * ps), 12 * ps, 1e-24);
    // the last interval falls, three quarters in
    EXPECT_NEAR(table.interpolate(130 * ps), 15 * ps, 1e-24);
    EXPECT_NEAR(table.interpolate(149 * ps), 13.1 * ps, 1e-24);
}

TEST(Table1D, OutsideTheAxisThrows) {
    const Table1D table = unequal_table();
    expect_error_containing([&] { table.interpolate(std::nextafter(10 * ps, 0.0)); }, "outside the axis");
    expect_error_containing([&] { table.interpolate(std::nextafter(150 * ps, 1.0)); }, "outside the axis");
    expect_error_containing([&] { table.interpolate(nan); }, "outside the axis");
}

TEST(Table1D, GarbledTableThrows) {
    Table1D table = unequal_table();
    table.values.pop_back();
    expect_error_containing([&] { table.interpolate(20 * ps); }, "holds 3 values");
    table = unequal_table();
    table.index_1[2] = table.index_1[1];
    expect_error_containing([&] { table.interpolate(20 * ps); }, "not strictly increasing");
}

// refine_1d

TEST(Refine1D, StraightLineNeedsOneRound) {
    std::size_t calls = 0;
    const RefinedTable1D refined = refine_1d(
        {0, 100 * ps, 300 * ps},
        [&](const std::vector<double>& xs) {
            ++calls;
            std::vector<double> values;
            for (double x : xs)
                values.push_back(20 * ps + 0.5 * x);
            return values;
        },
        {0, 1 * ps});
    EXPECT_EQ(refined.rounds, 1u);
    EXPECT_EQ(calls, 1u);
    EXPECT_FALSE(refined.miss);
    EXPECT_EQ(refined.table.index_1.size(), 3u);
    EXPECT_EQ(refined.simulated_points, 5u);
}

// A kink whose midpoint misses linear interpolation by exactly its value c: 1 ps stays, a
// hair above splits
bool at(double x, double where) { return std::fabs(x - where) < 1e-18; }

std::vector<double> kink(const std::vector<double>& xs, double c) {
    std::vector<double> values;
    for (double x : xs)
        values.push_back(at(x, 50 * ps) ? c : 0.0);
    return values;
}

TEST(Refine1D, SplitsJustPastTheTarget) {
    const auto under = refine_1d({0, 100 * ps}, [](const std::vector<double>& xs) { return kink(xs, 1 * ps); },
                                 {0, 1 * ps});
    EXPECT_EQ(under.table.index_1.size(), 2u);
    EXPECT_FALSE(under.miss);
    EXPECT_NEAR(under.worst_midpoint_error, 1.0, 1e-12);

    const auto over = refine_1d({0, 100 * ps}, [](const std::vector<double>& xs) { return kink(xs, 1.001 * ps); },
                                {0, 1 * ps});
    EXPECT_EQ(over.table.index_1.size(), 3u);
    EXPECT_TRUE(at(over.table.index_1[1], 50 * ps));
    EXPECT_EQ(over.rounds, 2u);
}

TEST(Refine1D, CapWithAMidpointOverTargetIsAMiss) {
    // a parabola never meets a 1 ps target on a 3-point cap
    const auto parabola = [](const std::vector<double>& xs) {
        std::vector<double> values;
        for (double x : xs)
            values.push_back(x * x / (10 * ps));
        return values;
    };
    const auto refined = refine_1d({0, 100 * ps}, parabola, {0, 1 * ps}, 3);
    EXPECT_EQ(refined.table.index_1.size(), 3u);
    EXPECT_TRUE(refined.miss);
    EXPECT_GT(refined.worst_midpoint_error, 1.0);
}

TEST(Refine1D, WorstSplitFirstInEitherOrder) {
    // room for one split: the larger error wins, whichever interval holds it
    for (bool left : {true, false}) {
        const auto values = [left](const std::vector<double>& xs) {
            std::vector<double> result;
            for (double x : xs)
                result.push_back(at(x, 50 * ps) ? (left ? 5 : 3) * ps : at(x, 150 * ps) ? (left ? 3 : 5) * ps : 0.0);
            return result;
        };
        const auto refined = refine_1d({0, 100 * ps, 200 * ps}, values, {0, 1 * ps}, 4);
        ASSERT_EQ(refined.table.index_1.size(), 4u);
        EXPECT_TRUE(at(refined.table.index_1[left ? 1 : 2], (left ? 50 : 150) * ps));
    }
}

TEST(Refine1D, OneSplitARoundTheWorstFirstInEitherOrder) {
    // two tents, each straight on either side of its peak, so that a split at a peak leaves no
    // error in its interval: both midpoints start over target, and the worse is split a round
    // before the other
    for (bool left : {true, false}) {
        const double h50 = (left ? 5 : 3) * ps, h150 = (left ? 3 : 5) * ps;
        std::vector<std::vector<double>> batches;
        const auto tents = [&](const std::vector<double>& xs) {
            batches.push_back(xs);
            std::vector<double> result;
            for (double x : xs)
                result.push_back(x <= 100 * ps ? h50 * (1 - std::fabs(x - 50 * ps) / (50 * ps))
                                               : h150 * (1 - std::fabs(x - 150 * ps) / (50 * ps)));
            return result;
        };
        const auto refined = refine_1d({0, 100 * ps, 200 * ps}, tents, {0, 1 * ps}, 16);
        EXPECT_FALSE(refined.miss);
        EXPECT_EQ(refined.rounds, 3u);
        ASSERT_EQ(refined.table.index_1.size(), 5u);
        ASSERT_EQ(batches.size(), 3u);
        ASSERT_EQ(batches[1].size(), 2u);
        // the second round simulates the midpoints of the halves of the worse interval
        EXPECT_TRUE(at(batches[1][0], (left ? 25 : 125) * ps)) << batches[1][0];
        EXPECT_TRUE(at(batches[1][1], (left ? 75 : 175) * ps)) << batches[1][1];
        EXPECT_EQ(batches[2].size(), 2u);
    }
}

TEST(Refine1D, BadInputThrows) {
    const Simulator1D zero = [](const std::vector<double>& xs) { return std::vector<double>(xs.size(), 0.0); };
    expect_error_containing([&] { refine_1d({0}, zero, {0, 1 * ps}); }, "at least two");
    expect_error_containing([&] { refine_1d({0, 1, 2}, zero, {0, 1 * ps}, 2); }, "below the seed");
    expect_error_containing([&] { refine_1d({0, 1}, zero, {0, 0}); }, "absolute part above 0");
    expect_error_containing([&] { refine_1d({0, 1}, Simulator1D(), {0, 1 * ps}); }, "needs a simulator");
    expect_error_containing(
        [&] { refine_1d({0, 1}, [](const std::vector<double>&) { return std::vector<double>{0}; }, {0, 1 * ps}); },
        "returned 1 values for 3 points");
    expect_error_containing(
        [&] {
            refine_1d({0, 1}, [](const std::vector<double>& xs) { return std::vector<double>(xs.size(), nan); },
                      {0, 1 * ps});
        },
        "not finite");
}

// decide_step

StepDecision crossings(std::vector<double> coarse, std::vector<double> fine) {
    StepDecision d;
    d.separations = {100 * ps, 101 * ps, 102 * ps};
    d.coarse_step = 5 * ps;
    d.fine_step = 1 * ps;
    d.coarse_crossings = std::move(coarse);
    d.fine_crossings = std::move(fine);
    return d;
}

TEST(StepDecision, JustPastHalfAPicosecondInBothDirections) {
    for (double sign : {1.0, -1.0}) {
        StepDecision under = crossings({200 * ps, 190 * ps, 185 * ps}, {200 * ps, 190 * ps + sign * 0.499 * ps, 185 * ps});
        decide_step(under, 0.5 * ps);
        EXPECT_DOUBLE_EQ(under.chosen_step, 5 * ps) << sign;
        EXPECT_NEAR(under.largest_move, 0.499 * ps, 1e-18);

        StepDecision over = crossings({200 * ps, 190 * ps, 185 * ps}, {200 * ps, 190 * ps + sign * 0.501 * ps, 185 * ps});
        decide_step(over, 0.5 * ps);
        EXPECT_DOUBLE_EQ(over.chosen_step, 1 * ps) << sign;
        EXPECT_NEAR(over.largest_move, 0.501 * ps, 1e-18);
    }
}

TEST(StepDecision, LargestMoveInEitherOrderOfCoarseAndFine) {
    // the same moves with coarse and fine swapped, and the largest at the first or the last separation
    const std::vector<double> a = {200 * ps, 190 * ps, 185 * ps};
    const std::vector<double> b = {200.6 * ps, 190.2 * ps, 185.1 * ps};
    const std::vector<double> c = {200.1 * ps, 190.2 * ps, 184.4 * ps};
    for (const auto& [coarse, fine] : {std::pair{a, b}, std::pair{b, a}, std::pair{a, c}, std::pair{c, a}}) {
        StepDecision d = crossings(coarse, fine);
        decide_step(d, 0.5 * ps);
        EXPECT_NEAR(d.largest_move, 0.6 * ps, 1e-18);
        EXPECT_DOUBLE_EQ(d.chosen_step, 1 * ps);
    }
}

TEST(StepDecision, TwoInstancesTakeTheWorseInEitherOrder) {
    for (bool first : {true, false}) {
        StepDecision d = crossings({}, {});
        d.instances = 2;
        // separation-major: (sep0 i0, sep0 i1, sep1 i0, ...); one instance moves 0.6 ps, the other 0.1 ps
        for (double c : {200.0, 190.0, 185.0}) {
            d.coarse_crossings.push_back(c * ps);
            d.coarse_crossings.push_back(c * ps);
            d.fine_crossings.push_back((c + (first ? 0.6 : 0.1)) * ps);
            d.fine_crossings.push_back((c + (first ? 0.1 : 0.6)) * ps);
        }
        decide_step(d, 0.5 * ps);
        EXPECT_NEAR(d.largest_move, 0.6 * ps, 1e-18) << first;
        EXPECT_DOUBLE_EQ(d.chosen_step, 1 * ps);
    }
}

TEST(StepDecision, GarbledInputThrows) {
    StepDecision d = crossings({1 * ps, 2 * ps, 3 * ps}, {1 * ps, 2 * ps});
    expect_error_containing([&] { decide_step(d, 0.5 * ps); }, "3 coarse and 2 fine");
    d = crossings({1 * ps, 2 * ps, 3 * ps}, {1 * ps, 2 * ps, nan});
    expect_error_containing([&] { decide_step(d, 0.5 * ps); }, "non-finite");
    d = crossings({1 * ps, 2 * ps, 3 * ps}, {1 * ps, 2 * ps, 3 * ps});
    std::swap(d.coarse_step, d.fine_step);
    expect_error_containing([&] { decide_step(d, 0.5 * ps); }, "0 < fine < coarse");
    d = crossings({}, {});
    d.separations.clear();
    expect_error_containing([&] { decide_step(d, 0.5 * ps); }, "without separations");

    d = crossings({1 * ps, 2 * ps, 3 * ps}, {1 * ps, 2 * ps, 3 * ps});
    d.instances = 2;
    expect_error_containing([&] { decide_step(d, 0.5 * ps); }, "for 3 separations and 2 instances");
}

// sequences

TEST(ConstraintCases, EveryKitTableHasAConsistentSequence) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const liberty::Group library = liberty::parse_file(kit.cell_liberty(kit::find_corner("typ")).string());
    std::size_t tables = 0, added = 0, two_dimensional = 0;
    for (const std::string cell : {"sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"}) {
        const KitCellTiming timing = read_kit_cell_timing(library, cell, 1e-9, 1e-12);
        for (const auto& [output, load] : timing.first_loads)
            EXPECT_NEAR(load, 1e-15, 1e-27) << cell << " " << output;
        for (const KitConstraintGroup& group : timing.groups)
            for (const KitConstraintTable& table : group.tables) {
                const ConstraintCase c = constraint_case(cell, group.pin, group.related_pin, group.timing_type, table.name);
                EXPECT_NO_THROW(check_case(c, timing.inputs)) << c.name();
                ++tables;
                added += table.added ? 1 : 0;
                two_dimensional += table.index_2.empty() ? 0 : 1;
            }
    }
    EXPECT_EQ(tables, 37u);
    EXPECT_EQ(two_dimensional, 28u);
    EXPECT_EQ(added, 1u);
}

TEST(ConstraintCases, SelectPinStoresBothLevels) {
    for (const char* type : {"setup_rising", "hold_rising"})
        for (const char* table : {"rise_constraint", "fall_constraint"}) {
            const ConstraintCase c = constraint_case("sg13g2_sdfrbp_1", "SCE", "CLK", type, table);
            ASSERT_EQ(c.instances.size(), 2u);
            EXPECT_EQ(c.instances[0].output_start + c.instances[1].output_start, 1) << c.name();
        }
}

TEST(ConstraintCases, RulesOfTheLatchAndTheClockGate) {
    EXPECT_EQ(constraint_case("sg13g2_dlhq_1", "D", "GATE", "setup_falling", "rise_constraint").rule, Rule::push_out);
    EXPECT_EQ(constraint_case("sg13g2_dlhq_1", "D", "GATE", "hold_falling", "fall_constraint").rule, Rule::held_value);
    EXPECT_EQ(constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "setup_rising", "rise_constraint").rule, Rule::push_out);
    EXPECT_EQ(constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "setup_rising", "fall_constraint").rule, Rule::glitch);
    EXPECT_EQ(constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "rise_constraint").rule, Rule::glitch);
    EXPECT_EQ(constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "fall_constraint").rule, Rule::push_out);
    EXPECT_EQ(constraint_case("sg13g2_lgcp_1", "CLK", "CLK", "min_pulse_width", "rise_constraint").rule,
              Rule::pulse_height);
    EXPECT_EQ(constraint_case("sg13g2_dfrbpq_1", "RESET_B", "CLK", "removal_rising", "rise_constraint").rule,
              Rule::held_value);
}

TEST(ConstraintCases, UnknownTableThrows) {
    expect_error_containing(
        [] { constraint_case("sg13g2_dfrbpq_1", "RESET_B", "CLK", "recovery_rising", "fall_constraint"); },
        "no test sequence");
    expect_error_containing([] { constraint_case("sg13g2_buf_8", "A", "A", "min_pulse_width", "rise_constraint"); },
                            "no test sequence");
    expect_error_containing([] { constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "constraint"); },
                            "unknown constraint table");
}

TEST(ConstraintCases, InconsistentSequenceThrows) {
    ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const std::vector<std::string> inputs = {"CLK", "D", "RESET_B"};
    EXPECT_NO_THROW(check_case(c, inputs));

    ConstraintCase no_edge = c;
    for (PinWave& wave : no_edge.instances[0].pins)
        if (wave.pin == "D")
            wave.initial = 1;
    expect_error_containing([&] { check_case(no_edge, inputs); }, "already at the level");

    ConstraintCase missing = c;
    missing.instances[0].pins.pop_back();
    expect_error_containing([&] { check_case(missing, inputs); }, "has no wave");

    ConstraintCase late = c;
    late.prep_slots = 0;
    expect_error_containing([&] { check_case(late, inputs); }, "moves in slot 0 of 0");
}

// printed points

ConstraintCase select_case() {
    return constraint_case("sg13g2_sdfrbp_1", "SCE", "CLK", "setup_rising", "rise_constraint");
}

spice::PointResult bisection_raw() {
    return {{"value", 120.5 * ps}, {"reference0", 150 * ps}, {"reference1", 160 * ps},
            {"trials", 7}, {"widenings", 0}, {"aborts", 1}};
}

TEST(ConstraintPoints, ReadsABisectionPoint) {
    const BisectionPoint point = read_bisection_point(select_case(), bisection_raw());
    EXPECT_DOUBLE_EQ(point.value, 120.5 * ps);
    ASSERT_EQ(point.references.size(), 2u);
    EXPECT_DOUBLE_EQ(point.references[1], 160 * ps);
    EXPECT_EQ(point.trials, 7u);
    EXPECT_EQ(point.aborts, 1u);
    EXPECT_EQ(constraint_deck_measures(select_case(), DeckMode::bisection),
              (std::vector<std::string>{"value", "reference0", "reference1", "trials", "widenings", "aborts"}));
}

TEST(ConstraintPoints, GarbledBisectionPointThrows) {
    auto without = [](const std::string& name) {
        spice::PointResult raw = bisection_raw();
        raw.erase(name);
        return raw;
    };
    auto with = [](const std::string& name, double value) {
        spice::PointResult raw = bisection_raw();
        raw[name] = value;
        return raw;
    };
    const ConstraintCase c = select_case();
    expect_error_containing([&] { read_bisection_point(c, without("value")); }, "value is missing");
    expect_error_containing([&] { read_bisection_point(c, without("reference1")); }, "reference1 is missing");
    expect_error_containing([&] { read_bisection_point(c, with("trials", 6.5)); }, "is not a count");
    expect_error_containing([&] { read_bisection_point(c, with("trials", -1)); }, "is not a count");
    expect_error_containing([&] { read_bisection_point(c, with("trials", 0)); }, "without trials");
    expect_error_containing([&] { read_bisection_point(c, with("aborts", 8)); }, "8 aborted trials of 7");
    expect_error_containing([&] { read_bisection_point(c, with("reference0", 0)); }, "not positive");
    expect_error_containing([&] { read_bisection_point(c, with("value", nan)); }, "not finite");
}

TEST(ConstraintPoints, GarbledFixedPointThrows) {
    const ConstraintCase glitch = constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "setup_rising", "fall_constraint");
    EXPECT_EQ(constraint_deck_measures(glitch, DeckMode::fixed),
              (std::vector<std::string>{"pass", "crossing0", "aborts"}));
    const FixedPoint point = read_fixed_point(glitch, {{"pass", 0}, {"crossing0", 150 * ps}, {"aborts", 0}});
    EXPECT_FALSE(point.pass);
    EXPECT_DOUBLE_EQ(point.values.at(0), 150 * ps);
    expect_error_containing([&] { read_fixed_point(glitch, {{"pass", 0.5}, {"crossing0", 150 * ps}, {"aborts", 0}}); },
                            "neither 0 nor 1");
    expect_error_containing([&] { read_fixed_point(glitch, {{"pass", 1}, {"level0", 0.05}, {"aborts", 0}}); },
                            "crossing0 is missing");
}

// names

TEST(ConstraintNames, MissKeyAndGroupName) {
    ConstraintResult group;
    group.cell = "sg13g2_dfrbpq_1";
    group.pin = "D";
    group.related_pin = "CLK";
    group.timing_type = "setup_rising";
    EXPECT_EQ(constraint_group_name(group), "sg13g2_dfrbpq_1/D-CLK/setup_rising");
    EXPECT_EQ(constraint_miss_key("typ", group, "fall_constraint"),
              "grid:typ/sg13g2_dfrbpq_1/D-CLK/setup_rising/fall_constraint");
}

}  // namespace
}  // namespace cibank::charlib
