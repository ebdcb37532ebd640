#include "reference/flat.h"
#include "reference/wire_files.h"

#include <fstream>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>

#include "block/block.h"
#include "kit/kit.h"
#include "kit/text.h"
#include "spice/runner.h"

#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::reference {
namespace {

using test::expect_error_containing;
using test::TempFolder;

const fs::path rb4x2 = fs::path(CIBANK_SOURCE_DIR) / "tests" / "cases" / "rb4x2";

std::string read(const fs::path& path)
{
    return kit::detail::read_text(path);
}

void write(const fs::path& path, const std::string& text)
{
    std::ofstream out(path, std::ios::binary);
    out << text;
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

// a copy of rb4x2 in a temporary folder, with one file's text replaced
class EditedCase {
public:
    EditedCase()
    {
        for (const char* name : {"block.toml", "block.v", "wires.sp", "wires.spef"})
            fs::copy_file(rb4x2 / name, path() / name);
    }
    const fs::path& path() const { return folder_.path(); }
    fs::path out() const { return folder_.path() / "build" / "typ" / "rb4x2.sp"; }

    void replace(const std::string& file, const std::string& from, const std::string& to)
    {
        std::string text = read(path() / file);
        const std::size_t at = text.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
        write(path() / file, text);
    }

private:
    TempFolder folder_{"cibank-flat"};
};

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

// lines of the block's own subcircuit
std::vector<std::vector<std::string>> block_lines(const std::string& text, const std::string& block)
{
    std::istringstream in(text);
    std::vector<std::vector<std::string>> lines;
    bool inside = false;
    for (std::string line; std::getline(in, line);) {
        const std::vector<std::string> words = words_of(line);
        if (words.size() >= 2 && words[0] == ".subckt" && words[1] == block)
            inside = true;
        if (inside && !words.empty() && words[0] != "*")
            lines.push_back(words);
        if (inside && !words.empty() && words[0] == ".ends")
            inside = false;
    }
    return lines;
}

void expect_failure(EditedCase& edited, const std::string& text)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    expect_error_containing<FlatError>([&] { write_flat_netlist(edited.path(), kit, "typ", edited.out()); }, text);
    EXPECT_FALSE(fs::exists(edited.out()));
    EXPECT_FALSE(fs::exists(edited.out().string() + ".partial"));
}

TEST(FlatNetlist, Rb4x2HoldsEveryPortInstanceAndWire)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const std::string text = flat_netlist(rb4x2, kit, "typ");
    const block::Block block = block::read_block(rb4x2);

    // the kit cells by their absolute path, never through the variable
    const fs::path cell_spice = fs::absolute(kit.cell_spice()).lexically_normal();
    EXPECT_TRUE(cell_spice.is_absolute());
    EXPECT_NE(text.find(".include " + cell_spice.string() + "\n"), std::string::npos);
    EXPECT_EQ(text.find("$PDK_ROOT"), std::string::npos);
    EXPECT_EQ(text.find("PDK_ROOT"), std::string::npos);
    EXPECT_EQ(text.rfind("* ", 0), 0u);

    const auto lines = block_lines(text, "rb4x2");
    ASSERT_GE(lines.size(), 2u);
    const std::vector<std::string> ports(lines.front().begin() + 2, lines.front().end());
    const std::vector<std::string> expected_ports = {
        "CLK",  "WE",   "RESET_B", "OE_N", "ALE",  "SE",    "SI",    "D[3]",  "D[2]", "D[1]", "D[0]", "Q[3]",
        "Q[2]", "Q[1]", "Q[0]",    "A[0]", "A[1]", "AQ[0]", "AQ[1]", "SO",    "VDD",  "VSS"};
    EXPECT_EQ(ports, expected_ports);
    EXPECT_EQ(lines.back(), (std::vector<std::string>{".ends", "rb4x2"}));

    // one line a cell, ending in its cell, and one wire subcircuit a net
    std::map<std::string, std::string> cells;
    std::map<std::string, std::vector<std::string>> wires;
    for (const auto& line : lines) {
        if (line[0].rfind("xwire_", 0) == 0)
            wires[line.back()] = std::vector<std::string>(line.begin() + 1, line.end() - 1);
        else if (line[0][0] == 'x')
            cells[line[0]] = line.back();
    }
    ASSERT_EQ(cells.size(), block.netlist.instances.size());
    for (const block::Instance& instance : block.netlist.instances)
        EXPECT_EQ(cells["x" + instance.name], instance.cell) << instance.name;
    EXPECT_EQ(wires.size(), 26u);

