#include "block/block.h"

#include <algorithm>
#include <string>

#include <gtest/gtest.h>

#include "block_example.h"
#include "expect_error.h"

namespace cibank::block {
namespace {

using cibank::test::expect_error_containing;
using test::register_netlist;
using test::register_output_pins;

// Net as "driver -> sink sink ..." in node names
std::string net_text(const Net& net) {
    std::string text = net.name + ": " + net.driver.node() + " ->";
    for (const PinRef& sink : net.sinks)
        text += " " + sink.node();
    return text;
}

Instance& instance_named(Netlist& netlist, const std::string& name) {
    for (Instance& instance : netlist.instances) {
        if (instance.name == name)
            return instance;
    }
    throw std::runtime_error("no instance " + name);
}

std::string& net_of(Netlist& netlist, const std::string& instance, const std::string& pin) {
    for (auto& [connected_pin, net] : instance_named(netlist, instance).connections) {
        if (connected_pin == pin)
            return net;
    }
    throw std::runtime_error("no pin " + instance + ":" + pin);
}

void expect_nets_error(const Netlist& netlist, const std::string& message) {
    expect_error_containing<Error>([&] { block_nets(netlist, register_output_pins()); }, message);
}

TEST(Nets, PinRefNode) {
    EXPECT_EQ((PinRef{"storage_0", "D"}.node()), "storage_0:D");
    EXPECT_EQ((PinRef{"", "D[0]"}.node()), "D[0]");
}

TEST(Nets, RegisterBlockNets) {
    const std::vector<Net> nets = block_nets(register_netlist(2, 2), register_output_pins());
    std::vector<std::string> texts;
    for (const Net& net : nets)
        texts.push_back(net_text(net));

    // in order of first appearance in the instance list
    const std::vector<std::string> expected = {
        "CLK: CLK -> clock_driver:A",
        "clock_trunk: clock_driver:X -> clock_gate:CLK scan_bit:CLK",
        "WE: WE -> clock_gate:GATE scan_bit:D",
        "word_clock: clock_gate:GCLK -> storage_0:CLK storage_1:CLK",
        "D[0]: D[0] -> storage_0:D",
        "RESET_B: RESET_B -> storage_0:RESET_B storage_1:RESET_B scan_bit:RESET_B",
        "bit_line_0: storage_0:Q -> read_port_0:A",
        "D[1]: D[1] -> storage_1:D",
        "bit_line_1: storage_1:Q -> read_port_1:A",
        "OE_N: OE_N -> read_port_0:TE_B read_port_1:TE_B",
        "Q[0]: read_port_0:Z -> Q[0]",
        "Q[1]: read_port_1:Z -> Q[1]",
        "A[0]: A[0] -> address_latch_0:D",
        "ALE: ALE -> address_latch_0:GATE address_latch_1:GATE",
        "AQ[0]: address_latch_0:Q -> AQ[0]",
        "A[1]: A[1] -> address_latch_1:D",
        "AQ[1]: address_latch_1:Q -> AQ[1]",
        "SI: SI -> scan_bit:SCD",
        "SE: SE -> scan_bit:SCE",
        "SO: scan_bit:Q -> SO",
    };
    EXPECT_EQ(texts, expected);

    // port bits keep an empty instance, pins keep the instance and pin apart
    EXPECT_TRUE(nets[0].driver.instance.empty());
    EXPECT_EQ(nets[0].driver.pin, "CLK");
    EXPECT_EQ(nets[1].driver.instance, "clock_driver");
    EXPECT_EQ(nets[1].driver.pin, "X");
}

TEST(Nets, TwoDriversFail) {
    Netlist netlist = register_netlist(2, 2);
    net_of(netlist, "storage_1", "Q") = "bit_line_0";
    netlist.wires.erase(std::find(netlist.wires.begin(), netlist.wires.end(), "bit_line_1"));
    net_of(netlist, "read_port_1", "A") = "bit_line_0";
    expect_nets_error(netlist, "net bit_line_0 has two drivers, storage_0:Q and storage_1:Q");

    // an output pin on an input port bit
    Netlist onto_port = register_netlist(2, 2);
    net_of(onto_port, "clock_driver", "X") = "CLK";
    expect_nets_error(onto_port, "net CLK has two drivers, clock_driver:X and CLK");
}

TEST(Nets, NoDriverFails) {
    Netlist netlist = register_netlist(2, 2);
    net_of(netlist, "read_port_1", "A") = "bit_line_0";
    net_of(netlist, "storage_1", "Q") = "";
    expect_nets_error(netlist, "net bit_line_1 has no driver");

    // an output port bit that nothing drives
    Netlist open_output = register_netlist(2, 2);
    net_of(open_output, "scan_bit", "Q") = "";
    expect_nets_error(open_output, "net SO has no driver");
}

TEST(Nets, NoSinkFails) {
    // one sink left is enough
    Netlist one_sink = register_netlist(2, 2);
    net_of(one_sink, "read_port_1", "TE_B") = "SE";
    EXPECT_NO_THROW(block_nets(one_sink, register_output_pins()));

    Netlist netlist = register_netlist(2, 2);
    net_of(netlist, "read_port_0", "TE_B") = "SE";
    net_of(netlist, "read_port_1", "TE_B") = "SE";
    expect_nets_error(netlist, "net OE_N has no sink");
}

TEST(Nets, OpenInputPinFails) {
    Netlist netlist = register_netlist(2, 2);
    net_of(netlist, "read_port_1", "TE_B") = "";
    net_of(netlist, "read_port_0", "TE_B") = "";
    expect_nets_error(netlist, "input pin read_port_0:TE_B is open");
}

TEST(Nets, OpenOutputPinIsFine) {
    const Netlist netlist = register_netlist(2, 2);
    ASSERT_EQ(netlist.instances.back().connections.back(),
              (std::pair<std::string, std::string>{"Q_N", ""}));
    const std::vector<Net> nets = block_nets(netlist, register_output_pins());
    EXPECT_EQ(nets.size(), 20u);
    for (const Net& net : nets) {
        EXPECT_NE(net.driver.node(), "scan_bit:Q_N");
        for (const PinRef& sink : net.sinks)
            EXPECT_NE(sink.node(), "scan_bit:Q_N");
    }

    // open is allowed only for a pin listed as an output
    auto output_pins = register_output_pins();
    output_pins["sg13g2_sdfrbp_1"] = {"Q"};
    expect_error_containing<Error>([&] { block_nets(netlist, output_pins); },
                                   "input pin scan_bit:Q_N is open");
}

TEST(Nets, CellMissingFromOutputPinsFails) {
    auto output_pins = register_output_pins();
    output_pins.erase("sg13g2_dlhq_1");
    expect_error_containing<Error>([&] { block_nets(register_netlist(2, 2), output_pins); },
                                   "cell sg13g2_dlhq_1 of instance address_latch_0 is missing "
                                   "from the output pins");
}

TEST(Nets, UndeclaredNetFails) {
    Netlist netlist = register_netlist(2, 2);
    net_of(netlist, "storage_0", "D") = "D[2]";
    expect_nets_error(netlist, "storage_0:D connects to the undeclared net D[2]");
}

TEST(Nets, UnusedWireOrPortFails) {
    Netlist netlist = register_netlist(2, 2);
    netlist.wires.push_back("spare");
    expect_nets_error(netlist, "net spare has no driver");

    Netlist extra_port = register_netlist(2, 2);
    extra_port.ports.push_back(test::scalar("TEST", Direction::input));
    expect_nets_error(extra_port, "net TEST has no sink");
}

}  // namespace
}  // namespace cibank::block
