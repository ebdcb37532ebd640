#include "charlib/table2d.h"

#include <cmath>
#include <limits>
#include <set>

#include <gtest/gtest.h>

namespace cibank::charlib {
namespace {

// 3 by 4 table whose four corners all differ
Table2D sample_table() {
    Table2D table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {10, 20, 40, 80};
    table.values = {1, 3, 4, 9,
                    2, 7, 5, 6,
                    8, 0, 11, 13};
    return table;
}

// Fake simulator from closed forms, recording every batch
struct FakeSimulator {
    std::map<std::string, std::function<double(double, double)>> functions;
    std::vector<std::vector<Point>> batches;

    Simulator simulator() {
        return [this](const std::vector<Point>& points) {
            batches.push_back(points);
            std::vector<Sample> samples;
            for (const Point& point : points) {
                Sample sample;
                for (const auto& [name, function] : functions)
                    sample[name] = function(point.first, point.second);
                samples.push_back(sample);
            }
            return samples;
        };
    }
};

double bump(double t) { return 4 * t * (1 - t); }

// table tests

TEST(Table2D, InterpolatesOffTheGridInBothAxes) {
    const Table2D table = sample_table();
    // first intervals, t = 0.5, u = 0.5: (1 + 2 + 3 + 7) / 4
    EXPECT_NEAR(table.interpolate(1.5, 15), 3.25, 1e-12);
    // t = 0.25 in [1, 2], u = 0.5 in [20, 40]: 0.375 * 3 + 0.125 * 7 + 0.375 * 4 + 0.125 * 5
    EXPECT_NEAR(table.interpolate(1.25, 30), 4.125, 1e-12);
    // last intervals, t = 0.75 in [2, 4], u = 0.25 in [40, 80]
    // 0.1875 * 5 + 0.5625 * 11 + 0.0625 * 6 + 0.1875 * 13
    EXPECT_NEAR(table.interpolate(3.5, 50), 9.9375, 1e-12);
}

TEST(Table2D, ExactOnGridPoints) {
    const Table2D table = sample_table();
    for (std::size_t i = 0; i < table.index_1.size(); ++i) {
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            EXPECT_EQ(table.interpolate(table.index_1[i], table.index_2[j]), table.at(i, j));
    }
    EXPECT_EQ(table.at(2, 3), 13);
    EXPECT_EQ(table.at(0, 3), 9);
}

TEST(Table2D, OutsideTheGridThrows) {
    const Table2D table = sample_table();
    EXPECT_THROW(table.interpolate(0.999, 20), Error);
    EXPECT_THROW(table.interpolate(4.001, 20), Error);
    EXPECT_THROW(table.interpolate(2, 9.99), Error);
    EXPECT_THROW(table.interpolate(2, 80.01), Error);
    EXPECT_THROW(table.interpolate(std::nan(""), 20), Error);
    EXPECT_NO_THROW(table.interpolate(4, 80));
    EXPECT_NO_THROW(table.interpolate(1, 10));
    EXPECT_THROW(table.at(3, 0), Error);
    EXPECT_THROW(table.at(0, 4), Error);
}

TEST(Table2D, GarbledTablesThrow) {
    Table2D unsorted = sample_table();
    unsorted.index_1 = {1, 4, 2};
    EXPECT_THROW(unsorted.interpolate(1.5, 15), Error);

    Table2D repeated = sample_table();
    repeated.index_2 = {10, 20, 20, 80};
    EXPECT_THROW(repeated.interpolate(1.5, 15), Error);

    Table2D short_values = sample_table();
    short_values.values.pop_back();
    EXPECT_THROW(short_values.interpolate(1.5, 15), Error);
    EXPECT_THROW(short_values.at(0, 0), Error);

    Table2D one_point;
    one_point.index_1 = {1};
    one_point.index_2 = {10, 20};
    one_point.values = {1, 2};
    EXPECT_THROW(one_point.interpolate(1, 15), Error);
}

TEST(OverTarget, RelativeLimitOnBothSides) {
    const Target target{0.025, 1e-12};
    // allowed error 2.5e-11 at 1 ns
    EXPECT_TRUE(over_target(1e-9, 1e-9 + 2.6e-11, target));
    EXPECT_FALSE(over_target(1e-9, 1e-9 + 2.4e-11, target));
    EXPECT_TRUE(over_target(1e-9, 1e-9 - 2.6e-11, target));
    EXPECT_FALSE(over_target(1e-9, 1e-9 - 2.4e-11, target));
}

TEST(OverTarget, AbsoluteLimitOnBothSides) {
    const Target target{0.025, 1e-12};
    // 2.5 percent of 10 ps is below the 1 ps floor
    EXPECT_TRUE(over_target(1e-11, 1e-11 + 1.1e-12, target));
    EXPECT_FALSE(over_target(1e-11, 1e-11 + 0.9e-12, target));
    EXPECT_TRUE(over_target(1e-11, 1e-11 - 1.1e-12, target));
    EXPECT_FALSE(over_target(1e-11, 1e-11 - 0.9e-12, target));
}

// refinement

TEST(Refine, BilinearFunctionNeedsNoSplit) {
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double y) { return 1 + 2 * x + 3 * y + 4 * x * y; };
    const RefinedGrid grid =
        refine({0, 1, 3}, {0, 2, 5}, fake.simulator(), {{"delay", {0.025, 1e-12}}});

