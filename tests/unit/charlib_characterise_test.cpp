// Ramp times, sample conversion and the rendered arc decks
#include "expect_error.h"
#include "charlib/characterise.h"
#include "spice/transient.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <regex>
#include <sstream>
#include <string>

namespace cibank::charlib {
namespace {

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const double nan = std::numeric_limits<double>::quiet_NaN();

// ramp_time

TEST(RampTime, HandValues) {
    EXPECT_NEAR(ramp_time(60e-12, 0.2, 0.8, 1), 100e-12, 1e-24);
    EXPECT_NEAR(ramp_time(60e-12, 0.2, 0.8, 0.5), 50e-12, 1e-24);
}

TEST(RampTime, SlewLimit) {
    EXPECT_GT(ramp_time(1e-18, 0.2, 0.8, 1), 0);
    expect_error_containing([] { ramp_time(0, 0.2, 0.8, 1); }, "not positive");
    expect_error_containing([] { ramp_time(-1e-12, 0.2, 0.8, 1); }, "not positive");
    expect_error_containing([] { ramp_time(nan, 0.2, 0.8, 1); }, "not positive");
    expect_error_containing([] { ramp_time(std::numeric_limits<double>::infinity(), 0.2, 0.8, 1); },
                            "not positive");
}

TEST(RampTime, ThresholdLimits) {
    EXPECT_GT(ramp_time(60e-12, 1e-9, 0.8, 1), 0);
    EXPECT_GT(ramp_time(60e-12, 0.2, 1 - 1e-9, 1), 0);
    EXPECT_GT(ramp_time(60e-12, 0.5, 0.5 + 1e-9, 1), 0);
    expect_error_containing([] { ramp_time(60e-12, 0, 0.8, 1); }, "thresholds");
    expect_error_containing([] { ramp_time(60e-12, 0.2, 1, 1); }, "thresholds");
    expect_error_containing([] { ramp_time(60e-12, 0.5, 0.5, 1); }, "thresholds");
    expect_error_containing([] { ramp_time(60e-12, 0.5 + 1e-9, 0.5, 1); }, "thresholds");
}

TEST(RampTime, DerateLimits) {
    EXPECT_GT(ramp_time(60e-12, 0.2, 0.8, 1e-9), 0);
    EXPECT_NEAR(ramp_time(60e-12, 0.2, 0.8, 1), 100e-12, 1e-24);
    expect_error_containing([] { ramp_time(60e-12, 0.2, 0.8, 0); }, "derate");
    expect_error_containing([] { ramp_time(60e-12, 0.2, 0.8, std::nextafter(1.0, 2.0)); }, "derate");
}

// arc_sample

ArcSpec arc_of_kind(ArcKind kind) {
    ArcSpec arc;
    arc.kind = kind;
    return arc;
}

kit::Thresholds half_derate() {
    kit::Thresholds thresholds;
    thresholds.slew_derate = 0.5;
    return thresholds;
}

spice::PointResult disable_raw() {
    return {{"held_low", 0.6e-3}, {"held_high", 1.1994}, {"moved_low", 80e-12},
            {"moved_high", 150e-12}, {"pull_low", 30e-12}, {"pull_high", 40e-12},
            {"transition_low", 700e-12}, {"transition_high", 900e-12}};
}

TEST(ArcSample, DisableTablesAreMovedLessPull) {
    const Sample sample = arc_sample(arc_of_kind(ArcKind::three_state_disable), disable_raw(), half_derate());
    EXPECT_EQ(sample.size(), 4u);
    EXPECT_NEAR(sample.at("cell_rise"), 50e-12, 1e-24);
    EXPECT_NEAR(sample.at("cell_fall"), 110e-12, 1e-24);
    EXPECT_NEAR(sample.at("rise_transition"), 1400e-12, 1e-24);
    EXPECT_NEAR(sample.at("fall_transition"), 1800e-12, 1e-24);

    // the other order of the two sides
    spice::PointResult swapped = disable_raw();
    swapped["moved_low"] = 150e-12;
    swapped["pull_low"] = 40e-12;
    swapped["moved_high"] = 80e-12;
    swapped["pull_high"] = 30e-12;
    const Sample other = arc_sample(arc_of_kind(ArcKind::three_state_disable), swapped, half_derate());
    EXPECT_NEAR(other.at("cell_rise"), 110e-12, 1e-24);
    EXPECT_NEAR(other.at("cell_fall"), 50e-12, 1e-24);
}

TEST(ArcSample, TransitionsAreDividedByTheDerate) {
    const spice::PointResult raw = {{"cell_rise", 20e-12}, {"cell_fall", 25e-12}, {"rise_transition", 30e-12},
                                    {"fall_transition", 40e-12}};
    for (ArcKind kind : {ArcKind::combinational, ArcKind::three_state_enable}) {
        const Sample sample = arc_sample(arc_of_kind(kind), raw, half_derate());
        EXPECT_NEAR(sample.at("cell_rise"), 20e-12, 1e-24);
        EXPECT_NEAR(sample.at("cell_fall"), 25e-12, 1e-24);
        EXPECT_NEAR(sample.at("rise_transition"), 60e-12, 1e-24);
        EXPECT_NEAR(sample.at("fall_transition"), 80e-12, 1e-24);
    }
}

TEST(ArcSample, MissingMeasureThrows) {
    spice::PointResult raw = disable_raw();
    raw.erase("pull_high");
    expect_error_containing([&] { arc_sample(arc_of_kind(ArcKind::three_state_disable), raw, half_derate()); }, "pull_high");

    const spice::PointResult partial = {{"cell_rise", 20e-12}, {"cell_fall", 25e-12}, {"rise_transition", 30e-12}};
    expect_error_containing([&] { arc_sample(arc_of_kind(ArcKind::combinational), partial, half_derate()); }, "fall_transition");
}

TEST(ArcSample, NonPositiveTransitionThrows) {
    spice::PointResult raw = {{"cell_rise", 20e-12}, {"cell_fall", 25e-12}, {"rise_transition", 0},
                              {"fall_transition", 40e-12}};
    expect_error_containing([&] { arc_sample(arc_of_kind(ArcKind::combinational), raw, half_derate()); }, "not positive");
    raw["rise_transition"] = 30e-12;
    raw["fall_transition"] = -1e-15;
    expect_error_containing([&] { arc_sample(arc_of_kind(ArcKind::combinational), raw, half_derate()); }, "not positive");
}

// calibration

TEST(SampleDelay, LargestOfRiseAndFallInBothOrders) {
    EXPECT_DOUBLE_EQ(sample_delay(ArcKind::combinational, {{"cell_rise", 20e-12}, {"cell_fall", 35e-12}}), 35e-12);
    EXPECT_DOUBLE_EQ(sample_delay(ArcKind::combinational, {{"cell_rise", 35e-12}, {"cell_fall", 20e-12}}), 35e-12);
    EXPECT_DOUBLE_EQ(sample_delay(ArcKind::three_state_disable, {{"cell_rise", -40e-12}, {"cell_fall", 20e-12}}),
                     40e-12);
    expect_error_containing([] { sample_delay(ArcKind::combinational, {{"cell_rise", 20e-12}}); }, "cell_fall");
}

TEST(SampleEdge, FastestTransitionInBothOrders) {
    const Sample rise_faster = {{"rise_transition", 30e-12}, {"fall_transition", 45e-12}};
    const Sample fall_faster = {{"rise_transition", 45e-12}, {"fall_transition", 30e-12}};
    EXPECT_DOUBLE_EQ(sample_edge(ArcKind::combinational, rise_faster, 20e3, 10e-15), 30e-12);
    EXPECT_DOUBLE_EQ(sample_edge(ArcKind::three_state_enable, fall_faster, 20e3, 10e-15), 30e-12);
    expect_error_containing(
        [] { sample_edge(ArcKind::combinational, {{"rise_transition", 30e-12}}, 20e3, 10e-15); }, "fall_transition");
    expect_error_containing(
        [] {
            sample_edge(ArcKind::combinational, {{"rise_transition", -1e-15}, {"fall_transition", 30e-12}}, 20e3,
                        10e-15);
        },
        "not positive");
}

TEST(SampleEdge, DisabledOutputMovesWithThePull) {
    EXPECT_DOUBLE_EQ(sample_edge(ArcKind::three_state_disable, {}, 20e3, 10e-15), 200e-12);
}

Calibration calibration_example() {
    Calibration calibration;
    calibration.slew_low = 20e-12;
    calibration.slew_high = 2e-9;
    calibration.load_low = 10e-15;
    calibration.load_high = 50e-15;
    calibration.fast_delay_low = 40e-12;
    calibration.fast_delay_high = 80e-12;
    calibration.delay_low = 100e-12;
    calibration.delay_high = 300e-12;
    calibration.edge_low = 60e-12;
    calibration.edge_high = 240e-12;
    return calibration;
}

TEST(ArcCalibration, SettleFollowsTheLoad) {
    Calibration calibration = calibration_example();
    EXPECT_NEAR(calibration.settle(2e-9, 10e-15, 5), 500e-12, 1e-24);
    EXPECT_NEAR(calibration.settle(2e-9, 30e-15, 5), 1000e-12, 1e-24);
    EXPECT_NEAR(calibration.settle(2e-9, 50e-15, 5), 1500e-12, 1e-24);
    // outside the calibrated loads the end values hold
    EXPECT_NEAR(calibration.settle(2e-9, 1e-15, 5), 500e-12, 1e-24);
    EXPECT_NEAR(calibration.settle(2e-9, 90e-15, 5), 1500e-12, 1e-24);

    calibration.pull_resistance = 20e3;
    EXPECT_NEAR(calibration.settle(2e-9, 10e-15, 5), 5 * (100e-12 + 200e-12), 1e-24);
}

TEST(ArcCalibration, SettleFollowsTheSlew) {
    // bilinear between the four corners, off the corners in both axes
    Calibration calibration = calibration_example();
    EXPECT_NEAR(calibration.settle(20e-12, 10e-15, 5), 5 * 40e-12, 1e-24);
    EXPECT_NEAR(calibration.settle(20e-12, 50e-15, 5), 5 * 80e-12, 1e-24);
    const double slew = 20e-12 + 0.25 * (2e-9 - 20e-12);
    const double fast = 40e-12 + 0.75 * 40e-12, slow = 100e-12 + 0.75 * 200e-12;
    EXPECT_NEAR(calibration.settle(slew, 40e-15, 5), 5 * (fast + 0.25 * (slow - fast)), 1e-24);
    EXPECT_NEAR(calibration.settle(1e-12, 10e-15, 5), 5 * 40e-12, 1e-24);

    calibration.slew_high = calibration.slew_low;
    expect_error_containing([&] { calibration.settle(20e-12, 10e-15, 5); }, "not ordered");
}

TEST(ArcCalibration, StepIsClampedToTheMethod) {
    const Method method;
    Calibration calibration = calibration_example();
    EXPECT_NEAR(calibration.step(10e-15, method), 2e-12, 1e-24);
    EXPECT_NEAR(calibration.step(30e-15, method), 5e-12, 1e-24);
    EXPECT_NEAR(calibration.step(50e-15, method), 8e-12, 1e-24);

    calibration.edge_low = 15e-12;
    calibration.edge_high = 600e-12;
    EXPECT_DOUBLE_EQ(calibration.step(10e-15, method), method.time_step);
    EXPECT_DOUBLE_EQ(calibration.step(50e-15, method), method.largest_step);
}

TEST(ArcCalibration, StepJustPastEachLimit) {
    const Method method;
    Calibration calibration = calibration_example();

    // edges just past 30 least steps and 30 largest steps
    calibration.edge_low = 29.7e-12;
    calibration.edge_high = 600.3e-12;
    EXPECT_DOUBLE_EQ(calibration.step(10e-15, method), 1e-12);
    EXPECT_DOUBLE_EQ(calibration.step(50e-15, method), 20e-12);

    // just inside both
    calibration.edge_low = 30.3e-12;
    calibration.edge_high = 599.7e-12;
    EXPECT_NEAR(calibration.step(10e-15, method), 1.01e-12, 1e-24);
    EXPECT_NEAR(calibration.step(50e-15, method), 19.99e-12, 1e-24);

    // well past both, and past the upper one between the calibrated loads (an edge of 601.5 ps)
    calibration.edge_low = 3e-12;
    calibration.edge_high = 1.2e-9;
    EXPECT_DOUBLE_EQ(calibration.step(10e-15, method), 1e-12);
    EXPECT_DOUBLE_EQ(calibration.step(50e-15, method), 20e-12);
    EXPECT_DOUBLE_EQ(calibration.step(30e-15, method), 20e-12);
}

TEST(MethodConstants, AsTheMethodStatesThem) {
    const Method method;
    EXPECT_EQ(method.delay_target.relative, 0.025);
    EXPECT_EQ(method.delay_target.absolute, 1e-12);
    EXPECT_EQ(method.time_step, 1e-12);
    EXPECT_EQ(method.largest_step, 20e-12);
    EXPECT_EQ(method.steps_per_edge, 30);
    EXPECT_EQ(method.calibration_gap, 20e-9);
    EXPECT_EQ(method.calibration_step, 5e-12);
    EXPECT_EQ(method.settle_factor, 5);
    EXPECT_EQ(method.pull_resistance, 20e3);
    EXPECT_EQ(method.move_fraction, 0.1);
    EXPECT_EQ(method.axis_cap, 16u);
}

TEST(DeckSize, FollowsTheMethodAlone) {
    Method method;
    EXPECT_EQ(deck_size(4, method), 1u);
    EXPECT_EQ(deck_size(8, method), 1u);
    EXPECT_EQ(deck_size(9, method), 2u);
    EXPECT_EQ(deck_size(96, method), 12u);
    EXPECT_EQ(deck_size(97, method), 12u);    // more decks, never more points a deck
    EXPECT_EQ(deck_size(1, method), 1u);
    method.decks_per_round = 0;
    expect_error_containing([&] { deck_size(4, method); }, "no deck");
    method.decks_per_round = 8;
    method.points_per_deck = 0;
    expect_error_containing([&] { deck_size(4, method); }, "no point");
}

TEST(ArcCalibration, UnorderedLoadsThrow) {
    Calibration calibration = calibration_example();
    calibration.load_high = calibration.load_low;
    expect_error_containing([&] { calibration.settle(2e-9, 10e-15, 5); }, "not ordered");
    expect_error_containing([&] { calibration.step(10e-15, Method{}); }, "not ordered");
}

// rendered decks

struct ArcDeck : ::testing::Test {
    static const ArcSpec& arc_of(const std::string& cell, ArcKind kind) {
        for (const auto& arc : find_cell_spec(cell).arcs)
            if (arc.kind == kind)
                return arc;
        throw Error("no such arc in the cell table");
    }

