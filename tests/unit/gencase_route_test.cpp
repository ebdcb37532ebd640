#include "gencase/route.h"
#include "gencase/wires.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "rc/spef.h"

#include <regex>
#include <sstream>

#include <gtest/gtest.h>

#include "expect_error.h"

namespace cibank::gencase {
namespace {

using test::expect_error_containing;

block::PinRef pin(const std::string& instance, const std::string& name)
{
    return block::PinRef{instance, name};
}

kit::LayerRc metal2()
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    return kit::find_layer(kit::read_layer_rc(kit.tech_lef()), "Metal2");
}

// sums of resistance and capacitance of one subcircuit's element lines in wires.sp
std::pair<double, double> spice_totals(const std::string& text)
{
    double ohms = 0, farads = 0;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, a, b, value;
        if (!(words >> name >> a >> b >> value))
            continue;
        if (name[0] == 'R')
            ohms += std::stod(value);
        else if (name[0] == 'C')
            farads += std::stod(value);
    }
    return {ohms, farads};
}

TEST(Route, SpineAndBranchSplitIntoSegmentsOfTenMicrometresAtMost)
{
    // a 25 um spine to sink b, and a 12 um branch to sink a leaving it at 5 um
    const NetRoute route{"n", pin("driver", "X"), 25,
                         {Branch{pin("a", "A"), 5, 12}, Branch{pin("b", "A"), 25, 0}}};
    const std::vector<Segment> segments = route_segments(route);

    // spine: 0 to 5 in one piece, 5 to 25 in two; branch: 12 in two
    ASSERT_EQ(segments.size(), 5u);
    EXPECT_EQ(segments[0].node_a, "driver:X");
    EXPECT_EQ(segments[0].node_b, "n:1");
    EXPECT_DOUBLE_EQ(segments[0].length, 5);
    EXPECT_EQ(segments[1].node_a, "n:1");
    EXPECT_DOUBLE_EQ(segments[1].length, 10);
    EXPECT_EQ(segments[2].node_b, "b:A");
    EXPECT_DOUBLE_EQ(segments[2].length, 10);
    EXPECT_EQ(segments[3].node_a, "n:1");
    EXPECT_DOUBLE_EQ(segments[3].length, 6);
    EXPECT_EQ(segments[4].node_b, "a:A");
    EXPECT_DOUBLE_EQ(route_length(route), 37);
    for (const Segment& segment : segments)
        EXPECT_LE(segment.length, 10.0);
}

TEST(Route, SegmentJustOverTenMicrometresSplitsInTwo)
{
    const NetRoute exact{"n", pin("d", "X"), 10, {Branch{pin("s", "A"), 10, 0}}};
    const NetRoute over{"n", pin("d", "X"), 10.001, {Branch{pin("s", "A"), 10.001, 0}}};
    EXPECT_EQ(route_segments(exact).size(), 1u);
    EXPECT_EQ(route_segments(over).size(), 2u);
}

TEST(Route, BadRoutesThrow)
{
    const auto sink = pin("s", "A");
    expect_error_containing<Error>([&] { route_segments(NetRoute{"n", pin("d", "X"), 20, {Branch{sink, 10, 0}}}); },
                                   "furthest branch point");
    expect_error_containing<Error>([&] { route_segments(NetRoute{"n", pin("d", "X"), 10, {}}); }, "no sink");
    expect_error_containing<Error>(
        [&] {
            route_segments(NetRoute{"n", pin("d", "X"), 10, {Branch{sink, 10, 0}, Branch{pin("t", "A"), 10, 0}}});
        },
        "sit on one spine point");
    expect_error_containing<Error>(
        [&] { route_segments(NetRoute{"n", pin("d", "X"), 0, {Branch{sink, 0, 0}}}); }, "sits on the driver");
    expect_error_containing<Error>(
        [&] { route_segments(NetRoute{"n", pin("d", "X"), 10, {Branch{sink, 10, -1}}}); }, "length -1");
}

TEST(WireFiles, OneTenMicrometreMetal2SegmentInBothFiles)
{
    const kit::LayerRc layer = metal2();
    const NetRoute route{"D[0]", block::PinRef{"", "D[0]"}, 10, {Branch{pin("storage_0", "D"), 10, 0}}};

    // SPEF, read back through the reader
    const rc::SpefFile spef = rc::parse_spef(rc::write_spef(wires_spef("one", {route}, layer), {"test"}), "one.spef");
    const rc::SpefNet& net = spef.net("D[0]");
    ASSERT_EQ(net.resistors.size(), 1u);
    EXPECT_NEAR(net.resistors[0].ohms, 5.15, 1e-9);
    double farads = 0;
    for (const rc::Capacitor& capacitor : net.capacitors)
        farads += capacitor.farads;
    EXPECT_NEAR(farads * 1e15, 0.9302, 1e-9);
    EXPECT_NEAR(net.total_capacitance * 1e15, 0.9302, 1e-9);

    // SPICE subcircuit
    const std::string text = write_wires_spice("one", {route}, layer, {"test"});
    EXPECT_NE(text.find(".subckt wire_D_0 D_0 storage_0_D"), std::string::npos) << text;
    const auto [ohms, spice_farads] = spice_totals(text);
    EXPECT_NEAR(ohms, 5.15, 1e-9);
    EXPECT_NEAR(spice_farads * 1e15, 0.9302, 1e-9);
}

TEST(WireFiles, BothWritersAgreeOnABranchedNet)
{
    const kit::LayerRc layer = metal2();
    const NetRoute route{"clock_trunk", pin("clock_driver", "X"), 37,
                         {Branch{pin("clock_gate", "CLK"), 37, 20}, Branch{pin("scan_bit", "CLK"), 11, 3}}};
    const rc::SpefNet net = wires_spef("one", {route}, layer).nets.at(0);
    double ohms = 0, farads = 0;
    for (const rc::Resistor& resistor : net.resistors)
        ohms += resistor.ohms;
    for (const rc::Capacitor& capacitor : net.capacitors)
        farads += capacitor.farads;
    const auto [spice_ohms, spice_farads] = spice_totals(write_wires_spice("one", {route}, layer, {}));
    EXPECT_NEAR(ohms, 60 * 0.515, 1e-9);
    EXPECT_NEAR(spice_ohms, ohms, 1e-9 * ohms);
    EXPECT_NEAR(spice_farads, farads, 1e-9 * farads);
    EXPECT_EQ(net.connections.at(0).direction, 'O');
    EXPECT_EQ(net.connections.at(1).direction, 'I');
}

TEST(WireFiles, SpiceNames)
{
    EXPECT_EQ(spice_name("D[10]"), "D_10");
    EXPECT_EQ(spice_name("storage_0:D"), "storage_0_D");
    EXPECT_EQ(wire_subcircuit("Q[3]"), "wire_Q_3");
}

}  // namespace
}  // namespace cibank::gencase
