// Bilinear tables and the refinement of their grids
#include "charlib/table2d.h"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

namespace cibank::charlib {

namespace {

void check_axis(const std::vector<double>& axis, const char* name) {
    if (axis.size() < 2)
        throw Error(fmt::format("{} has {} points, a table needs at least two", name, axis.size()));
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw Error(fmt::format("{} value {} is not finite", name, axis[k]));
        if (k > 0 && !(axis[k - 1] < axis[k]))
            throw Error(fmt::format("{} is not strictly increasing at {} ({} then {})", name, k,
                                    axis[k - 1], axis[k]));
    }
}

void check_table(const Table2D& table) {
    check_axis(table.index_1, "index_1");
    check_axis(table.index_2, "index_2");
    const std::size_t expected = table.index_1.size() * table.index_2.size();
    if (table.values.size() != expected)
        throw Error(fmt::format("table of {} by {} points holds {} values instead of {}",
                                table.index_1.size(), table.index_2.size(), table.values.size(),
                                expected));
}

// Interval k with axis[k] <= value <= axis[k + 1]; the value lies inside the axis
std::size_t interval_of(const std::vector<double>& axis, double value) {
    const auto above = std::upper_bound(axis.begin(), axis.end(), value);
    const std::size_t k = static_cast<std::size_t>(above - axis.begin());
    return std::min(k == 0 ? 0 : k - 1, axis.size() - 2);
}

// The one rule for a midpoint, so that a midpoint and the grid point it becomes are the same key
double midpoint(double low, double high) { return (low + high) / 2; }

std::vector<double> midpoints(const std::vector<double>& axis) {
    std::vector<double> result;
    for (std::size_t k = 0; k + 1 < axis.size(); ++k)
        result.push_back(midpoint(axis[k], axis[k + 1]));
    return result;
}

double allowed_error(double simulated, const Target& target) {
    return std::max(target.relative * std::fabs(simulated), target.absolute);
}

// Worst ratio over target at a midpoint or a group of midpoints
struct Worst {
    double ratio = 0;
    bool over = false;

    void merge(double other_ratio, bool other_over) {
        ratio = std::max(ratio, other_ratio);
        over = over || other_over;
    }
};

// Splits with the largest ratios first, ties to the lower interval; at most room of them
std::set<std::size_t> take_splits(const std::map<std::size_t, double>& candidates, std::size_t room) {
    std::vector<std::pair<std::size_t, double>> ranked(candidates.begin(), candidates.end());
    std::stable_sort(ranked.begin(), ranked.end(),
                     [](const auto& a, const auto& b) { return a.second > b.second; });
    std::set<std::size_t> taken;
    for (std::size_t k = 0; k < ranked.size() && k < room; ++k)
        taken.insert(ranked[k].first);
    return taken;
}

void add_candidate(std::map<std::size_t, double>& candidates, std::size_t interval, double ratio) {
    auto [it, inserted] = candidates.emplace(interval, ratio);
    if (!inserted)
        it->second = std::max(it->second, ratio);
}

class SampleStore {
public:
    SampleStore(const Simulator& simulate, const std::map<std::string, Target>& targets)
        : simulate_(simulate), targets_(targets) {}

    // Simulates, in one call, every wanted point not yet simulated
    void simulate(const std::vector<Point>& wanted) {
        std::vector<Point> batch;
        std::set<Point> in_batch;
        for (const Point& point : wanted) {
            if (samples_.count(point) == 0 && in_batch.insert(point).second)
                batch.push_back(point);
        }
        if (batch.empty())
            return;

        const std::vector<Sample> results = simulate_(batch);
        if (results.size() != batch.size())
            throw Error(fmt::format("the simulator returned {} samples for {} points", results.size(),
                                    batch.size()));
        for (std::size_t k = 0; k < batch.size(); ++k) {
            check(results[k], batch[k]);
            samples_.emplace(batch[k], results[k]);
        }
    }

    double value(const Point& point, const std::string& name) const {
        return samples_.at(point).at(name);
    }

    const std::vector<std::string>& names() const { return names_; }
    std::size_t size() const { return samples_.size(); }

private:
    void check(const Sample& sample, const Point& point) {
        if (names_.empty()) {
            if (sample.empty())
                throw Error(fmt::format("the first sample, at ({}, {}), holds no table", point.first,
                                        point.second));
            for (const auto& entry : sample) {
                if (targets_.count(entry.first) == 0)
                    throw Error(fmt::format("table {} has no refinement target", entry.first));
                names_.push_back(entry.first);
            }
        }
        for (const std::string& name : names_) {
            const auto found = sample.find(name);
            if (found == sample.end())
                throw Error(fmt::format("the sample at ({}, {}) has no value for table {}",
                                        point.first, point.second, name));
            if (!std::isfinite(found->second))
                throw Error(fmt::format("the sample at ({}, {}) has a non-finite value {} for table {}",
                                        point.first, point.second, found->second, name));
        }
        if (sample.size() != names_.size()) {
            for (const auto& entry : sample) {
                if (std::find(names_.begin(), names_.end(), entry.first) == names_.end())
                    throw Error(fmt::format("the sample at ({}, {}) holds table {}, which the first "
                                            "sample does not",
                                            point.first, point.second, entry.first));
            }
        }
    }