    EXPECT_EQ(grid.rounds, 1u);
    EXPECT_EQ(grid.simulated_points, 25u);
    EXPECT_EQ(fake.batches.size(), 1u);
    EXPECT_TRUE(grid.misses.empty());
    EXPECT_LT(grid.worst_midpoint_error, 1e-6);
    const Table2D& table = grid.tables.at("delay");
    EXPECT_EQ(table.index_1, (std::vector<double>{0, 1, 3}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0, 2, 5}));
    EXPECT_EQ(table.at(2, 1), 1 + 6 + 6 + 24);
}

TEST(Refine, CurvatureAlongIndex1SplitsOnlyIndex1) {
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double y) { return x * x + y; };
    // error at a midpoint is h * h / 4: 0.25 for h = 1, 0.0625 for h = 0.5
    const RefinedGrid grid =
        refine({0, 1, 2, 3, 4}, {0, 1, 2}, fake.simulator(), {{"delay", {0, 0.1}}});

    const Table2D& table = grid.tables.at("delay");
    EXPECT_EQ(table.index_1, (std::vector<double>{0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4}));
    EXPECT_EQ(table.index_2, (std::vector<double>{0, 1, 2}));
    EXPECT_EQ(grid.rounds, 2u);
    EXPECT_TRUE(grid.misses.empty());
    EXPECT_NEAR(grid.worst_midpoint_error, 0.0625 / 0.1, 1e-9);
}

TEST(Refine, JustUnderAndJustPastTheRelativeTarget) {
    // simulated 1.25 at the midpoint, interpolated 1.5, error 0.25 against 0.2 * 1.25 = 0.25
    auto run = [](double relative) {
        FakeSimulator fake;
        fake.functions["delay"] = [](double x, double) { return x * x + 1; };
        return refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {relative, 1e-12}}});
    };

    const RefinedGrid under = run(0.2001);
    EXPECT_EQ(under.tables.at("delay").index_1, (std::vector<double>{0, 1}));
    EXPECT_EQ(under.rounds, 1u);

    const RefinedGrid past = run(0.1999);
    EXPECT_EQ(past.tables.at("delay").index_1, (std::vector<double>{0, 0.5, 1}));
    EXPECT_EQ(past.tables.at("delay").index_2, (std::vector<double>{0, 1}));
    EXPECT_EQ(past.rounds, 2u);
}

