#include "rc/metrics.h"
#include "rc/tree.h"

#include <cmath>
#include <limits>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "rc_nets.h"

namespace cibank::rc {
namespace {

using test::expect_error_containing;
using test::expect_relative;
using test::two_segment_ladder;

// Driver buf_0:X, 50 ohm to w:1 (2 fF and 3 fF), then 100 ohm to flop_0:D (4 fF of wire and
// 6 fF of pin) and 300 ohm to flop_1:D (2 fF). The far branch is listed first and one resistor
// is written from the sink end.
SpefNet branched_net() {
    SpefNet net;
    net.name = "b";
    net.connections = {{"buf_0:X", false, 'O'}, {"flop_0:D", false, 'I'}, {"flop_1:D", false, 'I'}};
    net.capacitors = {{"w:1", 2e-15}, {"flop_0:D", 4e-15}, {"w:1", 3e-15}, {"flop_1:D", 2e-15}};
    net.resistors = {{"flop_1:D", "w:1", 300}, {"buf_0:X", "w:1", 50}, {"w:1", "flop_0:D", 100}};
    return net;
}

RcTree ladder_tree() { return RcTree::from_net(two_segment_ladder(), "buf_0:X", {}); }

// tree shape

TEST(RcTree, BreadthFirstFromTheDriverWithParentsFirst) {
    const RcTree tree = RcTree::from_net(branched_net(), "buf_0:X", {{"flop_0:D", 6e-15}});
    ASSERT_EQ(tree.size(), 4u);
    EXPECT_EQ(tree.net_name(), "b");
    EXPECT_EQ(tree.driver(), "buf_0:X");
    EXPECT_EQ(tree.node(1), "w:1");
    EXPECT_EQ(tree.parent(0), 0u);
    EXPECT_EQ(tree.resistance(0), 0);
    for (std::size_t k = 1; k < tree.size(); ++k)
        EXPECT_LT(tree.parent(k), k);

    const std::size_t near_sink = tree.index("flop_0:D");
    const std::size_t far_sink = tree.index("flop_1:D");
    EXPECT_EQ(tree.parent(near_sink), 1u);
    EXPECT_EQ(tree.parent(far_sink), 1u);
    EXPECT_EQ(tree.resistance(1), 50);
    EXPECT_EQ(tree.resistance(near_sink), 100);
    EXPECT_EQ(tree.resistance(far_sink), 300);
    expect_relative(tree.capacitance(1), 5e-15);
    expect_relative(tree.capacitance(near_sink), 10e-15);
    expect_relative(tree.capacitance(far_sink), 2e-15);
    EXPECT_EQ(tree.capacitance(0), 0);
    expect_relative(tree.total_capacitance(), 17e-15);

    const std::vector<double> downstream = tree.downstream_capacitance();
    expect_relative(downstream[0], 17e-15);
    expect_relative(downstream[1], 17e-15);
    expect_relative(downstream[near_sink], 10e-15);
    expect_relative(downstream[far_sink], 2e-15);

    expect_error_containing<Error>([&] { tree.index("flop_2:D"); }, "flop_2:D");
}

TEST(RcTree, RootedAtAnyNodeOfTheNet) {
    const RcTree tree = RcTree::from_net(two_segment_ladder(), "flop_0:D", {});
    EXPECT_EQ(tree.driver(), "flop_0:D");
    EXPECT_EQ(tree.node(1), "w:1");
    EXPECT_EQ(tree.node(2), "buf_0:X");
    EXPECT_EQ(tree.resistance(1), 200);
    EXPECT_EQ(tree.resistance(2), 100);
}

// refusals

TEST(RcTree, RefusesALoop) {
    SpefNet net = two_segment_ladder();
    net.resistors.push_back({"flop_0:D", "buf_0:X", 50});
    expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "net w: the resistor between");
    net.resistors.back() = {"w:1", "w:1", 50};
    expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "loops from node w:1");
}

TEST(RcTree, RefusesParallelResistorsInEitherOrientation) {
    SpefNet net = two_segment_ladder();
    net.resistors.push_back({"w:1", "buf_0:X", 100});
    expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "parallel resistors");
    net.resistors.back() = {"buf_0:X", "w:1", 100};
    expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "parallel resistors");
}

TEST(RcTree, RefusesANodeNotReachedFromTheDriver) {
    SpefNet net = two_segment_ladder();
    net.capacitors.push_back({"w:9", 1e-15});
    expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "node w:9 is not reached");

    SpefNet island = two_segment_ladder();
    island.resistors.push_back({"w:8", "w:9", 10});
    expect_error_containing<Error>([&] { RcTree::from_net(island, "buf_0:X", {}); }, "not reached");

    SpefNet open_pin = two_segment_ladder();
    open_pin.connections.push_back({"flop_1:D", false, 'I'});
    expect_error_containing<Error>([&] { RcTree::from_net(open_pin, "buf_0:X", {}); }, "flop_1:D");
}

