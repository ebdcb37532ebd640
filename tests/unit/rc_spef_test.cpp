#include "rc/spef.h"

#include <fstream>
#include <limits>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "rc_nets.h"
#include "temp_folder.h"

namespace cibank::rc {
namespace {

using test::expect_error_containing;
using test::expect_relative;

std::string header(const std::string& capacitance_unit, const std::string& resistance_unit) {
    return "// two nets of a test block\n"
           "*SPEF \"IEEE 1481-1998\"\n"
           "*DESIGN \"rb_test\"\n"
           "*DATE \"\"\n"
           "*VENDOR \"cibank\"\n"
           "*PROGRAM \"cibank\"\n"
           "*VERSION \"1\"\n"
           "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
           "*DIVIDER /\n"
           "*DELIMITER :\n"
           "*BUS_DELIMITER [ ]\n"
           "*T_UNIT 1 PS\n"
           "*C_UNIT " + capacitance_unit + "\n"
           "*R_UNIT " + resistance_unit + "\n"
           "*L_UNIT 1 HENRY\n"
           "\n";
}

// line 17 is *D_NET word_clock, line 22 its first capacitor and line 25 its first resistor
std::string sample() {
    return header("1 FF", "1 OHM") +
           "*D_NET word_clock 9.5\n"
           "*CONN\n"
           "*I clock_gate_0:GCLK O\n"
           "*I storage_0:CLK I *C 10.5 3.2 *L 0.002 // pin of the first bit\n"
           "*CAP\n"
           "1 word_clock:1 2.5\n"
           "2 storage_0:CLK 7\n"
           "*RES\n"
           "1 clock_gate_0:GCLK word_clock:1 12.5\n"
           "2 word_clock:1 storage_0:CLK 20\n"
           "*END\n"
           "\n"
           "*D_NET D[0] 1.25\n"
           "*CONN\n"
           "*P D[0] I\n"
           "*I storage_0:D I *D sg13g2_dfrbpq_1\n"
           "*CAP\n"
           "1 storage_0:D 1.25\n"
           "*RES\n"
           "1 D[0] storage_0:D 8\n"
           "*END\n";
}

// the text with `from` replaced by `to` exactly once
std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at == std::string::npos)
        return text;
    return text.substr(0, at) + to + text.substr(at + from.size());
}

void expect_refused(const std::string& text, const std::string& message) {
    expect_error_containing<Error>([&] { parse_spef(text, "sample.spef"); }, message);
}

// reading

TEST(Spef, ReadsTheSampleInOhmsAndFarads) {
    const SpefFile file = parse_spef(sample(), "sample.spef");
    EXPECT_EQ(file.design, "rb_test");
    ASSERT_EQ(file.nets.size(), 2u);

    const SpefNet& clock = file.net("word_clock");
    expect_relative(clock.total_capacitance, 9.5e-15);
    ASSERT_EQ(clock.connections.size(), 2u);
    EXPECT_EQ(clock.connections[0].node, "clock_gate_0:GCLK");
    EXPECT_FALSE(clock.connections[0].port);
    EXPECT_EQ(clock.connections[0].direction, 'O');
    EXPECT_EQ(clock.connections[1].node, "storage_0:CLK");
    EXPECT_EQ(clock.connections[1].direction, 'I');
    ASSERT_EQ(clock.capacitors.size(), 2u);
    EXPECT_EQ(clock.capacitors[1].node, "storage_0:CLK");
    expect_relative(clock.capacitors[1].farads, 7e-15);
    ASSERT_EQ(clock.resistors.size(), 2u);
    EXPECT_EQ(clock.resistors[0].node_a, "clock_gate_0:GCLK");
    EXPECT_EQ(clock.resistors[0].node_b, "word_clock:1");
    EXPECT_EQ(clock.resistors[0].ohms, 12.5);

    const SpefNet& data = file.net("D[0]");
    ASSERT_EQ(data.connections.size(), 2u);
    EXPECT_TRUE(data.connections[0].port);
    EXPECT_EQ(data.connections[0].node, "D[0]");
    EXPECT_EQ(data.connections[0].direction, 'I');

    expect_error_containing<Error>([&] { file.net("D[1]"); }, "D[1]");
}

