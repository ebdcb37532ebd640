#include "block/block.h"

#include <string>

#include <gtest/gtest.h>

#include "block_example.h"
#include "expect_error.h"

namespace cibank::block {
namespace {

using cibank::test::expect_error_containing;
using test::register_netlist;

const char* const register_2x2_verilog = R"(// written by the block tests
module rb2x2 (CLK, WE, RESET_B, OE_N, ALE, SE, SI, D, Q, A, AQ, SO);
  input CLK;
  input WE;
  input RESET_B;
  input OE_N;
  input ALE;
  input SE;
  input SI;
  input [1:0] D;
  output [1:0] Q;
  input [0:1] A;
  output [0:1] AQ;
  output SO;
  wire clock_trunk;
  wire word_clock;
  wire bit_line_0;
  wire bit_line_1;
  sg13g2_buf_8 clock_driver (.A(CLK), .X(clock_trunk));
  sg13g2_lgcp_1 clock_gate (.CLK(clock_trunk), .GATE(WE), .GCLK(word_clock));
  sg13g2_dfrbpq_1 storage_0 (.CLK(word_clock), .D(D[0]), .RESET_B(RESET_B), .Q(bit_line_0));
  sg13g2_dfrbpq_1 storage_1 (.CLK(word_clock), .D(D[1]), .RESET_B(RESET_B), .Q(bit_line_1));
  sg13g2_ebufn_2 read_port_0 (.A(bit_line_0), .TE_B(OE_N), .Z(Q[0]));
  sg13g2_ebufn_2 read_port_1 (.A(bit_line_1), .TE_B(OE_N), .Z(Q[1]));
  sg13g2_dlhq_1 address_latch_0 (.D(A[0]), .GATE(ALE), .Q(AQ[0]));
  sg13g2_dlhq_1 address_latch_1 (.D(A[1]), .GATE(ALE), .Q(AQ[1]));
  sg13g2_sdfrbp_1 scan_bit (.CLK(clock_trunk), .D(WE), .SCD(SI), .SCE(SE), .RESET_B(RESET_B), .Q(SO), .Q_N());
endmodule
)";

// A small module for the subset checks; line 5 holds the instance
const char* const small_module = R"(module small (CLK, D, Q);
  input CLK;
  input [3:0] D;
  output Q;
  sg13g2_dfrbpq_1 storage_0 (.CLK(CLK), .D(D[3]), .RESET_B(CLK), .Q(Q));
endmodule
)";

std::string edited(const std::string& from, const std::string& to) {
    std::string text = small_module;
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("'" + from + "' is not in the small module");
    return text.replace(at, from.size(), to);
}

void expect_verilog_error(const std::string& text, const std::string& message) {
    expect_error_containing<Error>([&] { parse_block_verilog(text, "case/block.v"); }, message);
}

TEST(Verilog, WriterText) {
    EXPECT_EQ(write_block_verilog(register_netlist(2, 2), {"written by the block tests"}),
              register_2x2_verilog);
}

TEST(Verilog, RoundTrip) {
    const Netlist netlist = register_netlist(2, 2);
    const std::string text = write_block_verilog(netlist, {"written by the block tests", ""});
    EXPECT_EQ(text.rfind("// written by the block tests\n//\nmodule rb2x2 (", 0), 0u) << text;

    const Netlist parsed = parse_block_verilog(text, "block.v");
    test::expect_same_netlist(parsed, netlist);
    EXPECT_EQ(write_block_verilog(parsed, {"written by the block tests", ""}), text);
}

TEST(Verilog, ThreeStatePortIsWrittenAsOutput) {
    Netlist netlist = register_netlist(2, 2);
    netlist.ports[8].direction = Direction::three_state;
    const std::string text = write_block_verilog(netlist, {});
    EXPECT_NE(text.find("  output [1:0] Q;\n"), std::string::npos) << text;
    EXPECT_EQ(parse_block_verilog(text, "block.v").ports[8].direction, Direction::output);
}

TEST(Verilog, SubsetWithCommentsListsAndOneBitBus) {
    const Netlist netlist = parse_block_verilog(R"(/* a block
   comment */ module tiny (CLK, A, Q, QB); // the header
  input CLK, A;
  output [0:0] Q;
  output QB;
  wire n1, n2;
  sg13g2_buf_8 drive (.A(CLK), .X(n1));
  sg13g2_dlhq_1
    latch (.D(A), .GATE(n1), .Q(Q[0]));
  sg13g2_sdfrbp_1 flop (.CLK(n1), .D(A), .SCD(A), .SCE(A), .RESET_B(A), .Q(QB), .Q_N());
endmodule
)",
                                                "tiny.v");
    EXPECT_EQ(netlist.module, "tiny");
    ASSERT_EQ(netlist.ports.size(), 4u);
    EXPECT_EQ(netlist.ports[1].name, "A");
    EXPECT_EQ(netlist.ports[1].direction, Direction::input);
    EXPECT_TRUE(netlist.ports[2].bus);
    EXPECT_FALSE(netlist.ports[2].downto);
    EXPECT_EQ(netlist.ports[2].width(), 1);
    EXPECT_EQ(netlist.wires, (std::vector<std::string>{"n1", "n2"}));
    ASSERT_EQ(netlist.instances.size(), 3u);
    EXPECT_EQ(netlist.instances[1].name, "latch");
    using Connection = std::pair<std::string, std::string>;
    EXPECT_EQ(netlist.instances[1].connections[2], (Connection{"Q", "Q[0]"}));
    EXPECT_EQ(netlist.instances[2].connections[6], (Connection{"Q_N", ""}));
}