TEST(RcTree, RefusesADriverOrPinOutsideTheNet) {
    expect_error_containing<Error>([] { RcTree::from_net(two_segment_ladder(), "buf_1:X", {}); },
                                   "net w: driver buf_1:X");
    expect_error_containing<Error>([] { RcTree::from_net(two_segment_ladder(), "buf_0:X", {{"flop_1:D", 1e-15}}); },
                                   "net w: pin flop_1:D");
}

TEST(RcTree, RefusesAResistanceAtOrBelowZero) {
    for (double ohms : {0.0, -1.0, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        SpefNet net = two_segment_ladder();
        net.resistors[1].ohms = ohms;
        expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "net w: resistance");
    }
    SpefNet net = two_segment_ladder();
    net.resistors[1].ohms = std::numeric_limits<double>::denorm_min();
    EXPECT_NO_THROW(RcTree::from_net(net, "buf_0:X", {}));
}

TEST(RcTree, RefusesANegativeCapacitance) {
    const double hair = -std::numeric_limits<double>::denorm_min();
    SpefNet net = two_segment_ladder();
    net.capacitors[0].farads = hair;
    expect_error_containing<Error>([&] { RcTree::from_net(net, "buf_0:X", {}); }, "net w: capacitance");
    expect_error_containing<Error>([&] { RcTree::from_net(two_segment_ladder(), "buf_0:X", {{"flop_0:D", hair}}); },
                                   "net w: pin capacitance");

    net.capacitors[0].farads = 0;
    EXPECT_NO_THROW(RcTree::from_net(net, "buf_0:X", {{"flop_0:D", 0.0}}));
}

// moments

TEST(Moments, TwoSegmentLadderMatchesTheWorkedSums) {
    // a = w:1 with Ca = 10 fF after R1 = 100 ohm, b = flop_0:D with Cb = 20 fF after R2 = 200 ohm
    // m1(a) = -R1 (Ca + Cb) = -100 * 30e-15 = -3e-12
    // m1(b) = m1(a) - R2 Cb = -3e-12 - 200 * 20e-15 = -7e-12
    // m2(a) = -R1 (Ca m1(a) + Cb m1(b)) = -100 * (-30e-27 - 140e-27) = 1.7e-23
    // m2(b) = m2(a) - R2 Cb m1(b) = 1.7e-23 + 200 * 20e-15 * 7e-12 = 1.7e-23 + 2.8e-23 = 4.5e-23
    // m3(a) = -R1 (Ca m2(a) + Cb m2(b)) = -100 * (1.7e-37 + 9e-37) = -1.07e-34
    // m3(b) = m3(a) - R2 Cb m2(b) = -1.07e-34 - 200 * 20e-15 * 4.5e-23 = -1.07e-34 - 1.8e-34 = -2.87e-34
    // y1 = Ca + Cb = 30e-15
    // y2 = Ca m1(a) + Cb m1(b) = -30e-27 - 140e-27 = -1.7e-25
    // y3 = Ca m2(a) + Cb m2(b) = 1.7e-37 + 9e-37 = 1.07e-36
    // C2 = y2^2 / y3 = 2.89e-50 / 1.07e-36 = 2890 / 107 fF, about 27.009 fF
    // C1 = y1 - C2 = (3210 - 2890) / 107 fF = 320 / 107 fF, about 2.991 fF
    // R = -y3^2 / y2^3 = 1.1449e-72 / 4.913e-75 = 1144900 / 4913 ohm, about 233.03 ohm
    const RcTree tree = ladder_tree();
    const NodeMoments a = tree.moments("w:1");
    const NodeMoments b = tree.moments("flop_0:D");
    expect_relative(a.m1, -3e-12);
    expect_relative(b.m1, -7e-12);
    expect_relative(a.m2, 1.7e-23);
    expect_relative(b.m2, 4.5e-23);
    expect_relative(a.m3, -1.07e-34);
    expect_relative(b.m3, -2.87e-34);

    const NodeMoments root = tree.moments("buf_0:X");
    EXPECT_EQ(root.m1, 0);
    EXPECT_EQ(root.m2, 0);
    EXPECT_EQ(root.m3, 0);

    const Admittance admittance = tree.admittance();
    expect_relative(admittance.y1, 30e-15);
    expect_relative(admittance.y2, -1.7e-25);
    expect_relative(admittance.y3, 1.07e-36);

    const PiModel pi = pi_model(admittance);
    expect_relative(pi.c2, 2890.0 / 107 * 1e-15);
    expect_relative(pi.c1, 320.0 / 107 * 1e-15);
    expect_relative(pi.resistance, 1144900.0 / 4913);
}

