// The bisection deck and each rule run on ideal cells with known limits
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/constraint_deck.h"
#include "kit/kit.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <functional>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;

const double ps = 1e-12;

// An ideal line delays its input by a set time and a B source gives the logic, so that the
// threshold crossings of the output follow from the delays and the ramps alone:
//   and_min:  Q = delayed min(late(DATA), CLK); crosses at the later crossing plus tq
//   not_min:  Q = vdd - that, for an instance that stores 0
//   and_sum:  Q = delayed max(0, late(DATA) + CLK - vdd); two ramps of equal slew that overlap
//             give a flat top of vdd times their offset over the ramp, so a glitch height is exact
std::string ideal_cell(const std::string& name, const std::string& ports, const std::string& data,
                       const std::string& clock, const std::string& output, const std::string& logic, double late,
                       double tq, const std::vector<std::string>& spare)
{
    std::string expression;
    if (logic == "and_min")
        expression = fmt::format("min(v(dd, VSS), v({}, VSS))", clock);
    else if (logic == "not_min")
        expression = fmt::format("v(VDD, VSS) - min(v(dd, VSS), v({}, VSS))", clock);
    else
        expression = fmt::format("max(0, v(dd, VSS) + v({}, VSS) - v(VDD, VSS))", clock);
    // Lossless LTRA lines of 50 ohm, matched at their far end. When a second transient follows
    // the first without a reset, as in the bisection deck, valgrind shows ngspice 45's T line
    // reading freed memory, and nothing for LTRA.
    auto line = [](const std::string& model, double delay) {
        return fmt::format(".model {} LTRA(R=0 G=0 L={} C={} LEN=1)\n", model, spice::spice_number(50 * delay),
                           spice::spice_number(delay / 50));
    };
    std::string text = fmt::format(".subckt {} {}\n", name, ports);
    text += fmt::format("OD {} VSS dd VSS line_late\nRD dd VSS 50\n", data);
    text += fmt::format("BL logic VSS V={}\n", expression);
    text += "OQ logic VSS qd VSS line_q\nRQ qd VSS 50\n";
    text += fmt::format("EQ {} VSS qd VSS 1\n", output);
    text += line("line_late", late) + line("line_q", tq);
    for (std::size_t k = 0; k < spare.size(); ++k)
        text += fmt::format("RS{} {} VSS 1meg\n", k, spare[k]);
    return text + ".ends\n";
}

// instance Xk of the kit cell moved over to ideal cell k, the definitions after the includes
std::string with_ideal_cells(const std::string& deck, const std::string& cell, const std::vector<std::string>& names,
                             const std::string& definitions)
{
    std::string result;
    std::size_t start = 0, replaced = 0;
    while (start < deck.size()) {
        std::size_t end = deck.find('\n', start);
        if (end == std::string::npos)
            end = deck.size();
        std::string line = deck.substr(start, end - start);
        for (std::size_t k = 0; k < names.size(); ++k) {
            const std::string head = fmt::format("X{} ", k);
            const std::string tail = " " + cell;
            if (line.rfind(head, 0) == 0 && line.size() > tail.size() &&
                line.compare(line.size() - tail.size(), tail.size(), tail) == 0) {
                line = line.substr(0, line.size() - cell.size()) + names[k];
                ++replaced;
            }
        }
        result += line + "\n";
        if (line.rfind(".include", 0) == 0)
            result += definitions;
        start = end + 1;
    }
    EXPECT_EQ(replaced, names.size());
    return result;
}

struct Bench {
    kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    ConstraintMethod method;
    TempFolder runs, cache;

