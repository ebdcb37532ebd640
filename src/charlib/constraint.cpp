// Pulse-width tables, their refinement and the step decision of a table class
#include "charlib/constraint.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <set>

#include <fmt/format.h>

namespace cibank::charlib {

namespace {

void check_axis(const std::vector<double>& axis, const char* name)
{
    if (axis.size() < 2)
        throw Error(fmt::format("{} has {} points, a table needs at least two", name, axis.size()));
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw Error(fmt::format("{} value {} is not finite", name, axis[k]));
        if (k > 0 && !(axis[k - 1] < axis[k]))
            throw Error(fmt::format("{} is not strictly increasing at {} ({} then {})", name, k, axis[k - 1], axis[k]));
    }
}

void check_finite(const std::vector<double>& values, const char* name)
{
    for (double value : values)
        if (!std::isfinite(value))
            throw Error(fmt::format("{} holds the non-finite value {}", name, value));
}

}  // namespace

double Table1D::interpolate(double x) const
{
    check_axis(index_1, "index_1");
    if (values.size() != index_1.size())
        throw Error(fmt::format("table of {} points holds {} values", index_1.size(), values.size()));
    if (!(x >= index_1.front() && x <= index_1.back()))
        throw Error(fmt::format("index_1 value {} is outside the axis [{}, {}]", x, index_1.front(), index_1.back()));
    const auto above = std::upper_bound(index_1.begin(), index_1.end(), x);
    std::size_t i = static_cast<std::size_t>(above - index_1.begin());
    i = std::min(i == 0 ? 0 : i - 1, index_1.size() - 2);
    // t is exactly 0 or 1 on axis points, which makes them exact
    const double t = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    return (1 - t) * values[i] + t * values[i + 1];
}

void decide_step(StepDecision& d, double move_limit)
{
    if (d.separations.empty())
        throw Error("a step decision without separations");
    check_finite(d.separations, "the step decision's separations");
    if (!(d.fine_step > 0 && d.fine_step < d.coarse_step) || !std::isfinite(d.coarse_step))
        throw Error(fmt::format("step decision between {} s and {} s needs 0 < fine < coarse", d.coarse_step,
                                d.fine_step));
    if (!(move_limit > 0) || !std::isfinite(move_limit))
        throw Error(fmt::format("move limit {} s is not positive", move_limit));
    if (d.instances == 0)
        throw Error("a step decision without instances");
    const std::size_t expected = d.separations.size() * d.instances;
    if (d.coarse_crossings.size() != expected || d.fine_crossings.size() != expected)
        throw Error(fmt::format("step decision has {} coarse and {} fine crossings for {} separations and {} "
                                "instances", d.coarse_crossings.size(), d.fine_crossings.size(),
                                d.separations.size(), d.instances));
    check_finite(d.coarse_crossings, "the coarse crossings");
    check_finite(d.fine_crossings, "the fine crossings");

    d.largest_move = 0;
    for (std::size_t k = 0; k < d.coarse_crossings.size(); ++k)
        d.largest_move = std::max(d.largest_move, std::fabs(d.coarse_crossings[k] - d.fine_crossings[k]));
    d.chosen_step = d.largest_move > move_limit ? d.fine_step : d.coarse_step;
}

std::string constraint_group_name(const ConstraintResult& group)
{
    return fmt::format("{}/{}-{}/{}", group.cell, group.pin, group.related_pin, group.timing_type);
}

std::string constraint_miss_key(const std::string& corner, const ConstraintResult& group, const std::string& table)
{
    return fmt::format("grid:{}/{}/{}", corner, constraint_group_name(group), table);
}

RefinedTable1D refine_1d(std::vector<double> index, const Simulator1D& simulate, const Target& target,
                         std::size_t cap)
{
    check_axis(index, "seed index_1");
    if (cap < index.size())
        throw Error(fmt::format("the cap of {} points is below the seed of {} points", cap, index.size()));
    if (!simulate)
        throw Error("refine_1d needs a simulator");
    if (!std::isfinite(target.relative) || target.relative < 0 || !std::isfinite(target.absolute) ||
        target.absolute <= 0)
        throw Error(fmt::format("target relative {} absolute {}; the relative part must be at least 0 and the "
                                "absolute part above 0", target.relative, target.absolute));

    std::map<double, double> store;
    RefinedTable1D result;
    for (;;) {
        ++result.rounds;
        std::vector<double> mids;
        for (std::size_t k = 0; k + 1 < index.size(); ++k)
            mids.push_back((index[k] + index[k + 1]) / 2);

        // axis and midpoints in one batch
        std::vector<double> batch;
        std::set<double> in_batch;
        for (const auto* list : {&index, &mids})
            for (double x : *list)
                if (!store.count(x) && in_batch.insert(x).second)
                    batch.push_back(x);
        if (!batch.empty()) {
            const std::vector<double> values = simulate(batch);
            if (values.size() != batch.size())
                throw Error(fmt::format("the simulator returned {} values for {} points", values.size(), batch.size()));
            for (std::size_t k = 0; k < batch.size(); ++k) {
                if (!std::isfinite(values[k]))
                    throw Error(fmt::format("the value at {} is not finite", batch[k]));
                store[batch[k]] = values[k];
            }
        }

        Table1D table;
        table.index_1 = index;
        for (double x : index)
            table.values.push_back(store.at(x));

        // the worst midpoint over target splits its interval, ties to the lower one
        std::vector<std::pair<std::size_t, double>> over;
        bool any_over = false;
        result.worst_midpoint_error = -1;
        for (std::size_t k = 0; k < mids.size(); ++k) {
            const double simulated = store.at(mids[k]);
            const double interpolated = table.interpolate(mids[k]);
            const double allowed = std::max(target.relative * std::fabs(simulated), target.absolute);
            const double ratio = std::fabs(simulated - interpolated) / allowed;
            if (ratio > result.worst_midpoint_error) {
                result.worst_midpoint_error = ratio;
                result.worst_midpoint = mids[k];
            }
            if (over_target(simulated, interpolated, target)) {
                any_over = true;
                if (index[k] < mids[k] && mids[k] < index[k + 1])
                    over.emplace_back(k, ratio);
            }
        }
        std::stable_sort(over.begin(), over.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
        const std::size_t room = std::min<std::size_t>(cap - index.size(), 1);
        if (over.size() > room)
            over.resize(room);
        if (over.empty()) {
            result.miss = any_over;
            result.table = table;
            break;
        }
        std::vector<std::size_t> splits;
        for (const auto& entry : over)
            splits.push_back(entry.first);
        std::sort(splits.rbegin(), splits.rend());
        for (std::size_t k : splits)
            index.insert(index.begin() + static_cast<std::ptrdiff_t>(k) + 1, mids[k]);
    }
    result.simulated_points = store.size();
    return result;
}

}  // namespace cibank::charlib