TEST(Moments, BranchedTreeWithTwoSinks) {
    // n = w:1 with 5 fF after 50 ohm; s1 = flop_0:D with 10 fF after 100 ohm; s2 = flop_1:D with 2 fF after 300 ohm
    // m1(n) = -50 * 17e-15 = -8.5e-13
    // m1(s1) = -8.5e-13 - 100 * 10e-15 = -1.85e-12
    // m1(s2) = -8.5e-13 - 300 * 2e-15 = -1.45e-12
    // m2(n) = -50 * (5e-15 * -8.5e-13 + 10e-15 * -1.85e-12 + 2e-15 * -1.45e-12)
    //       = -50 * (-4.25e-27 - 18.5e-27 - 2.9e-27) = 1.2825e-24
    // m2(s1) = 1.2825e-24 + 100 * 10e-15 * 1.85e-12 = 1.2825e-24 + 1.85e-24 = 3.1325e-24
    // m2(s2) = 1.2825e-24 + 300 * 2e-15 * 1.45e-12 = 1.2825e-24 + 0.87e-24 = 2.1525e-24
    // y2 = 5e-15 * -8.5e-13 + 10e-15 * -1.85e-12 + 2e-15 * -1.45e-12 = -2.565e-26
    const RcTree tree = RcTree::from_net(branched_net(), "buf_0:X", {{"flop_0:D", 6e-15}});
    const NodeMoments n = tree.moments("w:1");
    const NodeMoments s1 = tree.moments("flop_0:D");
    const NodeMoments s2 = tree.moments("flop_1:D");
    expect_relative(n.m1, -8.5e-13);
    expect_relative(s1.m1, -1.85e-12);
    expect_relative(s2.m1, -1.45e-12);
    expect_relative(n.m2, 1.2825e-24);
    expect_relative(s1.m2, 3.1325e-24);
    expect_relative(s2.m2, 2.1525e-24);
    expect_relative(tree.admittance().y2, -2.565e-26);

    // the moments of every node agree with the ones asked by name
    const std::vector<NodeMoments> all = tree.moments();
    ASSERT_EQ(all.size(), tree.size());
    EXPECT_EQ(all[tree.index("flop_1:D")].m3, s2.m3);
    EXPECT_TRUE(check_realisable(tree).realisable) << check_realisable(tree).reason;
}

// realisability

NodeMoments node_moments(double m1, double m2) {
    NodeMoments moments;
    moments.m1 = m1;
    moments.m2 = m2;
    return moments;
}

// the ladder's admittance, which every node case below keeps
Admittance ladder_admittance() {
    Admittance admittance;
    admittance.y1 = 30e-15;
    admittance.y2 = -1.7e-25;
    admittance.y3 = 1.07e-36;
    return admittance;
}

Realisability one_node(double m1, double m2) {
    return check_realisable({NodeMoments{}, node_moments(m1, m2)}, ladder_admittance());
}

TEST(Realisability, NegatedSecondMomentsAreRefused) {
    const RcTree tree = ladder_tree();
    std::vector<NodeMoments> moments = tree.moments();
    for (NodeMoments& node : moments)
        node.m2 = -node.m2;
    const Realisability result = check_realisable(moments, tree.admittance());
    EXPECT_FALSE(result.realisable);
    EXPECT_NE(result.reason.find("m2"), std::string::npos) << result.reason;
    EXPECT_NE(result.reason.find("node 1"), std::string::npos) << result.reason;

    Admittance admittance = tree.admittance();
    admittance.y3 = -admittance.y3;
    EXPECT_FALSE(check_realisable({}, admittance).realisable);
    expect_error_containing<Error>([&] { pi_model(admittance); }, "y3");
}

TEST(Realisability, FirstMomentAtZeroOrAboveIsRefused) {
    EXPECT_FALSE(one_node(0, 1e-24).realisable);
    EXPECT_NE(one_node(0, 1e-24).reason.find("m1"), std::string::npos);
    EXPECT_FALSE(one_node(1e-30, 1e-24).realisable);
    EXPECT_TRUE(one_node(-1e-30, 1e-24).realisable);
}

TEST(Realisability, SecondMomentAtZeroOrBelowIsRefused) {
    EXPECT_FALSE(one_node(-1e-12, -1e-40).realisable);
    EXPECT_NE(one_node(-1e-12, -1e-40).reason.find("m2"), std::string::npos);
    EXPECT_FALSE(one_node(-1e-12, 0).realisable);
    EXPECT_TRUE(one_node(-1e-12, 1e-24).realisable);
}

