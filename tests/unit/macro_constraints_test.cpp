// Pi loads in the constraint deck, the rule along the data slew on a stand-in simulator, the
// lockstep of a batch, request checks and one setup of the kit's flop with a pi and a capacitor
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/constraint_cases.h"
#include "charlib/constraint_deck.h"
#include "kit/kit.h"
#include "macro/constraints.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <fstream>
#include <iostream>
#include <limits>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace cibank::macro {
namespace {

namespace fs = std::filesystem;
using charlib::Point;
using cibank::test::TempFolder;

const double ps = 1e-12;
const double nan = std::numeric_limits<double>::quiet_NaN();

void expect_error_containing(const std::function<void()>& action, const std::string& text)
{
    cibank::test::expect_error_containing<Error>(action, text);
}

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    EXPECT_TRUE(file) << path;
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::vector<std::string> lines_of(const std::string& text)
{
    std::vector<std::string> lines;
    std::stringstream stream(text);
    for (std::string line; std::getline(stream, line);)
        lines.push_back(line);
    return lines;
}

// pi loads in the deck, each load a literal so that it prints as the stored decks do

struct DeckBench {
    kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    charlib::ConstraintMethod method;
    fs::path decks = fs::path(CIBANK_SOURCE_DIR) / "decks";

    // the setup deck of tests/cases/capacitor_decks, with the loads left to the caller
    std::string flop_setup(const std::map<std::string, double>& loads, const std::map<std::string, PiLoad>& pi_loads)
    {
        const charlib::ConstraintCase c =
            charlib::constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
        charlib::DeckSetup deck;
        deck.setup = &setup;
        deck.method = &method;
        deck.sequence = &c;
        deck.subckt_pins = charlib::read_subckt_pins(kit.cell_spice(), c.cell);
        deck.loads = loads;
        deck.pi_loads = pi_loads;
        deck.prep_slew = 18.6 * ps;
        std::vector<charlib::DeckPoint> points(2);
        points[0].constrained_slew = 40 * ps;
        points[0].related_slew = 60 * ps;
        points[0].seed = 120 * ps;
        points[0].seed_given = true;
        points[0].axis = 40 * ps;
        points[0].step = 5 * ps;
        points[1].constrained_slew = 90 * ps;
        points[1].related_slew = 60 * ps;
        points[1].axis = 90 * ps;
        points[1].step = 5 * ps;
        return charlib::render_constraint_deck(decks, deck, charlib::DeckMode::bisection, points, {});
    }

