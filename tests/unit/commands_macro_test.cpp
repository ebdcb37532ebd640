// What a broken case does to `cibank macro`, and the files a build writes
#include "expect_error.h"
#include "temp_folder.h"
#include "commands/macro.h"
#include "reference/flat.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>

namespace cibank::commands {
namespace {

using cibank::test::TempFolder;

const fs::path source(CIBANK_SOURCE_DIR);

void expect_error_containing(const std::function<void()>& action, const std::string& text)
{
    cibank::test::expect_error_containing<std::exception>(action, text);
}

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_text(const fs::path& path, const std::string& text)
{
    std::ofstream(path) << text;
}

std::vector<std::string> files_in(const fs::path& folder)
{
    std::vector<std::string> files;
    if (fs::exists(folder))
        for (const auto& entry : fs::recursive_directory_iterator(folder))
            files.push_back(entry.path().filename().string());
    std::sort(files.begin(), files.end());
    return files;
}

struct CaseCopy {
    TempFolder folder{"cibank-macro"};
    fs::path case_folder = folder.path() / "rb4x2";
    fs::path out = folder.path() / "out";

    CaseCopy() { fs::copy(source / "tests/cases/rb4x2", case_folder, fs::copy_options::recursive); }

    MacroOptions options() const
    {
        MacroOptions o;
        o.kit_name = "ihp-sg13g2";
        o.case_folder = case_folder;
        o.cell_library = source / "lib/sg13g2_cibank_typ.lib";
        o.out = out;
        o.runs = folder.path() / "runs";
        o.cache = folder.path() / "cache";
        o.decks = source / "decks";
        o.jobs = 2;
        return o;
    }
    bool wrote_liberty() const { return fs::exists(out / "rb4x2_typ.lib"); }

