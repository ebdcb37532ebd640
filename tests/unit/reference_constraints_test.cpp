#include "reference/bench.h"

#include <cmath>
#include <limits>

#include <gtest/gtest.h>

#include "expect_error.h"

namespace cibank::reference {
namespace {

constexpr double vdd = 1.2;
constexpr double ps = 1e-12;
constexpr double nan = std::numeric_limits<double>::quiet_NaN();

// the first crossing of `level` by a piecewise-linear wave after `after`
double crossing(const std::vector<std::pair<double, double>>& corners, double level, double after)
{
    for (std::size_t i = 1; i < corners.size(); ++i) {
        const auto& [t0, v0] = corners[i - 1];
        const auto& [t1, v1] = corners[i];
        if (v0 == v1 || (level - v0) * (level - v1) > 0)
            continue;
        const double time = t0 + (t1 - t0) * (level - v0) / (v1 - v0);
        if (time > after)
            return time;
    }
    ADD_FAILURE() << "no crossing of " << level << " V";
    return nan;
}

TEST(ReferenceHeld, LowRailHoldsUpToTenPercentOfTheSupply)
{
    EXPECT_TRUE(held(false, 0.119, vdd));
    EXPECT_FALSE(held(false, 0.121, vdd));
}

TEST(ReferenceHeld, HighRailHoldsDownToNinetyPercentOfTheSupply)
{
    EXPECT_TRUE(held(true, 1.081, vdd));
    EXPECT_FALSE(held(true, 1.079, vdd));
}

TEST(ReferenceHeld, GarbledLevelFails)
{
    test::expect_error_containing<ReferenceError>([] { held(false, nan, vdd); }, "not a finite number");
    test::expect_error_containing<ReferenceError>([] { held(true, 1.1, 0); }, "not a finite number");
}

TEST(ReferenceGlitch, PeakUnderTenPercentOfTheSupplyPasses)
{
    EXPECT_TRUE(glitch_free(0.119, vdd));
    EXPECT_FALSE(glitch_free(0.121, vdd));
    // the limit itself is a glitch, as in the cell library's rule
    EXPECT_FALSE(glitch_free(0.1 * vdd, vdd));
}

TEST(ReferenceGlitch, GarbledPeakFails)
{
    test::expect_error_containing<ReferenceError>([] { glitch_free(std::numeric_limits<double>::infinity(), vdd); },
                                                  "not a finite number");
}

TEST(ReferencePulseHeight, ThresholdByTheLimitAndNinetyPercentInTheWindow)
{
    EXPECT_TRUE(pulse_reached(0.61, 0.3, 1.081, vdd));
    EXPECT_FALSE(pulse_reached(0.59, 0.3, 1.081, vdd));
    EXPECT_FALSE(pulse_reached(0.61, 0.3, 1.079, vdd));
}

TEST(ReferencePulseHeight, TakesTheHigherOfThePeakBeforeTheLimitAndTheLevelAtIt)
{
    EXPECT_TRUE(pulse_reached(0.59, 0.61, 1.1, vdd));
    EXPECT_TRUE(pulse_reached(0.61, 0.59, 1.1, vdd));
    EXPECT_FALSE(pulse_reached(0.59, 0.58, 1.1, vdd));
    EXPECT_FALSE(pulse_reached(0.58, 0.59, 1.1, vdd));
}

TEST(ReferencePulseHeight, GarbledLevelFails)
{
    test::expect_error_containing<ReferenceError>([] { pulse_reached(0.7, nan, 1.1, vdd); }, "not a finite number");
    test::expect_error_containing<ReferenceError>([] { pulse_reached(0.7, 0.7, nan, vdd); }, "not a finite number");
}

TEST(ReferencePulseCorners, WidePulseIsATrapezoidCrossingHalfAtItsEdges)
{
    const double lead = 1000 * ps, trail = 1300 * ps, ramp = 121 * ps;
    const auto corners = pulse_corners(0, vdd, lead, trail, ramp);
    ASSERT_EQ(corners.size(), 4u);
    EXPECT_DOUBLE_EQ(corners[1].second, vdd);
    EXPECT_NEAR(crossing(corners, vdd / 2, 0), lead, 1e-16);
    EXPECT_NEAR(crossing(corners, vdd / 2, (lead + trail) / 2), trail, 1e-16);
}

TEST(ReferencePulseCorners, NarrowPulseIsATriangleWithTheSameCrossings)
{
    const double lead = 1000 * ps, trail = 1100 * ps, ramp = 121 * ps;
    const auto corners = pulse_corners(0, vdd, lead, trail, ramp);
    ASSERT_EQ(corners.size(), 3u);
    EXPECT_NEAR(corners[1].second, vdd * (0.5 + 100.0 / 242), 1e-12);
    EXPECT_NEAR(crossing(corners, vdd / 2, 0), lead, 1e-16);
    EXPECT_NEAR(crossing(corners, vdd / 2, (lead + trail) / 2), trail, 1e-16);
}

TEST(ReferencePulseCorners, LowPulseFromTheHighRail)
{
    const double lead = 2000 * ps, trail = 2190 * ps, ramp = 3700 * ps;
    const auto corners = pulse_corners(vdd, 0, lead, trail, ramp);
    ASSERT_EQ(corners.size(), 3u);
    EXPECT_LT(corners[1].second, vdd / 2);
    EXPECT_GT(corners[1].second, 0.4 * vdd);
    EXPECT_NEAR(crossing(corners, vdd / 2, 0), lead, 1e-16);
    EXPECT_NEAR(crossing(corners, vdd / 2, (lead + trail) / 2), trail, 1e-16);
}

TEST(ReferencePulseCorners, PulseAsWideAsItsRampJustReachesTheLevel)
{
    const auto corners = pulse_corners(0, vdd, 1000 * ps, 1121 * ps, 121 * ps);
    ASSERT_EQ(corners.size(), 3u);
    EXPECT_NEAR(corners[1].second, vdd, 1e-12);
}

TEST(ReferencePulseCorners, GarbledPulseFails)
{
    test::expect_error_containing<ReferenceError>([] { pulse_corners(0, vdd, 1000 * ps, 1000 * ps, 100 * ps); },
                                                  "trailing edge not after");
    test::expect_error_containing<ReferenceError>([] { pulse_corners(0, vdd, 1000 * ps, 900 * ps, 100 * ps); },
                                                  "trailing edge not after");
    test::expect_error_containing<ReferenceError>([] { pulse_corners(0, vdd, 1000 * ps, 1100 * ps, 0); }, "ramp");
    test::expect_error_containing<ReferenceError>([] { pulse_corners(0, 0, 1000 * ps, 1100 * ps, 100 * ps); },
                                                  "level it starts from");
    test::expect_error_containing<ReferenceError>([] { pulse_corners(0, vdd, nan, 1100 * ps, 100 * ps); },
                                                  "not a finite number");
}

}  // namespace
}  // namespace cibank::reference
