#include "gencase/route.h"
#include "gencase/wires.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "charlib/characterise.h"
#include "rc/metrics.h"
#include "rc/tree.h"
#include "reference/wire_study.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/transient.h"

#include <fstream>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::reference {
namespace {

using spice::spice_number;

// A 600 um Metal2 line with 3 fF at its far end, driven by a ramp of full-swing time 1 fs (a
// step) and of 200 ps / 0.6 (a 200 ps slew between 20 and 80 percent), in ngspice through the
// second wire writer, against the ramp metric from the SPEF writer's tree
TEST(RampMetric, MatchesNgspiceOnA600MicrometreMetal2Line)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const kit::LayerRc layer = kit::find_layer(kit::read_layer_rc(kit.tech_lef()), "Metal2");
    const gencase::NetRoute route{"line", block::PinRef{"", "IN"}, 600,
                                  {gencase::Branch{block::PinRef{"", "OUT"}, 600, 0}}};
    test::TempFolder folder;
    const fs::path wires = folder.path() / "wires.sp";
    std::ofstream(wires) << gencase::write_wires_spice("line", {route}, layer, {"test"});

    const std::vector<double> ramps = {1e-15, 200e-12 / 0.6};
    const spice::DeckTemplate deck =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "decks" / "wire_tree.sp.in");
    spice::RunRequest request;
    request.name = "line";
    request.deck_text = deck.render({{"net", "line"},
                                     {"wires", wires.string()},
                                     {"vdd", "1.2"},
                                     {"t0", "20p"},
                                     {"tree_nodes", "driver s0"},
                                     {"subcircuit", gencase::wire_subcircuit("line")},
                                     {"pin_loads", "Cload s0 0 3f"},
                                     {"saves", ".save v(driver) v(s0)"},
                                     {"ramps", spice_number(ramps[0]) + " " + spice_number(ramps[1])},
                                     {"stops", "300p 600p"},
                                     {"steps", "0.1p 0.1p"},
                                     {"count", "2"},
                                     {"tran", spice::tran_lines("step", "stop")},
                                     {"measures", "  meas tran delay0 trig v(driver) val=0.6 rise=1 targ v(s0) val=0.6 rise=1\n"}});
    request.measures = {"delay0"};
    request.points = 2;
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);
    const std::vector<spice::RunResult> results = runner.run({request});

    const rc::SpefNet net = gencase::wires_spef("line", {route}, layer).nets.at(0);
    const rc::RcTree tree = rc::RcTree::from_net(net, "IN", {{"OUT", 3e-15}});
    const rc::NodeMoments moments = tree.moments("OUT");
    const double step = results[0].points[0].at("delay0");
    const double ramp = results[0].points[1].at("delay0");

    // the log-normal's median sits about 2 percent above a step's delay on this line; the
    // 200 ps ramp is within a few hundredths of a picosecond
    EXPECT_NEAR(rc::ramp_delay(moments, ramps[0]), step, 0.03 * step);
    EXPECT_NEAR(rc::ramp_delay(moments, ramps[1]), ramp, 0.005 * ramp);
    // Elmore is a slow ramp's metric and misses the step by far more than the tolerance above
    EXPECT_GT(rc::elmore_delay(moments) - step, 0.2 * step);
    RecordProperty("ngspice_step_ps", std::to_string(step * 1e12));
    RecordProperty("ngspice_ramp_ps", std::to_string(ramp * 1e12));
}

// A 1500 um Metal2 line with 2 fF at its end and a 60 ps slew between 20 and 80 percent, which
// the header's thresholds make a 100 ps ramp. Here Elmore and D2M both miss by more than 10
// percent while the ramp metric must stay within 2 percent, so a metric that is D2M at a step
// and Elmore at a slow ramp fails.
TEST(RampMetric, MiddleSlewOnA1500MicrometreLineSitsBetweenD2mAndElmore)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const kit::LayerRc layer = kit::find_layer(kit::read_layer_rc(kit.tech_lef()), "Metal2");
    const gencase::NetRoute route{"line", block::PinRef{"", "IN"}, 1500,
                                  {gencase::Branch{block::PinRef{"", "OUT"}, 1500, 0}}};
    test::TempFolder folder;
    const fs::path wires = folder.path() / "wires.sp";
    std::ofstream(wires) << gencase::write_wires_spice("line", {route}, layer, {"test"});

    const double ramp = charlib::ramp_time(60e-12, 0.2, 0.8, 1);
    const spice::DeckTemplate deck =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "decks" / "wire_tree.sp.in");
    spice::RunRequest request;
    request.name = "line";
    request.deck_text = deck.render({{"net", "line"},
                                     {"wires", wires.string()},
                                     {"vdd", "1.2"},
                                     {"t0", "20p"},
                                     {"tree_nodes", "driver s0"},
                                     {"subcircuit", gencase::wire_subcircuit("line")},
                                     {"pin_loads", "Cload s0 0 2f"},
                                     {"saves", ".save v(driver) v(s0)"},
                                     {"ramps", spice_number(ramp)},
                                     {"stops", "600p"},
                                     {"steps", "0.1p"},
                                     {"count", "1"},
                                     {"tran", spice::tran_lines("step", "stop")},
                                     {"measures", "  meas tran delay0 trig v(driver) val=0.6 rise=1 targ v(s0) val=0.6 rise=1\n"}});
    request.measures = {"delay0"};
    request.points = 1;
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);
    const double simulated = runner.run({request})[0].points[0].at("delay0");

    const rc::SpefNet net = gencase::wires_spef("line", {route}, layer).nets.at(0);
    const rc::NodeMoments moments = rc::RcTree::from_net(net, "IN", {{"OUT", 2e-15}}).moments("OUT");
    EXPECT_NEAR(rc::ramp_delay(moments, ramp), simulated, 0.02 * simulated);
    EXPECT_GT(rc::elmore_delay(moments) - simulated, 0.1 * simulated);
    EXPECT_GT(simulated - rc::d2m_delay(moments), 0.1 * simulated);
    RecordProperty("ngspice_ps", std::to_string(simulated * 1e12));
}

TEST(Spread, MedianAndWorstOfSizesInEitherOrder)
{
    EXPECT_DOUBLE_EQ(spread({1, -3, 2}).median, 2);
    EXPECT_DOUBLE_EQ(spread({1, -3, 2}).worst, 3);
    EXPECT_DOUBLE_EQ(spread({2, -3, 1}).worst, 3);
    EXPECT_DOUBLE_EQ(spread({4, 1, -2, 3}).median, 2.5);
    EXPECT_DOUBLE_EQ(spread({3, -2, 1, 4}).median, 2.5);
    EXPECT_THROW(spread({}), std::runtime_error);
}

}  // namespace
}  // namespace cibank::reference

namespace cibank::reference {
namespace {

TEST(WireBound, FivePercentOrTwoPicosecondsWhicheverIsLarger)
{
    // 5 percent of 40 ps is exactly 2 ps
    EXPECT_DOUBLE_EQ(bound(40e-12), 2e-12);
    EXPECT_DOUBLE_EQ(bound(39e-12), 2e-12);
    EXPECT_DOUBLE_EQ(bound(41e-12), 0.05 * 41e-12);
    EXPECT_DOUBLE_EQ(bound(-41e-12), 0.05 * 41e-12);
}

}  // namespace
}  // namespace cibank::reference