    // Resistances of 1e-200 kilohm leave each net's second moments below the smallest double, so
    // every tree fails the realisability check, as the plan's sign fault of m2 makes them fail.
    // Every arc is then left out and the build runs no stage.
    void make_every_net_unrealisable() const
    {
        const fs::path spef = case_folder / "wires.spef";
        std::istringstream lines(read_text(spef));
        std::string text, line;
        bool resistors = false;
        while (std::getline(lines, line)) {
            if (line.rfind("*RES", 0) == 0)
                resistors = true;
            else if (line.rfind("*", 0) == 0)
                resistors = false;
            else if (resistors && !line.empty()) {
                std::istringstream fields(line);
                std::string index, from, to, value;
                fields >> index >> from >> to >> value;
                line = fmt::format("{} {} {} 1e-200", index, from, to);
            }
            text += line + "\n";
        }
        write_text(spef, text);

        // the same resistances in wires.sp, so the flat netlist still matches its SPEF twin
        const fs::path wires = case_folder / "wires.sp";
        std::istringstream spice_lines(read_text(wires));
        std::string spice;
        while (std::getline(spice_lines, line)) {
            if (line.rfind("R", 0) == 0) {
                std::istringstream fields(line);
                std::string name, from, to;
                fields >> name >> from >> to;
                line = fmt::format("{} {} {} 1e-197", name, from, to);
            }
            spice += line + "\n";
        }
        write_text(wires, spice);
    }
};

TEST(MacroCase, WidthThatDisagreesWithTheNetlistFailsAndWritesNoLiberty)
{
    CaseCopy copy;
    const fs::path toml = copy.case_folder / "block.toml";
    std::string text = read_text(toml);
    const std::string from = "name = \"D\"\ndirection = \"input\"\nbit_from = 3";
    ASSERT_NE(text.find(from), std::string::npos);
    text.replace(text.find(from), from.size(), "name = \"D\"\ndirection = \"input\"\nbit_from = 4");
    write_text(toml, text);
    std::ostringstream log;
    expect_error_containing([&] { build_macro(copy.options(), "test", log); }, "D is [3:0] in");
    expect_error_containing([&] { build_macro(copy.options(), "test", log); }, "but [4:0] in");
    EXPECT_FALSE(copy.wrote_liberty());
}

TEST(MacroCase, MissingWireNetFailsNamingItAndWritesNoLiberty)
{
    CaseCopy copy;
    const fs::path spef = copy.case_folder / "wires.spef";
    const std::string text = read_text(spef);
    const std::size_t start = text.find("*D_NET OE_N ");
    ASSERT_NE(start, std::string::npos);
    const std::size_t end = text.find("*END", start);
    write_text(spef, text.substr(0, start) + text.substr(end + 4));
    std::ostringstream log;
    expect_error_containing([&] { build_macro(copy.options(), "test", log); }, "OE_N");
    EXPECT_FALSE(copy.wrote_liberty());
}

TEST(MacroCase, UnrealisableNetsLeaveTheirArcsOutByNameAndAreCounted)
{
    CaseCopy copy;
    copy.make_every_net_unrealisable();

    std::ostringstream log;
    const macro::Composition result = build_macro(copy.options(), "test", log);
    EXPECT_EQ(result.unrealisable_nets, 26u);
    EXPECT_NE(log.str().find("26 nets, 26 unrealisable"), std::string::npos) << log.str();
    auto left_out = [&](const std::string& arc) {
        for (const std::string& entry : result.left_out)
            if (entry.rfind("rb4x2/" + arc + ": net ", 0) == 0 && entry.find("is unrealisable") != std::string::npos)
                return true;
        return false;
    };
    for (int k = 0; k < 4; ++k) {
        EXPECT_TRUE(left_out(fmt::format("CLK-Q[{}]/rising_edge", k)));
        EXPECT_TRUE(left_out(fmt::format("OE_N-Q[{}]/three_state_enable", k)));
        EXPECT_TRUE(left_out(fmt::format("RESET_B-Q[{}]/clear", k)));
    }
    EXPECT_TRUE(left_out("ALE-AQ[0]/rising_edge"));
    EXPECT_TRUE(left_out("CLK/min_pulse_width"));
    const std::string liberty = read_text(copy.out / "rb4x2_typ.lib");
    EXPECT_EQ(liberty.find("timing ()"), std::string::npos);
    EXPECT_NE(liberty.find("bus (Q)"), std::string::npos);
}

// the four files of a build and no partial copy
TEST(MacroCase, BuildWritesItsFourFilesWithTheirWholeTexts)
{
    CaseCopy copy;
    copy.make_every_net_unrealisable();
    std::ostringstream log;
    build_macro(copy.options(), "test", log);
    EXPECT_EQ(files_in(copy.out),
              (std::vector<std::string>{"rb4x2.sp", "rb4x2.v", "rb4x2_typ.json", "rb4x2_typ.lib"}));
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    EXPECT_EQ(read_text(copy.out / "rb4x2.sp"), reference::flat_netlist(copy.case_folder, kit, "typ"));
    EXPECT_EQ(read_text(copy.out / "rb4x2_typ.json").back(), '\n');
    EXPECT_NE(log.str().find(fmt::format("wrote {}, {} and {}\n", (copy.out / "rb4x2_typ.lib").string(),
                                         (copy.out / "rb4x2.v").string(), (copy.out / "rb4x2.sp").string())),
              std::string::npos)
        << log.str();
}

// The flat netlist is made last; its failure leaves the Liberty, the stub and the JSON unwritten
TEST(MacroCase, FlatNetlistFailureWritesNoFile)
{
    CaseCopy copy;
    copy.make_every_net_unrealisable();
    const fs::path wires = copy.case_folder / "wires.sp";
    const std::string text = read_text(wires);
    const std::size_t start = text.find(".subckt wire_OE_N ");
    ASSERT_NE(start, std::string::npos);
    const std::size_t end = text.find(".ends", start);
    ASSERT_NE(end, std::string::npos);
    write_text(wires, text.substr(0, start) + text.substr(text.find('\n', end) + 1));

    std::ostringstream log;
    cibank::test::expect_error_containing<reference::FlatError>(
        [&] { build_macro(copy.options(), "test", log); }, "net OE_N has no wire subcircuit wire_OE_N");
    EXPECT_TRUE(files_in(copy.out).empty()) << fmt::format("{}", fmt::join(files_in(copy.out), ", "));

    // a missing wires.sp as well
    fs::remove(wires);
    cibank::test::expect_error_containing<reference::FlatError>(
        [&] { build_macro(copy.options(), "test", log); }, "wires.sp is missing");
    EXPECT_TRUE(files_in(copy.out).empty()) << fmt::format("{}", fmt::join(files_in(copy.out), ", "));
}

// a pending row that names no timing group stops the build before any file is written
TEST(MacroCase, PendingRowNamingNothingWritesNoFile)
{
    CaseCopy copy;
    copy.make_every_net_unrealisable();
    MacroOptions options = copy.options();
    options.pending = copy.folder.path() / "pending";
    write_text(options.pending, "macro:typ/rb4x2/D[4]/CLK/setup_rising   one past the last bit of D\n");
    std::ostringstream log;
    expect_error_containing([&] { build_macro(options, "test", log); }, "names no timing group");
    EXPECT_TRUE(files_in(copy.out).empty()) << fmt::format("{}", fmt::join(files_in(copy.out), ", "));
}

}  // namespace
}  // namespace cibank::commands
