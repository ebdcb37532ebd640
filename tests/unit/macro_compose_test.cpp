// Load networks in the stage decks, stage tables, the largest of two receivers and the refined
// stage sweep
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/cells.h"
#include "gencase/cell_library.h"
#include "liberty/ast.h"
#include "kit/kit.h"
#include "macro/compose.h"
#include "macro/leave_out.h"
#include "macro/stage.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <regex>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace cibank::macro {
namespace {

namespace fs = std::filesystem;
using charlib::Table2D;
using cibank::test::TempFolder;

const fs::path source(CIBANK_SOURCE_DIR);
const double ps = 1e-12;
const double ff = 1e-15;

void expect_error_containing(const std::function<void()>& action, const std::string& text)
{
    cibank::test::expect_error_containing<std::exception>(action, text);
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

// load networks

const std::string combinational_deck = "* deck\n"
                                       "X1 in out vdd vss sg13g2_buf_8\n"
                                       "CL out 0 'cload'\n"
                                       ".end\n";

TEST(AttachLoad, PiPutsItsNearCapacitanceAtThePinAndTheLoadBehindItsResistance)
{
    const std::string deck = attach_load(combinational_deck, pi_load({1e-14, 250, 3e-14}));
    EXPECT_NE(deck.find("CL out 0 1e-14\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("RCL_pi out out_far 250\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("CL_far out_far 0 'cload'\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("X1 in out vdd vss sg13g2_buf_8\n"), std::string::npos) << deck;
}

TEST(AttachLoad, TreeMovesTheCellPinsToTheRootAndKeepsTheLoadAtThePort)
{
    StageLoad load;
    load.tree = true;
    load.elements = {{'R', "root", "t1", 5.15}, {'C', "t1", "0", 0.9 * ff}, {'R', "t1", "port", 5.15},
                     {'C', "port", "0", 0.5 * ff}};
    const std::string deck = attach_load(combinational_deck, load);
    EXPECT_NE(deck.find("X1 in out_root vdd vss sg13g2_buf_8\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("RCL_w0 out_root out_t1 5.15\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("CCL_w1 out_t1 0 9e-16\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("RCL_w2 out_t1 out 5.15\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("CL out 0 'cload'\n"), std::string::npos) << deck;
}

TEST(AttachLoad, DeckWithoutALoadCapacitorOrAPiWithoutResistanceIsRefused)
{
    expect_error_containing([] { attach_load("* deck\nX1 in out vdd vss sg13g2_buf_8\n.end\n", pi_load({1e-15, 10, 1e-15})); },
                            "no load capacitor");
    expect_error_containing([] { pi_load({1e-15, 0, 1e-15}); }, "no load");
    expect_error_containing([] { pi_load({1e-15, 10, 0}); }, "no load");
}

// stage tables

TEST(StageValue, OneLoadIsLinearOffTheGridAndInTheLastInterval)
{
    Table2D table;
    table.index_1 = {10 * ps, 30 * ps, 70 * ps};
    table.index_2 = {20 * ff};
    table.values = {100 * ps, 110 * ps, 150 * ps};
    EXPECT_NEAR(stage_value(table, 30 * ps, 20 * ff), 110 * ps, 1e-18);
    EXPECT_NEAR(stage_value(table, 20 * ps, 20 * ff), 105 * ps, 1e-18);
    EXPECT_NEAR(stage_value(table, 60 * ps, 20 * ff), 140 * ps, 1e-18);
    expect_error_containing([&] { stage_value(table, 71 * ps, 20 * ff); }, "outside");
    expect_error_containing([&] { stage_value(table, 5 * ps, 20 * ff); }, "outside");
    expect_error_containing([&] { stage_value(table, 30 * ps, 21 * ff); }, "one load");
}

TEST(StageValue, TwoLoadsAreBilinearOffTheGridInBothAxesAndInTheLastInterval)
{
    // corners all differ
    Table2D table;
    table.index_1 = {10 * ps, 30 * ps, 70 * ps};
    table.index_2 = {10 * ff, 50 * ff};
    table.values = {100 * ps, 180 * ps, 110 * ps, 200 * ps, 150 * ps, 260 * ps};
    EXPECT_NEAR(stage_value(table, 20 * ps, 30 * ff), (100 + 180 + 110 + 200) / 4.0 * ps, 1e-18);
    // last interval of index_1, a quarter along index_2
    const double low = 110 + (150 - 110) * 0.75, high = 200 + (260 - 200) * 0.75;
    EXPECT_NEAR(stage_value(table, 60 * ps, 20 * ff), (low * 0.75 + high * 0.25) * ps, 1e-18);
    expect_error_containing([&] { stage_value(table, 20 * ps, 60 * ff); }, "outside");
}

TEST(MergedAxis, CloseSeedsAreOnePointAndTheAxisSpansThemAll)
{
    const std::vector<double> axis = merged_axis({50 * ps, 10 * ps, 10.2 * ps, 49.9 * ps}, 0.5 * ps);
    ASSERT_EQ(axis.size(), 2u);
    EXPECT_DOUBLE_EQ(axis[0], 10 * ps);
    EXPECT_DOUBLE_EQ(axis[1], 50 * ps);
    EXPECT_EQ(merged_axis({10 * ps, 10.6 * ps}, 0.5 * ps).size(), 2u);
    EXPECT_EQ(merged_axis({10 * ps, 10.1 * ps}, 0.5 * ps).back(), 10.1 * ps);
    expect_error_containing([] { merged_axis({10 * ps, -1 * ps}, 0.5 * ps); }, "not positive");
    expect_error_containing([] { merged_axis({10 * ps, std::nan("")}, 0.5 * ps); }, "not positive");
}

// the larger of two receivers

TEST(LargestTable, EachPointTakesTheLargerInEitherOrder)
{
    Table2D gate, scan;
    gate.index_1 = scan.index_1 = {10 * ps, 20 * ps};
    gate.index_2 = scan.index_2 = {30 * ps, 40 * ps};
    gate.values = {5 * ps, -3 * ps, 7 * ps, 1 * ps};
    scan.values = {4 * ps, -1 * ps, 9 * ps, 1 * ps};
    const std::vector<double> expected = {5 * ps, -1 * ps, 9 * ps, 1 * ps};
    EXPECT_EQ(largest_table({gate, scan}).values, expected);
    EXPECT_EQ(largest_table({scan, gate}).values, expected);
    EXPECT_EQ(largest_table({scan}).values, scan.values);
    Table2D other = scan;
    other.index_2 = {30 * ps, 41 * ps};
    expect_error_containing([&] { largest_table({gate, other}); }, "different axes");
    expect_error_containing([] { largest_table({}); }, "no tables");
}

// interpolating in a refined stage sweep

TEST(StageSweep, InterpolationAtAnUnseenSlewAddsUnderTheTarget)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    TempFolder folder("cibank-stage");
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 4);
    StageRunner stages(kit, setup, runner, source / "decks");

    // sg13g2_buf_8 into a pi of a 600 um Metal2 trunk with two clock pins
    const rc::PiModel pi{20 * ff, 230, 40 * ff};
    const charlib::ArcSpec& arc = charlib::find_cell_spec("sg13g2_buf_8").arcs.front();
    StageRequest sweep{"sweep", "sg13g2_buf_8", arc, pi_load(pi), {40 * ps, 120 * ps, 400 * ps}, {pi.c2}};
    const StageResult result = stages.run({sweep}).at(0);
    EXPECT_LE(result.worst_midpoint_error, 1.0);
    EXPECT_FALSE(result.miss);

    // an unseen slew off every point of the axis
    const double unseen = 187.3 * ps;
    for (double point : result.tables.at("cell_rise").index_1)
        ASSERT_GT(std::abs(point - unseen), 1 * ps);
    StageRequest direct{"direct", "sg13g2_buf_8", arc, pi_load(pi), {unseen}, {pi.c2}, false};
    const StageResult at = stages.run({direct}).at(0);
    const double simulated = stage_value(at.tables.at("cell_rise"), unseen, pi.c2);
    const double interpolated = stage_value(result.tables.at("cell_rise"), unseen, pi.c2);
    std::cout << fmt::format("buf_8 into the pi at {:.1f} ps: {:.3f} ps simulated, {:.3f} ps interpolated\n",
                             unseen / ps, simulated / ps, interpolated / ps);
    EXPECT_LT(std::abs(simulated - interpolated), 0.2 * ps);
    EXPECT_GT(simulated, 20 * ps);
}

// The load axis of a stage into a tree, refined against the ngspice stand-in
// (tests/unit/ngspice_stand_in.sh), whose measures are linear in the load except for the knees
// that CIBANK_STAND_IN_KNEE adds: a knee of height B from load A to K misses the linear
// interpolation across an interval [A, 2K - A] by B / 2 at its midpoint K.
class LoadRefinement : public ::testing::Test {
protected:
    void SetUp() override
    {
        std::ofstream launcher(bin.path() / "ngspice");
        launcher << "#!/bin/sh\nexec /bin/sh '" << (source / "tests" / "unit" / "ngspice_stand_in.sh").string()
                 << "' \"$@\"\n";
        launcher.close();
        ASSERT_TRUE(launcher) << "cannot write the ngspice launcher";
        fs::permissions(bin.path() / "ngspice", fs::perms::owner_all | fs::perms::group_read | fs::perms::group_exec |
                                                    fs::perms::others_read | fs::perms::others_exec);
        const char* path = std::getenv("PATH");
        old_path = path ? path : "";
        ::setenv("PATH", (bin.path().string() + ":" + old_path).c_str(), 1);
        ASSERT_NE(fresh_runner().ngspice_version().find("ngspice stand-in of the cibank unit tests"), std::string::npos);
    }

    // A runner takes the environment when it is made, and its cache keys on the decks alone, so
    // each set of knees gets a runner and a cache of its own
    spice::Runner& fresh_runner()
    {
        ++count;
        runner.emplace(kit, folder.path() / fmt::format("runs{}", count), folder.path() / fmt::format("cache{}", count), 1);
        return *runner;
    }
    void TearDown() override
    {
        ::setenv("PATH", old_path.c_str(), 1);
        ::unsetenv("CIBANK_STAND_IN_KNEE");
    }

    // sg13g2_buf_8 into a two-segment tree, at the loads 1, 11 and 21 fF
    StageResult refine(const std::string& knees, std::vector<double> slews = {10 * ps, 60 * ps},
                       StageMethod method = {})
    {
        if (knees.empty())
            ::unsetenv("CIBANK_STAND_IN_KNEE");
        else
            ::setenv("CIBANK_STAND_IN_KNEE", knees.c_str(), 1);
        StageRunner stages(kit, setup, fresh_runner(), source / "decks", {}, method);
        StageRequest request{"tree", "sg13g2_buf_8", arc, tree(), std::move(slews), {1 * ff, 11 * ff, 21 * ff}, false,
                             true};
        return stages.run({request}).at(0);
    }

    static StageLoad tree()
    {
        StageLoad load;
        load.tree = true;
        load.elements = {{'R', "root", "t1", 50}, {'C', "t1", "0", 2 * ff}, {'R', "t1", "port", 50},
                         {'C', "port", "0", 1 * ff}};
        return load;
    }

    static std::string knee(const std::string& table, double height, double from, double to)
    {
        return fmt::format("{} {:.17g} {:.17g} {:.17g}", table, height, from, to);
    }

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const charlib::ArcSpec arc = charlib::find_cell_spec("sg13g2_buf_8").arcs.front();
    TempFolder bin{"cibank-stand-in-bin"};
    TempFolder folder{"cibank-load-refinement"};
    std::string old_path;
    std::optional<spice::Runner> runner;
    int count = 0;
};

TEST_F(LoadRefinement, LinearLoadsKeepTheAxis)
{
    const StageResult result = refine("");
    EXPECT_EQ(result.tables.at("cell_rise").index_2, (std::vector<double>{1 * ff, 11 * ff, 21 * ff}));
    EXPECT_LT(result.worst_load_midpoint_error, 1e-6);
    EXPECT_FALSE(result.load_miss);
}

// At a slew of 10 ps every table is under 40 ps, so its target is the 1 ps floor
TEST_F(LoadRefinement, KneeJustPastOnePicosecondSplitsTheFirstOrTheLastInterval)
{
    const StageResult first = refine(knee("cell_rise", 2.04 * ps, 1 * ff, 6 * ff));
    EXPECT_EQ(first.tables.at("cell_rise").index_2.size(), 4u);
    EXPECT_NEAR(first.tables.at("cell_rise").index_2.at(1), 6 * ff, 1e-21);
    EXPECT_FALSE(first.load_miss);
    // the two halves of the knee are straight
    EXPECT_LT(first.worst_load_midpoint_error, 1e-6);

    const StageResult last = refine(knee("cell_fall", 2.04 * ps, 11 * ff, 16 * ff));
    EXPECT_EQ(last.tables.at("cell_fall").index_2.size(), 4u);
    EXPECT_NEAR(last.tables.at("cell_fall").index_2.at(2), 16 * ff, 1e-21);
    // every table shares the refined axis
    EXPECT_EQ(last.tables.at("cell_rise").index_2, last.tables.at("cell_fall").index_2);

    const StageResult under = refine(knee("cell_rise", 1.96 * ps, 1 * ff, 6 * ff));
    EXPECT_EQ(under.tables.at("cell_rise").index_2.size(), 3u);
    EXPECT_NEAR(under.worst_load_midpoint_error, 0.98, 1e-6);
    EXPECT_FALSE(under.load_miss);
}

// At a slew of 1 ns cell_rise is several hundred picoseconds, and 2.5 percent of it is the target
TEST_F(LoadRefinement, KneeJustPastTwoAndAHalfPercentOfALargeDelaySplits)
{
    const StageResult plain = refine("", {1000 * ps});
    const Table2D& table = plain.tables.at("cell_rise");
    // the least delay at the midpoint load sets the least target
    const double base = stage_value(table, table.index_1.front(), 6 * ff);
    ASSERT_GT(0.025 * base, 4 * ps);
    // a knee of B misses by B / 2 against a target of 2.5 percent of base + B
    auto height = [&](double ratio) { return 2 * ratio * 0.025 * base / (1 - 2 * ratio * 0.025); };
    const StageResult past = refine(knee("cell_rise", height(1.02), 1 * ff, 6 * ff), {1000 * ps});
    EXPECT_EQ(past.tables.at("cell_rise").index_2.size(), 4u);
    const StageResult under = refine(knee("cell_rise", height(0.98), 1 * ff, 6 * ff), {1000 * ps});
    EXPECT_EQ(under.tables.at("cell_rise").index_2.size(), 3u);
    EXPECT_NEAR(under.worst_load_midpoint_error, 0.98, 1e-3);
}

TEST_F(LoadRefinement, WorstMidpointNamesTheLargerInEitherOrder)
{
    const std::string rise = knee("cell_rise", 1.6 * ps, 1 * ff, 6 * ff), fall = knee("cell_fall", 1.2 * ps, 11 * ff, 16 * ff);
    const StageResult a = refine(rise + ";" + fall);
    EXPECT_NEAR(a.worst_load_midpoint_error, 0.8, 1e-6);
    EXPECT_EQ(a.worst_load_midpoint.rfind("cell_rise at", 0), 0u) << a.worst_load_midpoint;
    const StageResult b = refine(knee("cell_rise", 1.2 * ps, 1 * ff, 6 * ff) + ";" + knee("cell_fall", 1.6 * ps, 11 * ff, 16 * ff));
    EXPECT_NEAR(b.worst_load_midpoint_error, 0.8, 1e-6);
    EXPECT_EQ(b.worst_load_midpoint.rfind("cell_fall at", 0), 0u) << b.worst_load_midpoint;
}

TEST_F(LoadRefinement, AxisAtItsCapWithAMidpointOverTargetIsAMiss)
{
    StageMethod method;
    method.load_axis_cap = 3;
    const StageResult result = refine(knee("cell_rise", 4 * ps, 1 * ff, 6 * ff), {10 * ps, 60 * ps}, method);
    EXPECT_EQ(result.tables.at("cell_rise").index_2.size(), 3u);
    EXPECT_TRUE(result.load_miss);
    EXPECT_NEAR(result.worst_load_midpoint_error, 2.0, 1e-6);
}

// Under the cell library's rule a knee in the load splits its interval as it does under the
// load rule, and the slew axis is refined too: cell_rise bends in the ramp (1.1e8 r r), which
// splits slew intervals over 100 ps until each holds the target
TEST_F(LoadRefinement, LibraryRuleRefinesTheLoadsAndTheSlews)
{
    ::setenv("CIBANK_STAND_IN_KNEE", knee("cell_rise", 2.04 * ps, 1 * ff, 6 * ff).c_str(), 1);
    StageRunner stages(kit, setup, fresh_runner(), source / "decks");
    StageRequest request{"grid", "sg13g2_buf_8", arc, tree(), {10 * ps, 1000 * ps}, {1 * ff, 11 * ff, 21 * ff}, false, false};
    request.library_rule = true;
    const StageResult result = stages.run({request}).at(0);
    const Table2D& table = result.tables.at("cell_rise");
    EXPECT_NEAR(table.index_2.at(1), 6 * ff, 1e-21);
    EXPECT_GT(table.index_1.size(), 2u);
    EXPECT_TRUE(result.grid_misses.empty());
    EXPECT_LE(result.worst_midpoint_error, 1.0);
    // every table shares the grid
    EXPECT_EQ(result.tables.at("fall_transition").index_1, table.index_1);
    EXPECT_EQ(result.tables.at("fall_transition").index_2, table.index_2);
}

TEST_F(LoadRefinement, StageThatCannotRefineItsLoadsIsRefused)
{
    StageRunner stages(kit, setup, fresh_runner(), source / "decks");
    const rc::PiModel pi{2 * ff, 100, 3 * ff};
    expect_error_containing([&] { stages.run({{"pi", "sg13g2_buf_8", arc, pi_load(pi), {20 * ps}, {pi.c2}, false, true}}); },
                            "refines its load axis");
    expect_error_containing(
        [&] { stages.run({{"both", "sg13g2_buf_8", arc, tree(), {20 * ps}, {1 * ff, 11 * ff}, true, true}}); },
        "refines its load axis");
    expect_error_containing([&] { stages.run({{"one", "sg13g2_buf_8", arc, tree(), {20 * ps}, {1 * ff}, false, true}}); },
                            "refines its load axis");
    StageRequest grid_pi{"grid_pi", "sg13g2_buf_8", arc, pi_load(pi), {20 * ps, 60 * ps}, {pi.c2}, false, false};
    grid_pi.library_rule = true;
    expect_error_containing([&] { stages.run({grid_pi}); }, "cell library's rule");
    StageRequest two_rules{"two_rules", "sg13g2_buf_8", arc, tree(), {20 * ps, 60 * ps}, {1 * ff, 11 * ff}, false, true};
    two_rules.library_rule = true;
    expect_error_containing([&] { stages.run({two_rules}); }, "cell library's rule");
    ::setenv("CIBANK_STAND_IN_KNEE", "cell_rise 1e-12", 1);
    StageRunner garbled(kit, setup, fresh_runner(), source / "decks");
    expect_error_containing(
        [&] { garbled.run({{"garbled", "sg13g2_buf_8", arc, tree(), {20 * ps}, {1 * ff, 11 * ff}, false, true}}); },
        "CIBANK_STAND_IN_KNEE");
}

// sg13g2_ebufn_2's enable stage into Q[0]'s tree of rb4x2 at slow TE_B edges, where its delay
// bends between the cell library's first two loads and falls steeply with the slew: the grid
// refined by the cell library's rule from the last slew interval and the first load interval of
// the macro's axes, and a direct run off every grid line, which interpolating in the refined
// table must meet within the cell library's target of 2.5 percent or 1 ps
TEST(LoadRefinementInNgspice, EnableStageAtSlowEdgesMeetsTheTargetOffItsGrid)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    TempFolder folder("cibank-enable-grid");
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 4);
    const liberty::Group library = liberty::parse_file((source / "lib" / "sg13g2_cibank_typ.lib").string());
    StageRunner stages(kit, setup, runner, source / "decks", {}, {}, &library);
    const BlockModel model = read_block_model(source / "tests" / "cases" / "rb4x2",
                                              gencase::read_cell_library(source / "lib" / "sg13g2_cibank_typ.lib"),
                                              setup.header.thresholds);
    const StageLoad q0 = tree_load(model.net("Q[0]").tree, "Q[0]");
    const charlib::ArcSpec* enable = nullptr;
    for (const charlib::ArcSpec& arc : charlib::find_cell_spec("sg13g2_ebufn_2").arcs)
        if (arc.kind == charlib::ArcKind::three_state_enable)
            enable = &arc;
    ASSERT_NE(enable, nullptr);

    StageRequest grid{"grid", "sg13g2_ebufn_2", *enable, q0, {1263 * ps, 2507.4 * ps}, {5.4993 * ff, 16.9493 * ff},
                      false, false};
    grid.library_rule = true;
    const StageResult refined = stages.run({grid}).at(0);
    const Table2D& rise = refined.tables.at("cell_rise");
    EXPECT_GT(rise.index_1.size(), 2u);
    EXPECT_GT(rise.index_2.size(), 2u);
    EXPECT_TRUE(refined.grid_misses.empty());

    const double slew = 2200 * ps, load = 8 * ff;
    for (double point : rise.index_1)
        ASSERT_GT(std::abs(point - slew), 1 * ps);
    for (double point : rise.index_2)
        ASSERT_GT(std::abs(point - load), 0.1 * ff);
    const StageResult direct = stages.run({{"direct", "sg13g2_ebufn_2", *enable, q0, {slew}, {load}, false}}).at(0);
    for (const char* table : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        const double simulated = stage_value(direct.tables.at(table), slew, load);
        const double interpolated = stage_value(refined.tables.at(table), slew, load);
        std::cout << fmt::format("ebufn_2 enable into Q[0] at {:.1f} ps and {:.1f} fF, {}: {:.2f} ps simulated, "
                                 "{:.2f} ps interpolated on {} slews and {} loads\n",
                                 slew / ps, load / ff, table, simulated / ps, interpolated / ps, rise.index_1.size(),
                                 rise.index_2.size());
        EXPECT_LE(std::abs(simulated - interpolated), std::max(1 * ps, 0.025 * std::abs(simulated))) << table;
    }
}

}  // namespace
}  // namespace cibank::macro

namespace cibank::macro {
namespace {

// composed midpoints of a table axis

TEST(RefineComposed, StraightColumnsKeepTheAxis)
{
    const std::vector<double> axis = {0, 1, 3};
    int calls = 0;
    const auto refined = refine_composed(axis, [&](double x) { ++calls; return std::vector<double>{2 * x + 1, -x}; }, 0.01, 16);
    EXPECT_EQ(refined, axis);
    EXPECT_EQ(calls, 5);
}

TEST(RefineComposed, CurvatureSplitsItsIntervalAtEitherEnd)
{
    // a bend just past the target in the first interval, or in the last
    const double target = 0.01;
    auto bend_first = [&](double x) { return std::vector<double>{x < 1 ? 4 * (target + 0.001) * x * (1 - x) : 0.0}; };
    auto bend_last = [&](double x) { return std::vector<double>{x > 2 ? 4 * (target + 0.001) * (x - 2) * (3 - x) : 0.0}; };
    const auto first = refine_composed({0, 1, 2, 3}, bend_first, target, 16);
    const auto last = refine_composed({0, 1, 2, 3}, bend_last, target, 16);
    EXPECT_EQ(first.size(), 5u);
    EXPECT_DOUBLE_EQ(first[1], 0.5);
    EXPECT_EQ(last.size(), 5u);
    EXPECT_DOUBLE_EQ(last[3], 2.5);

    // just under the target splits nothing
    auto under = [&](double x) { return std::vector<double>{x < 1 ? 4 * (target - 0.001) * x * (1 - x) : 0.0}; };
    EXPECT_EQ(refine_composed({0, 1, 2, 3}, under, target, 16).size(), 4u);
}

TEST(RefineComposed, StopsAtTheCapAndRefusesABadAxis)
{
    auto curved = [](double x) { return std::vector<double>{x * x}; };
    EXPECT_EQ(refine_composed({0, 1}, curved, 1e-9, 6).size(), 6u);
    EXPECT_THROW(refine_composed({1}, curved, 0.1, 16), std::exception);
    EXPECT_THROW(refine_composed({1, 0}, curved, 0.1, 16), std::exception);
    EXPECT_THROW(refine_composed({0, 1}, curved, 0, 16), std::exception);
}

}  // namespace
}  // namespace cibank::macro


namespace cibank::macro {
namespace {

// arcs left out by their pending rows

Cell two_pin_cell()
{
    Cell cell;
    cell.name = "rb4x2";
    Pin clk;
    clk.name = "CLK";
    Timing pulse;
    pulse.related_pin = "CLK";
    pulse.timing_type = "min_pulse_width";
    pulse.pulses["rise_constraint"] = charlib::Table1D{{1e-12, 2e-12}, {3e-12, 4e-12}};
    pulse.pulses["fall_constraint"] = charlib::Table1D{{1e-12, 2e-12}, {5e-12, 6e-12}};
    clk.timings.push_back(pulse);
    cell.pins.push_back(clk);
    Bus d;
    d.name = "D";
    d.bits.resize(2);
    for (int k = 0; k < 2; ++k) {
        d.bits[k].name = fmt::format("D[{}]", k);
        for (const char* type : {"setup_rising", "hold_rising"}) {
            Timing t;
            t.related_pin = "CLK";
            t.timing_type = type;
            t.tables["rise_constraint"] = Table2D{};
            d.bits[k].timings.push_back(t);
        }
    }
    cell.buses.push_back(d);
    return cell;
}

fs::path pending_file(const TempFolder& folder, const std::string& rows)
{
    const fs::path path = folder.path() / "pending";
    write_text(path, "# rows\nplan:other   not built\n" + rows);
    return path;
}

TEST(LeaveOut, RowsRemoveTheirGroupOrTableAndNothingElse)
{
    TempFolder folder;
    const fs::path pending = pending_file(folder, "macro:typ/rb4x2/D[1]/CLK/setup_rising   D[1] setup 12 ps short\n"
                                                  "macro:typ/rb4x2/CLK/CLK/min_pulse_width/fall_constraint   low pulse short\n"
                                                  "macro:typ/rb2x2/D[0]/CLK/hold_rising   another block\n");
    const std::vector<LeftOut> rows = read_left_out(pending, "typ", "rb4x2");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1].table, "fall_constraint");
    Cell cell = two_pin_cell();
    const std::vector<std::string> removed = remove_left_out(cell, rows, {});
    EXPECT_EQ(removed.size(), 2u);
    EXPECT_EQ(cell.buses[0].bits[1].timings.size(), 1u);
    EXPECT_EQ(cell.buses[0].bits[1].timings[0].timing_type, "hold_rising");
    EXPECT_EQ(cell.buses[0].bits[0].timings.size(), 2u);
    ASSERT_EQ(cell.pins[0].timings.size(), 1u);
    EXPECT_EQ(cell.pins[0].timings[0].pulses.count("fall_constraint"), 0u);
    EXPECT_EQ(cell.pins[0].timings[0].pulses.count("rise_constraint"), 1u);