    std::string render(const std::string& cell, const ArcSpec& arc, const std::vector<Point>& points,
                       const std::vector<double>& gaps, const std::vector<double>& steps) const {
        return render_arc_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, cell,
                               read_subckt_pins(kit.cell_spice(), cell), arc, points, gaps, steps);
    }
    std::string render(const std::string& cell, const ArcSpec& arc) const {
        return render(cell, arc, points, gaps, steps);
    }

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const Method method;
    // unequal slews and loads, settle times off the picosecond grid
    std::vector<Point> points = {{20e-12, 10e-15}, {100e-12, 50e-15}};
    std::vector<double> gaps = {1.0000004e-9, 2.5e-9 + 0.3e-12};
    std::vector<double> steps = {1e-12, 3e-12};
};

// values of "compose <name> values ... 0", without the spare 0
std::vector<double> composed(const std::string& deck, const std::string& name) {
    const std::string head = "compose " + name + " values ";
    const std::size_t at = deck.find(head);
    if (at == std::string::npos)
        throw Error("deck has no list " + name);
    std::istringstream words(deck.substr(at + head.size(), deck.find('\n', at) - at - head.size()));
    std::vector<double> values;
    for (double value; words >> value;)
        values.push_back(value);
    if (values.empty() || values.back() != 0)
        throw Error("list " + name + " does not end in its spare 0");
    values.pop_back();
    return values;
}

bool whole_picoseconds(double time) {
    return std::abs(time * 1e12 - std::round(time * 1e12)) < 1e-6;
}

TEST(CornerSetupOfKit, TypIsNominal) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    EXPECT_DOUBLE_EQ(setup.vdd, 1.2);
    EXPECT_DOUBLE_EQ(setup.temperature, 25);
    EXPECT_EQ(setup.corner.mos_section, "mos_tt");
}