    // ports at the port end of their own wire, which is copied into the netlist
    EXPECT_EQ(wires["wire_D_0"], (std::vector<std::string>{"D[0]", "storage_0_D"}));
    EXPECT_EQ(wires["wire_Q_3"], (std::vector<std::string>{"read_port_3_Z", "Q[3]"}));
    EXPECT_EQ(wires["wire_AQ_1"], (std::vector<std::string>{"address_latch_1_Q", "AQ[1]"}));
    EXPECT_EQ(wires["wire_word_clock"],
              (std::vector<std::string>{"clock_gate_GCLK", "storage_0_CLK", "storage_1_CLK", "storage_2_CLK",
                                        "storage_3_CLK"}));
    EXPECT_NE(text.find(".subckt wire_word_clock clock_gate_GCLK storage_0_CLK"), std::string::npos);

    // the kit's pin order (.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS), the open Q_N on a node of its own
    EXPECT_NE(text.find("xstorage_2 storage_2_Q storage_2_CLK storage_2_D storage_2_RESET_B vdd vss sg13g2_dfrbpq_1"),
              std::string::npos);
    EXPECT_NE(text.find(" scan_bit_Q_N "), std::string::npos);
}

// RESET_B is released at 0.2 ns and CLK rises at 1 ns with WE high and OE_N low, so each Q bit
// reads the D bit stored at the edge (D[3:0] = 1010). ALE is high, so AQ follows A (A[0] high,
// A[1] low) through the open latches. Output nodes are named apart from the measures, because
// ngspice takes v() of a name that is also a measure as the measure's result.
TEST(FlatNetlist, Rb4x2LoadsAndRunsInNgspice)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    TempFolder folder{"cibank-flat-run"};
    const fs::path netlist = folder.path() / "build" / "typ" / "rb4x2.sp";
    write_flat_netlist(rb4x2, kit, "typ", netlist);

    const std::string deck =
        "* flat rb4x2 at typ, one write and read\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".include " + netlist.string() + "\n"
        ".temp 25\n"
        "Vvdd vdd 0 1.2\n"
        "Vvss vss 0 0\n"
        "Vhi hi 0 1.2\n"
        "Vlo lo 0 0\n"
        "Vclk clk 0 PWL(0 0 1n 0 1.05n 1.2)\n"
        "Vreset reset_b 0 PWL(0 0 0.2n 0 0.25n 1.2)\n"
        "Xdut clk hi reset_b lo hi lo lo hi lo hi lo out_q3 out_q2 out_q1 out_q0 hi lo out_aq0 out_aq1 out_so vdd vss rb4x2\n"
        ".control\n"
        "set num_threads=1\n"
        "echo cibank_point 0\n"
        "tran 2p 3n\n"
        "meas tran q3 find v(out_q3) at=3n\n"
        "meas tran q2 find v(out_q2) at=3n\n"
        "meas tran q1 find v(out_q1) at=3n\n"
        "meas tran q0 find v(out_q0) at=3n\n"
        "meas tran aq0 find v(out_aq0) at=3n\n"
        "meas tran aq1 find v(out_aq1) at=3n\n"
        "meas tran qbefore find v(out_q3) at=0.9n\n"
        "echo cibank_done\n"
        ".endc\n"
        ".end\n";
    spice::RunRequest request;
    request.name = "flat.rb4x2";
    request.deck_text = deck;
    request.measures = {"q3", "q2", "q1", "q0", "aq0", "aq1", "qbefore"};
    request.points = 1;
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);
    const spice::PointResult point = runner.run({request}).at(0).points.at(0);

    EXPECT_LT(point.at("qbefore"), 0.1);
    EXPECT_GT(point.at("q3"), 1.1);
    EXPECT_LT(point.at("q2"), 0.1);
    EXPECT_GT(point.at("q1"), 1.1);
    EXPECT_LT(point.at("q0"), 0.1);
    EXPECT_GT(point.at("aq0"), 1.1);
    EXPECT_LT(point.at("aq1"), 0.1);
}

TEST(FlatNetlist, WritesTheFileItReturns)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    EditedCase edited;
    write_flat_netlist(edited.path(), kit, "typ", edited.out());
    EXPECT_EQ(read(edited.out()), flat_netlist(edited.path(), kit, "typ"));
    EXPECT_FALSE(fs::exists(edited.out().string() + ".partial"));
}