    const Simulator& simulate_;
    const std::map<std::string, Target>& targets_;
    std::map<Point, Sample> samples_;
    std::vector<std::string> names_;
};

std::map<std::string, Table2D> grid_tables(const SampleStore& store, const std::vector<double>& index_1,
                                           const std::vector<double>& index_2) {
    std::map<std::string, Table2D> tables;
    for (const std::string& name : store.names()) {
        Table2D& table = tables[name];
        table.index_1 = index_1;
        table.index_2 = index_2;
        for (double x : index_1) {
            for (double y : index_2)
                table.values.push_back(store.value({x, y}, name));
        }
    }
    return tables;
}

}  // namespace

double Table2D::at(std::size_t i, std::size_t j) const {
    if (i >= index_1.size() || j >= index_2.size())
        throw Error(fmt::format("table point ({}, {}) is outside a table of {} by {} points", i, j,
                                index_1.size(), index_2.size()));
    if (values.size() != index_1.size() * index_2.size())
        throw Error(fmt::format("table of {} by {} points holds {} values", index_1.size(),
                                index_2.size(), values.size()));
    return values[i * index_2.size() + j];
}

double Table2D::interpolate(double x, double y) const {
    check_table(*this);
    if (!(x >= index_1.front() && x <= index_1.back()))
        throw Error(fmt::format("index_1 value {} is outside the grid [{}, {}]", x, index_1.front(),
                                index_1.back()));
    if (!(y >= index_2.front() && y <= index_2.back()))
        throw Error(fmt::format("index_2 value {} is outside the grid [{}, {}]", y, index_2.front(),
                                index_2.back()));

    const std::size_t i = interval_of(index_1, x);
    const std::size_t j = interval_of(index_2, y);
    const double t = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    const double u = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);

    // t and u are exactly 0 or 1 on grid lines, which makes grid points exact
    return (1 - t) * (1 - u) * at(i, j) + t * (1 - u) * at(i + 1, j) + (1 - t) * u * at(i, j + 1) +
           t * u * at(i + 1, j + 1);
}

bool over_target(double simulated, double interpolated, const Target& target) {
    return std::fabs(simulated - interpolated) > allowed_error(simulated, target);
}