    std::string scan_select(const std::map<std::string, double>& loads, const std::map<std::string, PiLoad>& pi_loads)
    {
        const charlib::ConstraintCase c =
            charlib::constraint_case("sg13g2_sdfrbp_1", "SCE", "CLK", "setup_rising", "fall_constraint");
        charlib::DeckSetup deck;
        deck.setup = &setup;
        deck.method = &method;
        deck.sequence = &c;
        deck.subckt_pins = charlib::read_subckt_pins(kit.cell_spice(), c.cell);
        deck.loads = loads;
        deck.pi_loads = pi_loads;
        deck.prep_slew = 18.6 * ps;
        std::vector<charlib::DeckPoint> points(1);
        points[0].constrained_slew = 50 * ps;
        points[0].related_slew = 70 * ps;
        points[0].fixed_separation = 80 * ps;
        points[0].step = 1 * ps;
        return charlib::render_constraint_deck(decks, deck, charlib::DeckMode::fixed, points, {});
    }
};

fs::path capacitor_deck(const std::string& name)
{
    return fs::path(CIBANK_SOURCE_DIR) / "tests/cases/capacitor_decks" / name;
}

TEST(PiLoadDeck, CapacitorLoadsRenderAsBefore) {
    DeckBench bench;
    EXPECT_EQ(bench.flop_setup({{"Q", 1e-15}}, {}), read_text(capacitor_deck("dfrbpq_setup_rise.sp")));
    EXPECT_EQ(bench.scan_select({{"Q", 1e-15}, {"Q_N", 2.5e-15}}, {}),
              read_text(capacitor_deck("sdfrbp_sce_setup_fall.sp")));
}

TEST(PiLoadDeck, PiHangsOffTheJudgedPin) {
    DeckBench bench;
    const std::vector<std::string> pi = lines_of(bench.flop_setup({}, {{"Q", {20e-15, 200, 20e-15}}}));
    const std::vector<std::string> capacitor = lines_of(read_text(capacitor_deck("dfrbpq_setup_rise.sp")));

    // the capacitor line gives way to the three pi lines, and nothing else moves
    const auto at = std::find(pi.begin(), pi.end(), "CL_q_0 out_0 0 2e-14");
    ASSERT_NE(at, pi.end());
    ASSERT_LT(at + 2, pi.end());
    EXPECT_EQ(*(at + 1), "RW_q_0 out_0 far_q_0 200");
    EXPECT_EQ(*(at + 2), "CF_q_0 far_q_0 0 2e-14");
    std::vector<std::string> without = pi;
    const auto first = without.begin() + (at - pi.begin());
    without.erase(first, first + 3);
    std::vector<std::string> capacitor_without = capacitor;
    capacitor_without.erase(std::remove(capacitor_without.begin(), capacitor_without.end(), "CL_q_0 out_0 0 1e-15"),
                            capacitor_without.end());
    ASSERT_EQ(capacitor_without.size() + 1, capacitor.size());
    EXPECT_EQ(without, capacitor_without);

    // judging and the reference stay at the pin
    const std::string text = bench.flop_setup({}, {{"Q", {20e-15, 200, 20e-15}}});
    EXPECT_NE(text.find("meas tran m_ref0 when v(out_0)="), std::string::npos);
    EXPECT_NE(text.find("meas tran m_at0 find v(out_0) at=$&t_lim0"), std::string::npos);
    EXPECT_EQ(text.find("v(far_q_0)"), std::string::npos);
}

TEST(PiLoadDeck, EachOutputTakesItsOwnLoad) {
    DeckBench bench;
    const std::string text = bench.scan_select({{"Q_N", 2.5e-15}}, {{"Q", {3e-15, 150, 7e-15}}});
    for (const std::string line : {"CL_q_0 out_0 0 3e-15", "RW_q_0 out_0 far_q_0 150", "CF_q_0 far_q_0 0 7e-15",
                                   "CL_q_n_0 q_n_0 0 2.5e-15", "CL_q_1 out_1 0 3e-15", "RW_q_1 out_1 far_q_1 150",
                                   "CF_q_1 far_q_1 0 7e-15", "CL_q_n_1 q_n_1 0 2.5e-15"})
        EXPECT_NE(text.find("\n" + std::string(line) + "\n"), std::string::npos) << line;
}

TEST(PiLoadDeck, PiWithoutResistanceOrFarEndIsOneCapacitor) {
    DeckBench bench;
    const std::string lumped = bench.flop_setup({{"Q", 40e-15}}, {});
    EXPECT_EQ(bench.flop_setup({}, {{"Q", {20e-15, 0, 20e-15}}}), lumped);
    EXPECT_EQ(bench.flop_setup({}, {{"Q", {40e-15, 300, 0}}}), lumped);
    EXPECT_EQ(bench.flop_setup({}, {{"Q", {40e-15, 0, 0}}}), lumped);

    // no near capacitor without a near capacitance
    const std::string far_only = bench.flop_setup({}, {{"Q", {0, 200, 20e-15}}});
    EXPECT_EQ(far_only.find("CL_q_0"), std::string::npos);
    EXPECT_NE(far_only.find("\nRW_q_0 out_0 far_q_0 200\nCF_q_0 far_q_0 0 2e-14\n"), std::string::npos);
}

TEST(PiLoadDeck, GarbledLoadThrows) {
    DeckBench bench;
    auto render = [&](const std::map<std::string, double>& loads, const std::map<std::string, PiLoad>& pi_loads) {
        return [&bench, loads, pi_loads] { bench.flop_setup(loads, pi_loads); };
    };
    const auto error = [](const std::function<void()>& action, const std::string& text) {
        cibank::test::expect_error_containing<charlib::Error>(action, text);
    };
    error(render({{"Q", 1e-15}}, {{"Q", {1e-15, 100, 1e-15}}}), "output Q has both a capacitor and a pi load");
    error(render({}, {{"Q", {1e-15, -100, 1e-15}}}), "every part must be finite and not negative");
    error(render({}, {{"Q", {nan, 100, 1e-15}}}), "every part must be finite and not negative");
    error(render({}, {{"Q", {1e-15, 100, -1e-15}}}), "every part must be finite and not negative");
    error(render({}, {{"Q", {0, 100, 0}}}), "pi load of output Q has no capacitance");
    error(render({}, {}), "output Q has no positive load");
}

// the rule along the data slew, on a stand-in simulator

// Both ends linear in the data slew, so that one round refines them; the middle takes the mean of
// the ends plus `gaps` at the listed data slews
struct StandIn {
    std::map<double, double> gaps;         // data slew to gap, s
    std::vector<std::pair<std::vector<Point>, bool>> calls;
    double clock_low = 60 * ps, clock_high = 130 * ps;
    double low_curvature = 0, high_curvature = 0;   // 1 / s

