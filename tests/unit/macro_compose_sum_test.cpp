// Composed arcs from fixed stage tables and small RC trees, against hand sums
#include "macro/compose.h"
#include "macro/constraints.h"
#include "rc/metrics.h"
#include "rc/tree.h"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

namespace cibank::macro {
namespace {

using charlib::Table2D;

const double ps = 1e-12;
const double ff = 1e-15;

// Every wire delay below is far under the ramps that drive it (slews of 150 ps and more), where
// the reduced model's ramp response gives the Elmore delay, so a hand sum takes each wire as its R times C
const double tolerance = 0.01 * ps;

struct Segment {
    std::string from, to;
    double ohms = 0;
    double farads = 0;                     // at `to`
};

// one net of the fixture, rooted at its driver pin with 5 fF there
NetModel wire_net(const std::string& name, const std::string& driver, const std::vector<Segment>& segments)
{
    rc::SpefNet spef;
    spef.name = name;
    spef.connections.push_back({driver, driver.find(':') == std::string::npos, 'O'});
    spef.capacitors.push_back({driver, 5 * ff});
    for (const Segment& segment : segments) {
        const bool inner = segment.to.rfind(name + ":", 0) == 0;
        if (!inner)
            spef.connections.push_back({segment.to, segment.to.find(':') == std::string::npos, 'I'});
        spef.capacitors.push_back({segment.to, segment.farads});
        spef.resistors.push_back({segment.from, segment.to, segment.ohms});
    }
    block::Net net;
    net.name = name;
    return net_model(net, rc::RcTree::from_net(spef, driver, {}));
}

// Elmore delays in ps: CLK 1, clock_trunk 2 to the gate and 5 to the scan bit, word_clock 3 to
// storage_0 and 4 to storage_1, bit_line_1 6 through its inner node, D[1] 7
BlockModel fixture_model()
{
    BlockModel model;
    model.block.description.name = "rb2x2";
    model.thresholds.slew_lower_rise = model.thresholds.slew_lower_fall = 0.2;
    model.thresholds.slew_upper_rise = model.thresholds.slew_upper_fall = 0.8;
    model.thresholds.slew_derate = 1;
    model.slew_thresholds = {0.2, 0.8, 1};
    auto add = [&](NetModel entry) { model.nets.emplace(entry.net.name, std::move(entry)); };
    add(wire_net("CLK", "CLK", {{"CLK", "clock_driver:A", 100, 10 * ff}}));
    add(wire_net("clock_trunk", "clock_driver:X",
                 {{"clock_driver:X", "clock_gate:CLK", 100, 20 * ff}, {"clock_driver:X", "scan_bit:CLK", 100, 50 * ff}}));
    add(wire_net("word_clock", "clock_gate:GCLK",
                 {{"clock_gate:GCLK", "storage_0:CLK", 100, 30 * ff}, {"clock_gate:GCLK", "storage_1:CLK", 100, 40 * ff}}));
    // 100 ohm x (20 + 20) fF + 100 ohm x 20 fF
    add(wire_net("bit_line_1", "storage_1:Q",
                 {{"storage_1:Q", "bit_line_1:1", 100, 20 * ff}, {"bit_line_1:1", "read_port_1:A", 100, 20 * ff}}));
    add(wire_net("D[1]", "D[1]", {{"D[1]", "storage_1:D", 100, 70 * ff}}));
    return model;
}

// flat along the slew axis, one value for each load
Table2D flat_table(const std::vector<double>& loads, const std::vector<double>& by_load)
{
    Table2D table;
    table.index_1 = {10 * ps, 500 * ps};
    table.index_2 = loads;
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        table.values.insert(table.values.end(), by_load.begin(), by_load.end());
    return table;
}

// a stage into a pi, read at the pi's far capacitance
StageResult pi_stage(const std::string& name, double far, double cell_rise, double cell_fall, double rise_transition,
                     double fall_transition)
{
    StageResult stage;
    stage.name = name;
    stage.tables["cell_rise"] = flat_table({far}, {cell_rise});
    stage.tables["cell_fall"] = flat_table({far}, {cell_fall});
    stage.tables["rise_transition"] = flat_table({far}, {rise_transition});
    stage.tables["fall_transition"] = flat_table({far}, {fall_transition});
    return stage;
}

// the read port into Q[1] at 2 fF and 20 fF
StageResult read_port_stage()
{
    StageResult stage;
    stage.name = "rb2x2.read_port_1.data";
    stage.tables["cell_rise"] = flat_table({2 * ff, 20 * ff}, {150 * ps, 200 * ps});
    stage.tables["cell_fall"] = flat_table({2 * ff, 20 * ff}, {210 * ps, 260 * ps});
    stage.tables["rise_transition"] = flat_table({2 * ff, 20 * ff}, {90 * ps, 170 * ps});
    stage.tables["fall_transition"] = flat_table({2 * ff, 20 * ff}, {95 * ps, 180 * ps});
    return stage;
}

// a flop's table along its data slew, flat over data and clock slews
AlongData flat_along(double value)
{
    AlongData along;
    along.data_slews = {20 * ps, 400 * ps};
    along.clock_low = 20 * ps;
    along.clock_high = 400 * ps;
    along.low_values = {value, value};
    along.high_values = {value, value};
    return along;
}

struct Fixture {
    BlockModel model = fixture_model();
    StageResult driver = pi_stage("rb2x2.clock_driver", model.net("clock_trunk").pi.c2, 20 * ps, 25 * ps, 160 * ps,
                                  170 * ps);
    StageResult gate = pi_stage("rb2x2.clock_gate", model.net("word_clock").pi.c2, 30 * ps, 35 * ps, 180 * ps, 190 * ps);
    StageResult flop = pi_stage("rb2x2.storage_1.clock", model.net("bit_line_1").pi.c2, 100 * ps, 140 * ps, 200 * ps,
                                220 * ps);
    StageResult read_port = read_port_stage();
    // a CLK port slew of 150 ps
    ClockPoint point = clock_point(model, driver, &gate, 2, 150 * ps);
};

TEST(ComposeFromStages, EveryFixtureNetIsRealisableAndTakesItsElmoreDelay)
{
    const BlockModel model = fixture_model();
    struct Wire {
        std::string net, sink;
        double elmore;
    };
    for (const Wire& wire : {Wire{"CLK", "clock_driver:A", 1 * ps}, Wire{"clock_trunk", "clock_gate:CLK", 2 * ps},
                             Wire{"clock_trunk", "scan_bit:CLK", 5 * ps}, Wire{"word_clock", "storage_0:CLK", 3 * ps},
                             Wire{"word_clock", "storage_1:CLK", 4 * ps}, Wire{"bit_line_1", "read_port_1:A", 6 * ps},
                             Wire{"D[1]", "storage_1:D", 7 * ps}}) {
        ASSERT_TRUE(model.net(wire.net).realisable) << wire.net << ": " << model.net(wire.net).reason;
        EXPECT_NEAR(rc::elmore_delay(model.net(wire.net).tree.moments(wire.sink)), wire.elmore, 1e-6 * ps) << wire.sink;
        // 150 ps is the fastest slew that drives a wire of the fixture
        EXPECT_NEAR(wire_delay(model, wire.net, wire.sink, 150 * ps).delay, wire.elmore, tolerance) << wire.sink;
    }
}

TEST(ComposeFromStages, ClockArrivalAtEachReceiverIsItsWiresAndStages)
{
    const Fixture f;
    // 1 (CLK) + 20 (clock_driver) + 2 (trunk to clock_gate:CLK)
    EXPECT_NEAR(f.point.arrival_gate, 23 * ps, tolerance);
    // 1 + 20 + 5 (trunk to scan_bit:CLK)
    EXPECT_NEAR(f.point.arrival_scan, 26 * ps, tolerance);
    ASSERT_EQ(f.point.arrival_flop.size(), 2u);
    // 23 + 30 (clock_gate) + 3 (word_clock to storage_0:CLK)
    EXPECT_NEAR(f.point.arrival_flop[0], 56 * ps, tolerance);
    // 23 + 30 + 4 (word_clock to storage_1:CLK)
    EXPECT_NEAR(f.point.arrival_flop[1], 57 * ps, tolerance);
}

TEST(ComposeFromStages, ClockToQIsTheClockArrivalAndTheStagesAndWiresAfterIt)
{
    const Fixture f;
    const ArcValue rise = clock_to_q(f.model, f.point, 1, f.flop, f.read_port, true, 20 * ff);
    const ArcValue fall = clock_to_q(f.model, f.point, 1, f.flop, f.read_port, false, 20 * ff);
    // 57 (arrival at storage_1:CLK) + 100 (storage_1 cell_rise) + 6 (bit_line_1) + 200 (read_port_1 cell_rise at 20 fF)
    EXPECT_NEAR(rise.delay, 363 * ps, tolerance);
    // 57 + 140 (storage_1 cell_fall) + 6 + 260 (read_port_1 cell_fall at 20 fF)
    EXPECT_NEAR(fall.delay, 463 * ps, tolerance);
    EXPECT_NEAR(rise.transition, 170 * ps, tolerance);
    EXPECT_NEAR(fall.transition, 180 * ps, tolerance);
    // 57 + 100 + 6 + 150 (read_port_1 cell_rise at 2 fF)
    EXPECT_NEAR(clock_to_q(f.model, f.point, 1, f.flop, f.read_port, true, 2 * ff).delay, 313 * ps, tolerance);
}

TEST(ComposeFromStages, SetupAddsTheDataWireAndHoldTakesItAgainstTheClockArrival)
{
    const Fixture f;
    const AlongData setup = flat_along(40 * ps), hold = flat_along(10 * ps);
    // 40 (storage_1 setup) + 7 (D[1] wire) - 57 (arrival at storage_1:CLK)
    EXPECT_NEAR(along_constraint(f.model, setup, f.point, 1, true, "D[1]", "D[1]", "storage_1:D", 150 * ps), -10 * ps,
                tolerance);
    // 10 (storage_1 hold) - 7 + 57
    EXPECT_NEAR(along_constraint(f.model, hold, f.point, 1, false, "D[1]", "D[1]", "storage_1:D", 150 * ps), 60 * ps,
                tolerance);
}

// A port-fed stage's refined slews are mapped back to the port slews that give them
TEST(ComposeFromStages, PortSlewGivingASinkSlewReturnsThroughTheWire)
{
    // D[1] is one pole of 100 ohm and 70 fF, so a step gives storage_1:D 7 ps ln 4 between 20 and
    // 80 percent, and no port slew gives less
    const BlockModel model = fixture_model();
    const double step = 7 * ps * std::log(4.0);
    EXPECT_NEAR(wire_delay(model, "D[1]", "storage_1:D", 1e-6 * ps).slew, step, 1e-3 * ps);
    for (const double port : {step / 2, 150 * ps, 2500 * ps}) {
        const double sink = wire_delay(model, "D[1]", "storage_1:D", port).slew;
        EXPECT_GT(sink, port * (1 - 1e-9));
        EXPECT_GT(sink, step);
        const std::vector<double> back = port_slews_giving(model, "D[1]", "storage_1:D", {sink});
        ASSERT_EQ(back.size(), 1u);
        EXPECT_NEAR(back[0], port, 1e-6 * port);
    }
    EXPECT_THROW(port_slews_giving(model, "D[1]", "storage_1:D", {step * (1 - 1e-6)}), charlib::Error);
    EXPECT_THROW(port_slews_giving(model, "D[1]", "storage_1:D", {150 * ps, step / 2}), charlib::Error);
}

TEST(RefinementMiss, EitherRuleAtItsCapOverTargetIsAMissAndNothingElseIs)
{
    StageResult stage;
    stage.name = "rb2x2.read_port_1.enable";
    EXPECT_EQ(refinement_miss(stage), "");
    // under target at the cap is no miss, whatever its ratio reads
    stage.worst_load_midpoint_error = 0.99;
    EXPECT_EQ(refinement_miss(stage), "");
    stage.load_miss = true;
    stage.worst_load_midpoint_error = 1.01;
    stage.worst_load_midpoint = "cell_rise at 2507.40 ps and 8.362 fF";
    EXPECT_NE(refinement_miss(stage).find("load axis cap with a midpoint 1.01 times"), std::string::npos)
        << refinement_miss(stage);
    stage.load_miss = false;
    stage.grid_misses = {"cell_rise", "rise_transition"};
    stage.worst_midpoint_error = 1.3;
    EXPECT_NE(refinement_miss(stage).find("cell_rise, rise_transition over target, worst midpoint 1.30"), std::string::npos)
        << refinement_miss(stage);
}

}  // namespace
}  // namespace cibank::macro
