#include "gencase/route.h"
#include "gencase/wires.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "charlib/characterise.h"
#include "rc/metrics.h"
#include "rc/reduced.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "reference/wire_study.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/transient.h"

#include <fstream>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::reference {
namespace {

using spice::spice_number;

// The wire study's deck of one net at 0.1 ps steps: the net's subcircuit from `wires` with its
// ports on `tree_nodes`, one point a ramp and stop time
std::string wire_deck(const std::string& net, const fs::path& wires, const std::string& tree_nodes,
                      const std::string& pin_loads, const std::string& saves, const std::vector<double>& ramps,
                      const std::vector<std::string>& stops, const std::string& measures)
{
    const spice::DeckTemplate deck =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "decks" / "wire_tree.sp.in");
    std::string ramp_list, stop_list, step_list;
    for (std::size_t k = 0; k < ramps.size(); ++k) {
        ramp_list += (k ? " " : "") + spice_number(ramps[k]);
        stop_list += (k ? " " : "") + stops.at(k);
        step_list += (k ? " " : "") + std::string("0.1p");
    }
    return deck.render({{"net", net},
                        {"wires", wires.string()},
                        {"vdd", "1.2"},
                        {"t0", "20p"},
                        {"tree_nodes", tree_nodes},
                        {"subcircuit", gencase::wire_subcircuit(net)},
                        {"pin_loads", pin_loads},
                        {"saves", saves},
                        {"ramps", ramp_list},
                        {"stops", stop_list},
                        {"steps", step_list},
                        {"count", std::to_string(ramps.size())},
                        {"tran", spice::tran_lines("step", "stop")},
                        {"measures", measures}});
}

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
    spice::RunRequest request;
    request.name = "line";
    request.deck_text = wire_deck("line", wires, "driver s0", "Cload s0 0 3f", ".save v(driver) v(s0)", ramps,
                                  {"300p", "600p"},
                                  "  meas tran delay0 trig v(driver) val=0.6 rise=1 targ v(s0) val=0.6 rise=1\n");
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
    // the product's reduced model is within 0.5 percent of both
    const rc::ReducedTree reduced = rc::reduce(tree);
    const rc::SlewThresholds thresholds{0.2, 0.8, 1};
    EXPECT_NEAR(rc::ramp_response(reduced, tree.index("OUT"), ramps[0], thresholds).delay, step, 0.005 * step);
    EXPECT_NEAR(rc::ramp_response(reduced, tree.index("OUT"), ramps[1], thresholds).delay, ramp, 0.005 * ramp);
    RecordProperty("ngspice_step_ps", std::to_string(step * 1e12));
    RecordProperty("ngspice_ramp_ps", std::to_string(ramp * 1e12));
}

// The OE_N tree of rb4x2 from the case's wires.sp, driven by an 18.6 ps slew between 20 and 80
// percent with each TE_B carrying sg13g2_ebufn_2's 6.15 fF, in ngspice against the reduced model
// of wires.spef. read_port_0 is the near-end sink, where the two-moment slew (the port slew and
// the wire's own slew in quadrature) gives 41.3 ps; read_port_3 is the far end.
TEST(ReducedModel, MatchesNgspiceAtTheNearAndFarEndOfOeN)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const fs::path case_folder = fs::path(CIBANK_SOURCE_DIR) / "tests/cases/rb4x2";
    const double pin = 6.15353e-15;
    const double ramp = charlib::ramp_time(18.6e-12, 0.2, 0.8, 1);
    std::string loads, measures;
    for (int k : {0, 3}) {
        loads += fmt::format("Cpin{} s{} 0 {}\n", k, k, spice_number(pin));
        measures += fmt::format("  meas tran delay{} trig v(driver) val=0.6 rise=1 targ v(s{}) val=0.6 rise=1\n"
                                "  meas tran slew{} trig v(s{}) val=0.24 rise=1 targ v(s{}) val=0.96 rise=1\n",
                                k, k, k, k, k);
    }
    loads += fmt::format("Cpin1 s1 0 {}\nCpin2 s2 0 {}\n", spice_number(pin), spice_number(pin));
    spice::RunRequest request;
    request.name = "oe_n";
    request.deck_text = wire_deck("OE_N", case_folder / "wires.sp", "driver s0 s1 s2 s3", loads,
                                  ".save v(driver) v(s0) v(s1) v(s2) v(s3)", {ramp}, {"1n"}, measures);
    request.measures = {"delay0", "slew0", "delay3", "slew3"};
    request.points = 1;
    test::TempFolder folder;
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);
    const spice::PointResult simulated = runner.run({request})[0].points[0];

    rc::SpefNet net;
    for (const rc::SpefNet& candidate : rc::read_spef(case_folder / "wires.spef").nets)
        if (candidate.name == "OE_N")
            net = candidate;
    std::map<std::string, double> pins;
    for (int k = 0; k < 4; ++k)
        pins[fmt::format("read_port_{}:TE_B", k)] = pin;
    const rc::RcTree tree = rc::RcTree::from_net(net, "OE_N", pins);
    const rc::ReducedTree reduced = rc::reduce(tree);
    const rc::SlewThresholds thresholds{0.2, 0.8, 1};
    for (int k : {0, 3}) {
        const rc::SinkTiming model =
            rc::ramp_response(reduced, tree.index(fmt::format("read_port_{}:TE_B", k)), ramp, thresholds);
        const double delay = simulated.at(fmt::format("delay{}", k)), slew = simulated.at(fmt::format("slew{}", k));
        EXPECT_NEAR(model.delay, delay, 0.2e-12) << "read_port_" << k;
        EXPECT_NEAR(model.slew, slew, 0.4e-12) << "read_port_" << k;
        RecordProperty(fmt::format("ngspice_delay{}_ps", k), std::to_string(delay * 1e12));
        RecordProperty(fmt::format("ngspice_slew{}_ps", k), std::to_string(slew * 1e12));
    }
    // the two-moment slew misses the near end by far more than a factor of 1.5
    const double two_moment = rc::sink_slew(18.6e-12, rc::wire_slew(tree.moments("read_port_0:TE_B"), thresholds));
    EXPECT_GT(two_moment, 1.5 * simulated.at("slew0"));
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
    spice::RunRequest request;
    request.name = "line";
    request.deck_text = wire_deck("line", wires, "driver s0", "Cload s0 0 2f", ".save v(driver) v(s0)", {ramp}, {"600p"},
                                  "  meas tran delay0 trig v(driver) val=0.6 rise=1 targ v(s0) val=0.6 rise=1\n");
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