    double end(double d, double clock) const
    {
        if (clock == clock_low)
            return 40 * ps + 0.25 * d + low_curvature * d * d;
        if (clock == clock_high)
            return 55 * ps + 0.2 * d + high_curvature * d * d;
        ADD_FAILURE() << "an end point at a clock slew of " << clock / ps << " ps";
        return 0;
    }

    AlongSimulator simulator()
    {
        return [this](const std::vector<Point>& points, bool middle) {
            calls.push_back({points, middle});
            std::vector<double> values;
            for (const Point& p : points) {
                if (!middle) {
                    values.push_back(end(p.first, p.second));
                    continue;
                }
                EXPECT_DOUBLE_EQ(p.second, (clock_low + clock_high) / 2);
                const auto gap = gaps.find(p.first);
                values.push_back((end(p.first, clock_low) + end(p.first, clock_high)) / 2 +
                                 (gap == gaps.end() ? 0 : gap->second));
            }
            return values;
        };
    }

    AlongData run(const std::vector<double>& seed = {20 * ps, 100 * ps, 300 * ps}, std::size_t cap = 16)
    {
        return along_data_rule(seed, clock_low, clock_high, simulator(), {0, 1 * ps}, cap, MiddleCheck{});
    }
};

TEST(AlongDataRule, StraightEndsNeedOneRoundEach) {
    StandIn stand_in;
    const AlongData result = stand_in.run();
    EXPECT_EQ(result.data_slews, (std::vector<double>{20 * ps, 100 * ps, 300 * ps}));
    EXPECT_EQ(result.rounds, 1u);
    EXPECT_FALSE(result.miss) << result.miss_text;
    EXPECT_EQ(result.miss_text, "");
    ASSERT_EQ(result.middle_values.size(), 3u);
    EXPECT_NEAR(result.worst_middle_error, 0, 1e-24);
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_DOUBLE_EQ(result.low_values[k], stand_in.end(result.data_slews[k], stand_in.clock_low));
        EXPECT_DOUBLE_EQ(result.high_values[k], stand_in.end(result.data_slews[k], stand_in.clock_high));
    }

    // the axis at both ends, the midpoints at both ends, then the middle, which alone asks for
    // the middle resolution
    ASSERT_EQ(stand_in.calls.size(), 3u);
    EXPECT_FALSE(stand_in.calls[0].second);
    EXPECT_EQ(stand_in.calls[0].first.front().second, stand_in.clock_low);
    EXPECT_EQ(stand_in.calls[0].first.back().second, stand_in.clock_high);
    EXPECT_FALSE(stand_in.calls[1].second);
    EXPECT_EQ(stand_in.calls[1].first.size(), 4u);
    EXPECT_TRUE(stand_in.calls[2].second);
    EXPECT_EQ(stand_in.calls[2].first.size(), 3u);
    EXPECT_EQ(result.simulated_points, 13u);
}

