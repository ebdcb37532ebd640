// The reference bench's rules, readers and runs, with second simulations of two figures
#include "reference/bench.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <memory>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "charlib/characterise.h"
#include "kit/kit.h"
#include "reference/flat.h"
#include "spice/deck.h"
#include "spice/runner.h"

#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::reference {
namespace {

using spice::spice_number;
using test::TempFolder;

const fs::path source(CIBANK_SOURCE_DIR);
const fs::path rb4x2 = source / "tests" / "cases" / "rb4x2";
const double ps = 1e-12, ff = 1e-15;
const double nan = std::numeric_limits<double>::quiet_NaN();
const double infinity = std::numeric_limits<double>::infinity();

void expect_reference_error(const std::function<void()>& action, const std::string& text)
{
    test::expect_error_containing<ReferenceError>(action, text);
}

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream file(path);
    file << text;
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
}

// text with its first `from` replaced; a `from` that is not there throws
std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the text has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

// --- percent_of_bound

TEST(PercentOfBound, FivePercentOfTheSimulatedValueOnBothSides)
{
    // 5 ps is the bound at 100 ps
    EXPECT_NEAR(percent_of_bound(104.9 * ps, 100 * ps), 98, 1e-9);
    EXPECT_NEAR(percent_of_bound(105.1 * ps, 100 * ps), 102, 1e-9);
    EXPECT_NEAR(percent_of_bound(95.1 * ps, 100 * ps), 98, 1e-9);
    EXPECT_NEAR(percent_of_bound(94.9 * ps, 100 * ps), 102, 1e-9);
}

TEST(PercentOfBound, TwoPicosecondsWhereThatIsTheLarger)
{
    // 5 percent of 20 ps is 1 ps, so the bound is 2 ps
    EXPECT_NEAR(percent_of_bound(21.9 * ps, 20 * ps), 95, 1e-9);
    EXPECT_NEAR(percent_of_bound(22.1 * ps, 20 * ps), 105, 1e-9);
    EXPECT_NEAR(percent_of_bound(18.1 * ps, 20 * ps), 95, 1e-9);
    EXPECT_NEAR(percent_of_bound(17.9 * ps, 20 * ps), 105, 1e-9);
}

TEST(PercentOfBound, NonFiniteInputThrows)
{
    expect_reference_error([] { percent_of_bound(nan, 20 * ps); }, "not a finite number");
    expect_reference_error([] { percent_of_bound(20 * ps, infinity); }, "not a finite number");
    expect_reference_error([] { percent_of_bound(-infinity, 20 * ps); }, "not a finite number");
}

// --- judge_states

TEST(JudgeStates, SlowestAndFastestInEitherOrder)
{
    for (const std::vector<double>& states : {std::vector<double>{30 * ps, 50 * ps, 40 * ps},
                                              std::vector<double>{40 * ps, 30 * ps, 50 * ps}}) {
        const StateJudgement judged = judge_states(45 * ps, states);
        EXPECT_EQ(judged.slowest, 50 * ps);
        EXPECT_EQ(judged.fastest, 30 * ps);
        // bounds of 2.5 ps and 2 ps
        EXPECT_NEAR(judged.slowest_percent, 200, 1e-9);
        EXPECT_NEAR(judged.fastest_percent, 750, 1e-9);
    }
}

TEST(JudgeStates, NoStateThrows)
{
    expect_reference_error([] { judge_states(45 * ps, {}); }, "no simulated side state");
}

// --- Worst::add

TEST(Worst, KeepsTheLargerInEitherOrder)
{
    Worst rising;
    EXPECT_TRUE(rising.empty());
    rising.add(3, "first");
    rising.add(5, "second");
    EXPECT_EQ(rising.percent, 5);
    EXPECT_EQ(rising.where, "second");

    Worst falling;
    falling.add(5, "second");
    falling.add(3, "first");
    EXPECT_FALSE(falling.empty());
    EXPECT_EQ(falling.percent, 5);
    EXPECT_EQ(falling.where, "second");

    falling.add(5, "tie");
    EXPECT_EQ(falling.where, "second");
}

TEST(Worst, NonFiniteValueThrows)
{
    Worst worst;
    expect_reference_error([&] { worst.add(nan, "Q[0] cell_fall"); }, "Q[0] cell_fall");
    expect_reference_error([&] { worst.add(infinity, "Q[0] cell_fall"); }, "not a finite number");
    EXPECT_TRUE(worst.empty());
}

// --- judge_pair and captured

TEST(JudgePair, MissesJustPastTheBoundOnEachSide)
{
    const double boundary = 40 * ps;
    const auto works = [&](double separation) { return separation >= boundary; };

    const PairOutcome late = judge_pair(boundary + 5.1 * ps, works);
    EXPECT_FALSE(late.separates());
    EXPECT_EQ(late.miss(), "the unsafe side works");

    const PairOutcome early = judge_pair(boundary - 5.1 * ps, works);
    EXPECT_FALSE(early.separates());
    EXPECT_EQ(early.miss(), "the safe side fails");

    for (const double value : {boundary + 4.9 * ps, boundary - 4.9 * ps}) {
        const PairOutcome outcome = judge_pair(value, works);
        EXPECT_TRUE(outcome.separates()) << value / ps;
        EXPECT_EQ(outcome.miss(), "");
    }

    // a rule that works only at small separations fails on both sides
    const PairOutcome reversed = judge_pair(boundary, [&](double separation) { return separation < boundary; });
    EXPECT_EQ(reversed.miss(), "both sides");
}

