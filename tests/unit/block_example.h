// The register block of the role table, with comparisons for its tests
#pragma once

#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "block/block.h"

namespace cibank::block::test {

inline Port scalar(const std::string& name, Direction direction) {
    Port port;
    port.name = name;
    port.direction = direction;
    return port;
}

inline Port bus(const std::string& name, Direction direction, int bit_from, int bit_to) {
    Port port = scalar(name, direction);
    port.bus = true;
    port.bit_from = bit_from;
    port.bit_to = bit_to;
    port.downto = bit_from > bit_to;
    return port;
}

// Q is three_state in block.toml and output in block.v
inline std::vector<Port> register_ports(int data_bits, int address_bits, Direction q_direction) {
    std::vector<Port> ports;
    for (const char* name : {"CLK", "WE", "RESET_B", "OE_N", "ALE", "SE", "SI"})
        ports.push_back(scalar(name, Direction::input));
    ports.push_back(bus("D", Direction::input, data_bits - 1, 0));
    ports.push_back(bus("Q", q_direction, data_bits - 1, 0));
    ports.push_back(bus("A", Direction::input, 0, address_bits - 1));
    ports.push_back(bus("AQ", Direction::output, 0, address_bits - 1));
    ports.push_back(scalar("SO", Direction::output));
    return ports;
}

inline std::string register_name(int data_bits, int address_bits) {
    return "rb" + std::to_string(data_bits) + "x" + std::to_string(address_bits);
}

inline BlockDescription register_description(int data_bits, int address_bits) {
    BlockDescription description;
    description.name = register_name(data_bits, address_bits);
    description.seed = 1;
    description.corners = {"typ", "slow", "fast"};
    description.wire_layer = "Metal2";
    description.cells = {{"clock_driver", "sg13g2_buf_8"},     {"clock_gate", "sg13g2_lgcp_1"},
                         {"storage", "sg13g2_dfrbpq_1"},       {"read_port", "sg13g2_ebufn_2"},
                         {"address_latch", "sg13g2_dlhq_1"},   {"scan_bit", "sg13g2_sdfrbp_1"}};
    description.ports = register_ports(data_bits, address_bits, Direction::three_state);
    return description;
}

inline Netlist register_netlist(int data_bits, int address_bits) {
    Netlist netlist;
    netlist.module = register_name(data_bits, address_bits);
    netlist.ports = register_ports(data_bits, address_bits, Direction::output);
    netlist.wires = {"clock_trunk", "word_clock"};
    for (int i = 0; i < data_bits; ++i)
        netlist.wires.push_back("bit_line_" + std::to_string(i));

    auto& instances = netlist.instances;
    instances.push_back({"clock_driver", "sg13g2_buf_8", {{"A", "CLK"}, {"X", "clock_trunk"}}});
    instances.push_back({"clock_gate", "sg13g2_lgcp_1",
                         {{"CLK", "clock_trunk"}, {"GATE", "WE"}, {"GCLK", "word_clock"}}});
    for (int i = 0; i < data_bits; ++i) {
        const std::string bit = std::to_string(i);
        instances.push_back({"storage_" + bit, "sg13g2_dfrbpq_1",
                             {{"CLK", "word_clock"}, {"D", "D[" + bit + "]"},
                              {"RESET_B", "RESET_B"}, {"Q", "bit_line_" + bit}}});
    }
    for (int i = 0; i < data_bits; ++i) {
        const std::string bit = std::to_string(i);
        instances.push_back({"read_port_" + bit, "sg13g2_ebufn_2",
                             {{"A", "bit_line_" + bit}, {"TE_B", "OE_N"},
                              {"Z", "Q[" + bit + "]"}}});
    }
    for (int j = 0; j < address_bits; ++j) {
        const std::string bit = std::to_string(j);
        instances.push_back({"address_latch_" + bit, "sg13g2_dlhq_1",
                             {{"D", "A[" + bit + "]"}, {"GATE", "ALE"}, {"Q", "AQ[" + bit + "]"}}});
    }
    instances.push_back({"scan_bit", "sg13g2_sdfrbp_1",
                         {{"CLK", "clock_trunk"}, {"D", "WE"}, {"SCD", "SI"}, {"SCE", "SE"},
                          {"RESET_B", "RESET_B"}, {"Q", "SO"}, {"Q_N", ""}}});
    return netlist;
}

inline std::map<std::string, std::set<std::string>> register_output_pins() {
    return {{"sg13g2_buf_8", {"X"}},      {"sg13g2_lgcp_1", {"GCLK"}},
            {"sg13g2_dfrbpq_1", {"Q"}},   {"sg13g2_ebufn_2", {"Z"}},
            {"sg13g2_dlhq_1", {"Q"}},     {"sg13g2_sdfrbp_1", {"Q", "Q_N"}}};
}

inline void expect_same_ports(const std::vector<Port>& actual, const std::vector<Port>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (std::size_t i = 0; i < actual.size(); ++i) {
        SCOPED_TRACE("port " + expected[i].name);
        EXPECT_EQ(actual[i].name, expected[i].name);
        EXPECT_EQ(actual[i].direction, expected[i].direction);
        EXPECT_EQ(actual[i].bus, expected[i].bus);
        EXPECT_EQ(actual[i].bit_from, expected[i].bit_from);
        EXPECT_EQ(actual[i].bit_to, expected[i].bit_to);
        EXPECT_EQ(actual[i].downto, expected[i].downto);
    }
}

inline void expect_same_description(const BlockDescription& actual,
                                    const BlockDescription& expected) {
    EXPECT_EQ(actual.name, expected.name);
    EXPECT_EQ(actual.seed, expected.seed);
    EXPECT_EQ(actual.corners, expected.corners);
    EXPECT_EQ(actual.wire_layer, expected.wire_layer);
    EXPECT_EQ(actual.cells, expected.cells);
    expect_same_ports(actual.ports, expected.ports);
}

inline void expect_same_netlist(const Netlist& actual, const Netlist& expected) {
    EXPECT_EQ(actual.module, expected.module);
    expect_same_ports(actual.ports, expected.ports);
    EXPECT_EQ(actual.wires, expected.wires);
    ASSERT_EQ(actual.instances.size(), expected.instances.size());
    for (std::size_t i = 0; i < actual.instances.size(); ++i) {
        SCOPED_TRACE("instance " + expected.instances[i].name);
        EXPECT_EQ(actual.instances[i].name, expected.instances[i].name);
        EXPECT_EQ(actual.instances[i].cell, expected.instances[i].cell);
        EXPECT_EQ(actual.instances[i].connections, expected.instances[i].connections);
    }
}

}  // namespace cibank::block::test