TEST(Refine, JustUnderAndJustPastTheAbsoluteTarget) {
    // error 0.25 at the midpoint of [0, 1]
    auto run = [](double absolute) {
        FakeSimulator fake;
        fake.functions["delay"] = [](double, double y) { return y * y; };
        return refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {0, absolute}}});
    };

    EXPECT_EQ(run(0.2500001).tables.at("delay").index_2, (std::vector<double>{0, 1}));
    const RefinedGrid past = run(0.2499999);
    EXPECT_EQ(past.tables.at("delay").index_2, (std::vector<double>{0, 0.5, 1}));
    EXPECT_EQ(past.tables.at("delay").index_1, (std::vector<double>{0, 1}));
}

TEST(Refine, CapWithAnIntervalOverTargetIsAMiss) {
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double) { return x * x; };
    fake.functions["slew"] = [](double x, double) { return x; };
    const RefinedGrid grid = refine({0, 4}, {0, 1}, fake.simulator(),
                                    {{"delay", {0, 0.01}}, {"slew", {0, 0.01}}}, 3);

    EXPECT_EQ(grid.tables.at("delay").index_1, (std::vector<double>{0, 2, 4}));
    EXPECT_EQ(grid.misses, (std::vector<std::string>{"delay"}));
    // h = 2 leaves an error of 1 against 0.01
    EXPECT_NEAR(grid.worst_midpoint_error, 100, 1e-9);
    EXPECT_EQ(grid.worst_midpoint_table, "delay");
}

TEST(Refine, CapTakesTheLargestRatiosFirst) {
    // errors 0.25 on an interval of 1 and 1 on an interval of 2; only one split fits
    for (const auto& seed : {std::vector<double>{0, 1, 3}, std::vector<double>{0, 2, 3}}) {
        FakeSimulator fake;
        fake.functions["delay"] = [](double x, double) { return x * x; };
        const RefinedGrid grid = refine(seed, {0, 1}, fake.simulator(), {{"delay", {0, 0.1}}}, 4);
        EXPECT_EQ(grid.tables.at("delay").index_1, (std::vector<double>{0, 1, 2, 3}));
        EXPECT_EQ(grid.misses, (std::vector<std::string>{"delay"}));
    }
}

TEST(Refine, WorseTableFirstOrLastGivesTheSameSplits) {
    auto run = [](bool worse_first) {
        FakeSimulator fake;
        auto mild = [](double x, double) { return x * x; };
        auto steep = [](double x, double) { return 2 * x * x; };
        fake.functions["a_delay"] = worse_first ? steep : mild;
        fake.functions["z_delay"] = worse_first ? mild : steep;
        return refine({0, 1, 2}, {0, 1}, fake.simulator(),
                      {{"a_delay", {0, 0.1}}, {"z_delay", {0, 0.1}}});
    };

    const RefinedGrid first = run(true);
    const RefinedGrid last = run(false);
    // the steep table needs h = 0.25 (error 0.03125), the mild one h = 0.5 (error 0.0625)
    std::vector<double> expected;
    for (int k = 0; k <= 8; ++k)
        expected.push_back(k * 0.25);
    EXPECT_EQ(first.tables.at("a_delay").index_1, expected);
    EXPECT_EQ(last.tables.at("a_delay").index_1, expected);
    EXPECT_EQ(first.worst_midpoint_table, "a_delay");
    EXPECT_EQ(last.worst_midpoint_table, "z_delay");
    EXPECT_EQ(first.worst_midpoint_error, last.worst_midpoint_error);
    EXPECT_EQ(first.rounds, last.rounds);
}

TEST(Refine, CentreOverTargetWithEqualEdgesSplitsBothAxes) {
    // zero on every edge of the unit square, 1 at its centre
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double y) { return bump(x) * bump(y); };
    const RefinedGrid grid = refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {0, 0.5}}});

    EXPECT_EQ(grid.tables.at("delay").index_1, (std::vector<double>{0, 0.5, 1}));
    EXPECT_EQ(grid.tables.at("delay").index_2, (std::vector<double>{0, 0.5, 1}));
    EXPECT_EQ(grid.rounds, 2u);
}