    std::vector<spice::PointResult> run(const ConstraintCase& c, DeckMode mode, const std::vector<DeckPoint>& points,
                                        const std::vector<std::string>& names, const std::string& definitions)
    {
        DeckSetup deck;
        deck.setup = &setup;
        deck.method = &method;
        deck.sequence = &c;
        deck.subckt_pins = read_subckt_pins(kit.cell_spice(), c.cell);
        for (const std::string& pin : deck.subckt_pins)
            if (pin == "Q" || pin == "Q_N" || pin == "GCLK")
                deck.loads[pin] = 1e-15;
        deck.prep_slew = 18.6 * ps;
        const std::string text = with_ideal_cells(
            render_constraint_deck(std::filesystem::path(CIBANK_SOURCE_DIR) / "decks", deck, mode, points, {}), c.cell,
            names, definitions);
        spice::Runner runner(kit, runs.path(), cache.path(), 2);
        spice::RunRequest request;
        request.name = "ideal";
        request.deck_text = text;
        request.measures = constraint_deck_measures(c, mode);
        request.points = points.size();
        return runner.run({request}).at(0).points;
    }
};

DeckPoint point(double constrained, double related, double seed, bool given)
{
    DeckPoint p;
    p.constrained_slew = constrained;
    p.related_slew = related;
    p.seed = seed;
    p.seed_given = given;
    p.axis = constrained;
    p.step = 5 * ps;
    return p;
}

const std::string flop_ports = "Q CLK D RESET_B VDD VSS";

// Setup of an ideal flop: Q crosses at max(D + t0, CLK) + tq against a reference of tq, so it
// passes exactly when the separation is at least t0 - 0.1 tq = 130.25 ps. The result is the
// passing end on the 0.5 ps grid, 130.5 ps; the first point starts from a seed of 0 and widens,
// the second is seeded by the first.
TEST(IdealConstraint, SetupPushOutAtTheLimit) {
    Bench bench;
    const ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const std::string ideal = ideal_cell("ideal_flop", flop_ports, "D", "CLK", "Q", "and_min", 150.25 * ps, 200 * ps,
                                         {"RESET_B"});
    const auto raw = bench.run(c, DeckMode::bisection,
                               {point(18.6 * ps, 60 * ps, 0, true), point(100 * ps, 60 * ps, 0, false)}, {"ideal_flop"},
                               ideal);
    ASSERT_EQ(raw.size(), 2u);
    for (std::size_t k = 0; k < raw.size(); ++k) {
        const BisectionPoint result = read_bisection_point(c, raw[k]);
        EXPECT_NEAR(result.value, 130.5 * ps, 1e-15) << k;
        EXPECT_NEAR(result.references.at(0), 200 * ps, 0.05 * ps) << k;
    }
    EXPECT_GE(read_bisection_point(c, raw[0]).widenings, 2u);
}

// With a push-out of 11 percent the limit moves 2 ps to 128.25 ps, outside the window above
TEST(IdealConstraint, ElevenPercentPushOutMissesTheSetupWindow) {
    Bench bench;
    bench.method.push_out = 0.11;
    const ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const std::string ideal = ideal_cell("ideal_flop", flop_ports, "D", "CLK", "Q", "and_min", 150.25 * ps, 200 * ps,
                                         {"RESET_B"});
    const auto raw = bench.run(c, DeckMode::bisection, {point(18.6 * ps, 60 * ps, 120 * ps, true)}, {"ideal_flop"}, ideal);
    EXPECT_NEAR(read_bisection_point(c, raw.at(0)).value, 128.5 * ps, 1e-15);
}

// GATE falls before CLK rises and GCLK must stay low. With equal 100 ps ramps the glitch of the
// ideal gate is 1.2 V times (t0 - separation) / 100 ps, under 0.12 V exactly above 40.25 ps.
TEST(IdealConstraint, GlitchHeightAtTheLimit) {
    for (double fraction : {0.1, 0.11}) {
        Bench bench;
        bench.method.level_fraction = fraction;
        const ConstraintCase c = constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "setup_rising", "fall_constraint");
        const std::string ideal =
            ideal_cell("ideal_gate", "GCLK CLK GATE VDD VSS", "GATE", "CLK", "GCLK", "and_sum", 50.25 * ps, 150 * ps, {});
        const auto raw = bench.run(c, DeckMode::bisection, {point(60 * ps, 60 * ps, 30 * ps, true)}, {"ideal_gate"}, ideal);
        // 0.11 moves the limit 1 ps down, to 39.25 ps
        EXPECT_NEAR(read_bisection_point(c, raw.at(0)).value, (fraction == 0.1 ? 40.5 : 39.5) * ps, 1e-15) << fraction;
    }
}