TEST_F(ArcDeck, EveryKindRendersWithNoFieldLeft) {
    const std::regex field(R"(\{[A-Za-z0-9_]+\})");
    std::size_t decks = 0;
    for (const auto& spec : cell_specs())
        for (const auto& arc : spec.arcs) {
            const std::string deck = render(spec.name, arc);
            EXPECT_FALSE(std::regex_search(deck, field)) << deck;
            EXPECT_NE(deck.find(spec.name), std::string::npos);
            EXPECT_EQ(composed(deck, "loads"), (std::vector<double>{10e-15, 50e-15}));
            EXPECT_NE(deck.find(spice::tran_lines("step", "stop")), std::string::npos) << deck;
            ++decks;
        }
    EXPECT_EQ(decks, 13u);
}

TEST_F(ArcDeck, StopTimesAreWholePicoseconds) {
    for (const auto& spec : cell_specs())
        for (const auto& arc : spec.arcs) {
            const std::vector<double> stops = composed(render(spec.name, arc), "stops");
            ASSERT_EQ(stops.size(), points.size());
            for (std::size_t k = 0; k < stops.size(); ++k) {
                EXPECT_TRUE(whole_picoseconds(stops[k])) << arc_name(spec.name, arc) << " stop " << stops[k];
                EXPECT_GT(stops[k], method.start_time + gaps[k]) << arc_name(spec.name, arc);
            }
        }

    const std::vector<double> settled = composed(render("sg13g2_buf_8", arc_of("sg13g2_buf_8", ArcKind::combinational)),
                                                 "gaps");
    ASSERT_EQ(settled.size(), gaps.size());
    for (std::size_t k = 0; k < settled.size(); ++k) {
        EXPECT_TRUE(whole_picoseconds(settled[k])) << settled[k];
        EXPECT_GE(settled[k], gaps[k]);
        EXPECT_LT(settled[k], gaps[k] + 1e-12);
    }
}