    // both tables of the pulse group gone leaves no group
    Cell again = two_pin_cell();
    remove_left_out(again, {{"a", "CLK", "CLK", "min_pulse_width", "rise_constraint"},
                            {"b", "CLK", "CLK", "min_pulse_width", "fall_constraint"}}, {});
    EXPECT_TRUE(again.pins[0].timings.empty());
}

TEST(LeaveOut, RowNamingNothingFailsUnlessTheBuildNeverMakesIt)
{
    Cell cell = two_pin_cell();
    expect_error_containing([&] { remove_left_out(cell, {{"k", "D[2]", "CLK", "setup_rising", ""}}, {}); }, "names no timing group");
    expect_error_containing([&] { remove_left_out(cell, {{"k", "D[0]", "CLK", "recovery_rising", ""}}, {}); }, "names no timing group");
    EXPECT_TRUE(remove_left_out(cell, {{"k", "D[0]", "CLK", "recovery_rising", ""}}, {"recovery_rising"}).empty());
}

TEST(LeaveOut, GarbledOrReasonlessRowsAndAMissingListFail)
{
    TempFolder folder;
    expect_error_containing([&] { read_left_out(pending_file(folder, "macro:typ/rb4x2/D[1]/CLK   short\n"), "typ", "rb4x2"); },
                            "is not macro:");
    expect_error_containing([&] { read_left_out(pending_file(folder, "macro:typ/rb4x2/D[1]//setup_rising   x\n"), "typ", "rb4x2"); },
                            "is not macro:");
    expect_error_containing([&] { read_left_out(pending_file(folder, "macro:typ/rb4x2/D[1]/CLK/setup_rising\n"), "typ", "rb4x2"); },
                            "has no reason");
    expect_error_containing([&] { read_left_out(folder.path() / "none", "typ", "rb4x2"); }, "is missing");
}

}  // namespace
}  // namespace cibank::macro
