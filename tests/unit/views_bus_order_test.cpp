// The bus order check of OpenSTA and Yosys against rb4x2's block description
#include "views/bus_order.h"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::views::test {
macro::Cell synthetic_cell(int data_from, int data_to, int address_from, int address_to);
}

namespace cibank::views {
namespace {

namespace fs = std::filesystem;

using cibank::test::expect_error_containing;

const fs::path source(CIBANK_SOURCE_DIR);

std::string read_text(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error thrown";
    return {};
}

// PATH for the scope of one test, restored at its end
class PathOverride {
public:
    explicit PathOverride(const std::string& path)
    {
        if (const char* old = std::getenv("PATH"))
            old_ = old;
        ::setenv("PATH", path.c_str(), 1);
    }
    ~PathOverride()
    {
        if (old_)
            ::setenv("PATH", old_->c_str(), 1);
        else
            ::unsetenv("PATH");
    }
    PathOverride(const PathOverride&) = delete;
    PathOverride& operator=(const PathOverride&) = delete;

private:
    std::optional<std::string> old_;
};

struct BusOrder : ::testing::Test {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const block::BlockDescription rb4x2 = block::read_block(source / "tests" / "cases" / "rb4x2").description;
    cibank::test::TempFolder folder;

    block::Port& port(block::BlockDescription& description, const std::string& name) const
    {
        for (auto& each : description.ports)
            if (each.name == name)
                return each;
        throw Error("rb4x2 has no port " + name);
    }

    // the made-up cell with rb4x2's own bus ranges, D[3:0] and A[0:1]
    fs::path rb4x2_liberty(const std::string& name = "rb4x2_ranges") const
    {
        block::BlockDescription description = rb4x2;
        const block::Port& data = port(description, "D");
        const block::Port& address = port(description, "A");
        return written(test::synthetic_cell(data.bit_from, data.bit_to, address.bit_from, address.bit_to), name);
    }

    fs::path written(const macro::Cell& cell, const std::string& name) const
    {
        const fs::path out = folder.path() / name;
        return write_macro_library(setup, cell, "views bus order test", out);
    }

    // the library with the first `from` after `after` changed to `to`
    fs::path corrupted(const fs::path& liberty, const std::string& after, const std::string& from,
                       const std::string& to) const
    {
        std::string text = read_text(liberty);
        const std::size_t start = text.find(after);
        const std::size_t found = text.find(from, start);
        EXPECT_NE(start, std::string::npos);
        EXPECT_NE(found, std::string::npos);
        text.replace(found, from.size(), to);
        const fs::path path = folder.path() / "corrupted.lib";
        std::ofstream(path, std::ios::binary) << text;
        return path;
    }

    // a stand-in for a tool on the PATH that prints `output` and exits with `status`
    void stand_in(const std::string& tool, const std::string& output, int status = 0) const
    {
        const fs::path bin = folder.path() / "bin";
        fs::create_directories(bin);
        std::ofstream(bin / (tool + ".out"), std::ios::binary) << output;
        std::ofstream(bin / tool) << "#!/bin/sh\ncat '" << (bin / (tool + ".out")).string() << "'\nexit " << status
                                  << "\n";
        fs::permissions(bin / tool, fs::perms::owner_all);
    }

