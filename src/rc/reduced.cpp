// Three-pole reduced model of an RC tree and its ramp response
#include "rc/reduced.h"

#include <algorithm>
#include <cmath>

#include <Eigen/Dense>
#include <fmt/format.h>

namespace cibank::rc {

namespace {

constexpr int order = 3;
// a moment vector whose part outside the earlier ones is below this share of its own norm adds no pole
constexpr double dependent_share = 1e-9;
// the largest relative difference of a node's reduced moments from its own
constexpr double kept_share = 1e-6;
// points of the first scan for a threshold crossing, and the slowest time constants it covers past the ramp
constexpr int scan_points = 400;
constexpr double settle_constants = 50;
// input slews of the scan for the least sink slew, from a thousandth to ten times a step's sink slew
constexpr int least_scan_points = 80;

// full-swing time of a straight ramp of Liberty slew `slew`
double ramp_of(double slew, const SlewThresholds& thresholds)
{
    return slew * thresholds.derate / (thresholds.upper - thresholds.lower);
}

void check_thresholds(const SlewThresholds& thresholds)
{
    if (!(0 < thresholds.lower && thresholds.lower < thresholds.upper && thresholds.upper < 1))
        throw Error(fmt::format("slew thresholds {} and {} must satisfy 0 < lower < upper < 1", thresholds.lower,
                                thresholds.upper));
    if (!(0 < thresholds.derate && thresholds.derate <= 1))
        throw Error(fmt::format("slew derate {} must lie in (0, 1]", thresholds.derate));
}

// node voltage of a reduced node for a 0 to 1 input ramp of full-swing time `ramp` starting at 0
struct Response {
    const std::vector<double>& rates;
    const std::vector<double>& residues;
    double ramp;