TEST(JudgePair, NonFiniteTableValueThrows)
{
    expect_reference_error([] { judge_pair(nan, [](double) { return true; }); }, "not a finite number");
}

TEST(Captured, RisingQAtTheLimitAndAtTheEnd)
{
    const double vdd = 1.2;
    EXPECT_TRUE(captured(true, 0.601, 1.081, vdd));
    EXPECT_FALSE(captured(true, 0.599, 1.081, vdd));
    EXPECT_FALSE(captured(true, 0.601, 1.079, vdd));
}

TEST(Captured, FallingQAtTheLimitAndAtTheEnd)
{
    const double vdd = 1.2;
    EXPECT_TRUE(captured(false, 0.599, 0.119, vdd));
    EXPECT_FALSE(captured(false, 0.601, 0.119, vdd));
    EXPECT_FALSE(captured(false, 0.599, 0.121, vdd));
}

TEST(Captured, NonFiniteLevelThrows)
{
    expect_reference_error([] { captured(true, nan, 1.2, 1.2); }, "not a finite number");
    expect_reference_error([] { captured(false, 0, infinity, 1.2); }, "not a finite number");
    expect_reference_error([] { captured(true, 0.6, 1.2, nan); }, "not a finite number");
}

// --- read_unseen

TEST(ReadUnseen, CommittedPointsInSiUnits)
{
    const gencase::UnseenPoints points = read_unseen(rb4x2 / "unseen.toml");
    ASSERT_EQ(points.delay.size(), 6u);
    ASSERT_EQ(points.constraint.size(), 6u);
    EXPECT_EQ(points.delay[0].place, "interior");
    EXPECT_NEAR(points.delay[0].first, 31.92 * ps, 1e-24);
    EXPECT_NEAR(points.delay[0].second, 56.163 * ff, 1e-27);
    EXPECT_EQ(points.constraint[0].place, "interior");
    EXPECT_NEAR(points.constraint[0].first, 208.61 * ps, 1e-24);
    EXPECT_NEAR(points.constraint[0].second, 534.85 * ps, 1e-24);
    EXPECT_EQ(points.delay[5].place, "widest_interval");
    EXPECT_NEAR(points.axes.delay_load.back(), 604.499 * ff, 1e-27);
    EXPECT_NEAR(points.axes.data_slew[1], 516.36 * ps, 1e-24);
}

TEST(ReadUnseen, MissingOrGarbledFileThrowsNamingIt)
{
    const TempFolder folder;
    const std::string committed = read_text(rb4x2 / "unseen.toml");
    const fs::path missing = folder.path() / "missing.toml";
    expect_reference_error([&] { read_unseen(missing); }, missing.string());

    const std::vector<std::pair<std::string, std::string>> garbles = {
        {"load_ff = 56.163", "load_ff = = 56.163"},                  // not TOML
        {"load_ff = 56.163", "load_ff = -56.163"},                   // negative
        {"slew_ps = 31.92", "slew_ps = \"31.92\""},                  // text
        {"place = \"interior\"\nslew_ps = 31.92", "slew_ps = 31.92"},  // no place
        {"load_ff = 56.163", "load_ff = 56.163\ndrive = 2"},         // unknown key
        {"data_slew_ps = [18.6, 516.36, 1263, 2507.4]\n", ""},        // no [axes] array
    };
    for (std::size_t i = 0; i < garbles.size(); ++i) {
        const fs::path file = folder.path() / fmt::format("unseen_{}.toml", i);
        write_text(file, replaced(committed, garbles[i].first, garbles[i].second));
        expect_reference_error([&] { read_unseen(file); }, file.string());
    }
}

// --- read_probes

const fs::path rb4x2_probes = source / "tests" / "cases" / "rb4x2_probes.toml";

TEST(ReadProbes, CommittedPointInSiUnits)
{
    const ProbePoints points = read_probes(rb4x2_probes);
    ASSERT_EQ(points.delay.size(), 2u);
    EXPECT_TRUE(points.constraint.empty());
    EXPECT_EQ(points.delay[0].place, "first_load_interval");
    EXPECT_NEAR(points.delay[0].first, 2200 * ps, 1e-24);
    EXPECT_NEAR(points.delay[0].second, 8 * ff, 1e-27);
    EXPECT_EQ(points.delay[1].place, "first_slew_and_load_interval");
    EXPECT_NEAR(points.delay[1].first, 30 * ps, 1e-24);
    EXPECT_NEAR(points.delay[1].second, 8 * ff, 1e-27);
}

TEST(ReadProbes, ConstraintPointsAloneAreAProbeFile)
{
    const TempFolder folder;
    const fs::path file = folder.path() / "probes.toml";
    write_text(file, "[[constraint]]\nplace = \"p\"\ndata_slew_ps = 40\nclock_slew_ps = 60\n");
    const ProbePoints points = read_probes(file);
    EXPECT_TRUE(points.delay.empty());
    ASSERT_EQ(points.constraint.size(), 1u);
    EXPECT_NEAR(points.constraint[0].first, 40 * ps, 1e-24);
    EXPECT_NEAR(points.constraint[0].second, 60 * ps, 1e-24);
}

