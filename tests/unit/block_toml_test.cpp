#include "block/block.h"

#include <string>

#include <gtest/gtest.h>

#include "block_example.h"
#include "expect_error.h"

namespace cibank::block {
namespace {

using cibank::test::expect_error_containing;
using test::register_description;

const char* const register_2x2_toml = R"(# written by the block tests
name = "rb2x2"
seed = 1
corners = ["typ", "slow", "fast"]
wire_layer = "Metal2"

[cells]
clock_driver = "sg13g2_buf_8"
clock_gate = "sg13g2_lgcp_1"
storage = "sg13g2_dfrbpq_1"
read_port = "sg13g2_ebufn_2"
address_latch = "sg13g2_dlhq_1"
scan_bit = "sg13g2_sdfrbp_1"

[[ports]]
name = "CLK"
direction = "input"

[[ports]]
name = "WE"
direction = "input"

[[ports]]
name = "RESET_B"
direction = "input"

[[ports]]
name = "OE_N"
direction = "input"

[[ports]]
name = "ALE"
direction = "input"

[[ports]]
name = "SE"
direction = "input"

[[ports]]
name = "SI"
direction = "input"

[[ports]]
name = "D"
direction = "input"
bit_from = 1
bit_to = 0
downto = true

[[ports]]
name = "Q"
direction = "three_state"
bit_from = 1
bit_to = 0
downto = true

[[ports]]
name = "A"
direction = "input"
bit_from = 0
bit_to = 1
downto = false

[[ports]]
name = "AQ"
direction = "output"
bit_from = 0
bit_to = 1
downto = false

[[ports]]
name = "SO"
direction = "output"
)";

// The 2x2 text with one piece replaced, which must be there
std::string edited(const std::string& from, const std::string& to) {
    std::string text = register_2x2_toml;
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("'" + from + "' is not in the 2x2 block.toml");
    return text.replace(at, from.size(), to);
}

void expect_toml_error(const std::string& text, const std::string& message) {
    expect_error_containing<Error>([&] { parse_block_toml(text, "case/block.toml"); }, message);
}

TEST(Block, TomlWriterText) {
    EXPECT_EQ(write_block_toml(register_description(2, 2), {"written by the block tests"}),
              register_2x2_toml);
}

TEST(Block, TomlRoundTrip) {
    const BlockDescription description = register_description(2, 2);
    const std::string text = write_block_toml(description, {"written by the block tests", ""});
    EXPECT_EQ(text.rfind("# written by the block tests\n#\nname = \"rb2x2\"\n", 0), 0u) << text;

    const BlockDescription parsed = parse_block_toml(text, "block.toml");
    test::expect_same_description(parsed, description);
    EXPECT_EQ(write_block_toml(parsed, {"written by the block tests", ""}), text);
}

TEST(Block, TomlRoundTripOfQuotesAndOneBitBus) {
    BlockDescription description = register_description(4, 1);
    description.wire_layer = "Metal \"2\" \\ top";
    description.seed = 4294967295u;
    const std::string text = write_block_toml(description, {});
    EXPECT_NE(text.find("bit_from = 0\nbit_to = 0\ndownto = false\n"), std::string::npos) << text;
    test::expect_same_description(parse_block_toml(text, "block.toml"), description);
}

TEST(Block, TomlWriterRefusesUnknownRoleAndBrokenComment) {
    BlockDescription description = register_description(2, 2);
    expect_error_containing<Error>([&] { write_block_toml(description, {"one\ntwo"}); },
                                   "holds a line break");
    description.cells["decoder"] = "sg13g2_nand2_1";
    expect_error_containing<Error>([&] { write_block_toml(description, {}); },
                                   "cells holds the unknown role decoder");
}

TEST(Block, DescendingBusBits) {
    const Port port = test::bus("D", Direction::input, 3, 0);
    EXPECT_EQ(port.width(), 4);
    EXPECT_EQ(port.bits(), (std::vector<int>{3, 2, 1, 0}));
    EXPECT_EQ(port.bit_name(3), "D[3]");
    EXPECT_EQ(port.bit_name(0), "D[0]");
    expect_error_containing<Error>([&] { port.bit_name(4); }, "bit 4 is outside D[3:0]");
    expect_error_containing<Error>([&] { port.bit_name(-1); }, "bit -1 is outside D[3:0]");

    const Port offset = test::bus("D", Direction::input, 5, 2);
    EXPECT_EQ(offset.bits(), (std::vector<int>{5, 4, 3, 2}));
    expect_error_containing<Error>([&] { offset.bit_name(1); }, "bit 1 is outside D[5:2]");
}

TEST(Block, AscendingBusBits) {
    const Port port = test::bus("A", Direction::input, 0, 2);
    EXPECT_EQ(port.width(), 3);
    EXPECT_EQ(port.bits(), (std::vector<int>{0, 1, 2}));
    EXPECT_EQ(port.bit_name(0), "A[0]");
    EXPECT_EQ(port.bit_name(2), "A[2]");
    expect_error_containing<Error>([&] { port.bit_name(3); }, "bit 3 is outside A[0:2]");

    const Port one_bit = test::bus("A", Direction::input, 0, 0);
    EXPECT_EQ(one_bit.width(), 1);
    EXPECT_EQ(one_bit.bits(), (std::vector<int>{0}));
    EXPECT_EQ(one_bit.bit_name(0), "A[0]");
}

TEST(Block, ScalarPortBits) {
    const Port port = test::scalar("CLK", Direction::input);
    EXPECT_EQ(port.width(), 1);
    EXPECT_EQ(port.bits(), (std::vector<int>{0}));
    EXPECT_EQ(port.bit_name(0), "CLK");
    expect_error_containing<Error>([&] { port.bit_name(1); }, "CLK is a scalar and has no bit 1");
}

TEST(Block, GarbledTomlSyntaxFails) {
    expect_toml_error(edited("seed = 1\n", "seed = = 1\n"), "case/block.toml:3:");
    expect_toml_error(edited("[cells]", "[cells"), "case/block.toml:7:");
    expect_toml_error("", "case/block.toml: name is missing");
}

TEST(Block, UnknownTomlKeyFails) {
    expect_toml_error(edited("seed = 1\n", "seed = 1\nsead = 2\n"),
                      "case/block.toml:4: unknown key sead");
    expect_toml_error(edited("name = \"SO\"\n", "name = \"SO\"\nwidth = 1\n"),
                      "unknown key width of port SO");
    expect_toml_error(edited("scan_bit = \"sg13g2_sdfrbp_1\"\n",
                             "scan_bit = \"sg13g2_sdfrbp_1\"\ndecoder = \"sg13g2_nand2_1\"\n"),
                      "unknown key decoder in cells; the roles are");
}

TEST(Block, MissingTomlKeyFails) {
    expect_toml_error(edited("seed = 1\n", ""), "case/block.toml: seed is missing");
    expect_toml_error(edited("wire_layer = \"Metal2\"\n", ""), "wire_layer is missing");
    expect_toml_error(edited("corners = [\"typ\", \"slow\", \"fast\"]\n", ""),
                      "corners is missing");
    expect_toml_error(edited("name = \"SO\"\ndirection = \"output\"\n", "name = \"SO\"\n"),
                      "direction of port SO is missing");
    expect_toml_error(edited("clock_gate = \"sg13g2_lgcp_1\"\n", ""),
                      "clock_gate in cells is missing");
    expect_toml_error(edited("scan_bit = \"sg13g2_sdfrbp_1\"\n", "scan_bit = \"\"\n"),
                      "scan_bit in cells must be a non-empty string");
}

TEST(Block, TomlValuesOutsideTheirLimitsFail) {
    expect_toml_error(edited("direction = \"three_state\"", "direction = \"tristate\""),
                      "direction of port Q is 'tristate'; it must be input, output or three_state");
    expect_toml_error(edited("seed = 1\n", "seed = -1\n"),
                      "seed must be an integer from 0 to 4294967295");
    expect_toml_error(edited("seed = 1\n", "seed = 4294967296\n"),
                      "seed must be an integer from 0 to 4294967295");
    EXPECT_EQ(parse_block_toml(edited("seed = 1\n", "seed = 4294967295\n"), "block.toml").seed,
              4294967295u);
    expect_toml_error(edited("corners = [\"typ\", \"slow\", \"fast\"]",
                             "corners = [\"typ\", \"slow\", \"typ\"]"),
                      "corner typ is repeated");
    expect_toml_error(edited("corners = [\"typ\", \"slow\", \"fast\"]", "corners = []"),
                      "corners must be a non-empty array");
    expect_toml_error(edited("name = \"rb2x2\"", "name = \"2x2\""),
                      "name '2x2' is not a Verilog identifier");
    expect_toml_error(edited("name = \"OE_N\"", "name = \"SE\""), "port SE is repeated");
}

TEST(Block, TomlBusFieldsMustAgree) {
    // all three or none
    expect_toml_error(edited("bit_to = 1\ndownto = false\n", "bit_to = 1\n"),
                      "port A must have all of bit_from, bit_to and downto or none of them");
    expect_toml_error(edited("name = \"SO\"\n", "name = \"SO\"\nbit_from = 0\n"),
                      "port SO must have all of bit_from, bit_to and downto or none of them");

    // downto against bit_from and bit_to
    expect_toml_error(edited("bit_from = 1\nbit_to = 0\ndownto = true",
                             "bit_from = 1\nbit_to = 0\ndownto = false"),
                      "port D has downto = false with bit_from 1 and bit_to 0");
    expect_toml_error(edited("bit_from = 0\nbit_to = 1\ndownto = false",
                             "bit_from = 0\nbit_to = 1\ndownto = true"),
                      "port A has downto = true with bit_from 0 and bit_to 1");
    expect_toml_error(edited("bit_from = 0\nbit_to = 1\ndownto = false",
                             "bit_from = 0\nbit_to = 0\ndownto = true"),
                      "port A has downto = true with bit_from 0 and bit_to 0");
    const BlockDescription one_bit = parse_block_toml(
        edited("bit_from = 0\nbit_to = 1\ndownto = false",
               "bit_from = 0\nbit_to = 0\ndownto = false"),
        "block.toml");
    EXPECT_EQ(one_bit.ports[9].width(), 1);

    // bit numbers from 0 to 999999
    expect_toml_error(edited("bit_from = 1\nbit_to = 0\n", "bit_from = 1\nbit_to = -1\n"),
                      "bit_to of port D must be an integer from 0 to 999999");
    expect_toml_error(edited("bit_from = 1\nbit_to = 0\n", "bit_from = 1000000\nbit_to = 0\n"),
                      "bit_from of port D must be an integer from 0 to 999999");
    const BlockDescription widest = parse_block_toml(
        edited("bit_from = 1\nbit_to = 0\n", "bit_from = 999999\nbit_to = 0\n"), "block.toml");
    EXPECT_EQ(widest.ports[7].width(), 1000000);
    expect_toml_error(edited("downto = false\n\n[[ports]]\nname = \"AQ\"",
                             "downto = \"no\"\n\n[[ports]]\nname = \"AQ\""),
                      "downto of port A must be true or false");
}

}  // namespace
}  // namespace cibank::block