TEST(Spef, UnitsScaleTheSameNetToTheSameOhmsAndFarads) {
    const std::string net_in_ohm_and_pf = header("1 PF", "1 OHM") +
                                          "*D_NET w 0.0039302\n*CONN\n*I buf_0:X O\n*I flop_0:D I\n"
                                          "*CAP\n1 w:1 0.0009302\n2 flop_0:D 0.003\n"
                                          "*RES\n1 buf_0:X w:1 5150\n2 w:1 flop_0:D 2575\n*END\n";
    const std::string net_in_kohm_and_ff = header("1 FF", "1 KOHM") +
                                           "*D_NET w 3.9302\n*CONN\n*I buf_0:X O\n*I flop_0:D I\n"
                                           "*CAP\n1 w:1 0.9302\n2 flop_0:D 3\n"
                                           "*RES\n1 buf_0:X w:1 5.15\n2 w:1 flop_0:D 2.575\n*END\n";
    const std::string net_in_thousands = header("1000 FF", "1000 OHM") +
                                         "*D_NET w 0.0039302\n*CONN\n*I buf_0:X O\n*I flop_0:D I\n"
                                         "*CAP\n1 w:1 0.0009302\n2 flop_0:D 0.003\n"
                                         "*RES\n1 buf_0:X w:1 5.15\n2 w:1 flop_0:D 2.575\n*END\n";
    const std::string net_in_milli_pf = header("0.001 PF", "1 KOHM") +
                                        "*D_NET w 3.9302\n*CONN\n*I buf_0:X O\n*I flop_0:D I\n"
                                        "*CAP\n1 w:1 0.9302\n2 flop_0:D 3\n"
                                        "*RES\n1 buf_0:X w:1 5.15\n2 w:1 flop_0:D 2.575\n*END\n";

    for (const std::string& text : {net_in_ohm_and_pf, net_in_kohm_and_ff, net_in_thousands, net_in_milli_pf}) {
        const SpefNet net = parse_spef(text, "units.spef").net("w");
        expect_relative(net.total_capacitance, 3.9302e-15);
        expect_relative(net.capacitors[0].farads, 0.9302e-15);
        expect_relative(net.capacitors[1].farads, 3e-15);
        expect_relative(net.resistors[0].ohms, 5150);
        expect_relative(net.resistors[1].ohms, 2575);
    }
}

TEST(Spef, NameMapAppliesToNetsPortsPinsAndInternalNodes) {
    const std::string text = header("1 FF", "1 OHM") +
                             "*NAME_MAP\n"
                             "*1 word_clock\n"
                             "*2 storage_0\n"
                             "*3 clock_gate_0\n"
                             "*4 CLK\n"
                             "\n"
                             "*PORTS\n"
                             "*4 I *C 0 0\n"
                             "\n"
                             "*D_NET *1 9.5\n"
                             "*CONN\n"
                             "*I *3:GCLK O\n"
                             "*I *2:CLK I\n"
                             "*CAP\n"
                             "1 *1:1 2.5\n"
                             "*RES\n"
                             "1 *3:GCLK *1:1 12.5\n"
                             "2 *1:1 *2:CLK 20\n"
                             "*END\n";
    const SpefFile file = parse_spef(text, "mapped.spef");
    ASSERT_EQ(file.nets.size(), 1u);
    const SpefNet& net = file.nets[0];
    EXPECT_EQ(net.name, "word_clock");
    EXPECT_EQ(net.connections[0].node, "clock_gate_0:GCLK");
    EXPECT_EQ(net.connections[1].node, "storage_0:CLK");
    EXPECT_EQ(net.capacitors[0].node, "word_clock:1");
    EXPECT_EQ(net.resistors[0].node_a, "clock_gate_0:GCLK");
    EXPECT_EQ(net.resistors[1].node_b, "storage_0:CLK");

    expect_error_containing<Error>([&] { parse_spef(replaced(text, "1 *1:1 2.5", "1 *9:1 2.5"), "mapped.spef"); },
                                   "mapped.spef:31: *9 is not in the *NAME_MAP");
    expect_error_containing<Error>([&] { parse_spef(replaced(text, "*2 storage_0", "*1 storage_0"), "mapped.spef"); },
                                   "repeated *NAME_MAP entry *1");
    expect_error_containing<Error>([&] { parse_spef(replaced(text, "*I *2:CLK I", "*I *2CLK I"), "mapped.spef"); },
                                   "'*2CLK' is not a name");
}

// writing