TEST(AlongDataRule, MiddleJustUnderAndJustPastTheLimit) {
    for (double gap : {0.499 * ps, 0.5 * ps, -0.5 * ps}) {
        StandIn stand_in;
        stand_in.gaps[100 * ps] = gap;
        const AlongData result = stand_in.run();
        EXPECT_FALSE(result.miss) << gap << ": " << result.miss_text;
        EXPECT_NEAR(result.worst_middle_error, std::fabs(gap), 1e-18);
        EXPECT_DOUBLE_EQ(result.worst_middle_data_slew, 100 * ps);
    }
    for (double gap : {0.501 * ps, -0.501 * ps}) {
        StandIn stand_in;
        stand_in.gaps[100 * ps] = gap;
        const AlongData result = stand_in.run();
        EXPECT_TRUE(result.miss) << gap;
        EXPECT_NEAR(result.worst_middle_error, 0.501 * ps, 1e-18);
        EXPECT_NE(result.miss_text.find("at the middle clock slew of 95.000 ps the bisection differs from the "
                                        "interpolation of the ends by 0.501 ps at a data slew of 100.000 ps, over "
                                        "the limit of 0.5 ps"),
                  std::string::npos)
            << result.miss_text;
        // the values stay, a miss is listed and not thrown
        EXPECT_EQ(result.middle_values.size(), 3u);
    }
}

TEST(AlongDataRule, WorstMiddleGapInEitherOrder) {
    StandIn first;
    first.gaps = {{20 * ps, 0.7 * ps}, {300 * ps, -0.6 * ps}};
    const AlongData at_first = first.run();
    EXPECT_NEAR(at_first.worst_middle_error, 0.7 * ps, 1e-18);
    EXPECT_DOUBLE_EQ(at_first.worst_middle_data_slew, 20 * ps);
    EXPECT_TRUE(at_first.miss);

    StandIn last;
    last.gaps = {{20 * ps, -0.6 * ps}, {300 * ps, 0.7 * ps}};
    const AlongData at_last = last.run();
    EXPECT_NEAR(at_last.worst_middle_error, 0.7 * ps, 1e-18);
    EXPECT_DOUBLE_EQ(at_last.worst_middle_data_slew, 300 * ps);
    EXPECT_NE(at_last.miss_text.find("at a data slew of 300.000 ps"), std::string::npos) << at_last.miss_text;

    // equal gaps name the lower data slew
    StandIn equal;
    equal.gaps = {{100 * ps, 0.3 * ps}, {300 * ps, -0.3 * ps}};
    const AlongData at_equal = equal.run();
    EXPECT_DOUBLE_EQ(at_equal.worst_middle_data_slew, 100 * ps);
    EXPECT_FALSE(at_equal.miss);
}

TEST(AlongDataRule, CurvedHighEndSplitsTheSharedAxisAtBothEnds) {
    // a curved high end splits intervals of the one axis, and the low end is bisected there too
    StandIn stand_in;
    stand_in.high_curvature = 2e8;
    const AlongData result = stand_in.run();
    ASSERT_GT(result.data_slews.size(), 3u);
    for (double slew : {20 * ps, 100 * ps, 300 * ps})
        EXPECT_NE(std::find(result.data_slews.begin(), result.data_slews.end(), slew), result.data_slews.end());
    for (std::size_t k = 0; k < result.data_slews.size(); ++k) {
        EXPECT_DOUBLE_EQ(result.low_values[k], stand_in.end(result.data_slews[k], stand_in.clock_low)) << k;
        EXPECT_DOUBLE_EQ(result.high_values[k], stand_in.end(result.data_slews[k], stand_in.clock_high)) << k;
    }
    EXPECT_EQ(result.middle_values.size(), result.data_slews.size());
    EXPECT_FALSE(result.miss) << result.miss_text;

    // no point is asked for twice
    std::set<Point> asked;
    for (const auto& [points, middle] : stand_in.calls) {
        if (middle)
            continue;
        for (const Point& point : points)
            EXPECT_TRUE(asked.insert(point).second) << point.first / ps << " ps, " << point.second / ps << " ps";
    }
}

TEST(AlongDataRule, EndAtTheCapOverTargetIsListed) {
    StandIn stand_in;
    stand_in.low_curvature = 1e9;
    const AlongData result = stand_in.run({20 * ps, 300 * ps}, 3);
    EXPECT_TRUE(result.miss);
    EXPECT_NE(result.miss_text.find("the data slew axis at a clock slew of 60.000 ps ends at 3 points"),
              std::string::npos)
        << result.miss_text;
    EXPECT_GT(result.worst_midpoint_error, 1);
}