TEST(ReadProbes, MissingOrGarbledFileThrowsNamingIt)
{
    const TempFolder folder;
    const std::string committed = read_text(rb4x2_probes);
    const fs::path missing = folder.path() / "missing.toml";
    expect_reference_error([&] { read_probes(missing); }, missing.string());

    const std::vector<std::pair<std::string, std::string>> garbles = {
        {"load_ff = 8", "load_ff = = 8"},                             // not TOML
        {"load_ff = 8", "load_ff = 0"},                               // not positive
        {"slew_ps = 2200", "slew_ps = \"2200\""},                     // text
        {"place = \"first_load_interval\"\n", ""},                     // no place
        {"load_ff = 8", "load_ff = 8\ndrive = 2"},                    // unknown key of a point
        {"[[delay]]", "seed = 1\n[[delay]]"},                         // unknown key of the file
        {committed.substr(committed.find("[[delay]]")), "delay = []\n"},  // an empty list
    };
    for (std::size_t i = 0; i < garbles.size(); ++i) {
        const fs::path file = folder.path() / fmt::format("probes_{}.toml", i);
        write_text(file, replaced(committed, garbles[i].first, garbles[i].second));
        expect_reference_error([&] { read_probes(file); }, file.string());
    }
    const fs::path empty = folder.path() / "empty.toml";
    write_text(empty, "# no point\n");
    expect_reference_error([&] { read_probes(empty); }, empty.string());
}

// --- read_macro_tables

// a two-bit bus Q with a bus-level CLK to Q cell_rise and Q[1]'s own; Q[0] has a pin group of its
// own, without timing, only when asked
std::string bus_liberty(bool q0_pin_group, const std::string& q1_values = "\"0.5, 0.6\", \"0.7, 0.8\"")
{
    auto timing = [](const std::string& values) {
        return "timing () {\n"
               "  related_pin : \"CLK\" ;\n"
               "  timing_type : rising_edge ;\n"
               "  cell_rise (delay_2x2) {\n"
               "    index_1 (\"0.01, 0.1\") ;\n"
               "    index_2 (\"0.001, 0.01\") ;\n"
               "    values (" + values + ") ;\n"
               "  }\n"
               "}\n";
    };
    return "library (judged) {\n"
           "delay_model : table_lookup ;\n"
           "time_unit : \"1ns\" ;\n"
           "capacitive_load_unit (1, pf) ;\n"
           "cell (blk) {\n"
           "type (bus_Q) {\n"
           "  base_type : array ;\n"
           "  data_type : bit ;\n"
           "  bit_width : 2 ;\n"
           "  bit_from : 1 ;\n"
           "  bit_to : 0 ;\n"
           "  downto : true ;\n"
           "}\n"
           "pin (CLK) {\n"
           "  direction : input ;\n"
           "}\n"
           "bus (Q) {\n"
           "bus_type : bus_Q ;\n"
           "direction : output ;\n" +
           timing("\"0.1, 0.2\", \"0.3, 0.4\"") + "pin (Q[1]) {\n" + timing(q1_values) + "}\n" +
           (q0_pin_group ? "pin (Q[0]) {\n  direction : output ;\n}\n" : "") +
           "}\n"
           "}\n"
           "}\n";
}

void expect_cell_rise(const MacroTables& tables, const std::string& pin, const std::vector<double>& values_ns)
{
    const charlib::Table2D* table = tables.table(pin, "CLK", "rising_edge", "cell_rise");
    ASSERT_NE(table, nullptr) << pin << " has no CLK to Q cell_rise";
    ASSERT_EQ(table->index_1.size(), 2u) << pin;
    ASSERT_EQ(table->index_2.size(), 2u) << pin;
    EXPECT_DOUBLE_EQ(table->index_1[1], 0.1e-9) << pin;
    EXPECT_DOUBLE_EQ(table->index_2[1], 0.01e-12) << pin;
    ASSERT_EQ(table->values.size(), values_ns.size()) << pin;
    for (std::size_t i = 0; i < values_ns.size(); ++i)
        EXPECT_DOUBLE_EQ(table->values[i], values_ns[i] * 1e-9) << pin << " value " << i;
}

TEST(ReadMacroTables, BitsOwnTableWinsAndTheOtherBitTakesTheBus)
{
    const TempFolder folder;
    const fs::path file = folder.path() / "judged.lib";
    write_text(file, bus_liberty(true));
    const MacroTables tables = read_macro_tables(file, "blk");
    EXPECT_EQ(tables.time_unit, 1e-9);
    EXPECT_EQ(tables.capacitance_unit, 1e-12);
    expect_cell_rise(tables, "Q[1]", {0.5, 0.6, 0.7, 0.8});
    expect_cell_rise(tables, "Q[0]", {0.1, 0.2, 0.3, 0.4});
    EXPECT_TRUE(tables.has("Q[0]", "CLK", "rising_edge"));
    EXPECT_FALSE(tables.has("Q", "CLK", "rising_edge"));
}

// A bus's timing belongs to every bit of its bus_type, whether the bit has a pin group or not
TEST(ReadMacroTables, BitWithoutPinGroupTakesTheBus)
{
    const TempFolder folder;
    const fs::path file = folder.path() / "judged.lib";
    write_text(file, bus_liberty(false));
    const MacroTables tables = read_macro_tables(file, "blk");
    expect_cell_rise(tables, "Q[1]", {0.5, 0.6, 0.7, 0.8});
    EXPECT_NE(tables.table("Q[0]", "CLK", "rising_edge", "cell_rise"), nullptr)
        << "Q[0] has no pin group of its own, and read_macro_tables gives it none of the bus's timing, "
           "though bus_Q makes it a bit of Q";
}

TEST(ReadMacroTables, WrongCountOfValuesThrows)
{
    const TempFolder folder;
    const fs::path file = folder.path() / "judged.lib";
    write_text(file, bus_liberty(true, "\"0.5, 0.6\", \"0.7\""));
    expect_reference_error([&] { read_macro_tables(file, "blk"); }, "3 values for a 2 by 2 grid");
    expect_reference_error([&] { read_macro_tables(file, "blk"); }, file.string());
    expect_reference_error([&] { read_macro_tables(folder.path() / "missing.lib", "blk"); }, "missing.lib");
}