// D rises after GATE falls and Q must stay within 0.12 V of 0 V. The ideal latch's excursion is
// 1.2 V times (-separation - t0) / 100 ps, so the hold is -40.25 ps, -40 ps on the grid.
TEST(IdealConstraint, HeldValueAtTheLimit) {
    for (double fraction : {0.1, 0.11}) {
        Bench bench;
        bench.method.level_fraction = fraction;
        const ConstraintCase c = constraint_case("sg13g2_dlhq_1", "D", "GATE", "hold_falling", "rise_constraint");
        const std::string ideal =
            ideal_cell("ideal_latch", "Q D GATE VDD VSS", "D", "GATE", "Q", "and_sum", 30.25 * ps, 150 * ps, {});
        // negative seeds must reach the deck as they are, so neither point widens its bracket
        const auto raw = bench.run(c, DeckMode::bisection,
                                   {point(60 * ps, 60 * ps, -38 * ps, true), point(60 * ps, 60 * ps, -39 * ps, true)},
                                   {"ideal_latch"}, ideal);
        for (std::size_t k = 0; k < raw.size(); ++k) {
            const BisectionPoint result = read_bisection_point(c, raw.at(k));
            EXPECT_NEAR(result.value, (fraction == 0.1 ? -40.0 : -41.0) * ps, 1e-15) << fraction;
            EXPECT_NEAR(result.references.at(0), 180.25 * ps, 0.05 * ps);
            EXPECT_EQ(result.widenings, 0u);
        }
    }
}

// A held-value class times Q's rise through 0.12 V where it fails. Q follows the delayed D until
// GATE starts to fall, and D's 100 ps ramp passes 0.12 V 40 ps before its crossing, so Q passes
// it t0 - 40 ps + tq = 140.25 ps after D's crossing.
TEST(IdealConstraint, FixedTrialsAtNegativeSeparations) {
    Bench bench;
    const ConstraintCase c = constraint_case("sg13g2_dlhq_1", "D", "GATE", "hold_falling", "rise_constraint");
    const std::string ideal =
        ideal_cell("ideal_latch", "Q D GATE VDD VSS", "D", "GATE", "Q", "and_sum", 30.25 * ps, 150 * ps, {});
    std::vector<DeckPoint> points;
    for (double separation : {-45 * ps, -50 * ps, -60 * ps}) {
        DeckPoint p = point(60 * ps, 60 * ps, 0, false);
        p.fixed_separation = separation;
        points.push_back(p);
    }
    const auto raw = bench.run(c, DeckMode::fixed, points, {"ideal_latch"}, ideal);
    ASSERT_EQ(raw.size(), 3u);
    for (std::size_t k = 0; k < raw.size(); ++k) {
        const FixedPoint result = read_fixed_point(c, raw[k]);
        EXPECT_NEAR(result.values.at(0), 140.25 * ps, 0.05 * ps) << k;
        EXPECT_FALSE(result.pass) << k;
    }
}

// SCE of the scan flop: one instance stores 1, the other 0, and a trial passes only when both
// pass, so the later of the two limits is the result whichever instance holds it
TEST(IdealConstraint, SelectPinTakesTheWorseStoredLevelInEitherOrder) {
    const std::string ports = "Q Q_N CLK D RESET_B SCD SCE VDD VSS";
    for (bool stores_one_later : {true, false}) {
        Bench bench;
        const ConstraintCase c = constraint_case("sg13g2_sdfrbp_1", "SCE", "CLK", "setup_rising", "rise_constraint");
        ASSERT_EQ(c.instances.at(0).output_start, 0);
        const double late_one = stores_one_later ? 150.25 * ps : 120.25 * ps;
        const double late_zero = stores_one_later ? 120.25 * ps : 150.25 * ps;
        const std::string ideal =
            ideal_cell("ideal_one", ports, "SCE", "CLK", "Q", "and_min", late_one, 200 * ps,
                       {"Q_N", "D", "RESET_B", "SCD"}) +
            ideal_cell("ideal_zero", ports, "SCE", "CLK", "Q", "not_min", late_zero, 200 * ps,
                       {"Q_N", "D", "RESET_B", "SCD"});
        const auto raw = bench.run(c, DeckMode::bisection, {point(18.6 * ps, 60 * ps, 110 * ps, true)},
                                   {"ideal_one", "ideal_zero"}, ideal);
        const BisectionPoint result = read_bisection_point(c, raw.at(0));
        EXPECT_NEAR(result.value, 130.5 * ps, 1e-15) << stores_one_later;
        EXPECT_NEAR(result.references.at(0), 200 * ps, 0.05 * ps);
        EXPECT_NEAR(result.references.at(1), 200 * ps, 0.05 * ps);
    }
}