    std::string stand_in_path() const
    {
        return (folder.path() / "bin").string() + ":" + std::getenv("PATH");
    }
};

const std::vector<std::string> rb4x2_lines = {"bus D D[3] D[2] D[1] D[0]", "bus Q Q[3] Q[2] Q[1] Q[0]",
                                              "bus A A[0] A[1]", "bus AQ AQ[0] AQ[1]"};

TEST_F(BusOrder, PassesOnTheMacroWrittenWithTheBlocksRanges)
{
    const BusOrderReport report = check_bus_order(source, rb4x2_liberty(), "rbtest", rb4x2);
    EXPECT_EQ(report.sta_lines, rb4x2_lines);
    EXPECT_EQ(report.yosys_lines, rb4x2_lines);
}

// OpenSTA keeps D[3:0] from bit_from and bit_to, Yosys flips it without a message
TEST_F(BusOrder, WrongDowntoIsCaughtInYosysAlone)
{
    const fs::path liberty = corrupted(rb4x2_liberty(), "type (bus_D) {", "downto : true ;", "downto : false ;");
    const std::string message = error_of([&] { check_bus_order(source, liberty, "rbtest", rb4x2); });
    EXPECT_NE(message.find("Yosys: holds bus D as D[0] D[1] D[2] D[3] but the block declares D[3:0], which is "
                           "D[3] D[2] D[1] D[0]"),
              std::string::npos)
        << message;
    EXPECT_EQ(message.find("OpenSTA:"), std::string::npos) << message;
    EXPECT_EQ(message.find("bus A"), std::string::npos) << message;
}

TEST_F(BusOrder, WrongBitWidthStopsYosys)
{
    const fs::path liberty = corrupted(rb4x2_liberty(), "type (bus_D) {", "bit_width : 4 ;", "bit_width : 5 ;");
    const std::string message = error_of([&] { check_bus_order(source, liberty, "rbtest", rb4x2); });
    EXPECT_NE(message.find("Yosys: exits with status 1"), std::string::npos) << message;
    EXPECT_NE(message.find("bit_width=5"), std::string::npos) << message;
    EXPECT_EQ(message.find("OpenSTA:"), std::string::npos) << message;
}

// the block descending and the Liberty ascending, and the reverse
TEST_F(BusOrder, RangeOfTheWrongDirectionFailsBothTools)
{
    block::BlockDescription descending = rb4x2;
    port(descending, "A") = {"A", block::Direction::input, true, 1, 0, true};
    const std::string ascending_written =
        error_of([&] { check_bus_order(source, rb4x2_liberty(), "rbtest", descending); });
    for (const char* tool : {"OpenSTA", "Yosys"})
        EXPECT_NE(ascending_written.find(std::string(tool) +
                                         ": holds bus A as A[0] A[1] but the block declares A[1:0], which is A[1] A[0]"),
                  std::string::npos)
            << ascending_written;

    const fs::path descending_liberty = written(test::synthetic_cell(3, 0, 1, 0), "descending");
    const std::string descending_written =
        error_of([&] { check_bus_order(source, descending_liberty, "rbtest", rb4x2); });
    for (const char* tool : {"OpenSTA", "Yosys"}) {
        EXPECT_NE(descending_written.find(std::string(tool) +
                                          ": holds bus A as A[1] A[0] but the block declares A[0:1], which is A[0] A[1]"),
                  std::string::npos)
            << descending_written;
        EXPECT_NE(descending_written.find(std::string(tool) + ": holds bus AQ as AQ[1] AQ[0]"), std::string::npos)
            << descending_written;
    }
    EXPECT_EQ(descending_written.find("bus D"), std::string::npos) << descending_written;
}

// one bit more in the block than in the Liberty
TEST_F(BusOrder, WiderBlockBusFails)
{
    block::BlockDescription wider = rb4x2;
    port(wider, "D").bit_from = 4;
    const std::string message = error_of([&] { check_bus_order(source, rb4x2_liberty(), "rbtest", wider); });
    EXPECT_NE(message.find("OpenSTA: holds bus D as D[3] D[2] D[1] D[0] but the block declares D[4:0]"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("Yosys: holds bus D as D[3] D[2] D[1] D[0] but the block declares D[4:0]"),
              std::string::npos)
        << message;
}

TEST_F(BusOrder, BlockBusTheLibertyLacksFails)
{
    block::BlockDescription extra = rb4x2;
    extra.ports.push_back({"B", block::Direction::input, true, 1, 0, true});
    const std::string message = error_of([&] { check_bus_order(source, rb4x2_liberty(), "rbtest", extra); });
    EXPECT_NE(message.find("OpenSTA: prints no line for bus B of the block"), std::string::npos) << message;
    EXPECT_NE(message.find("Yosys: prints no line for bus B of the block"), std::string::npos) << message;
}

TEST_F(BusOrder, LibertyBusTheBlockLacksFails)
{
    block::BlockDescription scalar = rb4x2;
    port(scalar, "AQ") = {"AQ", block::Direction::output, false, 0, 0, false};
    const std::string message = error_of([&] { check_bus_order(source, rb4x2_liberty(), "rbtest", scalar); });
    EXPECT_NE(message.find("OpenSTA: prints bus AQ (AQ[0] AQ[1]), which is not a bus of the block"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("Yosys: prints bus AQ (AQ[0] AQ[1]), which is not a bus of the block"), std::string::npos)
        << message;
}

TEST_F(BusOrder, BlockWithoutBusFails)
{
    block::BlockDescription scalars = rb4x2;
    scalars.ports.clear();
    scalars.ports.push_back({"CLK", block::Direction::input, false, 0, 0, false});
    expect_error_containing<Error>([&] { check_bus_order(source, rb4x2_liberty(), "rbtest", scalars); },
                                   "the block has no bus port to check");
}

TEST_F(BusOrder, MissingLibertyFileOrScriptFails)
{
    expect_error_containing<Error>(
        [&] { check_bus_order(source, folder.path() / "none.lib", "rbtest", rb4x2); },
        "no Liberty file " + (folder.path() / "none.lib").string());
    expect_error_containing<Error>([&] { check_bus_order(folder.path(), rb4x2_liberty(), "rbtest", rb4x2); },
                                   "no script sta/bus_order.tcl under " + folder.path().string());
}

TEST_F(BusOrder, CellTheLibertyLacksFailsBothTools)
{
    const std::string message = error_of([&] { check_bus_order(source, rb4x2_liberty(), "nocell", rb4x2); });
    EXPECT_NE(message.find("OpenSTA: exits with status 1"), std::string::npos) << message;
    EXPECT_NE(message.find("0 cells named nocell"), std::string::npos) << message;
    EXPECT_NE(message.find("Yosys: exits with status 1"), std::string::npos) << message;
}

// a related_pin of no pin makes OpenSTA warn; Yosys says nothing
TEST_F(BusOrder, OpenStaWarningFails)
{
    const fs::path liberty =
        corrupted(rb4x2_liberty(), "pin (SI) {", "related_pin : \"CLK\" ;", "related_pin : \"NOPIN\" ;");
    const std::string message = error_of([&] { check_bus_order(source, liberty, "rbtest", rb4x2); });
    EXPECT_NE(message.find("OpenSTA: prints a line that is not a bus line: Warning"), std::string::npos) << message;
    EXPECT_NE(message.find("port NOPIN not found"), std::string::npos) << message;
    EXPECT_EQ(message.find("Yosys:"), std::string::npos) << message;
}

TEST_F(BusOrder, MissingToolsFail)
{
    const fs::path liberty = rb4x2_liberty();
    fs::create_directories(folder.path() / "empty");
    const PathOverride path((folder.path() / "empty").string());
    const std::string message = error_of([&] { check_bus_order(source, liberty, "rbtest", rb4x2); });
    EXPECT_NE(message.find("OpenSTA: not found on the PATH (status 127)"), std::string::npos) << message;
    EXPECT_NE(message.find("Yosys: not found on the PATH (status 127)"), std::string::npos) << message;
}

TEST_F(BusOrder, StandInThatPrintsNothingFails)
{
    const fs::path liberty = rb4x2_liberty();
    stand_in("sta", "");
    const PathOverride path(stand_in_path());
    const std::string message = error_of([&] { check_bus_order(source, liberty, "rbtest", rb4x2); });
    EXPECT_NE(message.find("OpenSTA: prints nothing"), std::string::npos) << message;
    EXPECT_EQ(message.find("Yosys:"), std::string::npos) << message;
}

// a clean run prints bus lines alone, each once and in the form bus D D[3] ...
TEST_F(BusOrder, StandInLinesOutsideTheFormFail)
{
    const fs::path liberty = rb4x2_liberty();
    stand_in("yosys",
             "bus D D[3] D[2] D[1] D[0]\nbus Q Q[3] Q[2] Q[1] Q[0]\nbus A A[0] A[1]\nbus AQ AQ[0] AQ[1]\n"
             "Warning: something Yosys says\nbus A A[0] A[1]\nbus Q Q[3] Q[2] Q[1]  Q[0]\nbus AQ AQ[0] A[1]\n\n"
             "bus D\n");
    const PathOverride path(stand_in_path());
    const std::string message = error_of([&] { check_bus_order(source, liberty, "rbtest", rb4x2); });
    for (const char* fault :
         {"Yosys: prints a line that is not a bus line: Warning: something Yosys says", "Yosys: prints bus A twice",
          "Yosys: prints a bus line that does not parse: bus Q Q[3] Q[2] Q[1]  Q[0]",
          "Yosys: prints a bus line that does not parse: bus AQ AQ[0] A[1]",
          "Yosys: prints a line that is not a bus line: \n"})
        EXPECT_NE(message.find(fault), std::string::npos) << fault << "\n" << message;
    const std::string last = "Yosys: prints a bus line that does not parse: bus D";
    EXPECT_EQ(message.substr(message.size() - std::min(message.size(), last.size())), last) << message;
    EXPECT_EQ(message.find("OpenSTA:"), std::string::npos) << message;
}

// one bit short of the block, in either tool
TEST_F(BusOrder, StandInBusOneBitShortFails)
{
    const fs::path liberty = rb4x2_liberty();
    stand_in("sta", "bus D D[3] D[2] D[1]\nbus Q Q[3] Q[2] Q[1] Q[0]\nbus A A[0] A[1]\nbus AQ AQ[0] AQ[1]\n");
    const PathOverride path(stand_in_path());
    expect_error_containing<Error>([&] { check_bus_order(source, liberty, "rbtest", rb4x2); },
                                   "OpenSTA: holds bus D as D[3] D[2] D[1] but the block declares D[3:0], which is "
                                   "D[3] D[2] D[1] D[0]");
}

}  // namespace
}  // namespace cibank::views