TEST(Spef, WriteThenParseGivesTheFileBack) {
    SpefFile file;
    file.design = "rb4x2";
    SpefNet clock = test::two_segment_ladder();
    clock.total_capacitance = 1e-15 / 3;
    clock.capacitors[0].farads = 2e-15 / 7;
    clock.resistors[0].ohms = 1000.0 / 3;
    clock.resistors[1].ohms = 5.15;
    SpefNet data;
    data.name = "D[0]";
    data.total_capacitance = 0.9302e-15;
    data.connections = {{"D[0]", true, 'I'}, {"storage_0:D", false, 'I'}, {"storage_0:Q", false, 'B'}};
    data.capacitors = {{"storage_0:D", 0.9302e-15}};
    data.resistors = {{"D[0]", "storage_0:D", 123456.789}, {"storage_0:D", "storage_0:Q", 1e-3}};
    file.nets = {clock, data};

    const std::string text = write_spef(file, {"wires of rb4x2", ""});
    EXPECT_EQ(text, write_spef(file, {"wires of rb4x2", ""}));
    EXPECT_EQ(text.rfind("// wires of rb4x2\n//\n*SPEF \"IEEE 1481-1998\"\n*DESIGN \"rb4x2\"\n", 0), 0u) << text;
    for (const char* line : {"*DATE \"\"\n", "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n", "*T_UNIT 1 PS\n",
                                    "*C_UNIT 1 FF\n", "*R_UNIT 1 KOHM\n", "*L_UNIT 1 HENRY\n",
                                    "*D_NET w 0.333333333333\n", "1 buf_0:X w:1 0.333333333333\n"})
        EXPECT_NE(text.find(line), std::string::npos) << line;
    EXPECT_EQ(text.back(), '\n');

    const SpefFile back = parse_spef(text, "written.spef");
    EXPECT_EQ(back.design, file.design);
    ASSERT_EQ(back.nets.size(), file.nets.size());
    for (std::size_t n = 0; n < file.nets.size(); ++n) {
        const SpefNet& expected = file.nets[n];
        const SpefNet& found = back.nets[n];
        EXPECT_EQ(found.name, expected.name);
        expect_relative(found.total_capacitance, expected.total_capacitance);
        ASSERT_EQ(found.connections.size(), expected.connections.size());
        for (std::size_t k = 0; k < expected.connections.size(); ++k) {
            EXPECT_EQ(found.connections[k].node, expected.connections[k].node);
            EXPECT_EQ(found.connections[k].port, expected.connections[k].port);
            EXPECT_EQ(found.connections[k].direction, expected.connections[k].direction);
        }
        ASSERT_EQ(found.capacitors.size(), expected.capacitors.size());
        for (std::size_t k = 0; k < expected.capacitors.size(); ++k) {
            EXPECT_EQ(found.capacitors[k].node, expected.capacitors[k].node);
            expect_relative(found.capacitors[k].farads, expected.capacitors[k].farads);
        }
        ASSERT_EQ(found.resistors.size(), expected.resistors.size());
        for (std::size_t k = 0; k < expected.resistors.size(); ++k) {
            EXPECT_EQ(found.resistors[k].node_a, expected.resistors[k].node_a);
            EXPECT_EQ(found.resistors[k].node_b, expected.resistors[k].node_b);
            expect_relative(found.resistors[k].ohms, expected.resistors[k].ohms);
        }
    }
}

TEST(Spef, WriterRefusesWhatWouldNotReadBack) {
    SpefFile file;
    file.design = "rb4x2";
    file.nets = {test::two_segment_ladder()};
    EXPECT_NO_THROW(write_spef(file, {}));

    SpefFile spaced = file;
    spaced.nets[0].capacitors[0].node = "w 1";
    expect_error_containing<Error>([&] { write_spef(spaced, {}); }, "'w 1'");

    SpefFile infinite = file;
    infinite.nets[0].resistors[0].ohms = std::numeric_limits<double>::infinity();
    expect_error_containing<Error>([&] { write_spef(infinite, {}); }, "a resistor of w");

    SpefFile twice = file;
    twice.nets.push_back(file.nets[0]);
    expect_error_containing<Error>([&] { write_spef(twice, {}); }, "net w appears twice");

    SpefFile no_resistor = file;
    no_resistor.nets[0].resistors.clear();
    expect_error_containing<Error>([&] { write_spef(no_resistor, {}); }, "needs a connection and a resistor");

    expect_error_containing<Error>([&] { write_spef(file, {"two\nlines"}); }, "line end");

    SpefFile undirected = file;
    undirected.nets[0].connections[1].direction = 'X';
    expect_error_containing<Error>([&] { write_spef(undirected, {}); }, "direction 'X'");

    SpefFile quoted = file;
    quoted.design = "rb\"4x2";
    expect_error_containing<Error>([&] { write_spef(quoted, {}); }, "design name");
}