TEST(AlongDataRule, OneClockSlewHasNoMiddle) {
    StandIn stand_in;
    stand_in.clock_high = stand_in.clock_low + 0.5e-15;
    const AlongData result = along_data_rule({20 * ps, 300 * ps}, stand_in.clock_low, stand_in.clock_high,
                                             stand_in.simulator(), {0, 1 * ps}, 16, MiddleCheck{});
    // the axis, then its midpoints, at the one clock slew
    ASSERT_EQ(stand_in.calls.size(), 2u);
    EXPECT_EQ(stand_in.calls[1].first.size(), 1u);
    EXPECT_TRUE(result.middle_values.empty());
    EXPECT_FALSE(result.miss);
    EXPECT_EQ(result.low_values, result.high_values);
    EXPECT_DOUBLE_EQ(result.value(160 * ps, stand_in.clock_low), stand_in.end(160 * ps, stand_in.clock_low));
    EXPECT_DOUBLE_EQ(result.value(160 * ps, stand_in.clock_high), stand_in.end(160 * ps, stand_in.clock_low));
    expect_error_containing([&] { result.value(160 * ps, stand_in.clock_low + 2e-15); },
                            "is not the table's one clock slew");

    // 2 fs apart is a range, and the middle check runs
    StandIn narrow;
    narrow.clock_high = narrow.clock_low + 2e-15;
    const AlongData range = narrow.run();
    EXPECT_EQ(range.middle_values.size(), 3u);
}

TEST(AlongDataRule, GarbledInputThrows) {
    StandIn stand_in;
    const AlongSimulator simulate = stand_in.simulator();
    const MiddleCheck check;
    auto rule = [&](std::vector<double> seed, double low, double high) {
        return [=] { along_data_rule(seed, low, high, simulate, {0, 1 * ps}, 16, check); };
    };
    expect_error_containing(rule({}, 60 * ps, 130 * ps), "the seed data slew axis has 0 points, it needs at least two");
    expect_error_containing(rule({20 * ps}, 60 * ps, 130 * ps), "has 1 points");
    expect_error_containing(rule({20 * ps, 20 * ps}, 60 * ps, 130 * ps), "not strictly increasing at point 1");
    expect_error_containing(rule({0, 20 * ps}, 60 * ps, 130 * ps), "finite and positive");
    expect_error_containing(rule({20 * ps, nan}, 60 * ps, 130 * ps), "finite and positive");
    expect_error_containing(rule({20 * ps, 300 * ps}, 130 * ps, 60 * ps), "clock_low 130 ps is above clock_high 60 ps");
    expect_error_containing(rule({20 * ps, 300 * ps}, -60 * ps, 130 * ps), "clock_low is -6e-11 s");
    expect_error_containing(rule({20 * ps, 300 * ps}, 60 * ps, nan), "clock_high is nan s");
    expect_error_containing([&] { along_data_rule({20 * ps, 300 * ps}, 60 * ps, 130 * ps, {}, {0, 1 * ps}, 16, check); },
                            "needs a simulator");

    const AlongSimulator short_list = [](const std::vector<Point>& points, bool) {
        return std::vector<double>(points.size() - 1, 50 * ps);
    };
    expect_error_containing([&] { along_data_rule({20 * ps, 300 * ps}, 60 * ps, 130 * ps, short_list, {0, 1 * ps}, 16, check); },
                            "values for");
    const AlongSimulator bad_middle = [&](const std::vector<Point>& points, bool middle) {
        return std::vector<double>(points.size(), middle ? nan : 50 * ps);
    };
    expect_error_containing([&] { along_data_rule({20 * ps, 300 * ps}, 60 * ps, 130 * ps, bad_middle, {0, 1 * ps}, 16, check); },
                            "is not finite");
}

// AlongData::value, on a table whose values all differ

AlongData unequal_table()
{
    AlongData table;
    table.data_slews = {10 * ps, 30 * ps, 70 * ps};
    table.clock_low = 100 * ps;
    table.clock_high = 140 * ps;
    table.low_values = {50 * ps, 58 * ps, 54 * ps};
    table.high_values = {62 * ps, 66 * ps, 74 * ps};
    return table;
}

