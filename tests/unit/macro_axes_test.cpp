// The macro's axes from a case's unseen.toml, and what a garbled one does
#include "expect_error.h"
#include "temp_folder.h"
#include "macro/axes.h"

#include <gtest/gtest.h>

#include <fstream>
#include <string>

namespace cibank::macro {
namespace {

using cibank::test::TempFolder;

const fs::path source(CIBANK_SOURCE_DIR);

fs::path unseen_file(const TempFolder& folder, const std::string& axes)
{
    const fs::path path = folder.path() / "unseen.toml";
    std::ofstream(path) << "seed = 1\n\n[axes]\n" << axes;
    return path;
}

void expect_refused(const fs::path& path, const std::string& text)
{
    cibank::test::expect_error_containing<charlib::Error>([&] { read_macro_axes(path); }, text);
}

TEST(MacroAxes, Rb4x2AxesAreTheKitsSeedSlewsInSeconds)
{
    const MacroAxes axes = read_macro_axes(source / "tests/cases/rb4x2/unseen.toml");
    ASSERT_EQ(axes.slews.size(), 7u);
    EXPECT_DOUBLE_EQ(axes.slews.front(), 18.6e-12);
    EXPECT_DOUBLE_EQ(axes.slews.back(), 2507.4e-12);
    ASSERT_EQ(axes.data_slews.size(), 4u);
    EXPECT_DOUBLE_EQ(axes.data_slews.at(1), 516.36e-12);
}

// two points is the shortest axis
TEST(MacroAxes, TwoPointsPassAndOneFails)
{
    TempFolder folder;
    const MacroAxes axes = read_macro_axes(unseen_file(folder, "delay_slew_ps = [10, 20]\ndata_slew_ps = [10, 20]\n"));
    EXPECT_EQ(axes.slews.size(), 2u);
    expect_refused(unseen_file(folder, "delay_slew_ps = [10]\ndata_slew_ps = [10, 20]\n"),
                   "[axes] delay_slew_ps is missing or shorter than two points");
}

TEST(MacroAxes, GarbledOrMissingInputFails)
{
    TempFolder folder;
    expect_refused(unseen_file(folder, "delay_slew_ps = [10, 20]\n"), "[axes] data_slew_ps is missing");
    expect_refused(unseen_file(folder, "delay_slew_ps = [10, 0]\ndata_slew_ps = [10, 20]\n"),
                   "[axes] delay_slew_ps holds a value that is not a positive number");
    expect_refused(unseen_file(folder, "delay_slew_ps = [10, \"20\"]\ndata_slew_ps = [10, 20]\n"),
                   "[axes] delay_slew_ps holds a value that is not a positive number");
    expect_refused(unseen_file(folder, "delay_slew_ps = [10, 20]\ndata_slew_ps = [20, 10]\n"),
                   "[axes] data_slew_ps is not ascending");
    expect_refused(unseen_file(folder, "delay_slew_ps = [10, 20\n"), "unseen.toml");
    expect_refused(folder.path() / "none.toml", "none.toml");
}

}  // namespace
}  // namespace cibank::macro