TEST_F(ArcDeck, UnequalListsThrow) {
    const ArcSpec& arc = arc_of("sg13g2_buf_8", ArcKind::combinational);
    expect_error_containing([&] { render("sg13g2_buf_8", arc, points, {1e-9}, steps); }, "1 settle times");
    expect_error_containing([&] { render("sg13g2_buf_8", arc, points, {1e-9, 1e-9, 1e-9}, steps); },
                            "3 settle times");
    expect_error_containing([&] { render("sg13g2_buf_8", arc, points, gaps, {1e-12}); }, "1 steps");
    expect_error_containing([&] { render("sg13g2_buf_8", arc, {}, {}, {}); }, "0 points");
}

TEST_F(ArcDeck, LoadAndStepLimits) {
    const ArcSpec& arc = arc_of("sg13g2_ebufn_2", ArcKind::three_state_disable);
    expect_error_containing([&] { render("sg13g2_ebufn_2", arc, {{20e-12, 10e-15}, {20e-12, 0}}, gaps, steps); },
                            "load 0 F");
    expect_error_containing(
        [&] { render("sg13g2_ebufn_2", arc, {{20e-12, 10e-15}, {20e-12, -1e-15}}, gaps, steps); }, "not positive");
    EXPECT_NO_THROW(render("sg13g2_ebufn_2", arc, points, gaps, {method.time_step, method.time_step}));
    expect_error_containing(
        [&] { render("sg13g2_ebufn_2", arc, points, gaps, {method.time_step, method.time_step * 0.999}); },
        "internal step");
}