TEST(AlongDataValue, ExactOnTheAxes) {
    const AlongData table = unequal_table();
    for (std::size_t k = 0; k < 3; ++k) {
        EXPECT_DOUBLE_EQ(table.value(table.data_slews[k], table.clock_low), table.low_values[k]) << k;
        EXPECT_DOUBLE_EQ(table.value(table.data_slews[k], table.clock_high), table.high_values[k]) << k;
    }
}

TEST(AlongDataValue, LinearOffTheGridInBothSlews) {
    const AlongData table = unequal_table();
    // a quarter into the first interval at a quarter of the clock range: low 52, high 63
    EXPECT_NEAR(table.value(15 * ps, 110 * ps), 54.75 * ps, 1e-24);
    // last interval, three quarters in, at three quarters of the clock range: low 55, high 72
    EXPECT_NEAR(table.value(60 * ps, 130 * ps), 67.75 * ps, 1e-24);
    // off the grid in the data slew alone and in the clock slew alone
    EXPECT_NEAR(table.value(60 * ps, 140 * ps), 72 * ps, 1e-24);
    EXPECT_NEAR(table.value(30 * ps, 120 * ps), 62 * ps, 1e-24);
}

TEST(AlongDataValue, OutsideTheAxesThrows) {
    const AlongData table = unequal_table();
    expect_error_containing([&] { table.value(std::nextafter(10 * ps, 0.0), 120 * ps); }, "outside the axis");
    expect_error_containing([&] { table.value(std::nextafter(70 * ps, 1.0), 120 * ps); }, "outside the axis");
    expect_error_containing([&] { table.value(nan, 120 * ps); }, "outside the axis");
    expect_error_containing([&] { table.value(30 * ps, std::nextafter(100 * ps, 0.0)); }, "outside the range");
    expect_error_containing([&] { table.value(30 * ps, std::nextafter(140 * ps, 1.0)); }, "outside the range");
    expect_error_containing([&] { table.value(30 * ps, nan); }, "outside the range");
}

TEST(AlongDataValue, GarbledTableThrows) {
    AlongData table = unequal_table();
    table.high_values.pop_back();
    expect_error_containing([&] { table.value(30 * ps, 120 * ps); }, "holds 3 low and 2 high values");
    table = unequal_table();
    table.data_slews[2] = table.data_slews[1];
    expect_error_containing([&] { table.value(30 * ps, 120 * ps); }, "not strictly increasing");
}

// the lockstep of a batch

spice::RunRequest request_named(const std::string& name)
{
    spice::RunRequest request;
    request.name = name;
    return request;
}

TEST(Lockstep, RoundsOfEveryTaskAreServedTogether) {
    std::vector<std::vector<std::string>> served;
    const Serve serve = [&](const std::vector<spice::RunRequest>& requests) {
        std::vector<std::string> names;
        std::vector<spice::RunResult> results;
        for (const spice::RunRequest& request : requests) {
            names.push_back(request.name);
            spice::RunResult result;
            result.name = request.name + ".done";
            results.push_back(result);
        }
        served.push_back(names);
        return results;
    };
    std::vector<std::string> a_got, c_got;
    const std::vector<std::function<void(Exchange&)>> tasks = {
        [&](Exchange& exchange) {
            for (const auto& result : exchange.run({request_named("a0"), request_named("a1")}))
                a_got.push_back(result.name);
            for (const auto& result : exchange.run({request_named("a2")}))
                a_got.push_back(result.name);
            for (const auto& result : exchange.run({request_named("a3")}))
                a_got.push_back(result.name);
        },
        [&](Exchange&) {},
        [&](Exchange& exchange) {
            for (const auto& result : exchange.run({request_named("c0")}))
                c_got.push_back(result.name);
            exchange.run({});
            for (const auto& result : exchange.run({request_named("c1")}))
                c_got.push_back(result.name);
            for (const auto& result : exchange.run({request_named("c2")}))
                c_got.push_back(result.name);
        },
    };
    run_in_lockstep(tasks, serve);
    const std::vector<std::vector<std::string>> expected = {{"a0", "a1", "c0"}, {"a2"}, {"a3", "c1"}, {"c2"}};
    EXPECT_EQ(served, expected);
    EXPECT_EQ(a_got, (std::vector<std::string>{"a0.done", "a1.done", "a2.done", "a3.done"}));
    EXPECT_EQ(c_got, (std::vector<std::string>{"c0.done", "c1.done", "c2.done"}));
}

