// Grid misses, left-out arcs and the pending list
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/pending.h"

#include <gtest/gtest.h>

#include <atomic>
#include <fstream>
#include <functional>
#include <string>

#include <unistd.h>

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;


void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const std::string disable_key = "grid:typ/sg13g2_ebufn_2/TE_B-Z/three_state_disable/cell_fall";

ArcResult arc_result(const std::string& cell, const ArcSpec& arc, std::vector<std::string> misses, double worst) {
    ArcResult result;
    result.cell = cell;
    result.arc = arc;
    result.grid.misses = std::move(misses);
    result.grid.worst_midpoint_error = worst;
    return result;
}

// ebufn_2 with its disable arc missing on cell_fall by `worst` times the target, buf_8 on target
std::vector<CellResult> cells_with_miss(double worst) {
    const std::vector<ArcSpec>& arcs = find_cell_spec("sg13g2_ebufn_2").arcs;
    CellResult ebufn;
    ebufn.cell = "sg13g2_ebufn_2";
    ebufn.arcs = {arc_result(ebufn.cell, arcs.at(0), {}, 0.8), arc_result(ebufn.cell, arcs.at(1), {}, 0.9),
                  arc_result(ebufn.cell, arcs.at(2), {"cell_fall"}, worst)};
    CellResult buffer;
    buffer.cell = "sg13g2_buf_8";
    buffer.arcs = {arc_result(buffer.cell, find_cell_spec("sg13g2_buf_8").arcs.at(0), {}, 0.7)};
    return {ebufn, buffer};
}

fs::path write_file(const fs::path& folder, const std::string& text) {
    const fs::path path = folder / "pending";
    std::ofstream(path) << text;
    return path;
}

// grid_misses and without_left_out

TEST(GridMisses, NoneOnTarget) {
    std::vector<CellResult> cells = cells_with_miss(1.5);
    cells[0].arcs[2].grid.misses.clear();
    EXPECT_TRUE(grid_misses("typ", cells).empty());
}

TEST(GridMisses, KeyAndRatio) {
    const std::vector<GridMiss> misses = grid_misses("typ", cells_with_miss(1.5));
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses[0].key, disable_key);
    EXPECT_EQ(misses[0].arc, "sg13g2_ebufn_2/TE_B-Z/three_state_disable");
    EXPECT_DOUBLE_EQ(misses[0].worst_ratio, 1.5);
    EXPECT_FALSE(misses[0].left_out);
}

TEST(GridMisses, LeftOutJustPastTwice) {
    EXPECT_FALSE(grid_misses("typ", cells_with_miss(2.0)).at(0).left_out);
    EXPECT_TRUE(grid_misses("typ", cells_with_miss(2.0001)).at(0).left_out);
}

TEST(GridMisses, WithoutLeftOutDropsOnlyThatArc) {
    const std::vector<CellResult> cells = cells_with_miss(2.0001);
    const std::vector<CellResult> kept = without_left_out(cells, grid_misses("typ", cells));
    ASSERT_EQ(kept.size(), 2u);
    ASSERT_EQ(kept[0].arcs.size(), 2u);
    EXPECT_EQ(kept[0].arcs[0].arc.kind, ArcKind::combinational);
    EXPECT_EQ(kept[0].arcs[1].arc.kind, ArcKind::three_state_enable);
    EXPECT_EQ(kept[1].arcs.size(), 1u);

    const std::vector<CellResult> within = cells_with_miss(2.0);
    EXPECT_EQ(without_left_out(within, grid_misses("typ", within))[0].arcs.size(), 3u);
}

// check_pending

TEST(CheckPending, PassesWhenEveryMissHasARowWithAReason) {
    TempFolder folder;
    const fs::path pending = write_file(folder.path(), "# rows of misses\n\n" + disable_key +
                                                           " the pull sets a slow tail at the largest load\n");
    EXPECT_NO_THROW(check_pending(pending, "typ", grid_misses("typ", cells_with_miss(1.5))));
}

TEST(CheckPending, MissWithoutRowThrows) {
    TempFolder folder;
    const fs::path pending = write_file(folder.path(), "# no rows\n");
    expect_error_containing([&] { check_pending(pending, "typ", grid_misses("typ", cells_with_miss(1.5))); },
                            disable_key + " misses its target");
}

TEST(CheckPending, StaleRowOfThisCornerThrows) {
    TempFolder folder;
    const fs::path pending = write_file(folder.path(), disable_key + " the pull sets a slow tail\n");
    expect_error_containing([&] { check_pending(pending, "typ", {}); }, disable_key + " stands in");
}

TEST(CheckPending, RowOfAnotherCornerIsIgnored) {
    TempFolder folder;
    const fs::path pending =
        write_file(folder.path(), "grid:slow/sg13g2_ebufn_2/TE_B-Z/three_state_disable/cell_fall slow tail\n");
    EXPECT_NO_THROW(check_pending(pending, "typ", {}));
}

TEST(CheckPending, RowsOutsideTheRunAreLeftAlone) {
    TempFolder folder;
    const std::string setup_key = "grid:typ/sg13g2_dfrbpq_1/D-CLK/setup_rising/rise_constraint";
    const fs::path pending =
        write_file(folder.path(), disable_key + " the pull sets a slow tail\n" + setup_key + " near the fast slews\n");

    // a run of another cell, and a run of the same cell with and without its constraints
    EXPECT_NO_THROW(check_pending(pending, "typ", {}, PendingScope{{"sg13g2_buf_8"}, {"sg13g2_buf_8"}}));
    expect_error_containing(
        [&] { check_pending(pending, "typ", {}, PendingScope{{"sg13g2_dfrbpq_1"}, {"sg13g2_dfrbpq_1"}}); },
        setup_key + " stands in");
    EXPECT_NO_THROW(check_pending(pending, "typ", {}, PendingScope{{"sg13g2_dfrbpq_1"}, {}}));
    EXPECT_NO_THROW(check_pending(pending, "typ", {}, PendingScope{{"sg13g2_dfrbpq_1"}, {"sg13g2_dlhq_1"}}));

    // the delay arc row of a cell in the run is judged with or without the constraints
    expect_error_containing([&] { check_pending(pending, "typ", {}, PendingScope{{"sg13g2_ebufn_2"}, {}}); },
                            disable_key + " stands in");
    // no scope is every cell and every constraint
    expect_error_containing([&] { check_pending(pending, "typ", {}); }, setup_key + " stands in");
}

TEST(CheckPending, RowWithoutReasonThrows) {
    TempFolder folder;
    const fs::path pending = write_file(folder.path(), disable_key + " \t\n");
    expect_error_containing([&] { check_pending(pending, "typ", grid_misses("typ", cells_with_miss(1.5))); },
                            "has no reason");
}

TEST(CheckPending, MissingFileThrows) {
    TempFolder folder;
    const fs::path missing = folder.path() / "pending";
    expect_error_containing([&] { check_pending(missing, "typ", {}); }, missing.string());
}

}  // namespace
}  // namespace cibank::charlib