// --- listed_timings, implied_timings and mapped_load

TEST(ListedTimings, OnlyRowsOfTheCornerAndBlock)
{
    const TempFolder folder;
    const fs::path pending = folder.path() / "pending";
    write_text(pending, "# open items\n"
                        "plan:reference                                      not built yet\n"
                        "macro:slow/rb4x2/Q[0]/CLK/rising_edge               another corner\n"
                        "macro:typ/rb8x3/Q[0]/CLK/rising_edge                another block\n"
                        "macro:typ/rb4x2x/Q[2]/CLK/rising_edge               a block whose name starts as ours\n"
                        "macro:typ/rb4x2/Q[1]/OE_N/three_state_disable       ours\n"
                        "macro:typ/rb4x2/CLK/CLK/min_pulse_width/rise_constraint  ours, with its table\n");
    EXPECT_EQ(listed_timings(pending, "typ", "rb4x2"),
              (std::set<std::string>{"Q[1]/OE_N/three_state_disable", "CLK/CLK/min_pulse_width/rise_constraint"}));
    EXPECT_TRUE(listed_timings(fs::path(), "typ", "rb4x2").empty());
}

TEST(ListedTimings, ShortRowOrMissingFileThrows)
{
    const TempFolder folder;
    const fs::path pending = folder.path() / "pending";
    write_text(pending, "macro:typ/rb4x2/Q[1]/OE_N/three_state_disable  ours\n"
                        "macro:typ/rb4x2/Q[1]/CLK  too short\n");
    expect_reference_error([&] { listed_timings(pending, "typ", "rb4x2"); }, "macro:typ/rb4x2/Q[1]/CLK");
    expect_reference_error([&] { listed_timings(folder.path() / "none", "typ", "rb4x2"); }, "none");
    write_text(pending, "macro:typ/rb4x2/Q[1]/CLK/rising_edge/cell_rise/extra  too long\n");
    expect_reference_error([&] { listed_timings(pending, "typ", "rb4x2"); }, "more parts than a table");
}

TEST(ImpliedTimings, FourDataBitsAndTwoAddressBits)
{
    const std::vector<std::string> arcs = implied_timings(4, 2);
    // six a data bit, four an address bit, WE, SI and SE, SO, RESET_B and three pulse widths
    EXPECT_EQ(arcs.size(), 4u * 6 + 2 * 4 + 3 * 2 + 2 + 2 + 3);
    EXPECT_EQ(std::set<std::string>(arcs.begin(), arcs.end()).size(), arcs.size());
    for (const char* arc : {"Q[3]/OE_N/three_state_disable", "D[0]/CLK/hold_rising", "AQ[1]/A[1]/combinational",
                            "A[0]/ALE/setup_falling", "SE/CLK/setup_rising", "RESET_B/CLK/removal_rising",
                            "ALE/ALE/min_pulse_width", "SO/RESET_B/clear"})
        EXPECT_NE(std::find(arcs.begin(), arcs.end(), arc), arcs.end()) << arc;
    EXPECT_EQ(std::find(arcs.begin(), arcs.end(), "Q[4]/CLK/rising_edge"), arcs.end());
}

// AQ's load axis against the seed axis of the unseen points: the interval at the same share of
// the axis, the last one kept last, at the same fraction of it
TEST(MappedLoad, SameIntervalShareAndFractionOnAnAxisWithOtherEnds)
{
    const std::vector<double> seed = {5.4993 * ff, 51.2993 * ff, 82.4993 * ff, 134.099 * ff,
                                      220.499 * ff, 364.499 * ff, 604.499 * ff};
    const std::vector<double> aq = {1 * ff, 12.2 * ff, 23.4 * ff, 39 * ff, 64.8 * ff, 108 * ff, 180 * ff, 300 * ff};
    // 56.163 fF is 15.6 percent into the seed's second interval, which maps to AQ's second
    const double fraction = (56.163 - 51.2993) / (82.4993 - 51.2993);
    EXPECT_NEAR(mapped_load(56.163 * ff, seed, aq), (12.2 + fraction * (23.4 - 12.2)) * ff, 1e-21);
    // the last interval of the seed stays the last of AQ
    const double last = (541.418 - 364.499) / (604.499 - 364.499);
    EXPECT_NEAR(mapped_load(541.418 * ff, seed, aq), (180 + last * (300 - 180)) * ff, 1e-21);
    // the fourth seed interval (3 of 6) lies at 3.5 of AQ's 7 and rounds to AQ's fifth
    EXPECT_NEAR(mapped_load(177.299 * ff, seed, aq), (64.8 + 0.5 * (108 - 64.8)) * ff, 1e-20);
    // an axis with the seed's ends takes the load as it is, interior or last interval
    const std::vector<double> own = {5.4993 * ff, 16.9493 * ff, 28.3993 * ff, 51.2993 * ff, 82.4993 * ff,
                                     134.099 * ff, 220.499 * ff, 364.499 * ff, 604.499 * ff};
    EXPECT_DOUBLE_EQ(mapped_load(56.163 * ff, seed, own), 56.163 * ff);
    EXPECT_DOUBLE_EQ(mapped_load(541.418 * ff, seed, own), 541.418 * ff);
    expect_reference_error([&] { mapped_load(700 * ff, seed, aq); }, "outside the seed axis");
    expect_reference_error([&] { mapped_load(1 * ff, {}, aq); }, "fewer than two points");
    expect_reference_error([&] { mapped_load(10 * ff, seed, {1 * ff}); }, "fewer than two points");
}