// Fixed mode gives the crossing after the CLK crossing, max(t0 - separation, 0) + tq
TEST(IdealConstraint, FixedTrialsGiveTheirCrossings) {
    Bench bench;
    const ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const std::string ideal = ideal_cell("ideal_flop", flop_ports, "D", "CLK", "Q", "and_min", 150.25 * ps, 200 * ps,
                                         {"RESET_B"});
    std::vector<DeckPoint> points;
    for (double separation : {130 * ps, 131 * ps, 200 * ps}) {
        DeckPoint p = point(18.6 * ps, 60 * ps, 0, false);
        p.fixed_separation = separation;
        points.push_back(p);
    }
    const auto raw = bench.run(c, DeckMode::fixed, points, {"ideal_flop"}, ideal);
    const std::vector<double> crossings = {220.25 * ps, 219.25 * ps, 200 * ps};
    const std::vector<bool> passes = {false, true, true};
    for (std::size_t k = 0; k < raw.size(); ++k) {
        const FixedPoint result = read_fixed_point(c, raw[k]);
        EXPECT_NEAR(result.values.at(0), crossings[k], 0.05 * ps) << k;
        EXPECT_EQ(result.pass, passes[k]) << k;
    }
}

// A glitch class times the rise through the 0.12 V limit where it fails: before GATE's delayed
// fall starts, GCLK follows CLK, which passes 0.12 V 40 ps before its crossing
TEST(IdealConstraint, FixedTrialsTimeTheGlitchLimit) {
    Bench bench;
    const ConstraintCase c = constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "setup_rising", "fall_constraint");
    const std::string ideal =
        ideal_cell("ideal_gate", "GCLK CLK GATE VDD VSS", "GATE", "CLK", "GCLK", "and_sum", 50.25 * ps, 150 * ps, {});
    std::vector<DeckPoint> points;
    for (double separation : {10 * ps, 20 * ps}) {
        DeckPoint p = point(60 * ps, 60 * ps, 0, false);
        p.fixed_separation = separation;
        points.push_back(p);
    }
    const auto raw = bench.run(c, DeckMode::fixed, points, {"ideal_gate"}, ideal);
    for (std::size_t k = 0; k < raw.size(); ++k) {
        const FixedPoint result = read_fixed_point(c, raw[k]);
        EXPECT_NEAR(result.values.at(0), 110 * ps, 0.05 * ps) << k;
        EXPECT_FALSE(result.pass) << k;
    }
}

