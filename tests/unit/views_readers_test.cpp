// OpenSTA and Yosys read the macro Liberty and hold every bus in the order of the block's ports
#include "views/macro_liberty.h"
#include "views/bus_order.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>

#include <gtest/gtest.h>

#include "block/block.h"
#include "temp_folder.h"

namespace cibank::views::test {
macro::Cell synthetic_cell(int data_from, int data_to, int address_from, int address_to);
}

namespace cibank::views {
namespace {

namespace fs = std::filesystem;

const fs::path source(CIBANK_SOURCE_DIR);

std::string read_text(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

struct ReaderOrder {
    int status = -1;
    std::string output;
    std::map<std::string, std::string> buses;   // bus name to its printed line
};

ReaderOrder order_of(const ReaderRun& run)
{
    ReaderOrder result;
    result.status = run.status;
    for (const std::string& text : run.lines) {
        result.output += text + "\n";
        if (text.rfind("bus ", 0) == 0) {
            const std::string bus = text.substr(4, text.find(' ', 4) - 4);
            EXPECT_TRUE(result.buses.emplace(bus, text).second) << "bus " << bus << " printed twice";
        }
    }
    return result;
}

ReaderOrder sta_order(const fs::path& liberty, const std::string& block)
{
    return order_of(run_sta_bus_order(source, liberty, block));
}

ReaderOrder yosys_order(const fs::path& liberty, const std::string& block)
{
    return order_of(run_yosys_bus_order(source, liberty, block));
}

void expect_no_message(const ReaderOrder& run, const std::string& reader)
{
    for (const char* word : {"Warning", "WARNING", "Error", "ERROR"})
        EXPECT_EQ(run.output.find(word), std::string::npos) << reader << ":\n" << run.output;
}

struct Readers : ::testing::Test {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const block::BlockDescription rb4x2 = block::parse_block_toml(
        read_text(source / "tests" / "cases" / "rb4x2" / "block.toml"), "rb4x2 block.toml");
    cibank::test::TempFolder folder;

    const block::Port& port(const std::string& name) const
    {
        for (const auto& each : rb4x2.ports)
            if (each.name == name)
                return each;
        throw Error("rb4x2 has no port " + name);
    }

    // the made-up cell with rb4x2's bus ranges: D[3:0] and Q[3:0] descending, A[0:1] and AQ[0:1] ascending
    macro::Cell cell() const
    {
        const block::Port& data = port("D");
        const block::Port& address = port("A");
        EXPECT_EQ(port("Q").bits(), data.bits());
        EXPECT_EQ(port("AQ").bits(), address.bits());
        EXPECT_TRUE(data.downto);
        EXPECT_FALSE(address.downto);
        return test::synthetic_cell(data.bit_from, data.bit_to, address.bit_from, address.bit_to);
    }

    // bus D D[3] D[2] D[1] D[0], from the block's own port
    std::string expected_line(const std::string& name, bool reversed = false) const
    {
        std::vector<int> bits = port(name).bits();
        if (reversed)
            std::reverse(bits.begin(), bits.end());
        std::string line = "bus " + name;
        for (int bit : bits)
            line += " " + port(name).bit_name(bit);
        return line;
    }

    std::map<std::string, std::string> expected_buses() const
    {
        std::map<std::string, std::string> buses;
        for (const char* name : {"D", "Q", "A", "AQ"})
            buses[name] = expected_line(name);
        return buses;
    }

    // the written library with one attribute of bus_D's type changed
    fs::path corrupted(const fs::path& written, const std::string& from, const std::string& to) const
    {
        std::string text = read_text(written);
        const std::size_t type = text.find("type (bus_D) {");
        const std::size_t found = text.find(from, type);
        EXPECT_NE(type, std::string::npos);
        EXPECT_LT(found, text.find('}', type));
        text.replace(found, from.size(), to);
        const fs::path path = folder.path() / "corrupted.lib";
        std::ofstream(path, std::ios::binary) << text;
        return path;
    }
};

TEST_F(Readers, BothReadTheMacroWithoutMessageAndHoldTheBlocksBitOrder)
{
    const fs::path liberty = write_macro_library(setup, cell(), "views readers test", folder.path());

    const ReaderOrder sta = sta_order(liberty, "rbtest");
    EXPECT_EQ(sta.status, 0) << sta.output;
    expect_no_message(sta, "sta");
    EXPECT_EQ(sta.buses, expected_buses()) << sta.output;

    const ReaderOrder yosys = yosys_order(liberty, "rbtest");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    expect_no_message(yosys, "yosys");
    EXPECT_EQ(yosys.buses, expected_buses()) << yosys.output;
}

// OpenSTA takes the range from bit_from and bit_to alone; Yosys takes the order from downto alone
// and says nothing, so only the comparison with the block's ports shows the flip
TEST_F(Readers, WrongDowntoFlipsYosysOrderSilently)
{
    const fs::path written = write_macro_library(setup, cell(), "views readers test", folder.path());
    const fs::path liberty = corrupted(written, "downto : true ;", "downto : false ;");

    const ReaderOrder sta = sta_order(liberty, "rbtest");
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_EQ(sta.buses, expected_buses()) << sta.output;

    const ReaderOrder yosys = yosys_order(liberty, "rbtest");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    expect_no_message(yosys, "yosys");
    EXPECT_NE(yosys.buses, expected_buses());
    EXPECT_EQ(yosys.buses.at("D"), expected_line("D", true));
    EXPECT_EQ(yosys.buses.at("A"), expected_line("A"));
}

// Yosys refuses a wrong bit_width that OpenSTA passes over
TEST_F(Readers, WrongBitWidthStopsYosys)
{
    const fs::path written = write_macro_library(setup, cell(), "views readers test", folder.path());
    const fs::path liberty = corrupted(written, "bit_width : 4 ;", "bit_width : 5 ;");

    const ReaderOrder sta = sta_order(liberty, "rbtest");
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_EQ(sta.buses, expected_buses()) << sta.output;

    const ReaderOrder yosys = yosys_order(liberty, "rbtest");
    EXPECT_NE(yosys.status, 0) << yosys.output;
    EXPECT_NE(yosys.output.find("bit_width=5"), std::string::npos) << yosys.output;
}

// a cell the library does not hold, or no library at all, fails both scripts
TEST_F(Readers, MissingCellOrFileFailsBothScripts)
{
    const fs::path liberty = write_macro_library(setup, cell(), "views readers test", folder.path());
    for (const auto& [path, block] :
         {std::pair<fs::path, std::string>{liberty, "nocell"}, {folder.path() / "none.lib", "rbtest"}}) {
        const ReaderOrder sta = sta_order(path, block);
        EXPECT_NE(sta.status, 0) << sta.output;
        EXPECT_TRUE(sta.buses.empty()) << sta.output;
        const ReaderOrder yosys = yosys_order(path, block);
        EXPECT_NE(yosys.status, 0) << yosys.output;
        EXPECT_TRUE(yosys.buses.empty()) << yosys.output;
    }
}

}  // namespace
}  // namespace cibank::views