TEST(FlatNetlist, SinksMayComeInAnyOrder)
{
    EditedCase edited;
    edited.replace("wires.sp", ".subckt wire_ALE ALE address_latch_0_GATE address_latch_1_GATE",
                   ".subckt wire_ALE ALE address_latch_1_GATE address_latch_0_GATE");
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const std::string text = flat_netlist(edited.path(), kit, "typ");
    EXPECT_NE(text.find("xwire_ALE ALE address_latch_1_GATE address_latch_0_GATE wire_ALE\n"), std::string::npos);
}

TEST(FlatNetlist, NetWithNoWireSubcircuitFails)
{
    EditedCase edited;
    std::string text = read(edited.path() / "wires.sp");
    const std::size_t from = text.find(".subckt wire_D_0 ");
    const std::size_t to = text.find(".ends", from);
    ASSERT_NE(from, std::string::npos);
    text.erase(from, to + 6 - from);
    write(edited.path() / "wires.sp", text);
    expect_failure(edited, "net D[0] has no wire subcircuit wire_D_0 in");
}

TEST(FlatNetlist, WireToAnotherPinFails)
{
    EditedCase edited;
    edited.replace("wires.sp", ".subckt wire_D_0 D_0 storage_0_D", ".subckt wire_D_0 D_0 storage_1_D");
    expect_failure(edited, "wire subcircuit wire_D_0 of net D[0] in");
}

TEST(FlatNetlist, WireWithItsDriverLastFails)
{
    EditedCase edited;
    edited.replace("wires.sp", ".subckt wire_D_0 D_0 storage_0_D", ".subckt wire_D_0 storage_0_D D_0");
    expect_failure(edited, "has pins (storage_0_D D_0), but the net has the driver D_0 and the sinks (storage_0_D)");
}

TEST(FlatNetlist, WireWithOnePinMoreOrLessFails)
{
    {
        EditedCase edited;
        edited.replace("wires.sp", ".subckt wire_ALE ALE address_latch_0_GATE address_latch_1_GATE",
                       ".subckt wire_ALE ALE address_latch_0_GATE address_latch_1_GATE storage_0_D");
        expect_failure(edited, "wire subcircuit wire_ALE of net ALE in");
    }
    {
        EditedCase edited;
        edited.replace("wires.sp", ".subckt wire_ALE ALE address_latch_0_GATE address_latch_1_GATE",
                       ".subckt wire_ALE ALE address_latch_0_GATE");
        expect_failure(edited, "wire subcircuit wire_ALE of net ALE in");
    }
}

TEST(FlatNetlist, WireOfNoNetFails)
{
    EditedCase edited;
    edited.replace("wires.sp", "* net CLK:", ".subckt wire_spare spare_A spare_B\nR1 spare_A spare_B 1\n.ends\n* net CLK:");
    expect_failure(edited, "wire subcircuit wire_spare in");
}

TEST(FlatNetlist, GarbledWiresFail)
{
    {
        EditedCase edited;
        std::string text = read(edited.path() / "wires.sp");
        text.erase(text.rfind(".ends"));
        write(edited.path() / "wires.sp", text);
        expect_failure(edited, "subcircuit wire_SO has no .ends");
    }
    {
        EditedCase edited;
        edited.replace("wires.sp", "* net CLK:", ".subckt wire_SO scan_bit_Q SO\n.ends\n* net CLK:");
        expect_failure(edited, "subcircuit wire_SO is defined twice");
    }
}

TEST(FlatNetlist, MissingWiresFails)
{
    EditedCase edited;
    fs::remove(edited.path() / "wires.sp");
    expect_failure(edited, "wires.sp is missing");
}

TEST(FlatNetlist, MissingSpefFails)
{
    EditedCase edited;
    fs::remove(edited.path() / "wires.spef");
    expect_failure(edited, "wires.spef is missing");
}

TEST(FlatNetlist, MissingBlockFails)
{
    EditedCase edited;
    fs::remove(edited.path() / "block.v");
    expect_failure(edited, "block.v");
}