// The clock gate's GATE hold, rising: an ideal gate whose GATE path is 1 ns long passes GCLK's 10
// percent level 1010.25 ps after GATE's crossing (GATE's ramp passes it 40 ps before its own
// crossing, and tq is 50 ps), far past two reference delays of 50 ps. Judged until
// clock_high_phase after CLK's crossing, the hold is clock_high_phase - 1010.25 ps, to within the
// deck's 5 ps step, which the window's maximum sees its samples at: -10.25 ps at 1 ns, and 20 ps
// later at 1.02 ns.
TEST(IdealConstraint, ClockGateIsJudgedUntilItsClockHighPhaseEnds) {
    std::vector<double> values;
    for (double high : {1e-9, 1.02e-9}) {
        Bench bench;
        bench.method.clock_high_phase = high;
        const ConstraintCase c = constraint_case("sg13g2_lgcp_1", "GATE", "CLK", "hold_rising", "rise_constraint");
        ASSERT_TRUE(c.judged_through_clock_high);
        const std::string ideal =
            ideal_cell("ideal_gate", "GCLK CLK GATE VDD VSS", "GATE", "CLK", "GCLK", "and_min", 1000.25 * ps, 50 * ps, {});
        const auto raw = bench.run(c, DeckMode::bisection, {point(60 * ps, 60 * ps, 0, true)}, {"ideal_gate"}, ideal);
        const BisectionPoint result = read_bisection_point(c, raw.at(0));
        EXPECT_NEAR(result.value, high - 1010.25 * ps, 5 * ps) << high;
        EXPECT_NEAR(result.references.at(0), 50 * ps, 0.05 * ps);
        values.push_back(result.value);
    }
    ASSERT_EQ(values.size(), 2u);
    EXPECT_NEAR(values[1] - values[0], 20 * ps, 1 * ps);
}

// Only the clock gate's setup and hold take the clock's high phase; a flop's window, and the clock
// gate's own pulse widths, stay the reference delays
TEST(ConstraintDeck, OnlyTheClockGatesSetupAndHoldAreJudgedThroughTheClockHighPhase) {
    Bench bench;
    auto deck = [&](const ConstraintCase& c) {
        DeckSetup setup;
        setup.setup = &bench.setup;
        setup.method = &bench.method;
        setup.sequence = &c;
        setup.subckt_pins = read_subckt_pins(bench.kit.cell_spice(), c.cell);
        for (const std::string& pin : setup.subckt_pins)
            if (pin == "Q" || pin == "Q_N" || pin == "GCLK")
                setup.loads[pin] = 1e-15;
        setup.prep_slew = 18.6 * ps;
        return render_constraint_deck(std::filesystem::path(CIBANK_SOURCE_DIR) / "decks", setup, DeckMode::bisection,
                                      {point(60 * ps, 60 * ps, 0, true)}, {});
    };
    const std::string through = "let judge_end = judge_end + ((a_rel + 2e-09) gt judge_end)";
    for (const char* timing : {"setup_rising", "hold_rising"})
        for (const char* table : {"rise_constraint", "fall_constraint"})
            EXPECT_NE(deck(constraint_case("sg13g2_lgcp_1", "GATE", "CLK", timing, table)).find(through), std::string::npos)
                << timing << " " << table;
    EXPECT_EQ(deck(constraint_case("sg13g2_lgcp_1", "CLK", "CLK", "min_pulse_width", "rise_constraint")).find("a_rel + 2e-09"),
              std::string::npos);
    EXPECT_EQ(deck(constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "hold_rising", "rise_constraint")).find("a_rel + 2e-09"),
              std::string::npos);
}

// A bracket that must widen more often than allowed fails the run, with no value
TEST(IdealConstraint, BisectionThatDoesNotCloseFailsTheRun) {
    Bench bench;
    bench.method.max_widenings = 1;
    const ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const std::string ideal = ideal_cell("ideal_flop", flop_ports, "D", "CLK", "Q", "and_min", 150.25 * ps, 200 * ps,
                                         {"RESET_B"});
    cibank::test::expect_error_containing<spice::Error>(
        [&] { bench.run(c, DeckMode::bisection, {point(18.6 * ps, 60 * ps, 0, true)}, {"ideal_flop"}, ideal); },
        "did not close");
}

// An output that never moves has no reference delay, which fails the run
TEST(IdealConstraint, OutputThatNeverMovesFailsTheRun) {
    Bench bench;
    const ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const std::string stuck = ".subckt stuck_flop " + flop_ports + "\nRQ Q VSS 1k\nRC CLK VSS 1meg\nRD D VSS 1meg\n"
                              "RR RESET_B VSS 1meg\n.ends\n";
    cibank::test::expect_error_containing<spice::Error>(
        [&] { bench.run(c, DeckMode::bisection, {point(18.6 * ps, 60 * ps, 100 * ps, true)}, {"stuck_flop"}, stuck); },
        "m_ref0");
}

}  // namespace
}  // namespace cibank::charlib