    double operator()(double t) const
    {
        if (!(t > 0))
            return 0;
        double value = 0;
        if (ramp == 0) {
            value = 1;
            for (std::size_t j = 0; j < rates.size(); ++j)
                value += residues[j] * std::exp(-rates[j] * t);
            return value;
        }
        // each mode's step response integrated over the ramp; after the ramp the difference of the
        // two integrals is written as one decaying term, which keeps its precision
        value = std::min(t / ramp, 1.0);
        for (std::size_t j = 0; j < rates.size(); ++j) {
            const double rate = rates[j];
            const double swept = t < ramp ? -std::expm1(-rate * t) / rate
                                          : std::exp(-rate * (t - ramp)) * -std::expm1(-rate * ramp) / rate;
            value += residues[j] * swept / ramp;
        }
        return value;
    }
};

// where a function that is below `level` at `low` and at or above it at `high` reaches it, by
// bisection to `share` of `high`
template <typename Function>
double bisect(const Function& function, double level, double low, double high, double share)
{
    for (int iteration = 0; iteration < 200 && high - low > share * high; ++iteration) {
        const double middle = 0.5 * (low + high);
        if (function(middle) < level)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

// first time the response reaches `level`: a scan to the first point at or above it, then bisection
double crossing(const Response& response, double level, double end)
{
    double before = 0;
    for (int k = 1; k <= scan_points; ++k) {
        const double t = end * k / scan_points;
        if (response(t) >= level)
            return bisect(response, level, before, t, 1e-9);
        before = t;
    }
    throw Error(fmt::format("the reduced response does not reach {} of the swing within {} s", level, end));
}

}  // namespace

ReducedTree reduce(const RcTree& tree)
{
    const std::size_t n = tree.size();
    if (n < 2)
        throw Error(fmt::format("net {}: a tree of its root alone has no reduced model", tree.net_name()));
    const std::vector<NodeMoments> moments = tree.moments();

    // every node but the root, with its capacitance as the inner product's weight
    std::vector<double> weight(n, 0.0);
    for (std::size_t k = 1; k < n; ++k)
        weight[k] = tree.capacitance(k);
    const auto dot = [&](const std::vector<double>& a, const std::vector<double>& b) {
        double sum = 0;
        for (std::size_t k = 1; k < n; ++k)
            sum += weight[k] * a[k] * b[k];
        return sum;
    };

    // basis of the moment vectors, orthonormal in the capacitance-weighted product, so that the
    // projected capacitance is the identity; Gram-Schmidt is applied twice
    std::vector<std::vector<double>> basis;
    for (int q = 1; q <= order; ++q) {
        std::vector<double> vector(n, 0.0);
        for (std::size_t k = 1; k < n; ++k)
            vector[k] = q == 1 ? moments[k].m1 : q == 2 ? moments[k].m2 : moments[k].m3;
        const double own = std::sqrt(dot(vector, vector));
        if (!(own > 0) || !std::isfinite(own))
            throw Error(fmt::format("net {}: moment vector {} has no capacitance-weighted norm", tree.net_name(), q));
        for (double& value : vector)
            value /= own;
        for (int pass = 0; pass < 2; ++pass)
            for (const std::vector<double>& earlier : basis) {
                const double projection = dot(vector, earlier);
                for (std::size_t k = 1; k < n; ++k)
                    vector[k] -= projection * earlier[k];
            }
        const double rest = std::sqrt(dot(vector, vector));
        if (rest < dependent_share)
            continue;
        for (double& value : vector)
            value /= rest;
        basis.push_back(std::move(vector));
    }
    const std::size_t size = basis.size();

    // projected conductance, one resistor a node, and the source's drive
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(size, size);
    Eigen::VectorXd drive = Eigen::VectorXd::Zero(size);
    for (std::size_t k = 1; k < n; ++k) {
        Eigen::VectorXd across(size);
        for (std::size_t a = 0; a < size; ++a) {
            const double parent = tree.parent(k) == 0 ? 0.0 : basis[a][tree.parent(k)];
            across(a) = basis[a][k] - parent;
            drive(a) -= weight[k] * basis[a][k];
        }
        conductance += across * across.transpose() / tree.resistance(k);
    }
    const Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(conductance);
    if (solver.info() != Eigen::Success)
        throw Error(fmt::format("net {}: the eigenvalues of the projected conductance did not converge", tree.net_name()));

    ReducedTree reduced;
    for (std::size_t j = 0; j < size; ++j) {
        const double rate = solver.eigenvalues()(j);
        if (!(rate > 0) || !std::isfinite(rate))
            throw Error(fmt::format("net {}: the projected conductance has an eigenvalue {} /s that is not positive",
                                    tree.net_name(), rate));
        reduced.rates.push_back(rate);
    }
    reduced.residues.assign(n, std::vector<double>(size, 0.0));
    for (std::size_t j = 0; j < size; ++j) {
        const Eigen::VectorXd mode = solver.eigenvectors().col(j);
        const double gain = mode.dot(drive);
        for (std::size_t k = 1; k < n; ++k) {
            double along = 0;
            for (std::size_t a = 0; a < size; ++a)
                along += basis[a][k] * mode(a);
            reduced.residues[k][j] = along * gain;
        }
    }

    // every node must keep its own three moments, or the projection went wrong
    for (std::size_t k = 1; k < n; ++k) {
        const NodeMoments kept = reduced_moments(reduced, k);
        const auto off = [&](double model, double tree_value) {
            return !(std::abs(model - tree_value) <= kept_share * std::abs(tree_value));
        };
        if (off(kept.m1, moments[k].m1) || off(kept.m2, moments[k].m2) || off(kept.m3, moments[k].m3))
            throw Error(fmt::format("net {}: the reduced model of node {} has m1, m2, m3 = {}, {}, {} where the tree has "
                                    "{}, {}, {}",
                                    tree.net_name(), tree.node(k), kept.m1, kept.m2, kept.m3, moments[k].m1,
                                    moments[k].m2, moments[k].m3));
    }
    return reduced;
}

NodeMoments reduced_moments(const ReducedTree& reduced, std::size_t node)
{
    NodeMoments moments;
    const std::vector<double>& residues = reduced.residues.at(node);
    for (std::size_t j = 0; j < reduced.rates.size(); ++j) {
        const double rate = reduced.rates[j];
        moments.m1 += residues[j] / rate;
        moments.m2 -= residues[j] / (rate * rate);
        moments.m3 += residues[j] / (rate * rate * rate);
    }
    return moments;
}

SinkTiming ramp_response(const ReducedTree& reduced, std::size_t node, double ramp_time,
                         const SlewThresholds& thresholds)
{
    check_thresholds(thresholds);
    if (node == 0)
        throw Error("the root of a tree is the source, not a sink");
    if (node >= reduced.residues.size())
        throw Error(fmt::format("node {} is not in a reduced model of {} nodes", node, reduced.residues.size()));
    if (!(ramp_time >= 0) || !std::isfinite(ramp_time))
        throw Error(fmt::format("ramp time {} s is not a finite number at or above zero", ramp_time));
    if (reduced.rates.empty())
        throw Error("a reduced model with no poles");

    const Response response{reduced.rates, reduced.residues.at(node), ramp_time};
    const double end = ramp_time + settle_constants / *std::min_element(reduced.rates.begin(), reduced.rates.end());
    SinkTiming timing;
    timing.delay = crossing(response, 0.5, end) - ramp_time / 2;
    timing.slew = (crossing(response, thresholds.upper, end) - crossing(response, thresholds.lower, end)) /
                  thresholds.derate;
    return timing;
}

double input_slew_giving(const ReducedTree& reduced, std::size_t node, double sink_slew,
                         const SlewThresholds& thresholds)
{
    const auto slew_of = [&](double input) {
        return ramp_response(reduced, node, ramp_of(input, thresholds), thresholds).slew;
    };
    if (!std::isfinite(sink_slew))
        throw Error(fmt::format("sink slew {} s is not a finite number", sink_slew));

    // At the near end of a long tree the sink slew first falls a little as the input slew rises
    // from a step, and then grows with it. The inverse takes the rising branch, from the least
    // sink slew on: a scan finds its neighbourhood and a golden-section search the least itself.
    const double step = slew_of(0);
    double least_input = 0, least = step;
    std::size_t least_index = 0;
    std::vector<double> scan = {0.0};
    for (int k = 0; k <= least_scan_points; ++k)
        scan.push_back(step * 1e-3 * std::pow(1e4, double(k) / least_scan_points));
    for (std::size_t k = 1; k < scan.size(); ++k) {
        const double value = slew_of(scan[k]);
        if (value < least) {
            least = value;
            least_index = k;
        }
    }
    if (least_index > 0) {
        double low = scan[least_index - 1], high = scan[std::min(least_index + 1, scan.size() - 1)];
        const double ratio = (std::sqrt(5.0) - 1) / 2;
        for (int iteration = 0; iteration < 200 && high - low > 1e-12 * high; ++iteration) {
            const double a = high - ratio * (high - low), b = low + ratio * (high - low);
            if (slew_of(a) < slew_of(b))
                high = b;
            else
                low = a;
        }
        least_input = 0.5 * (low + high);
        least = std::min(least, slew_of(least_input));
    }
    if (!(sink_slew > least))
        throw Error(fmt::format("a sink slew of {} s is faster than the {} s that the fastest input gives the node",
                                sink_slew, least));

    // bracket on the rising branch, then bisection
    double low = least_input, high = std::max(sink_slew, 2 * least_input);
    for (int iteration = 0; slew_of(high) < sink_slew; ++iteration) {
        if (iteration == 60)
            throw Error(fmt::format("no input slew gives a sink slew of {} s", sink_slew));
        low = high;
        high *= 2;
    }
    return bisect(slew_of, sink_slew, low, high, 1e-12);
}

}  // namespace cibank::rc