// a figure just past its bound on each side, the fastest state's figure gating nothing
TEST(FiguresOutsideBounds, JustPastEachBoundAndGarbledLines)
{
    EXPECT_TRUE(figures_outside_bounds("clock_q0_pct = 100.000\nmissing_arcs = 0\nsetup_d0_failed_pairs = 0\n").empty());
    EXPECT_EQ(figures_outside_bounds("clock_q0_pct = 100.001\nclock_q1_pct = 99.999\n"),
              std::vector<std::string>{"clock_q0_pct"});
    EXPECT_TRUE(figures_outside_bounds("clock_q0_fastest_pct = 250\n").empty());
    EXPECT_EQ(figures_outside_bounds("hold_d2_failed_pairs = 1\nunrealisable_nets = 0\nmissing_arcs = 1\n"),
              (std::vector<std::string>{"hold_d2_failed_pairs", "missing_arcs"}));
    expect_reference_error([] { figures_outside_bounds("clock_q0_pct 12\n"); }, "does not read");
    expect_reference_error([] { figures_outside_bounds("clock_q0_pct = nan\n"); }, "does not read");
    expect_reference_error([] { figures_outside_bounds("clock_q0_pct = 12 ps\n"); }, "does not read");
}

// --- run_reference

ReferenceOptions options_in(const TempFolder& folder, const std::vector<std::string>& benches)
{
    ReferenceOptions options;
    options.kit_name = "ihp-sg13g2";
    options.case_folder = rb4x2;
    options.liberty = source / "lib" / "rb4x2_typ.lib";
    options.cell_library = source / "lib" / "sg13g2_cibank_typ.lib";
    options.pending = source / "signoff" / "pending";
    options.work = folder.path() / "work";
    options.cache = folder.path() / "cache";
    options.decks = source / "decks";
    options.jobs = 2;
    options.benches = benches;
    options.sample = true;
    return options;
}

// the run stops with a message holding every text, and prints no figure
void expect_stop(const ReferenceOptions& options, const std::vector<std::string>& texts)
{
    std::ostringstream out, log;
    try {
        run_reference(options, out, log);
        ADD_FAILURE() << "the run did not stop; it printed\n" << out.str();
    } catch (const std::exception& error) {
        for (const std::string& text : texts)
            EXPECT_NE(std::string(error.what()).find(text), std::string::npos) << error.what();
    }
    EXPECT_EQ(out.str(), "");
}

TEST(RunReference, MissingNetlistStops)
{
    const TempFolder folder;
    ReferenceOptions options = options_in(folder, {"structure"});
    options.netlist = folder.path() / "missing.sp";
    expect_stop(options, {"missing.sp"});
}

TEST(RunReference, GarbledUnseenPointsStop)
{
    const TempFolder folder;
    const fs::path copy = folder.path() / "rb4x2";
    fs::copy(rb4x2, copy, fs::copy_options::recursive);
    write_text(copy / "unseen.toml", replaced(read_text(rb4x2 / "unseen.toml"), "slew_ps = 31.92", "slew_ps = 31.92.1"));
    ReferenceOptions options = options_in(folder, {"structure"});
    options.case_folder = copy;
    expect_stop(options, {(copy / "unseen.toml").string()});
}

TEST(RunReference, UnknownBenchStops)
{
    const TempFolder folder;
    expect_stop(options_in(folder, {"structure", "nokind"}), {"no bench nokind"});
}

// The judged Liberty without A[1]'s hold, which signoff/pending does not list
TEST(RunReference, ArcMissingFromTheLibertyIsCountedAndStopsItsBench)
{
    const TempFolder folder;
    const std::string text = read_text(source / "lib" / "rb4x2_typ.lib");
    const std::size_t pin = text.find("pin (A[1])");
    ASSERT_NE(pin, std::string::npos);
    const std::size_t start = text.find("timing () {", pin);
    std::size_t end = text.find('{', start) + 1;
    for (int depth = 1; depth > 0; ++end)
        depth += text[end] == '{' ? 1 : text[end] == '}' ? -1 : 0;
    ASSERT_NE(text.substr(start, end - start).find("timing_type : hold_falling"), std::string::npos);
    const fs::path judged = folder.path() / "rb4x2_typ.lib";
    write_text(judged, text.substr(0, start) + text.substr(end));

    ReferenceOptions options = options_in(folder, {"structure"});
    options.liberty = judged;
    std::ostringstream out, log;
    run_reference(options, out, log);
    EXPECT_EQ(out.str(), "unrealisable_nets = 0\nmissing_arcs = 1\n");
    EXPECT_NE(log.str().find("A[1]/ALE/hold_falling"), std::string::npos) << log.str();

    options.benches = {"structure", "address"};
    expect_stop(options, {"A[1] hold_falling"});
}

// a copy of the deck templates with one line of reference.sp.in replaced
fs::path decks_with(const TempFolder& folder, const std::string& from, const std::string& to)
{
    const fs::path decks = folder.path() / "decks";
    write_text(decks / "reference.sp.in", replaced(read_text(source / "decks" / "reference.sp.in"), from, to));
    fs::copy_file(source / "decks" / "reference_pull.sp.in", decks / "reference_pull.sp.in");
    return decks;
}