TEST(Lockstep, FirstErrorStopsTheOthers) {
    std::atomic<int> rounds{0};
    const Serve serve = [&](const std::vector<spice::RunRequest>& requests) {
        ++rounds;
        return std::vector<spice::RunResult>(requests.size());
    };
    auto forever = [](Exchange& exchange) {
        for (;;)
            exchange.run({request_named("x")});
    };
    const std::vector<std::function<void(Exchange&)>> tasks = {
        forever,
        [](Exchange& exchange) {
            exchange.run({request_named("y")});
            throw Error("the second task failed");
        },
        [](Exchange& exchange) {
            exchange.run({request_named("z")});
            throw Error("the third task failed");
        },
    };
    expect_error_containing([&] { run_in_lockstep(tasks, serve); }, "the second task failed");

    const Serve failing = [](const std::vector<spice::RunRequest>&) -> std::vector<spice::RunResult> {
        throw spice::Error("ngspice failed on deck.sp");
    };
    cibank::test::expect_error_containing<spice::Error>([&] { run_in_lockstep({forever, forever}, failing); },
                                                        "ngspice failed on deck.sp");

    const Serve short_results = [](const std::vector<spice::RunRequest>&) { return std::vector<spice::RunResult>{}; };
    expect_error_containing([&] { run_in_lockstep({forever}, short_results); }, "0 results for 1 runs");
}

// requests, checked before any run

struct KitBench {
    kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    TempFolder runs{"cibank-macro-runs"}, cache{"cibank-macro-cache"};
    spice::Runner runner{kit, runs.path(), cache.path(), 2};
    MacroConstraints constraints{kit, setup, runner, fs::path(CIBANK_SOURCE_DIR) / "decks"};
};

ConstraintRequest flop_setup_request(const std::string& tag, const PiLoad& load)
{
    ConstraintRequest request;
    request.cell = "sg13g2_dfrbpq_1";
    request.table = "sg13g2_dfrbpq_1/D-CLK/setup_rising/rise_constraint";
    request.loads["Q"] = load;
    request.tag = tag;
    return request;
}

TEST(MacroConstraintsRequest, GarbledRequestFailsBeforeAnyRun) {
    KitBench bench;
    MacroConstraints& constraints = bench.constraints;
    const ConstraintRequest good = flop_setup_request("rb4x2.typ.storage_0", {20e-15, 200, 20e-15});
    const std::vector<double> seed = {20 * ps, 100 * ps};
    auto along = [&](ConstraintRequest request, std::vector<double> slews, double low, double high) {
        return [&constraints, request, slews, low, high] { constraints.along_data(request, slews, low, high); };
    };

    ConstraintRequest request = good;
    request.table = "sg13g2_dfrbpq_1/D-CLK/setup_falling/rise_constraint";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps),
                            "rb4x2.typ.storage_0 sg13g2_dfrbpq_1/D-CLK/setup_falling/rise_constraint: the kit lists no "
                            "such two-dimensional constraint table for sg13g2_dfrbpq_1");
    request.table = "sg13g2_dfrbpq_1/D/setup_rising/rise_constraint";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "is not cell/pin-related_pin/timing_type/table");
    request.table = "sg13g2_dfrbpq_1/D-CLK/setup_rising";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "is not cell/pin-related_pin/timing_type/table");
    request.table = "sg13g2_dlhq_1/D-GATE/setup_falling/rise_constraint";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps),
                            "the table belongs to sg13g2_dlhq_1 and not to sg13g2_dfrbpq_1");
    request.table = "sg13g2_dfrbpq_1/CLK-CLK/min_pulse_width/rise_constraint";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "a pulse width is no per-bit constraint");
    request = good;
    request.table = "nokit_dff_1/D-CLK/setup_rising/rise_constraint";
    request.cell = "nokit_dff_1";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "nokit_dff_1");

    request = good;
    request.loads.clear();
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "output Q of sg13g2_dfrbpq_1 has no load");
    request.loads["Q_N"] = {1e-15, 0, 0};
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "output Q of sg13g2_dfrbpq_1 has no load");
    request = good;
    request.loads["Q_N"] = {1e-15, 0, 0};
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "Q_N is no output of sg13g2_dfrbpq_1");
    request = good;
    request.loads["Q"].resistance = -1;
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "the pi load of Q holds -1");
    request.loads["Q"] = {0, 100, 0};
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "the pi load of Q has no capacitance");

    request = good;
    request.tag = "";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "tag '' is no run-name prefix");
    request.tag = "rb4x2/typ";
    expect_error_containing(along(request, seed, 60 * ps, 61 * ps), "tag 'rb4x2/typ' is no run-name prefix");

    expect_error_containing(along(good, seed, 61 * ps, 60 * ps), "clock_low 61 ps is above clock_high 60 ps");
    expect_error_containing(along(good, {}, 60 * ps, 61 * ps), "the seed data slew axis has 0 points");
    expect_error_containing(along(good, std::vector<double>(17, 0.0), 60 * ps, 61 * ps), "finite and positive");
    expect_error_containing([&] { constraints.table_2d(good, {20 * ps, 100 * ps}, {}); }, "index_2 has 0 points");
    expect_error_containing([&] { constraints.point(good, 20 * ps, -1 * ps); }, "the related slew is -1e-12 s");

    Batch batch;
    batch.along_data.push_back({good, seed, 60 * ps, 61 * ps});
    batch.points.push_back({good, 20 * ps, 60 * ps});
    expect_error_containing([&] { constraints.run(batch); }, "the batch holds this tag and table twice");

    EXPECT_EQ(bench.runner.simulated_runs(), 0u);
    EXPECT_EQ(bench.runner.cached_runs(), 0u);
}