TEST(Refine, CentreOverTargetSplitsTheAxisWithTheWorseEdges) {
    // curvature of 0.1 x^2 (or 0.1 y^2) makes that axis's edge midpoints worse, though under target
    for (bool along_1 : {true, false}) {
        FakeSimulator fake;
        fake.functions["delay"] = [along_1](double x, double y) {
            const double edge = along_1 ? x : y;
            return bump(x) * bump(y) + 0.1 * edge * edge;
        };
        refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {0, 0.5}}});

        ASSERT_GE(fake.batches.size(), 2u);
        bool new_1 = false, new_2 = false;
        for (const Point& point : fake.batches[1]) {
            new_1 = new_1 || point.first == 0.25;
            new_2 = new_2 || point.second == 0.25;
        }
        EXPECT_EQ(new_1, along_1);
        EXPECT_EQ(new_2, !along_1);
    }
}

TEST(Refine, NoPointIsSimulatedTwice) {
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double y) { return x * x * y + std::exp(y); };
    const RefinedGrid grid = refine({0, 1, 2}, {0, 1, 2}, fake.simulator(), {{"delay", {0.01, 1e-3}}});

    std::set<Point> seen;
    std::size_t total = 0;
    for (const auto& batch : fake.batches) {
        for (const Point& point : batch) {
            EXPECT_TRUE(seen.insert(point).second) << point.first << ", " << point.second;
            ++total;
        }
    }
    EXPECT_EQ(total, grid.simulated_points);
    EXPECT_LE(fake.batches.size(), grid.rounds);
    EXPECT_GT(grid.rounds, 1u);
}

TEST(Refine, SampleMissingATableThrows) {
    std::size_t calls = 0;
    const Simulator simulator = [&calls](const std::vector<Point>& points) {
        std::vector<Sample> samples;
        for (std::size_t k = 0; k < points.size(); ++k) {
            Sample sample{{"delay", 1.0}};
            if (calls++ != 3)
                sample["slew"] = 1.0;
            samples.push_back(sample);
        }
        return samples;
    };
    try {
        refine({0, 1}, {0, 1}, simulator, {{"delay", {0, 1}}, {"slew", {0, 1}}});
        FAIL() << "a sample without slew was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("slew"), std::string::npos) << error.what();
    }
}

TEST(Refine, NonFiniteSampleThrows) {
    for (double bad : {std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        FakeSimulator fake;
        fake.functions["delay"] = [bad](double x, double y) { return x == 0.5 && y == 1 ? bad : x + y; };
        EXPECT_THROW(refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {0, 1}}}), Error);
    }
}

TEST(Refine, TableWithoutTargetThrows) {
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double y) { return x + y; };
    fake.functions["slew"] = [](double x, double y) { return x + y; };
    try {
        refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {0, 1}}});
        FAIL() << "a table without a target was accepted";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("slew"), std::string::npos) << error.what();
    }
}

TEST(Refine, GarbledArgumentsThrow) {
    FakeSimulator fake;
    fake.functions["delay"] = [](double x, double y) { return x + y; };
    const std::map<std::string, Target> targets{{"delay", {0, 1}}};
    EXPECT_THROW(refine({1, 0}, {0, 1}, fake.simulator(), targets), Error);
    EXPECT_THROW(refine({0, 1}, {0, 0}, fake.simulator(), targets), Error);
    EXPECT_THROW(refine({0, 1, 2}, {0, 1}, fake.simulator(), targets, 2), Error);
    EXPECT_NO_THROW(refine({0, 1, 2}, {0, 1}, fake.simulator(), targets, 3));
    EXPECT_THROW(refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {0, 0}}}), Error);
    EXPECT_THROW(refine({0, 1}, {0, 1}, fake.simulator(), {{"delay", {-0.1, 1}}}), Error);
    EXPECT_THROW(refine({0, 1}, {0, 1}, Simulator(), targets), Error);

    const Simulator short_batch = [](const std::vector<Point>& points) {
        return std::vector<Sample>(points.size() - 1, Sample{{"delay", 1.0}});
    };
    EXPECT_THROW(refine({0, 1}, {0, 1}, short_batch, targets), Error);
}

}  // namespace
}  // namespace cibank::charlib