// refusals

TEST(Spef, MissingHeaderLineIsRefused) {
    for (const std::string keyword :
         {"*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT"}) {
        const std::size_t at = sample().find("\n" + keyword + " ") + 1;
        const std::string text = sample().erase(at, sample().find('\n', at) + 1 - at);
        expect_refused(text, "sample.spef:16: the header has no " + keyword + " line");
    }
    // the informative lines may be left out
    const std::string text = replaced(replaced(sample(), "*DATE \"\"\n", ""), "*L_UNIT 1 HENRY\n", "");
    EXPECT_EQ(parse_spef(text, "sample.spef").nets.size(), 2u);

    expect_refused("", "the header has no *SPEF line");
    expect_refused(replaced(sample(), "*DESIGN \"rb_test\"", "*DESIGN rb_test"), "sample.spef:3: cannot parse");
    expect_refused(replaced(sample(), "*DESIGN \"rb_test\"", "*DESIGN \"rb_test"), "unterminated string");
    expect_refused(replaced(sample(), "*DIVIDER /", "*DIVIDER ;"), "sample.spef:9");
    expect_refused(replaced(sample(), "*L_UNIT 1 HENRY\n", "*L_UNIT 1 HENRY\n*T_UNIT 1 PS\n"),
                   "sample.spef:16: repeated header line *T_UNIT");
    expect_refused(replaced(sample(), "*END\n\n", "*END\n*R_UNIT 1 OHM\n"), "header line *R_UNIT after the header");
}