TEST(FlatNetlist, CellWeDoNotKnowFails)
{
    EditedCase edited;
    edited.replace("block.toml", "read_port = \"sg13g2_ebufn_2\"", "read_port = \"sg13g2_ebufn_8\"");
    std::string text = read(edited.path() / "block.v");
    text = std::regex_replace(text, std::regex("sg13g2_ebufn_2"), "sg13g2_ebufn_8");
    write(edited.path() / "block.v", text);
    expect_failure(edited, "instance read_port_0: cell sg13g2_ebufn_8 is not one of the cells cibank characterises");
}

// ngspice folds case, so read_port_0 and READ_PORT_0 would share their pin nodes
TEST(FlatNetlist, NamesEqualButForCaseFail)
{
    EditedCase edited;
    edited.replace("block.v", "sg13g2_ebufn_2 read_port_1 ", "sg13g2_ebufn_2 READ_PORT_0 ");
    expect_failure(edited, "node READ_PORT_0_A is the same SPICE name as read_port_0_A");
}

TEST(FlatNetlist, CornerOutsideTheCaseOrKitFails)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    expect_error_containing<FlatError>([&] { flat_netlist(rb4x2, kit, "typ_1p50V"); }, "case rb4x2 has no corner typ_1p50V");
    expect_error_containing<FlatError>([&] { flat_netlist(rb4x2, kit, "nocorner"); }, "nocorner");
}

TEST(FlatNetlist, GarbageElementLineFails)
{
    EditedCase edited;
    edited.replace("wires.sp", "R1 CLK n1 5.15\n", "R1 garbage\n");
    expect_failure(edited, "wires.sp line 6: subcircuit wire_CLK: resistor R1 needs two nodes and a value, not 'R1 garbage'");
}

TEST(FlatNetlist, ElementLinesOutsideTheWritersFormFail)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"L1 CLK n1 1n", "wires.sp line 6: subcircuit wire_CLK: 'L1 CLK n1 1n' is no resistor or capacitor"},
        {"R1 CLK n1 n2 5.15", "wires.sp line 6: subcircuit wire_CLK: resistor R1 needs two nodes and a value"},
        {"R1 CLK n1", "wires.sp line 6: subcircuit wire_CLK: resistor R1 needs two nodes and a value"},
        {"R1 CLK n1 5.15.2", "wires.sp line 6: subcircuit wire_CLK: the value '5.15.2' of resistor R1 is not a SPICE number"},
        {"R1 CLK n1 -5.15", "wires.sp line 6: subcircuit wire_CLK: resistor R1 is -5.15 ohm"},
        {"R1 CLK n9 5.15", "wires.sp line 5: subcircuit wire_CLK: node clock_driver_A is joined to the driver pin CLK by no resistor"},
        {"R1 CLK 0 5.15", "wires.sp line 6: subcircuit wire_CLK: resistor R1 runs to ground"},
        {"R1 CLK n1 5.15\nR3 CLK clock_driver_A 5.15",
         "wires.sp line 10: subcircuit wire_CLK: resistor R2 from n1 to clock_driver_A closes a loop"},
        {"R1 CLK n1 5.15\nC1a n1 0 1f", "wires.sp line 8: subcircuit wire_CLK: capacitor C1a is defined twice"},
        {"R1 CLK n1 5.15\nC9 CLK n1 1f", "wires.sp line 7: subcircuit wire_CLK: capacitor C9 from CLK to n1 has not one node"},
        {"R1 CLK n1 5.15\nC9 n7 0 1f", "wires.sp line 7: subcircuit wire_CLK: node n7 is joined to the driver pin CLK"},
        {"R1 CLK n1 5.15\n.param x=1", "wires.sp line 7: subcircuit wire_CLK: '.param x=1' is no resistor or capacitor"},
    };
    for (const auto& [line, message] : cases) {
        EditedCase edited;
        edited.replace("wires.sp", "R1 CLK n1 5.15", line);
        expect_failure(edited, message);
    }
    {
        EditedCase edited;
        edited.replace("wires.sp", "\n* net CLK:", "\nR9 CLK n1 5.15\n* net CLK:");
        expect_failure(edited, "wires.sp line 4: 'R9 CLK n1 5.15' stands outside any subcircuit");
    }
    {
        EditedCase edited;
        edited.replace("wires.sp", "C2b clock_driver_A 0 4.651e-16\n.ends\n", "C2b clock_driver_A 0 4.651e-16\n.ends wire_D_0\n");
        expect_failure(edited, "wires.sp line 12: subcircuit wire_CLK ends with '.ends wire_D_0'");
    }
}

