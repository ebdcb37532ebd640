// Clocked arc decks of the flops and the latch: sources, instances, measures and side states
#include "expect_error.h"
#include "charlib/characterise.h"
#include "spice/transient.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "spice/measure.h"

namespace cibank::charlib {
namespace {

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const ArcSpec& arc_of(const std::string& cell, ArcKind kind, const std::string& output) {
    for (const auto& arc : find_cell_spec(cell).arcs)
        if (arc.kind == kind && arc.output == output)
            return arc;
    throw Error("no such arc in the cell table");
}

// parameter values of one point, as the deck's .control loop sets them
struct Values {
    double t0 = 20e-12, gap = 1e-9, ramp_rise = 50e-12, ramp_fall = 70e-12, fast = 30e-12;
};

// 't0+1.5*gap+ramp_rise+2*fast' at the given values
double evaluate(const std::string& expression, const Values& values) {
    const std::map<std::string, double> names = {{"t0", values.t0},
                                                 {"gap", values.gap},
                                                 {"ramp_rise", values.ramp_rise},
                                                 {"ramp_fall", values.ramp_fall},
                                                 {"fast", values.fast}};
    double sum = 0;
    std::stringstream terms(expression);
    for (std::string term; std::getline(terms, term, '+');) {
        double factor = 1;
        const std::size_t star = term.find('*');
        if (star != std::string::npos) {
            factor = std::stod(term.substr(0, star));
            term = term.substr(star + 1);
        }
        sum += factor * (term == "0" ? 0.0 : names.at(term));
    }
    return sum;
}

struct Corner {
    double time;
    int level;   // 0, or 1 for 'vdd'
};

// the corners of the PWL source on `node`, evaluated
std::vector<Corner> waveform(const std::string& deck, const std::string& node, const Values& values) {
    const std::regex line("\nV\\w+ " + node + " 0 PWL\\(([^)]*)\\)");
    std::smatch match;
    if (!std::regex_search(deck, match, line))
        throw Error("deck has no source on " + node);
    std::vector<std::string> words;
    std::stringstream text(match[1].str());
    for (std::string word; text >> word;)
        words.push_back(word);
    if (words.size() % 2 != 0)
        throw Error("odd PWL on " + node);
    std::vector<Corner> corners;
    for (std::size_t k = 0; k < words.size(); k += 2) {
        std::string time = words[k];
        if (time.front() == '\'')
            time = time.substr(1, time.size() - 2);
        const std::string& level = words[k + 1];
        if (level != "0" && level != "'vdd'")
            throw Error("PWL level " + level + " on " + node);
        corners.push_back({evaluate(time, values), level == "0" ? 0 : 1});
    }
    return corners;
}

// an edge of a waveform: start, length and the level it moves to
struct Edge {
    double start, length;
    int to;
};

std::vector<Edge> edges(const std::vector<Corner>& corners) {
    std::vector<Edge> found;
    for (std::size_t k = 1; k < corners.size(); ++k) {
        EXPECT_GT(corners[k].time, corners[k - 1].time);
        if (corners[k].level != corners[k - 1].level)
            found.push_back({corners[k - 1].time, corners[k].time - corners[k - 1].time, corners[k].level});
    }
    return found;
}

std::vector<std::string> lines_with(const std::string& deck, const std::string& start) {
    std::vector<std::string> found;
    std::stringstream text(deck);
    for (std::string line; std::getline(text, line);)
        if (line.rfind(start, 0) == 0)
            found.push_back(line);
    return found;
}

struct ClockedDeck : ::testing::Test {
    std::string render(const std::string& cell, const ArcSpec& arc) const {
        return render_arc_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, cell,
                               read_subckt_pins(kit.cell_spice(), cell), arc, {{30e-12, 20e-15}, {600e-12, 100e-15}},
                               {1e-9, 3e-9}, {1e-12, 4e-12});
    }

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const Method method;
    const Values values;
};

const double tolerance = 1e-18;

TEST_F(ClockedDeck, FlopStartsInResetAndStoresOneThenZero) {
    const std::string deck = render("sg13g2_dfrbpq_1", arc_of("sg13g2_dfrbpq_1", ArcKind::rising_edge, "Q"));
    EXPECT_EQ(lines_with(deck, "X"), (std::vector<std::string>{"X0 out0 clock data reset vdd vss sg13g2_dfrbpq_1"}));
    EXPECT_EQ(lines_with(deck, "CL"), (std::vector<std::string>{"CL0 out0 0 'cload'"}));

    // the reset is asserted at time 0 and released with the fast ramp at t0
    const std::vector<Corner> reset = waveform(deck, "reset", values);
    ASSERT_EQ(reset.front().time, 0);
    EXPECT_EQ(reset.front().level, 0);
    const std::vector<Edge> release = edges(reset);
    ASSERT_EQ(release.size(), 1u);
    EXPECT_NEAR(release[0].start, values.t0, tolerance);
    EXPECT_NEAR(release[0].length, values.fast, tolerance);

    // the clock rises, falls and rises with the point's ramps, a settle time apart
    const std::vector<Corner> clock_corners = waveform(deck, "clock", values);
    EXPECT_EQ(clock_corners.front().level, 0);
    const std::vector<Edge> clock = edges(clock_corners);
    ASSERT_EQ(clock.size(), 3u);
    EXPECT_EQ(clock[0].to, 1);
    EXPECT_EQ(clock[1].to, 0);
    EXPECT_EQ(clock[2].to, 1);
    EXPECT_NEAR(clock[0].length, values.ramp_rise, tolerance);
    EXPECT_NEAR(clock[1].length, values.ramp_fall, tolerance);
    EXPECT_NEAR(clock[2].length, values.ramp_rise, tolerance);
    EXPECT_NEAR(clock[1].start - (clock[0].start + clock[0].length), values.gap, tolerance);
    EXPECT_GT(clock[0].start, release[0].start + release[0].length + 0.5 * values.gap);

    // the data moves with the fast ramp, centred in each low phase of the clock: to 1 before the
    // first rise and to 0 before the second
    const std::vector<Edge> data = edges(waveform(deck, "data", values));
    ASSERT_EQ(data.size(), 2u);
    EXPECT_EQ(data[0].to, 1);
    EXPECT_EQ(data[1].to, 0);
    for (const Edge& edge : data)
        EXPECT_NEAR(edge.length, values.fast, tolerance);
    const double first_low_start = release[0].start + release[0].length;
    EXPECT_NEAR(data[0].start + 0.5 * values.fast, 0.5 * (first_low_start + clock[0].start), tolerance);
    const double second_low_start = clock[1].start + clock[1].length;
    EXPECT_NEAR(data[1].start + 0.5 * values.fast, 0.5 * (second_low_start + clock[2].start), tolerance);

    // edge 1 stores 1 and gives cell_rise, edge 2 stores 0 and gives cell_fall
    EXPECT_EQ(lines_with(deck, "  meas"),
              (std::vector<std::string>{
                  "  meas tran cell_rise_0 trig v(clock) val=0.6 rise=1 targ v(out0) val=0.6 rise=1",
                  "  meas tran cell_fall_0 trig v(clock) val=0.6 rise=2 targ v(out0) val=0.6 fall=1",
                  "  meas tran rise_transition_0 trig v(out0) val=0.24 rise=1 targ v(out0) val=0.96 rise=1",
                  "  meas tran fall_transition_0 trig v(out0) val=0.96 fall=1 targ v(out0) val=0.24 fall=1"}));
    EXPECT_NE(deck.find("fast=3e-11 "), std::string::npos) << deck;
}

// values of "compose <name> values ... 0", without the spare 0
std::vector<double> composed(const std::string& deck, const std::string& name) {
    const std::regex list("compose " + name + " values ([^\n]*) 0\n");
    std::smatch match;
    if (!std::regex_search(deck, match, list))
        throw Error("deck has no list " + name);
    std::vector<double> values;
    std::stringstream words(match[1].str());
    for (double value; words >> value;)
        values.push_back(value);
    return values;
}

TEST_F(ClockedDeck, StopIsASettleTimeAfterTheLastEdge) {
    const ArcSpec& arc = arc_of("sg13g2_dfrbpq_1", ArcKind::rising_edge, "Q");
    const std::string deck = render("sg13g2_dfrbpq_1", arc);
    const std::vector<double> stops = composed(deck, "stops"), gaps = composed(deck, "gaps");
    ASSERT_EQ(stops.size(), 2u);
    ASSERT_EQ(gaps.size(), 2u);
    const double slews[] = {30e-12, 600e-12};
    for (int k = 0; k < 2; ++k) {
        Values point;
        point.gap = gaps[k];
        point.ramp_rise = ramp_time(slews[k], 0.2, 0.8, 1);
        point.ramp_fall = point.ramp_rise;
        const Edge last = edges(waveform(deck, "clock", point)).back();
        EXPECT_GE(stops[k], last.start + last.length + point.gap - 1e-18) << k;
        EXPECT_LT(stops[k], last.start + last.length + point.gap + method.time_step) << k;
        EXPECT_NEAR(stops[k] * 1e12, std::round(stops[k] * 1e12), 1e-6) << k;
    }
}

// After a source corner ngspice steps 0.1, 0.2, 0.4 and 0.8 of its largest step and then whole
// steps, so a quiet run has time points at the corner plus 1.5, 2.5, ... steps, or at whole steps
// when it went on without a restart. A later corner on either lattice is reached with a rounding
// error below ngspice's least step and the run aborts. At the written steps of a clocked deck, no
// corner may lie on the lattice of the corner before it. The measured ramps are whole and half
// picoseconds here, as the kit's slews and their midpoints give.
TEST_F(ClockedDeck, CornersMissTheTimePointsOfTheCornerBefore) {
    const std::vector<std::pair<std::string, const ArcSpec*>> arcs = {
        {"sg13g2_dfrbpq_1", &arc_of("sg13g2_dfrbpq_1", ArcKind::rising_edge, "Q")},
        {"sg13g2_dfrbpq_1", &arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q")},
        {"sg13g2_sdfrbp_1", &arc_of("sg13g2_sdfrbp_1", ArcKind::preset, "Q_N")},
        {"sg13g2_dlhq_1", &arc_of("sg13g2_dlhq_1", ArcKind::rising_edge, "Q")}};
    for (const auto& [cell, arc] : arcs)
        for (double slew : {60e-12, 251.7e-12})
            for (double gap : {892e-12, 1158.5e-12, 20e-9}) {
                const std::string deck = render_arc_deck(
                    fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, cell, read_subckt_pins(kit.cell_spice(), cell),
                    *arc, {{slew, 10e-15}, {slew, 300e-15}}, {gap, gap}, {method.time_step, method.largest_step});
                Values point;
                point.gap = composed(deck, "gaps").at(0);
                point.ramp_rise = composed(deck, "ramp_rises").at(0);
                point.ramp_fall = composed(deck, "ramp_falls").at(0);
                point.fast = method.side_ramp;

                std::vector<double> corners;
                for (const std::string node : {"clock", "data", "reset", "clock0", "data0", "clock1", "data1"}) {
                    if (deck.find(" " + node + " 0 PWL(") == std::string::npos)
                        continue;
                    for (const Corner& corner : waveform(deck, node, point))
                        corners.push_back(corner.time);
                }
                std::sort(corners.begin(), corners.end());
                corners.erase(std::unique(corners.begin(), corners.end(),
                                          [](double a, double b) { return std::abs(a - b) < 1e-18; }),
                              corners.end());
                ASSERT_GT(corners.size(), 5u);

                EXPECT_NE(deck.find(spice::tran_lines("step", "stop")), std::string::npos) << deck;
                for (double deck_step : composed(deck, "steps")) {
                    const double step = deck_step * spice::largest_step_share;
                    EXPECT_NE(step, method.time_step);
                    EXPECT_NE(step, method.largest_step);
                    for (std::size_t k = 2; k < corners.size(); ++k) {
                        const double steps = (corners[k] - corners[k - 1]) / step;
                        for (double lattice : {steps, steps - 0.5}) {
                            const double off = std::abs(lattice - std::round(lattice));
                            EXPECT_GT(off, 1e-6) << arc_name(cell, *arc) << " slew " << slew << " settle " << gap
                                                 << " step " << step << ": corners at " << corners[k - 1] << " and "
                                                 << corners[k];
                        }
                    }
                }
            }
}

TEST_F(ClockedDeck, ComplementOutputFallsAtTheFirstEdge) {
    const std::string deck = render("sg13g2_sdfrbp_1", arc_of("sg13g2_sdfrbp_1", ArcKind::rising_edge, "Q_N"));
    // .subckt sg13g2_sdfrbp_1 Q Q_N CLK D RESET_B SCD SCE VDD VSS, with SCE and SCD held at 0
    EXPECT_EQ(lines_with(deck, "X"),
              (std::vector<std::string>{"X0 open0_q out0 clock data reset lo lo vdd vss sg13g2_sdfrbp_1"}));
    EXPECT_NE(deck.find("  meas tran cell_fall_0 trig v(clock) val=0.6 rise=1 targ v(out0) val=0.6 fall=1\n"),
              std::string::npos)
        << deck;
    EXPECT_NE(deck.find("  meas tran cell_rise_0 trig v(clock) val=0.6 rise=2 targ v(out0) val=0.6 rise=1\n"),
              std::string::npos)
        << deck;
}

TEST_F(ClockedDeck, LatchStartsOpenAndClosesFirst) {
    const std::string deck = render("sg13g2_dlhq_1", arc_of("sg13g2_dlhq_1", ArcKind::rising_edge, "Q"));
    EXPECT_EQ(lines_with(deck, "X"), (std::vector<std::string>{"X0 out0 data clock vdd vss sg13g2_dlhq_1"}));
    EXPECT_TRUE(lines_with(deck, "VRESET").empty()) << deck;

    // GATE open at time 0 with D at 0, closed at t0 with the point's fall ramp, then opened twice
    const std::vector<Corner> gate_corners = waveform(deck, "clock", values);
    EXPECT_EQ(gate_corners.front().level, 1);
    EXPECT_EQ(waveform(deck, "data", values).front().level, 0);
    const std::vector<Edge> gate = edges(gate_corners);
    ASSERT_EQ(gate.size(), 4u);
    EXPECT_NEAR(gate[0].start, values.t0, tolerance);
    EXPECT_NEAR(gate[0].length, values.ramp_fall, tolerance);
    EXPECT_EQ(gate[1].to, 1);
    EXPECT_EQ(gate[3].to, 1);

    // data moves while GATE is closed, in the middle of that phase
    const std::vector<Edge> data = edges(waveform(deck, "data", values));
    ASSERT_EQ(data.size(), 2u);
    EXPECT_NEAR(data[0].start + 0.5 * values.fast, 0.5 * (gate[0].start + gate[0].length + gate[1].start), tolerance);
    EXPECT_NEAR(data[1].start + 0.5 * values.fast, 0.5 * (gate[2].start + gate[2].length + gate[3].start), tolerance);
}

TEST_F(ClockedDeck, ClearHasOneInstanceForEachClockLevel) {
    const ArcSpec& arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    ASSERT_EQ(arc.side_states.size(), 2u);
    const std::string deck = render("sg13g2_dfrbpq_1", arc);
    EXPECT_EQ(lines_with(deck, "X"), (std::vector<std::string>{"X0 out0 clock0 data0 reset vdd vss sg13g2_dfrbpq_1",
                                                               "X1 out1 clock1 data1 reset vdd vss sg13g2_dfrbpq_1"}));
    EXPECT_EQ(lines_with(deck, "CL").size(), 2u);

    // the reset is released, a fast clock edge stores 1, and the reset falls last with the point's ramp
    const std::vector<Edge> reset = edges(waveform(deck, "reset", values));
    ASSERT_EQ(reset.size(), 2u);
    EXPECT_EQ(reset[1].to, 0);
    EXPECT_NEAR(reset[1].length, values.ramp_fall, tolerance);

    for (std::size_t k = 0; k < 2; ++k) {
        const int clock_level = arc.side_states[k].clock_level;
        const std::vector<Edge> clock = edges(waveform(deck, "clock" + std::to_string(k), values));
        ASSERT_EQ(clock.size(), clock_level ? 1u : 2u) << k;
        EXPECT_EQ(clock[0].to, 1);
        EXPECT_NEAR(clock[0].length, values.fast, tolerance);
        EXPECT_GT(clock[0].start, reset[0].start + reset[0].length);
        EXPECT_EQ(clock.back().to, clock_level);
        EXPECT_LT(clock.back().start + clock.back().length + values.gap, reset[1].start) << k;

        // D is 1 before the storing edge and stays there
        const std::vector<Edge> data = edges(waveform(deck, "data" + std::to_string(k), values));
        ASSERT_EQ(data.size(), 1u);
        EXPECT_EQ(data[0].to, 1);
        EXPECT_NEAR(data[0].start + data[0].length + 0.5 * values.gap, clock[0].start, tolerance);
    }
    EXPECT_EQ(arc.side_states[0].clock_level + arc.side_states[1].clock_level, 1);

    EXPECT_EQ(lines_with(deck, "  meas"),
              (std::vector<std::string>{
                  "  meas tran cell_fall_0 trig v(reset) val=0.6 fall=1 targ v(out0) val=0.6 fall=1",
                  "  meas tran fall_transition_0 trig v(out0) val=0.96 fall=1 targ v(out0) val=0.24 fall=1",
                  "  meas tran cell_fall_1 trig v(reset) val=0.6 fall=1 targ v(out1) val=0.6 fall=1",
                  "  meas tran fall_transition_1 trig v(out1) val=0.96 fall=1 targ v(out1) val=0.24 fall=1"}));
}

TEST_F(ClockedDeck, DataLevelOfASideStateMovesBeforeTheReset) {
    ArcSpec arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    arc.side_states[1].data_level = 0;
    const std::string deck = render("sg13g2_dfrbpq_1", arc);
    const std::vector<Edge> reset = edges(waveform(deck, "reset", values));
    const std::vector<Edge> data = edges(waveform(deck, "data1", values));
    ASSERT_EQ(data.size(), 2u);
    EXPECT_EQ(data[1].to, 0);
    EXPECT_NEAR(data[1].start + data[1].length + 0.5 * values.gap, reset[1].start, tolerance);
    EXPECT_EQ(edges(waveform(deck, "data0", values)).size(), 1u);
}

TEST_F(ClockedDeck, PresetRisesTheComplementOutput) {
    const std::string deck = render("sg13g2_sdfrbp_1", arc_of("sg13g2_sdfrbp_1", ArcKind::preset, "Q_N"));
    EXPECT_EQ(lines_with(deck, "X"),
              (std::vector<std::string>{"X0 open0_q out0 clock0 data0 reset lo lo vdd vss sg13g2_sdfrbp_1",
                                        "X1 open1_q out1 clock1 data1 reset lo lo vdd vss sg13g2_sdfrbp_1"}));
    EXPECT_EQ(lines_with(deck, "  meas"),
              (std::vector<std::string>{
                  "  meas tran cell_rise_0 trig v(reset) val=0.6 fall=1 targ v(out0) val=0.6 rise=1",
                  "  meas tran rise_transition_0 trig v(out0) val=0.24 rise=1 targ v(out0) val=0.96 rise=1",
                  "  meas tran cell_rise_1 trig v(reset) val=0.6 fall=1 targ v(out1) val=0.6 rise=1",
                  "  meas tran rise_transition_1 trig v(out1) val=0.24 rise=1 targ v(out1) val=0.96 rise=1"}));
}

TEST_F(ClockedDeck, MalformedArcsThrow) {
    ArcSpec arc = arc_of("sg13g2_dfrbpq_1", ArcKind::rising_edge, "Q");
    arc.related_pin = "D";
    expect_error_containing([&] { render("sg13g2_dfrbpq_1", arc); }, "related to its clock pin");

    arc = arc_of("sg13g2_dfrbpq_1", ArcKind::rising_edge, "Q");
    arc.side_states.clear();
    expect_error_containing([&] { render("sg13g2_dfrbpq_1", arc); }, "side state");

    arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    arc.side_states[1].clock_level = 2;
    expect_error_containing([&] { render("sg13g2_dfrbpq_1", arc); }, "clock level 2");

    arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    arc.side_states[0].data_pin.clear();
    expect_error_containing([&] { render("sg13g2_dfrbpq_1", arc); }, "no data pin");

    arc = arc_of("sg13g2_sdfrbp_1", ArcKind::preset, "Q_N");
    arc.inverted_output = false;
    expect_error_containing([&] { render("sg13g2_sdfrbp_1", arc); }, "complement");

    arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    arc.related_pin = "CLK";
    expect_error_containing([&] { render("sg13g2_dfrbpq_1", arc); }, "reset pin");
}

// measures and samples

TEST(ClockedMeasures, EveryTableOnceForEachSideState) {
    EXPECT_EQ(arc_measures(arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q")),
              (std::vector<std::string>{"cell_fall_0", "fall_transition_0", "cell_fall_1", "fall_transition_1"}));
    EXPECT_EQ(arc_measures(arc_of("sg13g2_sdfrbp_1", ArcKind::preset, "Q_N")),
              (std::vector<std::string>{"cell_rise_0", "rise_transition_0", "cell_rise_1", "rise_transition_1"}));
    EXPECT_EQ(arc_measures(arc_of("sg13g2_dlhq_1", ArcKind::rising_edge, "Q")),
              (std::vector<std::string>{"cell_rise_0", "cell_fall_0", "rise_transition_0", "fall_transition_0"}));
}

kit::Thresholds half_derate() {
    kit::Thresholds thresholds;
    thresholds.slew_derate = 0.5;
    return thresholds;
}

TEST(ClockedSample, EachKindGivesItsOwnTables) {
    const Sample edge = arc_sample(arc_of("sg13g2_dfrbpq_1", ArcKind::rising_edge, "Q"),
                                   {{"cell_rise_0", 150e-12}, {"cell_fall_0", 140e-12},
                                    {"rise_transition_0", 16e-12}, {"fall_transition_0", 14e-12}},
                                   half_derate());
    EXPECT_EQ(edge, (Sample{{"cell_rise", 150e-12}, {"cell_fall", 140e-12},
                            {"rise_transition", 32e-12}, {"fall_transition", 28e-12}}));

    const Sample clear = arc_sample(arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q"),
                                    {{"cell_fall_0", 200e-12}, {"fall_transition_0", 15e-12},
                                     {"cell_fall_1", 190e-12}, {"fall_transition_1", 13e-12}},
                                    half_derate());
    EXPECT_EQ(clear, (Sample{{"cell_fall", 200e-12}, {"fall_transition", 30e-12}}));

    const Sample preset = arc_sample(arc_of("sg13g2_sdfrbp_1", ArcKind::preset, "Q_N"),
                                     {{"cell_rise_0", 190e-12}, {"rise_transition_0", 24e-12},
                                      {"cell_rise_1", 189e-12}, {"rise_transition_1", 34e-12}},
                                     half_derate());
    EXPECT_EQ(preset, (Sample{{"cell_rise", 190e-12}, {"rise_transition", 68e-12}}));
}

// The slower side state of each table is written, whichever instance it is
TEST(ClockedSample, SlowerSideStateInBothOrders) {
    const ArcSpec& arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    const kit::Thresholds unit = [] {
        kit::Thresholds thresholds;
        thresholds.slew_derate = 1;
        return thresholds;
    }();
    const spice::PointResult first_slower = {{"cell_fall_0", 238e-12}, {"fall_transition_0", 17e-12},
                                             {"cell_fall_1", 229e-12}, {"fall_transition_1", 15e-12}};
    const spice::PointResult second_slower = {{"cell_fall_0", 229e-12}, {"fall_transition_0", 15e-12},
                                              {"cell_fall_1", 238e-12}, {"fall_transition_1", 17e-12}};
    for (const auto& raw : {first_slower, second_slower}) {
        const Sample sample = arc_sample(arc, raw, unit);
        EXPECT_DOUBLE_EQ(sample.at("cell_fall"), 238e-12);
        EXPECT_DOUBLE_EQ(sample.at("fall_transition"), 17e-12);
    }

    // each table on its own: the slower delay and the slower transition from different states
    const spice::PointResult split = {{"cell_fall_0", 238e-12}, {"fall_transition_0", 15e-12},
                                      {"cell_fall_1", 229e-12}, {"fall_transition_1", 17e-12}};
    const Sample sample = arc_sample(arc, split, unit);
    EXPECT_DOUBLE_EQ(sample.at("cell_fall"), 238e-12);
    EXPECT_DOUBLE_EQ(sample.at("fall_transition"), 17e-12);
}

TEST(ClockedSample, MissingMeasureOfAnyStateThrows) {
    const ArcSpec& arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    const spice::PointResult full = {{"cell_fall_0", 200e-12}, {"fall_transition_0", 15e-12},
                                     {"cell_fall_1", 190e-12}, {"fall_transition_1", 13e-12}};
    for (const auto& name : arc_measures(arc)) {
        spice::PointResult raw = full;
        raw.erase(name);
        expect_error_containing([&] { arc_sample(arc, raw, half_derate()); }, name);
    }

    ArcSpec without_states = arc;
    without_states.side_states.clear();
    expect_error_containing([&] { arc_sample(without_states, full, half_derate()); }, "no side state");
    expect_error_containing([&] { arc_measures(without_states); }, "no side state");
}

TEST(ClockedSample, NonPositiveTransitionThrows) {
    const ArcSpec& arc = arc_of("sg13g2_sdfrbp_1", ArcKind::preset, "Q_N");
    expect_error_containing(
        [&] {
            arc_sample(arc, {{"cell_rise_0", 190e-12}, {"rise_transition_0", 0}, {"cell_rise_1", 189e-12},
                             {"rise_transition_1", -1e-12}},
                       half_derate());
        },
        "not positive");
}

// A garbled or failed measure of a clocked deck stops at the parser, before any sample
TEST(ClockedSample, GarbledOrFailedMeasureThrows) {
    const ArcSpec& arc = arc_of("sg13g2_dfrbpq_1", ArcKind::clear, "Q");
    const std::string good = "cibank_point 0\n"
                             "cell_fall_0 = 2.0e-10 targ= 3.0e-09 trig= 2.8e-09\n"
                             "fall_transition_0 = 1.5e-11 targ= 3.0e-09 trig= 2.9e-09\n"
                             "cell_fall_1 = 1.9e-10 targ= 3.0e-09 trig= 2.8e-09\n"
                             "fall_transition_1 = 1.3e-11 targ= 3.0e-09 trig= 2.9e-09\n"
                             "cibank_done\n";
    const std::vector<spice::PointResult> parsed = spice::parse_measures(good, arc_measures(arc), 1);
    EXPECT_DOUBLE_EQ(arc_sample(arc, parsed.at(0), half_derate()).at("cell_fall"), 2.0e-10);

    std::string garbled = good;
    garbled.replace(garbled.find("1.9e-10"), 7, "1.9x-10");
    EXPECT_THROW(spice::parse_measures(garbled, arc_measures(arc), 1), spice::Error);

    std::string failed = good;
    const std::size_t at = failed.find("cell_fall_1 =");
    failed.replace(at, failed.find('\n', at) - at, "meas tran cell_fall_1 trig v(reset) failed!");
    EXPECT_THROW(spice::parse_measures(failed, arc_measures(arc), 1), spice::Error);
}

TEST(ClockedCalibration, DelayAndEdgeOfTheTablesPresent) {
    EXPECT_DOUBLE_EQ(sample_delay(ArcKind::clear, {{"cell_fall", 200e-12}, {"fall_transition", 15e-12}}), 200e-12);
    EXPECT_DOUBLE_EQ(sample_edge(ArcKind::preset, {{"cell_rise", 190e-12}, {"rise_transition", 24e-12}}, 20e3, 1e-15),
                     24e-12);
    expect_error_containing([] { sample_delay(ArcKind::preset, {{"cell_fall", 200e-12}}); }, "cell_rise");
    expect_error_containing([] { sample_edge(ArcKind::clear, {{"cell_fall", 200e-12}}, 20e3, 1e-15); },
                            "fall_transition");
    EXPECT_DOUBLE_EQ(sample_delay(ArcKind::rising_edge, {{"cell_rise", 150e-12}, {"cell_fall", 160e-12}}), 160e-12);
    EXPECT_DOUBLE_EQ(sample_delay(ArcKind::rising_edge, {{"cell_rise", 160e-12}, {"cell_fall", 150e-12}}), 160e-12);
}

TEST(ClockedTables, ClearAndPresetHaveOneSide) {
    EXPECT_EQ(arc_tables(ArcKind::clear), (std::vector<std::string>{"cell_fall", "fall_transition"}));
    EXPECT_EQ(arc_tables(ArcKind::preset), (std::vector<std::string>{"cell_rise", "rise_transition"}));
    EXPECT_EQ(arc_tables(ArcKind::rising_edge).size(), 4u);
}

}  // namespace
}  // namespace cibank::charlib