TEST(Realisability, VarianceBelowZeroIsRefusedAndZeroPasses) {
    const double m1 = -3e-12;
    const double m2 = m1 * m1 / 2;
    const Realisability below = one_node(m1, std::nextafter(m2, 0.0));
    EXPECT_FALSE(below.realisable);
    EXPECT_NE(below.reason.find("2 m2"), std::string::npos) << below.reason;
    EXPECT_TRUE(one_node(m1, m2).realisable) << one_node(m1, m2).reason;
}

TEST(Realisability, AdmittanceLimits) {
    const std::vector<NodeMoments> no_nodes;
    Admittance admittance = ladder_admittance();
    EXPECT_TRUE(check_realisable(no_nodes, admittance).realisable);

    admittance.y2 = 0;
    EXPECT_NE(check_realisable(no_nodes, admittance).reason.find("y2"), std::string::npos);
    admittance.y2 = 1e-40;
    EXPECT_FALSE(check_realisable(no_nodes, admittance).realisable);

    admittance = ladder_admittance();
    admittance.y3 = 0;
    EXPECT_NE(check_realisable(no_nodes, admittance).reason.find("y3"), std::string::npos);
    admittance.y3 = -1e-60;
    EXPECT_FALSE(check_realisable(no_nodes, admittance).realisable);

    // y2^2 underflows, so C2 is zero
    admittance.y1 = 1;
    admittance.y2 = -1e-200;
    admittance.y3 = 1;
    EXPECT_NE(check_realisable(no_nodes, admittance).reason.find("C2"), std::string::npos);
}

TEST(Realisability, FarCapacitanceAboveTheTotalIsRefusedAndEqualPasses) {
    Admittance admittance = ladder_admittance();
    const double c2 = admittance.y2 * admittance.y2 / admittance.y3;
    admittance.y1 = c2;
    EXPECT_TRUE(check_realisable({}, admittance).realisable);
    const PiModel pi = pi_model(admittance);
    EXPECT_EQ(pi.c1, 0);
    EXPECT_EQ(pi.c2, c2);

    admittance.y1 = std::nextafter(c2, 0.0);
    const Realisability above = check_realisable({}, admittance);
    EXPECT_FALSE(above.realisable);
    EXPECT_NE(above.reason.find("above y1"), std::string::npos) << above.reason;
    expect_error_containing<Error>([&] { pi_model(admittance); }, "above y1");
}

TEST(Realisability, NamesTheFirstFailingNodeInEitherOrder) {
    const NodeMoments positive_m1 = node_moments(1e-12, 1e-24);
    const NodeMoments negative_m2 = node_moments(-1e-12, -1e-24);

    const Realisability first = check_realisable({NodeMoments{}, positive_m1, negative_m2}, ladder_admittance());
    EXPECT_NE(first.reason.find("m1 = 1e-12 s is not negative at node 1"), std::string::npos) << first.reason;

    const Realisability second = check_realisable({NodeMoments{}, negative_m2, positive_m1}, ladder_admittance());
    EXPECT_NE(second.reason.find("m2 = -1e-24 s^2 is not positive at node 1"), std::string::npos) << second.reason;
}

TEST(Realisability, TreeWithoutCapacitanceIsRefusedNamingTheNode) {
    SpefNet net = two_segment_ladder();
    net.capacitors.clear();
    const Realisability result = check_realisable(RcTree::from_net(net, "buf_0:X", {}));
    EXPECT_FALSE(result.realisable);
    EXPECT_NE(result.reason.find("at node w:1"), std::string::npos) << result.reason;
    EXPECT_TRUE(check_realisable(ladder_tree()).realisable);
}

// pi model

TEST(PiModel, SingleSegmentGivesItsOwnResistorAndCapacitor) {
    // Y(s) = s C / (1 + s R C), so y1 = C, y2 = -R C^2 and y3 = R^2 C^3
    SpefNet net;
    net.name = "one";
    net.connections = {{"buf_0:X", false, 'O'}, {"flop_0:D", false, 'I'}};
    net.capacitors = {{"flop_0:D", 8e-15}};
    net.resistors = {{"buf_0:X", "flop_0:D", 250}};
    const PiModel pi = pi_model(RcTree::from_net(net, "buf_0:X", {}).admittance());
    expect_relative(pi.c2, 8e-15);
    expect_relative(pi.resistance, 250);
    EXPECT_NEAR(pi.c1, 0, 1e-9 * 8e-15);
}

TEST(PiModel, RefusesAnUnrealisableAdmittance) {
    Admittance admittance = ladder_admittance();
    admittance.y2 = 0;
    expect_error_containing<Error>([&] { pi_model(admittance); }, "y2");
    admittance = ladder_admittance();
    admittance.y3 = 0;
    expect_error_containing<Error>([&] { pi_model(admittance); }, "y3");
}

}  // namespace
}  // namespace cibank::rc