TEST(Spef, UnknownUnitIsRefused) {
    expect_refused(replaced(sample(), "*R_UNIT 1 OHM", "*R_UNIT 1 GOHM"), "sample.spef:14: unknown *R_UNIT unit 'GOHM'");
    expect_refused(replaced(sample(), "*C_UNIT 1 FF", "*C_UNIT 1 AF"), "unknown *C_UNIT unit 'AF'");
    expect_refused(replaced(sample(), "*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), "unknown *R_UNIT unit 'MOHM'");
    expect_refused(replaced(sample(), "*C_UNIT 1 FF", "*C_UNIT 1 NF"), "unknown *C_UNIT unit 'NF'");
    expect_refused(replaced(sample(), "*C_UNIT 1 FF", "*C_UNIT 1 ff"), "unknown *C_UNIT unit 'ff'");
    expect_refused(replaced(sample(), "*T_UNIT 1 PS", "*T_UNIT 1 FS"), "unknown *T_UNIT unit 'FS'");
    expect_refused(replaced(sample(), "*C_UNIT 1 FF", "*C_UNIT 0 FF"), "*C_UNIT multiplier '0' is not a positive");
    expect_refused(replaced(sample(), "*R_UNIT 1 OHM", "*R_UNIT -1 OHM"), "*R_UNIT multiplier '-1'");
    expect_refused(replaced(sample(), "*R_UNIT 1 OHM", "*R_UNIT OHM"), "sample.spef:14: cannot parse");
}

TEST(Spef, ReducedAndPhysicalNetsAreRefused) {
    expect_refused(replaced(sample(), "*D_NET D[0] 1.25", "*R_NET D[0] 1.25"), "sample.spef:29: *R_NET is not supported");
    expect_refused(replaced(sample(), "*D_NET D[0] 1.25", "*D_PNET D[0] 1.25"), "*D_PNET is not supported");
}

TEST(Spef, CouplingCapacitorIsRefused) {
    expect_refused(replaced(sample(), "1 word_clock:1 2.5", "1 word_clock:1 D[0] 2.5"),
                   "sample.spef:22: coupling capacitor 1 between word_clock:1 and D[0]");
}

TEST(Spef, NetWithoutResistorOrConnectionIsRefused) {
    expect_refused(replaced(sample(), "*RES\n1 D[0] storage_0:D 8\n", ""), "sample.spef:35: net D[0] has no resistor");
    expect_refused(replaced(sample(), "*CONN\n*P D[0] I\n*I storage_0:D I *D sg13g2_dfrbpq_1\n", ""),
                   "net D[0] has no connection");
}

TEST(Spef, RepeatedNetIsRefused) {
    expect_refused(replaced(sample(), "*D_NET D[0] 1.25", "*D_NET word_clock 1.25"),
                   "sample.spef:29: repeated net word_clock");
}

TEST(Spef, ValueThatIsNotAFiniteNumberIsRefused) {
    for (const std::string bad : {"inf", "nan", "1e400", "12.5x", "12,5", "0x10", ""}) {
        const std::string resistor = "1 clock_gate_0:GCLK word_clock:1 " + bad;
        if (bad.empty())
            expect_refused(replaced(sample(), "1 clock_gate_0:GCLK word_clock:1 12.5", resistor), "sample.spef:25: cannot parse");
        else
            expect_refused(replaced(sample(), "1 clock_gate_0:GCLK word_clock:1 12.5", resistor),
                           "sample.spef:25: '" + bad + "' is not a finite number");
    }
    expect_refused(replaced(sample(), "*D_NET word_clock 9.5", "*D_NET word_clock -inf"), "'-inf' is not a finite number");
    expect_refused(replaced(sample(), "2 storage_0:CLK 7", "2 storage_0:CLK seven"), "sample.spef:23: 'seven'");
}

TEST(Spef, MissingEndIsRefused) {
    const std::string last_end_removed = sample().substr(0, sample().rfind("*END"));
    expect_refused(last_end_removed, "sample.spef:36: net D[0] has no *END at the end of the file");
    expect_refused(replaced(sample(), "*END\n\n", "\n"), "sample.spef:28: net word_clock has no *END before the next *D_NET");
}

TEST(Spef, LineThatDoesNotParseIsRefused) {
    expect_refused(replaced(sample(), "*I clock_gate_0:GCLK O", "*I clock_gate_0:GCLK X"),
                   "sample.spef:19: cannot parse '*I clock_gate_0:GCLK X'");
    expect_refused(replaced(sample(), "*I clock_gate_0:GCLK O", "*I clock_gate_0:GCLK"), "sample.spef:19: cannot parse");
    expect_refused(replaced(sample(), "*I clock_gate_0:GCLK O", "*I clock_gate_0 O"), "has no delimiter ':'");
    expect_refused(replaced(sample(), " *C 10.5 3.2 ", " *C 10.5 "), "sample.spef:20: cannot parse");
    expect_refused(replaced(sample(), "*END\n\n", "*END\nstray words\n\n"), "sample.spef:28: cannot parse 'stray words'");
    expect_refused(replaced(sample(), "1 word_clock:1 2.5", "one word_clock:1 2.5"), "sample.spef:22: cannot parse");
    expect_refused(replaced(sample(), "2 word_clock:1 storage_0:CLK 20", "2 word_clock:1 20"), "sample.spef:26: cannot parse");
    expect_refused(replaced(sample(), "2 word_clock:1 storage_0:CLK 20", "2 word_clock:1 storage_0:CLK 20 1"),
                   "sample.spef:26: cannot parse");
    expect_refused(replaced(sample(), "*CAP\n1 word_clock:1", "*RES\n1 word_clock:1"), "sample.spef:22: cannot parse");
    expect_refused(replaced(sample(), "*CONN\n*P D[0]", "*CONN\n*CONN\n*P D[0]"), "sample.spef:31: cannot parse");
    expect_refused(replaced(sample(), "*D_NET D[0] 1.25", "*D_NET D[0]"), "sample.spef:29: cannot parse");
    expect_refused(replaced(sample(), "*D_NET D[0] 1.25", "*D_NET \"D[0]\" 1.25"), "'\"D[0]\"' is not a name");
}

TEST(Spef, MissingFileIsRefusedNamingIt) {
    test::TempFolder folder("cibank-spef");
    const fs::path missing = folder.path() / "absent.spef";
    expect_error_containing<Error>([&] { read_spef(missing); }, missing.string());

    const fs::path present = folder.path() / "present.spef";
    std::ofstream(present) << sample();
    EXPECT_EQ(read_spef(present).nets.size(), 2u);
    expect_error_containing<Error>([&] { read_spef(present).net("D[7]"); }, "D[7]");
    expect_error_containing<Error>(
        [&] {
            std::ofstream(present) << replaced(sample(), "*R_UNIT 1 OHM", "*R_UNIT 1 GOHM");
            read_spef(present);
        },
        present.string() + ":14:");
}

}  // namespace
}  // namespace cibank::rc