RefinedGrid refine(std::vector<double> index_1, std::vector<double> index_2, const Simulator& simulate,
                   const std::map<std::string, Target>& targets, std::size_t cap) {
    check_axis(index_1, "seed index_1");
    check_axis(index_2, "seed index_2");
    if (cap < index_1.size() || cap < index_2.size())
        throw Error(fmt::format("the cap of {} points is below the seed of {} by {} points", cap,
                                index_1.size(), index_2.size()));
    if (!simulate)
        throw Error("refine needs a simulator");
    for (const auto& [name, target] : targets) {
        if (!std::isfinite(target.relative) || target.relative < 0 ||
            !std::isfinite(target.absolute) || target.absolute <= 0)
            throw Error(fmt::format("table {} has target relative {} absolute {}; the relative part "
                                    "must be at least 0 and the absolute part above 0",
                                    name, target.relative, target.absolute));
    }

    SampleStore store(simulate, targets);
    RefinedGrid result;

    for (;;) {
        ++result.rounds;
        const std::size_t n1 = index_1.size();
        const std::size_t n2 = index_2.size();
        const std::vector<double> mid_1 = midpoints(index_1);
        const std::vector<double> mid_2 = midpoints(index_2);

        // grid and midpoints in one batch
        std::vector<Point> wanted;
        for (double x : index_1) {
            for (double y : index_2)
                wanted.emplace_back(x, y);
        }
        for (double x : mid_1) {
            for (double y : index_2)
                wanted.emplace_back(x, y);
        }
        for (double x : index_1) {
            for (double y : mid_2)
                wanted.emplace_back(x, y);
        }
        for (double x : mid_1) {
            for (double y : mid_2)
                wanted.emplace_back(x, y);
        }
        store.simulate(wanted);

        const std::map<std::string, Table2D> tables = grid_tables(store, index_1, index_2);

        // errors at every midpoint, worst over tables
        std::vector<Worst> edge_1((n1 - 1) * n2);      // at (mid_1[i], index_2[j])
        std::vector<Worst> edge_2(n1 * (n2 - 1));      // at (index_1[i], mid_2[j])
        std::vector<Worst> centre((n1 - 1) * (n2 - 1));
        std::set<std::string> over_tables;
        result.worst_midpoint_error = -1;

        auto measure = [&](const std::string& name, const Table2D& table, const Point& point,
                           Worst& worst) {
            const double simulated = store.value(point, name);
            const double interpolated = table.interpolate(point.first, point.second);
            const Target& target = targets.at(name);
            const double ratio = std::fabs(simulated - interpolated) / allowed_error(simulated, target);
            const bool over = over_target(simulated, interpolated, target);
            worst.merge(ratio, over);
            if (over)
                over_tables.insert(name);
            if (ratio > result.worst_midpoint_error) {
                result.worst_midpoint_error = ratio;
                result.worst_midpoint_table = name;
                result.worst_midpoint = point;
            }
        };

        for (const auto& [name, table] : tables) {
            for (std::size_t i = 0; i + 1 < n1; ++i) {
                for (std::size_t j = 0; j < n2; ++j)
                    measure(name, table, {mid_1[i], index_2[j]}, edge_1[i * n2 + j]);
            }
            for (std::size_t i = 0; i < n1; ++i) {
                for (std::size_t j = 0; j + 1 < n2; ++j)
                    measure(name, table, {index_1[i], mid_2[j]}, edge_2[i * (n2 - 1) + j]);
            }
            for (std::size_t i = 0; i + 1 < n1; ++i) {
                for (std::size_t j = 0; j + 1 < n2; ++j)
                    measure(name, table, {mid_1[i], mid_2[j]}, centre[i * (n2 - 1) + j]);
            }
        }

        // edge midpoints over target split their interval
        std::map<std::size_t, double> split_1, split_2;
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            for (std::size_t j = 0; j < n2; ++j) {
                if (edge_1[i * n2 + j].over)
                    add_candidate(split_1, i, edge_1[i * n2 + j].ratio);
            }
        }
        for (std::size_t i = 0; i < n1; ++i) {
            for (std::size_t j = 0; j + 1 < n2; ++j) {
                if (edge_2[i * (n2 - 1) + j].over)
                    add_candidate(split_2, j, edge_2[i * (n2 - 1) + j].ratio);
            }
        }

        // centres over target between unsplit intervals split the axis with the worse edges
        std::map<std::size_t, double> centre_1, centre_2;
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            for (std::size_t j = 0; j + 1 < n2; ++j) {
                const Worst& cell = centre[i * (n2 - 1) + j];
                if (!cell.over || split_1.count(i) != 0 || split_2.count(j) != 0)
                    continue;
                const double along_1 = std::max(edge_1[i * n2 + j].ratio, edge_1[i * n2 + j + 1].ratio);
                const double along_2 =
                    std::max(edge_2[i * (n2 - 1) + j].ratio, edge_2[(i + 1) * (n2 - 1) + j].ratio);
                if (along_1 >= along_2)
                    add_candidate(centre_1, i, cell.ratio);
                if (along_2 >= along_1)
                    add_candidate(centre_2, j, cell.ratio);
            }
        }
        for (const auto& [interval, ratio] : centre_1)
            add_candidate(split_1, interval, ratio);
        for (const auto& [interval, ratio] : centre_2)
            add_candidate(split_2, interval, ratio);

        // An interval too narrow for a distinct midpoint cannot be split and stays over target.
        for (std::size_t i = 0; i + 1 < n1; ++i) {
            if (!(index_1[i] < mid_1[i] && mid_1[i] < index_1[i + 1]))
                split_1.erase(i);
        }
        for (std::size_t j = 0; j + 1 < n2; ++j) {
            if (!(index_2[j] < mid_2[j] && mid_2[j] < index_2[j + 1]))
                split_2.erase(j);
        }

        const std::set<std::size_t> taken_1 = take_splits(split_1, cap - n1);
        const std::set<std::size_t> taken_2 = take_splits(split_2, cap - n2);
        if (taken_1.empty() && taken_2.empty()) {
            // Nothing was split, so a table still over target is held back by the cap or by an
            // interval too narrow to split.
            result.misses.assign(over_tables.begin(), over_tables.end());
            result.tables = tables;
            break;
        }

        for (auto it = taken_1.rbegin(); it != taken_1.rend(); ++it)
            index_1.insert(index_1.begin() + static_cast<std::ptrdiff_t>(*it) + 1, mid_1[*it]);
        for (auto it = taken_2.rbegin(); it != taken_2.rend(); ++it)
            index_2.insert(index_2.begin() + static_cast<std::ptrdiff_t>(*it) + 1, mid_2[*it]);
    }

    result.simulated_points = store.size();
    return result;
}

}  // namespace cibank::charlib