TEST_F(ArcDeck, DisableDeckTriggersOnTheEdgeToTheDisabledLevel) {
    ArcSpec arc = arc_of("sg13g2_ebufn_2", ArcKind::three_state_disable);
    ASSERT_EQ(arc.disabled_level, 1);
    std::string deck = render("sg13g2_ebufn_2", arc);
    EXPECT_NE(deck.find("VEN en 0 PWL(0 0 't0' 0 't0+ramp' 1.2)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("moved_low trig v(en) val=0.6 rise=1 targ v(z0)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("moved_high trig v(en) val=0.6 rise=1 targ v(z1)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("XP0 p0 lo hi vdd vss sg13g2_ebufn_2"), std::string::npos) << deck;

    arc.disabled_level = 0;
    deck = render("sg13g2_ebufn_2", arc);
    EXPECT_NE(deck.find("VEN en 0 PWL(0 1.2 't0' 1.2 't0+ramp' 0)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("moved_low trig v(en) val=0.6 fall=1 targ v(z0)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("moved_high trig v(en) val=0.6 fall=1 targ v(z1)"), std::string::npos) << deck;
    EXPECT_NE(deck.find("XP0 p0 lo lo vdd vss sg13g2_ebufn_2"), std::string::npos) << deck;
}

TEST_F(ArcDeck, EnableDeckTriggersOnTheEdgeFromTheDisabledLevel) {
    ArcSpec arc = arc_of("sg13g2_ebufn_2", ArcKind::three_state_enable);
    ASSERT_EQ(arc.disabled_level, 1);
    std::string deck = render("sg13g2_ebufn_2", arc);
    // enabled, then disabled by the side edge, then enabled by the measured edge
    EXPECT_NE(deck.find("VEN en 0 PWL(0 0 't_off' 0 't_off+side' 1.2 't0' 1.2 't0+ramp' 0)"), std::string::npos)
        << deck;
    EXPECT_NE(deck.find("cell_rise trig v(en) val=0.6 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("XR zr dr en vdd vss sg13g2_ebufn_2"), std::string::npos) << deck;
    EXPECT_NE(deck.find("XF zf df en vdd vss sg13g2_ebufn_2"), std::string::npos) << deck;

    arc.disabled_level = 0;
    deck = render("sg13g2_ebufn_2", arc);
    EXPECT_NE(deck.find("VEN en 0 PWL(0 1.2 't_off' 1.2 't_off+side' 0 't0' 0 't0+ramp' 1.2)"), std::string::npos)
        << deck;
    EXPECT_NE(deck.find("cell_rise trig v(en) val=0.6 rise=1"), std::string::npos) << deck;
}

TEST_F(ArcDeck, EnableEdgeFollowsTheHeldHistory) {
    // 20 ps start, three side ramps of 30 ps, a 100 ps data gap, 1 ns held and 200 ps floating
    EXPECT_NEAR(enable_edge_start(method), 1410e-12, 1e-24);
    const ArcSpec& arc = arc_of("sg13g2_ebufn_2", ArcKind::three_state_enable);
    const std::string deck = render("sg13g2_ebufn_2", arc);
    EXPECT_NE(deck.find("t0=1.41e-09 "), std::string::npos) << deck;
    const std::vector<double> stops = composed(deck, "stops");
    ASSERT_EQ(stops.size(), points.size());
    for (std::size_t k = 0; k < stops.size(); ++k)
        EXPECT_GT(stops[k], enable_edge_start(method) + gaps[k]);
}

TEST_F(ArcDeck, CombinationalTriggersFollowTheUnateness) {
    ArcSpec arc = arc_of("sg13g2_buf_8", ArcKind::combinational);
    ASSERT_TRUE(arc.positive_unate);
    std::string deck = render("sg13g2_buf_8", arc);
    EXPECT_NE(deck.find("cell_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cell_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1"), std::string::npos) << deck;

    arc.positive_unate = false;
    deck = render("sg13g2_buf_8", arc);
    EXPECT_NE(deck.find("cell_rise trig v(in) val=0.6 fall=1 targ v(out) val=0.6 rise=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("cell_fall trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1"), std::string::npos) << deck;
}

TEST_F(ArcDeck, SideInputsAreHeldByTheirOwnSources) {
    const std::string deck = render("sg13g2_ebufn_2", arc_of("sg13g2_ebufn_2", ArcKind::combinational));
    EXPECT_NE(deck.find("VSIDE_TE_B side_te_b 0 0\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("X1 out in side_te_b vdd vss sg13g2_ebufn_2"), std::string::npos) << deck;
}

}  // namespace
}  // namespace cibank::charlib
