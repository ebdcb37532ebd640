#include "rc/metrics.h"

#include <cmath>
#include <limits>
#include <string>

#include <gtest/gtest.h>

#include "expect_error.h"
#include "rc_nets.h"

namespace cibank::rc {
namespace {

using test::expect_error_containing;
using test::expect_relative;

constexpr double ps = 1e-12;
constexpr double infinity = std::numeric_limits<double>::infinity();
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

// 600 um of Metal2 as 60 segments of 10 um (5.15 ohm, 0.9302 fF) with a 3 fF load at the far end
NodeMoments metal2_line_far_end() {
    SpefNet net;
    net.name = "line";
    net.connections = {{"buf_0:X", false, 'O'}, {"flop_0:D", false, 'I'}};
    std::string previous = "buf_0:X";
    for (int k = 1; k <= 60; ++k) {
        const std::string node = k == 60 ? "flop_0:D" : "line:" + std::to_string(k);
        net.resistors.push_back({previous, node, 5.15});
        net.capacitors.push_back({node, 0.9302e-15});
        previous = node;
    }
    return RcTree::from_net(net, "buf_0:X", {{"flop_0:D", 3e-15}}).moments("flop_0:D");
}

NodeMoments ladder_far_end() {
    return RcTree::from_net(test::two_segment_ladder(), "buf_0:X", {}).moments("flop_0:D");
}

NodeMoments moments_of(double m1, double m2) {
    NodeMoments moments;
    moments.m1 = m1;
    moments.m2 = m2;
    return moments;
}

SlewThresholds thresholds(double lower, double upper, double derate = 1) {
    SlewThresholds result;
    result.lower = lower;
    result.upper = upper;
    result.derate = derate;
    return result;
}

// delays

TEST(Metrics, Metal2LineOf600UmMatchesTheReferenceScript) {
    const NodeMoments far_end = metal2_line_far_end();
    EXPECT_NEAR(elmore_delay(far_end) / ps, 9.6937, 0.01);
    EXPECT_NEAR(d2m_delay(far_end) / ps, 7.3513, 0.01);
    EXPECT_NEAR(ramp_delay(far_end, 0) / ps, 7.499, 0.01);
    EXPECT_NEAR(ramp_delay(far_end, 50 * ps) / ps, 9.503, 0.01);
    EXPECT_NEAR(ramp_delay(far_end, 200 * ps) / ps, 9.692, 0.01);
}

TEST(Metrics, LadderElmoreAndD2m) {
    // m1 = -7e-12 and m2 = 4.5e-23 at the far end of the ladder
    const NodeMoments far_end = ladder_far_end();
    expect_relative(elmore_delay(far_end), 7e-12);
    expect_relative(d2m_delay(far_end), std::log(2.0) * 49e-24 / std::sqrt(4.5e-23));
}

TEST(Metrics, D2mRefusesASecondMomentAtZeroOrBelow) {
    expect_error_containing<Error>([] { d2m_delay(moments_of(-1e-12, 0)); }, "positive m2");
    expect_error_containing<Error>([] { d2m_delay(moments_of(-1e-12, -1e-30)); }, "positive m2");
    EXPECT_GT(d2m_delay(moments_of(-1e-12, std::numeric_limits<double>::denorm_min())), 0);
}

TEST(RampDelay, StepGivesTheLogNormalMedian) {
    const NodeMoments far_end = ladder_far_end();
    EXPECT_DOUBLE_EQ(ramp_delay(far_end, 0), far_end.m1 * far_end.m1 / std::sqrt(2 * far_end.m2));

    // a very fast ramp takes the root-finding path and lands on the same median
    expect_relative(ramp_delay(far_end, 1e-6 * ps), ramp_delay(far_end, 0), 1e-6);
}

TEST(RampDelay, SlowRampTendsToElmore) {
    for (const NodeMoments& moments : {ladder_far_end(), metal2_line_far_end()}) {
        const double elmore = elmore_delay(moments);
        expect_relative(ramp_delay(moments, 1000 * elmore), elmore, 1e-3);
    }
}

TEST(RampDelay, GrowsWithTheRampTime) {
    const NodeMoments far_end = metal2_line_far_end();
    double previous = ramp_delay(far_end, 0);
    for (double ramp : {1.0, 10.0, 50.0, 200.0}) {
        const double delay = ramp_delay(far_end, ramp * ps);
        EXPECT_GT(delay, previous) << ramp;
        EXPECT_LT(delay, elmore_delay(far_end)) << ramp;
        previous = delay;
    }
}

TEST(RampDelay, ZeroVarianceIsAPureDelay) {
    const double m1 = -3e-12;
    const NodeMoments pure = moments_of(m1, m1 * m1 / 2);
    EXPECT_EQ(ramp_delay(pure, 0), 3e-12);
    EXPECT_EQ(ramp_delay(pure, 40 * ps), 3e-12);
}

TEST(RampDelay, RefusesBadInputs) {
    const NodeMoments far_end = ladder_far_end();
    expect_error_containing<Error>([] { ramp_delay(moments_of(0, 1e-24), 0); }, "positive Elmore");
    expect_error_containing<Error>([] { ramp_delay(moments_of(1e-30, 1e-24), 0); }, "positive Elmore");

    const double m1 = -3e-12;
    expect_error_containing<Error>([&] { ramp_delay(moments_of(m1, std::nextafter(m1 * m1 / 2, 0.0)), 0); },
                                   "2 m2 - m1^2");

    expect_error_containing<Error>([&] { ramp_delay(far_end, -std::numeric_limits<double>::denorm_min()); },
                                   "ramp time");
    expect_error_containing<Error>([&] { ramp_delay(far_end, infinity); }, "ramp time");
    expect_error_containing<Error>([&] { ramp_delay(far_end, not_a_number); }, "ramp time");
    EXPECT_GT(ramp_delay(far_end, std::numeric_limits<double>::denorm_min()), 0);
}

// slews

TEST(Slew, FactorFollowsTheThresholdsAndDerate) {
    // 2 m2 - m1^2 = 1, so the wire slew is the factor itself
    const NodeMoments unit_spread = moments_of(-1, 1);
    EXPECT_DOUBLE_EQ(wire_slew(unit_spread, thresholds(0.2, 0.8)), std::log(4.0));
    EXPECT_DOUBLE_EQ(wire_slew(unit_spread, thresholds(0.1, 0.9)), std::log(9.0));
    EXPECT_DOUBLE_EQ(wire_slew(unit_spread, thresholds(0.2, 0.8, 0.5)), 2 * std::log(4.0));
    EXPECT_DOUBLE_EQ(wire_slew(unit_spread, SlewThresholds{}), std::log(4.0));

    const NodeMoments elmore_two = moments_of(-2, 4);
    EXPECT_DOUBLE_EQ(elmore_slew(elmore_two, thresholds(0.2, 0.8)), 2 * std::log(4.0));
    EXPECT_DOUBLE_EQ(elmore_slew(elmore_two, thresholds(0.1, 0.9, 0.5)), 4 * std::log(9.0));
}

TEST(Slew, LadderWireSlew) {
    // 2 m2 - m1^2 = 9e-23 - 4.9e-23 = 4.1e-23 at the far end of the ladder
    expect_relative(wire_slew(ladder_far_end(), SlewThresholds{}), std::log(4.0) * std::sqrt(4.1e-23));
    expect_relative(elmore_slew(ladder_far_end(), SlewThresholds{}), std::log(4.0) * 7e-12);
}

TEST(Slew, SinkSlewAddsInQuadrature) {
    EXPECT_DOUBLE_EQ(sink_slew(3, 4), 5);
    EXPECT_DOUBLE_EQ(sink_slew(4, 3), 5);
    EXPECT_DOUBLE_EQ(sink_slew(0, 4), 4);
    EXPECT_DOUBLE_EQ(sink_slew(3, 0), 3);
}

TEST(Slew, RefusesThresholdsOutsideTheirRange) {
    const NodeMoments unit_spread = moments_of(-1, 1);
    const double tiny = std::numeric_limits<double>::denorm_min();
    for (const SlewThresholds& bad : {thresholds(0, 0.8), thresholds(-tiny, 0.8), thresholds(0.2, 1),
                                      thresholds(0.5, 0.5), thresholds(0.8, 0.2), thresholds(0.2, not_a_number)}) {
        expect_error_containing<Error>([&] { wire_slew(unit_spread, bad); }, "slew thresholds");
        expect_error_containing<Error>([&] { elmore_slew(unit_spread, bad); }, "slew thresholds");
    }
    EXPECT_GT(wire_slew(unit_spread, thresholds(tiny, 0.8)), 0);
    EXPECT_GT(wire_slew(unit_spread, thresholds(0.2, std::nextafter(1.0, 0.0))), 0);

    for (double derate : {0.0, -0.5, std::nextafter(1.0, 2.0), not_a_number}) {
        expect_error_containing<Error>([&] { wire_slew(unit_spread, thresholds(0.2, 0.8, derate)); }, "derate");
        expect_error_containing<Error>([&] { elmore_slew(unit_spread, thresholds(0.2, 0.8, derate)); }, "derate");
    }
    EXPECT_GT(wire_slew(unit_spread, thresholds(0.2, 0.8, tiny)), 0);
}

TEST(Slew, RefusesNegativeInputs) {
    const double tiny = std::numeric_limits<double>::denorm_min();
    const double m1 = -3e-12;
    expect_error_containing<Error>([&] { wire_slew(moments_of(m1, std::nextafter(m1 * m1 / 2, 0.0)), SlewThresholds{}); },
                                   "2 m2 - m1^2");
    EXPECT_EQ(wire_slew(moments_of(m1, m1 * m1 / 2), SlewThresholds{}), 0);

    expect_error_containing<Error>([&] { elmore_slew(moments_of(tiny, 1), SlewThresholds{}); }, "Elmore");
    EXPECT_EQ(elmore_slew(moments_of(0, 1), SlewThresholds{}), 0);

    expect_error_containing<Error>([&] { sink_slew(-tiny, 4); }, "slews");
    expect_error_containing<Error>([&] { sink_slew(3, -tiny); }, "slews");
    expect_error_containing<Error>([] { sink_slew(infinity, 4); }, "slews");
    expect_error_containing<Error>([] { sink_slew(3, not_a_number); }, "slews");
}

}  // namespace
}  // namespace cibank::rc