// comment lines, end-of-line comments, + continuations and scale suffixes as a SPICE deck may hold them
TEST(FlatNetlist, ElementLinesInOtherSpiceFormsPass)
{
    EditedCase edited;
    edited.replace("wires.sp", "R1 CLK n1 5.15\n", "r1 CLK n1\n* the value follows\n+ 5150mohm ; milliohms\n");
    edited.replace("wires.sp", "C1a CLK 0 4.651e-16\n", "C1a 0 CLK 0.4651fF $ femtofarads\n");
    edited.replace("wires.sp", "C1b n1 0 4.651e-16\n", "  C1b N1 0 465.1E-18 // attofarads\n");
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const std::string text = flat_netlist(edited.path(), kit, "typ");
    EXPECT_NE(text.find("+ 5150mohm ; milliohms\nC1a 0 CLK 0.4651fF $ femtofarads\n"), std::string::npos);
}

TEST(FlatNetlist, SpiceNumbers)
{
    EXPECT_DOUBLE_EQ(spice_number("5.15").value(), 5.15);
    EXPECT_DOUBLE_EQ(spice_number("0.93f").value(), 0.93e-15);
    EXPECT_DOUBLE_EQ(spice_number("1e-15").value(), 1e-15);
    EXPECT_DOUBLE_EQ(spice_number("4.651e-16").value(), 4.651e-16);
    EXPECT_DOUBLE_EQ(spice_number("2MEG").value(), 2e6);
    EXPECT_DOUBLE_EQ(spice_number("2m").value(), 2e-3);
    EXPECT_DOUBLE_EQ(spice_number("1mil").value(), 25.4e-6);
    EXPECT_DOUBLE_EQ(spice_number("3kohm").value(), 3e3);
    EXPECT_DOUBLE_EQ(spice_number("5ohm").value(), 5);
    EXPECT_DOUBLE_EQ(spice_number("1F").value(), 1e-15);
    EXPECT_DOUBLE_EQ(spice_number("-1.5p").value(), -1.5e-12);
    EXPECT_DOUBLE_EQ(spice_number(".5u").value(), 0.5e-6);
    for (const char* word : {"", "garbage", "5.15.2", "1e", "5,1", "5.15f2", "f", "1e-1.5", "nan", "inf"})
        EXPECT_FALSE(spice_number(word)) << word;
}

TEST(FlatNetlist, CapacitanceTotalAgainstSpefFails)
{
    EditedCase edited;
    edited.replace("wires.sp", "C1a CLK 0 4.651e-16", "C1a CLK 0 4.652e-16");
    expect_failure(edited, "net CLK: the total capacitance is 1.8605e-15 F in");
}

TEST(FlatNetlist, ResistanceTotalAgainstSpefFails)
{
    EditedCase edited;
    edited.replace("wires.sp", "R1 CLK n1 5.15", "R1 CLK n1 5.16");
    expect_failure(edited, "net CLK: the total resistance is 10.31 ohm in");
}

// CLK's two resistors are printed to 1e-11 ohm in wires.sp and to 1e-14 kohm in wires.spef, so
// their totals may be 2e-11 ohm apart; one unit of the twelfth digit either side of that limit
TEST(FlatNetlist, TotalsHoldWithinThePrintedDigits)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    {
        EditedCase edited;
        edited.replace("wires.sp", "R1 CLK n1 5.15", "R1 CLK n1 5.15000000002");
        EXPECT_NO_THROW(flat_netlist(edited.path(), kit, "typ"));
    }
    {
        EditedCase edited;
        edited.replace("wires.sp", "R1 CLK n1 5.15", "R1 CLK n1 5.15000000003");
        expect_failure(edited, "net CLK: the total resistance is 10.30000000003 ohm in");
    }
}

TEST(FlatNetlist, NetMissingFromSpefFails)
{
    EditedCase edited;
    std::string text = read(edited.path() / "wires.spef");
    const std::size_t from = text.find("*D_NET CLK ");
    ASSERT_NE(from, std::string::npos);
    text.erase(from, text.find("*END\n", from) + 5 - from);
    write(edited.path() / "wires.spef", text);
    expect_failure(edited, "net CLK has the wire subcircuit wire_CLK in");
}

TEST(FlatNetlist, SpefNetOfNoBlockNetFails)
{
    EditedCase edited;
    edited.replace("wires.spef", "*D_NET CLK ", "*D_NET spare 1\n*CONN\n*CAP\n1 spare:1 1\n*RES\n1 spare:1 spare:2 0.001\n*END\n\n*D_NET CLK ");
    expect_failure(edited, "net spare of");
}