// One setup point of the kit's flop with its Q loaded by a pi of 20 fF, 200 ohm and 20 fF, and by
// 40 fF at the pin, both in one batch
TEST(MacroConstraintsKit, FlopSetupWithAPiAndWithACapacitor) {
    KitBench bench;
    Batch batch;
    batch.points.push_back({flop_setup_request("test.pi", {20e-15, 200, 20e-15}), 60 * ps, 60 * ps});
    batch.points.push_back({flop_setup_request("test.capacitor", {40e-15, 0, 0}), 60 * ps, 60 * ps});
    const BatchResult result = bench.constraints.run(batch);
    ASSERT_EQ(result.points.size(), 2u);
    const PointValue& pi = result.points[0];
    const PointValue& capacitor = result.points[1];

    for (const PointValue* point : {&pi, &capacitor}) {
        EXPECT_EQ(point->rule, "push_out");
        EXPECT_GT(point->value, 0);
        EXPECT_LT(point->value, 300 * ps);
        ASSERT_EQ(point->references.size(), 1u);
        EXPECT_GE(point->bisections, 1u);
        EXPECT_GT(point->trials, point->bisections);
    }
    // the wire's resistance shields part of the far capacitance from the pin
    EXPECT_LT(pi.references[0], capacitor.references[0]);

    std::cout << fmt::format("D setup rise of sg13g2_dfrbpq_1 at typ, D and CLK slews of 60 ps:\n"
                             "  pi 20 fF, 200 ohm, 20 fF: setup {:.1f} ps, reference {:.2f} ps, step {:g} ps, "
                             "{} runs, {} bisections, {} trials, {:.1f} core-seconds\n"
                             "  40 fF at the pin:         setup {:.1f} ps, reference {:.2f} ps, step {:g} ps, "
                             "{} runs, {} bisections, {} trials, {:.1f} core-seconds\n",
                             pi.value / ps, pi.references[0] / ps, pi.step.chosen_step / ps, pi.runs, pi.bisections,
                             pi.trials, pi.core_seconds, capacitor.value / ps, capacitor.references[0] / ps,
                             capacitor.step.chosen_step / ps, capacitor.runs, capacitor.bisections, capacitor.trials,
                             capacitor.core_seconds);
    RecordProperty("pi_setup_ps", fmt::format("{:.1f}", pi.value / ps));
    RecordProperty("capacitor_setup_ps", fmt::format("{:.1f}", capacitor.value / ps));
}

}  // namespace
}  // namespace cibank::macro