TEST(RunReference, FailedNgspiceRunStopsNamingTheDeck)
{
    const TempFolder folder;
    ReferenceOptions options = options_in(folder, {"structure", "latch"});
    options.decks = decks_with(folder, "Xdut {ports} {block}", "Xdut {ports} {block}_nokind");
    expect_stop(options, {(options.work / "runs" / "latch.p1.even" / "deck.sp").string(), "rb4x2_nokind"});
}

TEST(RunReference, MeasureWithoutCrossingStopsNamingTheDeck)
{
    const TempFolder folder;
    ReferenceOptions options = options_in(folder, {"structure", "latch"});
    // every edge of the bench comes after the end of this run
    options.decks = decks_with(folder, "tran {step} {stop}", "tran {step} 50p\n* the bench would stop at {stop}");
    expect_stop(options, {(options.work / "runs" / "latch.p1.odd" / "deck.sp").string(), "tin_a0"});
}

TEST(RunReference, ProbesAloneWithoutAProbeFileStop)
{
    const TempFolder folder;
    ReferenceOptions options = options_in(folder, {"structure"});
    options.probes_alone = true;
    expect_stop(options, {"no probe file"});
}

TEST(RunReference, ProbeFileWithoutPointsOfTheBenchsKindStops)
{
    const TempFolder folder;
    const fs::path file = folder.path() / "probes.toml";
    write_text(file, "[[constraint]]\nplace = \"p\"\ndata_slew_ps = 40\nclock_slew_ps = 60\n");
    ReferenceOptions options = options_in(folder, {"latch"});
    options.probes = file;
    options.probes_alone = true;
    expect_stop(options, {"no point of this bench's kind"});
}

// A probe point is numbered after the six unseen points. Alone it is the only point that runs,
// and without --probes-alone CI's sample runs its unseen point alone: the failing deck that the
// run names shows which ran first.
TEST(RunReference, ProbePointIsNumberedAfterTheUnseenPoints)
{
    const TempFolder folder;
    ReferenceOptions options = options_in(folder, {"latch"});
    options.decks = decks_with(folder, "Xdut {ports} {block}", "Xdut {ports} {block}_nokind");
    options.probes = rb4x2_probes;
    options.probes_alone = true;
    expect_stop(options, {(options.work / "runs" / "latch.p7.even" / "deck.sp").string()});
    options.probes_alone = false;
    options.work = folder.path() / "work_sample";
    expect_stop(options, {(options.work / "runs" / "latch.p1.even" / "deck.sp").string()});
}

// --- second simulations

// the first rising crossing of `level` in a sampled waveform
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level)
{
    for (std::size_t i = 1; i < time.size(); ++i)
        if (value[i - 1] < level && value[i] >= level)
            return time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]);
    throw std::runtime_error(fmt::format("no rising crossing of {} V", level));
}

// a measure as a run of the bench printed it
double printed(const fs::path& run, const std::string& name)
{
    std::istringstream text(read_text(run / "output.txt"));
    for (std::string line; std::getline(text, line);) {
        std::istringstream words(line);
        std::string first, equals;
        double value = 0;
        if (words >> first >> equals >> value && first == name && equals == "=")
            return value;
    }
    throw std::runtime_error(fmt::format("{} printed no {}", run.string(), name));
}

