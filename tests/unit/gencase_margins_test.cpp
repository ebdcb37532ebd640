#include "gencase/cell_library.h"
#include "gencase/margins.h"
#include "gencase/route.h"

#include <gtest/gtest.h>

#include "expect_error.h"

namespace cibank::gencase {
namespace {

using test::expect_error_containing;

constexpr double ps = 1e-12;

TEST(FaultMargins, PairMarginIsTheLeastOverThePointsInEitherOrder)
{
    // bit 0 less bit 1 in D setup's wire part: (30 - 5) - (2 - 20) = 43 ps at the first point,
    // (30 - 5) - (10 - 20) = 35 ps at the second
    const PointDelays wide{{30 * ps, 2 * ps}, {5 * ps, 20 * ps}, 0};
    const PointDelays narrow{{30 * ps, 10 * ps}, {5 * ps, 20 * ps}, 0};
    for (const auto& points : {std::vector<PointDelays>{wide, narrow}, std::vector<PointDelays>{narrow, wide}}) {
        const FaultMargins margins = fault_margins(points);
        ASSERT_EQ(margins.downto.size(), 1u);
        EXPECT_EQ(margins.downto[0].bit, 0);
        EXPECT_EQ(margins.downto[0].swapped, 1);
        EXPECT_NEAR(margins.downto[0].least, 35 * ps, 1e-18);
        EXPECT_EQ(points[margins.downto[0].point].data[1], 10 * ps);
    }
}

TEST(FaultMargins, FarBitIsTheLargestClockDelayInEitherOrder)
{
    // resistance margin: trunk 4 ps plus the far bit's clock less its D
    const PointDelays first_far{{1 * ps, 3 * ps}, {25 * ps, 20 * ps}, 4 * ps};
    const PointDelays second_far{{3 * ps, 1 * ps}, {20 * ps, 25 * ps}, 4 * ps};
    EXPECT_EQ(fault_margins({first_far}).far_bit, 0);
    EXPECT_NEAR(fault_margins({first_far}).resistance_least, 28 * ps, 1e-18);
    EXPECT_EQ(fault_margins({second_far}).far_bit, 1);
    EXPECT_NEAR(fault_margins({second_far}).resistance_least, 28 * ps, 1e-18);
}

TEST(FaultMargins, ResistanceMarginIsTheLeastOverThePointsInEitherOrder)
{
    const PointDelays large{{0, 1 * ps}, {0, 30 * ps}, 0};
    const PointDelays small{{0, 12 * ps}, {0, 30 * ps}, 0};
    EXPECT_NEAR(fault_margins({large, small}).resistance_least, 18 * ps, 1e-18);
    EXPECT_NEAR(fault_margins({small, large}).resistance_least, 18 * ps, 1e-18);
    EXPECT_EQ(fault_margins({large, small}).resistance_point, 1u);
    EXPECT_EQ(fault_margins({small, large}).resistance_point, 0u);
}

TEST(FaultMargins, LimitsAndJustPast)
{
    // bit 1 is the far bit with clock delay r and no D wire delay, so its resistance margin is r;
    // bit 0's D delay pair - r gives a pair difference of (pair - r) - (0 - r) = pair
    const auto at = [](double pair, double resistance) {
        return fault_margins({PointDelays{{pair - resistance, 0}, {0, resistance}, 0}});
    };
    EXPECT_TRUE(margin_misses(at(10 * ps + 1e-18, 15 * ps)).empty());
    const auto downto_miss = margin_misses(at(9.99 * ps, 15 * ps));
    ASSERT_EQ(downto_miss.size(), 1u);
    EXPECT_NE(downto_miss[0].find("downto"), std::string::npos);
    const auto resistance_miss = margin_misses(at(40 * ps, 14.99 * ps));
    ASSERT_EQ(resistance_miss.size(), 1u);
    EXPECT_NE(resistance_miss[0].find("resistance unit"), std::string::npos);
}

TEST(FaultMargins, MissingOrUnequalInputsThrow)
{
    expect_error_containing<Error>([] { fault_margins({}); }, "at least one");
    expect_error_containing<Error>([] { fault_margins({PointDelays{{0}, {0}, 0}}); }, "two bits");
    expect_error_containing<Error>(
        [] { fault_margins({PointDelays{{0, 0}, {0, 0}, 0}, PointDelays{{0, 0, 0}, {0, 0, 0}, 0}}); },
        "different bit counts");
}

// A 3 x 3 table whose values all differ: v = 100 + 10 i^2 + j^3 + i j at index_1 (1, 2, 4) and
// index_2 (10, 20, 40)
TransitionTable table()
{
    TransitionTable t{{1, 2, 4}, {10, 20, 40}, {}};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            t.values.push_back(100 + 10 * i * i + j * j * j + i * j);
    return t;
}

TEST(TransitionTable, OnGridOffGridAndInTheLastInterval)
{
    const TransitionTable t = table();
    EXPECT_DOUBLE_EQ(t.lookup(2, 20), 112);
    // first intervals, off the grid in both axes: u = 0.5, v = 0.25
    // corners 100, 101, 110, 112: (100 * 0.75 + 101 * 0.25) * 0.5 + (110 * 0.75 + 112 * 0.25) * 0.5
    EXPECT_DOUBLE_EQ(t.lookup(1.5, 12.5), (100 * 0.75 + 101 * 0.25) * 0.5 + (110 * 0.75 + 112 * 0.25) * 0.5);
    // last intervals: u = 0.75 of (2, 4), v = 0.5 of (20, 40); corners 112, 120, 143, 152
    EXPECT_DOUBLE_EQ(t.lookup(3.5, 30), (112 * 0.5 + 120 * 0.5) * 0.25 + (143 * 0.5 + 152 * 0.5) * 0.75);
}

TEST(TransitionTable, OutsideTheGridGoesOnAlongTheEndIntervals)
{
    const TransitionTable t = table();
    // beyond the last load: v = 1.5 on (20, 40) at index_1 4: 143 + 1.5 * (152 - 143)
    EXPECT_DOUBLE_EQ(t.lookup(4, 50), 156.5);
    // below the first slew: u = -1 on (1, 2) at index_2 10: 100 - (110 - 100)
    EXPECT_DOUBLE_EQ(t.lookup(0, 10), 90);
}

TEST(TransitionTable, TooSmallATableThrows)
{
    TransitionTable t{{1}, {10, 20}, {1, 2}};
    EXPECT_THROW(t.lookup(1, 10), Error);
}

}  // namespace
}  // namespace cibank::gencase

#include "gencase/generate.h"

namespace cibank::gencase {
namespace {

TEST(GenCase, RefusesACaseUnderAMarginOrWithAnUnrealisableNet)
{
    // bit 1 is the far bit; pair difference and resistance margin as in LimitsAndJustPast
    const auto margins = [](double pair, double resistance) {
        return fault_margins({PointDelays{{pair - resistance, 0}, {0, resistance}, 0}});
    };
    EXPECT_NO_THROW(refuse_missed_case("rb4x2", 3, margins(10 * ps + 1e-18, 15 * ps), 0));
    test::expect_error_containing<Error>([&] { refuse_missed_case("rb4x2", 3, margins(9.99 * ps, 15 * ps), 0); },
                                         "case rb4x2 with seed 3 is refused:\n  downto: bits 0 and 1");
    test::expect_error_containing<Error>([&] { refuse_missed_case("rb4x2", 3, margins(40 * ps, 14.99 * ps), 0); },
                                         "resistance unit");
    test::expect_error_containing<Error>([&] { refuse_missed_case("rb4x2", 3, margins(40 * ps, 40 * ps), 1); },
                                         "1 unrealisable nets");
}

}  // namespace
}  // namespace cibank::gencase
