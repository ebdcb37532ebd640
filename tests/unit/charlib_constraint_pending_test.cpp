// Grid misses of constraint tables, the tables left out and their pending rows
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/pending.h"

#include <gtest/gtest.h>

#include <fstream>
#include <functional>
#include <string>

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const std::string setup_key = "grid:typ/sg13g2_dfrbpq_1/D-CLK/setup_rising/fall_constraint";
const std::string pulse_key = "grid:typ/sg13g2_dfrbpq_1/CLK-CLK/min_pulse_width/rise_constraint";

ConstraintTable table(const std::string& name, bool miss, double worst, bool one_dimensional = false) {
    ConstraintTable result;
    result.name = name;
    result.one_dimensional = one_dimensional;
    result.worst_midpoint_error = worst;
    if (miss)
        result.misses = {name};
    return result;
}

ConstraintResult group(const std::string& pin, const std::string& related, const std::string& type,
                       std::vector<ConstraintTable> tables) {
    ConstraintResult result;
    result.cell = "sg13g2_dfrbpq_1";
    result.pin = pin;
    result.related_pin = related;
    result.timing_type = type;
    result.tables = std::move(tables);
    return result;
}

// the setup group misses on fall_constraint by `setup` times its target, the CLK pulse on rise by `pulse`
std::vector<CellResult> cells(double setup, double pulse) {
    CellResult flop;
    flop.cell = "sg13g2_dfrbpq_1";
    flop.constraints = {
        group("D", "CLK", "setup_rising",
              {table("rise_constraint", false, 0.9), table("fall_constraint", setup > 1, setup)}),
        group("CLK", "CLK", "min_pulse_width", {table("rise_constraint", pulse > 1, pulse, true)}),
        group("D", "CLK", "hold_rising", {table("rise_constraint", false, 0.5), table("fall_constraint", false, 0.6)}),
    };
    return {flop};
}

fs::path write_file(const fs::path& folder, const std::string& text) {
    const fs::path path = folder / "pending";
    std::ofstream(path) << text;
    return path;
}

TEST(ConstraintMisses, KeyRatioAndTable) {
    const std::vector<GridMiss> misses = grid_misses("typ", cells(1.5, 1.2));
    ASSERT_EQ(misses.size(), 2u);
    EXPECT_EQ(misses[0].key, setup_key);
    EXPECT_EQ(misses[0].arc, "sg13g2_dfrbpq_1/D-CLK/setup_rising/fall_constraint");
    EXPECT_DOUBLE_EQ(misses[0].worst_ratio, 1.5);
    EXPECT_FALSE(misses[0].left_out);
    EXPECT_EQ(misses[1].key, pulse_key);
    EXPECT_DOUBLE_EQ(misses[1].worst_ratio, 1.2);
}

TEST(ConstraintMisses, NoneOnTarget) {
    EXPECT_TRUE(grid_misses("typ", cells(0.9, 0.8)).empty());
}

TEST(ConstraintMisses, LeftOutJustPastTwice) {
    EXPECT_FALSE(grid_misses("typ", cells(2.0, 0.5)).at(0).left_out);
    EXPECT_TRUE(grid_misses("typ", cells(2.0001, 0.5)).at(0).left_out);
}

TEST(ConstraintMisses, WithoutLeftOutDropsThatTableAlone) {
    const std::vector<CellResult> all = cells(2.0001, 1.5);
    const std::vector<CellResult> kept = without_left_out(all, grid_misses("typ", all));
    ASSERT_EQ(kept.size(), 1u);
    ASSERT_EQ(kept[0].constraints.size(), 3u);
    ASSERT_EQ(kept[0].constraints[0].tables.size(), 1u);
    EXPECT_EQ(kept[0].constraints[0].tables[0].name, "rise_constraint");
    EXPECT_EQ(kept[0].constraints[1].tables.size(), 1u);
    EXPECT_EQ(kept[0].constraints[2].tables.size(), 2u);
}

TEST(ConstraintMisses, AGroupWithoutTablesIsDropped) {
    const std::vector<CellResult> all = cells(0.5, 2.5);
    const std::vector<CellResult> kept = without_left_out(all, grid_misses("typ", all));
    ASSERT_EQ(kept[0].constraints.size(), 2u);
    EXPECT_EQ(kept[0].constraints[0].timing_type, "setup_rising");
    EXPECT_EQ(kept[0].constraints[1].timing_type, "hold_rising");
}

TEST(ConstraintMisses, PendingNeedsARowForEachMiss) {
    TempFolder folder;
    const std::vector<GridMiss> misses = grid_misses("typ", cells(1.5, 1.2));
    EXPECT_NO_THROW(check_pending(write_file(folder.path(), setup_key + "  ratio 1.5\n" + pulse_key + "  ratio 1.2\n"),
                                  "typ", misses));
    expect_error_containing([&] { check_pending(write_file(folder.path(), setup_key + "  ratio 1.5\n"), "typ", misses); },
                            pulse_key + " misses its target");
    expect_error_containing(
        [&] {
            check_pending(write_file(folder.path(), setup_key + "  ratio 1.5\n" + pulse_key + "  ratio 1.2\n"), "typ",
                          grid_misses("typ", cells(1.5, 0.5)));
        },
        pulse_key + " stands in");
}

}  // namespace
}  // namespace cibank::charlib