// The flat disable bench at CI's sample point against a deck of Q[0]'s read port alone. The bench
// runs with a line added to its deck that writes the OE_N port and read_port_0's own TE_B pin. In
// the second deck a sg13g2_ebufn_2 with A high takes that TE_B waveform and drives wire_Q_0 of the
// flat netlist into the point's load and the 20 kOhm pull to ground. A second, disabled one starts
// at the held level and shows the pull alone. The delay is the 10 percent move from the OE_N port's
// crossing less the pull alone, as the bench defines it, and must agree with the bench's within
// the arcs' bound of 5 percent or 2 ps.
TEST(SecondSimulation, DisableOfOneBitAgreesWithTheFlatBench)
{
    const TempFolder folder;
    // CI's sample keeps the disable arcs, which signoff/pending leaves out of the macro
    ReferenceOptions options = options_in(folder, {"disable"});
    options.liberty = source / "lib" / "sample" / "rb4x2_typ.lib";
    options.pending.clear();
    options.decks = decks_with(folder, "tran {step} {stop}",
                               "tran {step} {stop}\nset wr_singlescale\n"
                               "wrdata waves.txt v(p_oe_n) v(xdut.read_port_0_te_b)");
    std::ostringstream out, log;
    run_reference(options, out, log);

    // the bench's cell_fall of Q[0] at point 1
    std::smatch found;
    const std::string log_text = log.str();
    ASSERT_TRUE(std::regex_search(log_text, found,
                                  std::regex(R"(disable_q0: cell_fall at point 1 )"
                                             R"(\([^)]*\): table ([-0-9.]+) ps, slowest ([-0-9.]+) ps)")))
        << log_text;
    const double table = std::stod(found[1]) * ps, flat = std::stod(found[2]) * ps;

    // OE_N at the port and at read_port_0:TE_B in the run where Q[0] holds 1
    std::ifstream waves(options.work / "runs" / "disable.p1.odd" / "waves.txt");
    ASSERT_TRUE(waves) << "the flat run wrote no waves.txt";
    std::vector<double> time, port, pin;
    for (double t, p, e; waves >> t >> p >> e;) {
        time.push_back(t);
        port.push_back(p);
        pin.push_back(e);
    }
    ASSERT_GT(time.size(), 100u);
    const double vdd = 1.2, half = vdd / 2;
    const double port_time = crossing(time, port, half);
    const double pin_time = crossing(time, pin, half);

    // TE_B from 200 ps before the port's edge until 1.5 ns after it
    std::string te_b = fmt::format("PWL(0 {}", spice_number(pin.front()));
    for (std::size_t i = 0, count = 0; i < time.size(); ++i)
        if (time[i] > port_time - 200 * ps && time[i] < port_time + 1.5e-9)
            te_b += (++count % 6 == 0 ? "\n+ " : " ") + spice_number(time[i]) + " " + spice_number(pin[i]);
    te_b += ")";

    const gencase::UnseenPoint point = read_unseen(rb4x2 / "unseen.toml").delay.at(0);
    const double load = point.second;
    const std::string deck = fmt::format(R"(* cibank second simulation of the Q[0] disable arc
.include {header}
.include {netlist}
.param held=0
VDD vdd 0 1.2
VSS vss 0 0
VHI hi 0 1.2
VTE te 0 {te_b}
XD z vdd te vdd vss sg13g2_ebufn_2
XWD z q wire_Q_0
RD q 0 20k
CD q 0 {load}
XP zp vdd hi vdd vss sg13g2_ebufn_2
XWP zp p wire_Q_0
RP p 0 20k
CP p 0 {load}
.ic v(p)='held'
.control
set num_threads=1
set numdgt=10
op
let v = v(q)
alterparam held = $&v
reset
tran 2p {stop}
echo cibank_point 0
meas tran held_q find v(q) at={before}
let target = held_q - 0.12
meas tran moved when v(q)=$&target fall=1 td={before}
meas tran pull when v(p)=$&target fall=1
meas tran te_b when v(te)=0.6 rise=1
echo cibank_done
.endc
.end
)",
                                         fmt::arg("header", (options.work / "header.spice").string()),
                                         fmt::arg("netlist", (options.work / "rb4x2.sp").string()),
                                         fmt::arg("te_b", te_b), fmt::arg("load", spice_number(load)),
                                         fmt::arg("stop", spice_number(port_time + 2e-9)),
                                         fmt::arg("before", spice_number(port_time - 100 * ps)));
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    spice::Runner runner(kit, folder.path() / "second", folder.path() / "cache", 1);
    const spice::PointResult second =
        runner.run({{"disable_q0", deck, {"held_q", "moved", "pull", "te_b"}, 1}}).at(0).points.at(0);

    const double moved = second.at("moved") - port_time;
    const fs::path runs = options.work / "runs";
    const double bench_moved = printed(runs / "disable.p1.odd", "moved_q0") - printed(runs / "disable.p1.odd", "tin");
    const double bench_pull = printed(runs / "disable.p1.odd.pull", "pull_q0");

    std::cout << fmt::format("Q[0] disable cell_fall at {:.2f} ps and {:.3f} fF: table {:.2f} ps, flat bench {:.2f} ps, "
                             "read port alone {:.2f} ps; TE_B {:.2f} ps after the port in the flat run and {:.2f} ps in "
                             "the second deck, held {:.4f} V\n",
                             point.first / ps, load / ff, table / ps, flat / ps, (moved - second.at("pull")) / ps,
                             (pin_time - port_time) / ps, (second.at("te_b") - port_time) / ps, second.at("held_q"));
    EXPECT_LE(std::abs(moved - second.at("pull") - flat), std::max(0.05 * std::abs(flat), 2 * ps))
        << fmt::format("the read port alone does not give the flat bench's disable delay: the 10 percent move from "
                       "the port takes {:.2f} ps in the flat run and {:.2f} ps in the second deck, the pull alone "
                       "{:.2f} ps in the bench's pull deck and {:.2f} ps in the second deck",
                       bench_moved / ps, moved / ps, bench_pull / ps, second.at("pull") / ps);
}

// The flop's push-out rule on storage_1, applied by a testbench of this file to the flat netlist
class FlatPair {
public:
    FlatPair() : kit_(kit::Kit::open("ihp-sg13g2")), setup_(charlib::corner_setup(kit_, kit::find_corner("typ")))
    {
        netlist_ = folder_.path() / "rb4x2.sp";
        write_flat_netlist(rb4x2, kit_, "typ", netlist_);
        std::istringstream text(read_text(netlist_));
        for (std::string line; std::getline(text, line);)
            if (line.rfind(".subckt rb4x2 ", 0) == 0) {
                std::istringstream fields(line.substr(14));
                for (std::string port; fields >> port;)
                    ports_.push_back(port);
            }
        runner_ = std::make_unique<spice::Runner>(kit_, folder_.path() / "runs", folder_.path() / "cache", 2);
    }

    double vdd() const { return setup_.vdd; }

    double ramp(double slew) const
    {
        const kit::Thresholds& t = setup_.header.thresholds;
        return charlib::ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    }

    std::string rise(double time, double slew) const
    {
        return fmt::format("PWL(0 0 {} 0 {} {})", spice_number(time - ramp(slew) / 2), spice_number(time + ramp(slew) / 2),
                           spice_number(vdd()));
    }