TEST(FlatNetlist, GarbledSpefFails)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"*R_UNIT 1 KOHMS", "wires.spef line 15: unknown *R_UNIT unit 'KOHMS'"},
        {"*R_UNIT 0 KOHM", "wires.spef line 15: the *R_UNIT multiplier 0 is not positive"},
        {"*R_UNIT KOHM", "wires.spef line 15: '*R_UNIT KOHM' is not a multiplier and a unit"},
        {"*R_UNIT 1 KOHM\n*R_UNIT 1 KOHM", "wires.spef line 16: a second *R_UNIT line"},
        {"*L_UNIT 1 HENRY", "wires.spef line 18: the header has no *R_UNIT line"},
    };
    for (const auto& [line, message] : cases) {
        EditedCase edited;
        edited.replace("wires.spef", "*R_UNIT 1 KOHM", line);
        expect_failure(edited, message);
    }
    const std::vector<std::pair<std::pair<std::string, std::string>, std::string>> net_cases = {
        {{"1 CLK CLK:1 0.00515", "1 CLK CLK:1 0.00515x"}, "wires.spef line 27: '0.00515x' is not a number"},
        {{"1 CLK CLK:1 0.00515", "1 CLK 0.00515"}, "wires.spef line 27: '1 CLK 0.00515' is not a resistor of net CLK"},
        {{"2 CLK:1 0.9302", "2 CLK:1 clock_driver:A 0.9302"}, "wires.spef line 24: coupling capacitor 2 of net CLK"},
        {{"*RES\n1 CLK CLK:1", "*RES\n*END\n1 CLK CLK:1"}, "wires.spef line 28: '1 CLK CLK:1 0.00515' stands outside"},
        {{"*END\n\n*D_NET clock_trunk", "\n*D_NET clock_trunk"}, "*D_NET clock_trunk before the *END of net CLK"},
        {{"*CONN\n*P CLK I", "*CONN\n*P CLK I\n*R_NET x"}, "wires.spef line 21: '*R_NET x' is not read in net CLK"},
    };
    for (const auto& [edit, message] : net_cases) {
        EditedCase edited;
        edited.replace("wires.spef", edit.first, edit.second);
        expect_failure(edited, message);
    }
}

// under *R_UNIT 1 OHM each printed resistance reads as a thousandth of its tree segment
TEST(FlatNetlist, SpefInTheWrongResistanceUnitFails)
{
    EditedCase edited;
    edited.replace("wires.spef", "*R_UNIT 1 KOHM", "*R_UNIT 1 OHM");
    expect_failure(edited, "the total resistance is");
}

// Q[0] is four 10 um segments: 5.15 ohm and 0.4651 fF at each end of each
TEST(FlatNetlist, OneNetsTotalsHoldToAHandSumOfItsLines)
{
    const std::vector<WireSubcircuit> wires = read_wire_subcircuits(rb4x2 / "wires.sp");
    const auto wire = std::find_if(wires.begin(), wires.end(), [](const WireSubcircuit& w) { return w.name == "wire_Q_0"; });
    ASSERT_NE(wire, wires.end());
    EXPECT_EQ(wire->totals.resistance.count, 4);
    EXPECT_EQ(wire->totals.capacitance.count, 8);
    EXPECT_NEAR(wire->totals.resistance.total, 5.15 + 5.15 + 5.15 + 5.15, 1e-12);
    EXPECT_NEAR(wire->totals.capacitance.total, 8 * 4.651e-16, 1e-27);

    const std::map<std::string, WireTotals> spef = read_spef_totals(rb4x2 / "wires.spef");
    ASSERT_EQ(spef.count("Q[0]"), 1u);
    const WireTotals& net = spef.at("Q[0]");
    EXPECT_EQ(net.resistance.count, 4);
    EXPECT_EQ(net.capacitance.count, 5);
    EXPECT_NEAR(net.resistance.total, (0.00515 + 0.00515 + 0.00515 + 0.00515) * 1e3, 1e-12);
    EXPECT_NEAR(net.capacitance.total, (0.4651 + 0.9302 + 0.9302 + 0.9302 + 0.4651) * 1e-15, 1e-27);
    EXPECT_EQ(spef.size(), wires.size());
}

}  // namespace
}  // namespace cibank::reference