TEST(Verilog, MissingEndmoduleFails) {
    expect_verilog_error(edited("endmodule\n", ""),
                         "case/block.v:5: module small has no endmodule");
    expect_verilog_error(edited("endmodule\n", "endmodule\nmodule other ();\nendmodule\n"),
                         "case/block.v:7: a second module is not supported");
    expect_verilog_error(edited("endmodule\n", "endmodule\n;\n"),
                         "case/block.v:7: unexpected ';' after endmodule");
}

TEST(Verilog, PositionalConnectionFails) {
    expect_verilog_error(edited(".CLK(CLK), .D(D[3])", "CLK, .D(D[3])"),
                         "case/block.v:5: instance storage_0: only named connections (.PIN(net)) "
                         "are supported, found 'CLK'");
}

TEST(Verilog, UndeclaredNetFails) {
    expect_verilog_error(edited(".RESET_B(CLK)", ".RESET_B(RESET_B)"),
                         "case/block.v:5: storage_0:RESET_B connects to the undeclared net "
                         "RESET_B");

    // a net must be declared before the instance that uses it
    expect_verilog_error(edited("  output Q;\n  sg13g2_dfrbpq_1 storage_0 (.CLK(CLK), .D(D[3]), "
                                ".RESET_B(CLK), .Q(Q));\n",
                                "  sg13g2_dfrbpq_1 storage_0 (.CLK(CLK), .D(D[3]), "
                                ".RESET_B(CLK), .Q(Q));\n  output Q;\n"),
                         "case/block.v:4: storage_0:Q connects to the undeclared net Q");
    std::string undeclared_port = edited("  output Q;\n", "");
    undeclared_port.replace(undeclared_port.find(".Q(Q)"), 5, ".Q()");
    expect_verilog_error(undeclared_port,
                         "case/block.v:1: port Q has no input or output declaration");
}

TEST(Verilog, BitOutsideTheBusFails) {
    EXPECT_NO_THROW(parse_block_verilog(edited("D[3]", "D[0]"), "block.v"));
    expect_verilog_error(edited("D[3]", "D[4]"),
                         "case/block.v:5: storage_0:D connects to D[4], outside D[3:0]");

    const std::string ascending = edited("input [3:0] D;", "input [2:3] D;");
    EXPECT_NO_THROW(parse_block_verilog(ascending, "block.v"));
    std::string below = ascending;
    below.replace(below.find("D[3]"), 4, "D[1]");
    expect_verilog_error(below, "storage_0:D connects to D[1], outside D[2:3]");

    expect_verilog_error(edited("D[3]", "D"), "storage_0:D connects to the whole bus D");
    expect_verilog_error(edited(".CLK(CLK)", ".CLK(CLK[0])"),
                         "storage_0:CLK selects bit 0 of the scalar CLK");

    // bit numbers from 0 to 999999
    EXPECT_NO_THROW(parse_block_verilog(edited("input [3:0] D;", "input [999999:0] D;"),
                                        "block.v"));
    expect_verilog_error(edited("input [3:0] D;", "input [1000000:0] D;"),
                         "case/block.v:3: bit number 1000000 is above 999999");
}

TEST(Verilog, RepeatedNameFails) {
    const std::string instance =
        "  sg13g2_dfrbpq_1 storage_0 (.CLK(CLK), .D(D[3]), .RESET_B(CLK), .Q(Q));\n";
    expect_verilog_error(edited(instance, instance + instance),
                         "case/block.v:6: instance name storage_0 is used twice");
    expect_verilog_error(edited("  input CLK;\n", "  input CLK;\n  input CLK;\n"),
                         "case/block.v:3: CLK is declared twice");
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  wire Q;\n"),
                         "case/block.v:5: Q is declared twice");
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  wire storage_0;\n"),
                         "case/block.v:6: instance name storage_0 is used twice");
    expect_verilog_error(edited("(CLK, D, Q)", "(CLK, D, Q, D)"),
                         "case/block.v:1: port D is repeated in the port list");
    expect_verilog_error(edited(".RESET_B(CLK)", ".CLK(CLK)"),
                         "case/block.v:5: instance storage_0: pin CLK is connected twice");
}

TEST(Verilog, UnsupportedConstructsFail) {
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  assign Q = CLK;\n"),
                         "case/block.v:5: 'assign' is not supported");
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  always @(posedge CLK) Q <= 1;\n"),
                         "case/block.v:5: 'always' is not supported");
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  reg R;\n"),
                         "case/block.v:5: 'reg' is not supported");
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  wire [1:0] bus;\n"),
                         "case/block.v:5: bus wires are not supported");
    expect_verilog_error(edited("  output Q;\n", "  output Q;\n  input E;\n"),
                         "case/block.v:5: E is not in the port list of module small");
    expect_verilog_error(edited("  output Q;\n", "  inout Q;\n"),
                         "case/block.v:4: 'inout' is not supported");
    expect_verilog_error(edited("sg13g2_dfrbpq_1 storage_0", "sg13g2_dfrbpq_1 #(1) storage_0"),
                         "case/block.v:5: expected an instance name but found '#'");
    expect_verilog_error(edited(".D(D[3])", ".D(\\D[3] )"),
                         "case/block.v:5: expected a net name but found '\\'");
    expect_verilog_error(edited(".D(D[3])", ".D(D[3:0])"),
                         "case/block.v:5: expected ']' but found ':'");
    expect_verilog_error(edited(".D(D[3])", ".D({D[3]})"),
                         "case/block.v:5: expected a net name but found '{'");
    expect_verilog_error(edited(".D(D[3])", ".D(D\xc3\xa9[3])"),
                         "case/block.v:5: unexpected byte 0xC3");
    expect_verilog_error(std::string("/* open\n") + small_module,
                         "case/block.v:1: the comment is not closed");
}

}  // namespace
}  // namespace cibank::block