    // one run with CLK and D[1] given, WE high, RESET_B released at 100 ps, and 5 fF on each output
    spice::PointResult run(const std::string& name, const std::string& clock, const std::string& data,
                           const std::vector<std::pair<std::string, std::string>>& measures, double stop)
    {
        std::string sources, nodes, loads;
        for (const std::string& port : ports_) {
            if (port == "VDD" || port == "VSS") {
                nodes += port == "VDD" ? " vdd" : " vss";
                continue;
            }
            std::string node = "n_";
            for (char c : port)
                node += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
            nodes += " " + node;
            std::string wave = "0";
            if (port.rfind("Q[", 0) == 0 || port.rfind("AQ[", 0) == 0 || port == "SO") {
                loads += fmt::format("C{0} {0} 0 5f\n", node);
                continue;
            }
            if (port == "CLK")
                wave = clock;
            else if (port == "D[1]")
                wave = data;
            else if (port == "WE")
                wave = spice_number(vdd());
            else if (port == "RESET_B")
                wave = fmt::format("PWL(0 0 100p 0 130p {})", spice_number(vdd()));
            sources += fmt::format("V{0} {0} 0 {1}\n", node, wave);
        }
        spice::RunRequest request{name, "", {}, 1};
        std::string lines;
        for (const auto& [measure, line] : measures) {
            lines += "meas tran " + measure + " " + line + "\n";
            request.measures.push_back(measure);
        }
        request.deck_text = spice::DeckTemplate::load(source / "tests" / "cases" / "rb4x2_check.sp.in")
                                .render({{"mos_section", setup_.corner.mos_section},
                                         {"netlist", netlist_.string()},
                                         {"temperature", spice_number(setup_.temperature)},
                                         {"vdd", spice_number(vdd())},
                                         {"sources", sources},
                                         {"ports", nodes.substr(1)},
                                         {"loads", loads},
                                         {"step", "2p"},
                                         {"stop", spice_number(stop)},
                                         {"measures", lines}});
        return runner_->run({request}).at(0).points.at(0);
    }

private:
    TempFolder folder_{"cibank-reference-pair"};
    kit::Kit kit_;
    charlib::CornerSetup setup_;
    fs::path netlist_;
    std::vector<std::string> ports_;
    std::unique_ptr<spice::Runner> runner_;
};

// D[1]'s setup rise at CI's sample point (the second constraint point) of CI's committed sample,
// which keeps the D setup tables. The bench's pair, run with every bit and judged by `captured`,
// must separate as a pair of this file does, which moves D[1] alone and takes Q's end level 1 ns
// after the push-out limit.
TEST(SecondSimulation, SetupPairOfOneBitSeparatesAsTheFlatBench)
{
    const TempFolder folder;
    const fs::path sample = source / "lib" / "sample" / "rb4x2_typ.lib";
    const gencase::UnseenPoint point = read_unseen(rb4x2 / "unseen.toml").constraint.at(1);
    const MacroTables tables = read_macro_tables(sample, "rb4x2");
    const charlib::Table2D* table = tables.table("D[1]", "CLK", "setup_rising", "rise_constraint");
    ASSERT_NE(table, nullptr);
    const double setup = table->interpolate(point.first, point.second);

    // the pair of this file
    FlatPair block;
    const double clock_edge = 3.5e-9, half = block.vdd() / 2;
    const std::string clock = block.rise(clock_edge, point.second);
    const double after = clock_edge - block.ramp(point.second);
    const spice::PointResult reference = block.run(
        "reference", clock, block.rise(clock_edge - 1e-9 - block.ramp(point.first), point.first),
        {{"pin", fmt::format("when v(xdut.storage_1_clk)={} rise=1 td={}", spice_number(half), spice_number(after))},
         {"q", fmt::format("when v(xdut.storage_1_q)={} rise=1 td={}", spice_number(half), spice_number(after))}},
        clock_edge + 1.5e-9);
    const double delay = reference.at("q") - reference.at("pin");
    const double limit = reference.at("pin") + 1.1 * delay, end = limit + 1e-9;
    std::map<std::string, std::string> levels;
    const PairOutcome own = judge_pair(setup, [&](double separation) {
        const std::string side = separation > setup ? "safe" : "unsafe";
        const spice::PointResult run =
            block.run(side, clock, block.rise(clock_edge - separation, point.first),
                      {{"at_limit", fmt::format("find v(xdut.storage_1_q) at={}", spice_number(limit))},
                       {"at_end", fmt::format("find v(xdut.storage_1_q) at={}", spice_number(end))}},
                      end + 0.1e-9);
        levels[side] = fmt::format("{:.3f} V at the limit and {:.3f} V at the end", run.at("at_limit"), run.at("at_end"));
        return captured(true, run.at("at_limit"), run.at("at_end"), block.vdd());
    });
    std::cout << fmt::format("D[1] setup rise {:.2f} ps at D slew {:.2f} ps and CLK slew {:.2f} ps: storage_1 clock to Q "
                             "{:.2f} ps, its CLK pin {:.2f} ps after the port; 5 ps wider {}, 5 ps narrower {}: {}\n",
                             setup / ps, point.first / ps, point.second / ps, delay / ps,
                             (reference.at("pin") - clock_edge) / ps, levels.at("safe"), levels.at("unsafe"),
                             own.separates() ? "separates" : own.miss());

    // the bench's pair
    ReferenceOptions options = options_in(folder, {"setup"});
    options.liberty = sample;
    options.pending.clear();
    options.pins = {"D[1]"};
    std::ostringstream out, log;
    try {
        run_reference(options, out, log);
    } catch (const std::exception& error) {
        FAIL() << "the setup bench stops: " << error.what();
    }
    std::cout << out.str();
    const std::string log_text = log.str();
    const std::regex miss(R"(D\[1\] setup_rising rise at point 2: [-0-9.]+ ps does not separate, ([a-z ]+))");
    std::smatch found;
    const std::string bench = std::regex_search(log_text, found, miss) ? found[1].str() : "";
    EXPECT_EQ(bench, own.miss()) << "the bench's pair and this file's pair do not separate alike\n" << log_text;
}

}  // namespace
}  // namespace cibank::reference
