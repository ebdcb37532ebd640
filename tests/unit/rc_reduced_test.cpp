#include "rc/reduced.h"

#include <cmath>
#include <filesystem>
#include <limits>
#include <string>

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include "expect_error.h"
#include "rc/spef.h"
#include "rc_nets.h"

namespace cibank::rc {
namespace {

using test::expect_error_containing;
using test::expect_relative;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
const SlewThresholds twenty_eighty{0.2, 0.8, 1};

// one resistor into one capacitor: a single pole of time constant R C
SpefNet single_rc(double ohms, double farads)
{
    SpefNet net;
    net.name = "rc";
    net.connections = {{"buf_0:X", false, 'O'}, {"flop_0:D", false, 'I'}};
    net.capacitors = {{"flop_0:D", farads}};
    net.resistors = {{"buf_0:X", "flop_0:D", ohms}};
    return net;
}

// The full network's response, every pole of C dv/dt = -G v + G 1 vin, from a dense eigen
// decomposition: the second calculation that the reduced model is held to
SinkTiming full_response(const RcTree& tree, std::size_t node, double ramp, const SlewThresholds& thresholds)
{
    const std::size_t n = tree.size() - 1;
    Eigen::MatrixXd conductance = Eigen::MatrixXd::Zero(n, n);
    Eigen::VectorXd scale(n);
    for (std::size_t k = 1; k <= n; ++k) {
        const double g = 1 / tree.resistance(k);
        conductance(k - 1, k - 1) += g;
        if (tree.parent(k) != 0) {
            const std::size_t p = tree.parent(k) - 1;
            conductance(p, p) += g;
            conductance(p, k - 1) -= g;
            conductance(k - 1, p) -= g;
        }
        scale(k - 1) = 1 / std::sqrt(tree.capacitance(k));
    }
    const Eigen::MatrixXd symmetric = scale.asDiagonal() * conductance * scale.asDiagonal();
    const Eigen::SelfAdjointEigenSolver<Eigen::MatrixXd> solver(symmetric);
    const Eigen::VectorXd rates = solver.eigenvalues();
    // the deviation from the input, e = v - vin, obeys C e' = -G e - C 1 vin'
    const Eigen::VectorXd drive = -(scale.cwiseInverse());
    const Eigen::VectorXd gains = solver.eigenvectors().transpose() * drive;
    const Eigen::VectorXd row = scale(node - 1) * solver.eigenvectors().row(node - 1).transpose();

    const auto integral = [](double rate, double x) { return x > 0 ? -std::expm1(-rate * x) / rate : 0.0; };
    const auto value = [&](double t) {
        double v = ramp > 0 ? std::min(std::max(t / ramp, 0.0), 1.0) : (t > 0 ? 1.0 : 0.0);
        for (Eigen::Index j = 0; j < rates.size(); ++j) {
            const double weight = row(j) * gains(j);
            v += ramp > 0 ? weight * (integral(rates(j), t) - integral(rates(j), t - ramp)) / ramp
                          : (t > 0 ? weight * std::exp(-rates(j) * t) : 0.0);
        }
        return v;
    };
    const auto crossing = [&](double level) {
        double low = 0, high = ramp + 60 / rates(0);
        for (int i = 0; i < 200; ++i) {
            const double middle = 0.5 * (low + high);
            (value(middle) < level ? low : high) = middle;
        }
        return low;
    };
    return {crossing(0.5) - ramp / 2, (crossing(thresholds.upper) - crossing(thresholds.lower)) / thresholds.derate};
}

RcTree oe_n_of_rb4x2()
{
    const SpefFile wires = read_spef(std::filesystem::path(CIBANK_SOURCE_DIR) / "tests/cases/rb4x2/wires.spef");
    for (const SpefNet& net : wires.nets)
        if (net.name == "OE_N") {
            // TE_B of sg13g2_ebufn_2 in lib/sg13g2_cibank_typ.lib
            std::map<std::string, double> pins;
            for (int k = 0; k < 4; ++k)
                pins["read_port_" + std::to_string(k) + ":TE_B"] = 6.15353 * fF;
            return RcTree::from_net(net, "OE_N", pins);
        }
    throw Error("rb4x2 has no net OE_N");
}

// the model

TEST(Reduce, SingleRcIsItsOwnPole)
{
    // 1 kOhm and 10 fF: 10 ps, and the step response 1 - exp(-t / 10 ps)
    const RcTree tree = RcTree::from_net(single_rc(1000, 10 * fF), "buf_0:X", {});
    const ReducedTree reduced = reduce(tree);
    ASSERT_EQ(reduced.rates.size(), 1u);
    expect_relative(reduced.rates[0], 1 / (10 * ps));
    expect_relative(reduced.residues[1][0], -1);
    EXPECT_EQ(reduced.residues[0][0], 0);
}

TEST(Reduce, LadderKeepsItsTwoPolesByHand)
{
    // det(G - rate C) = 0: C1 C2 rate^2 - (C1 g2 + C2 (g1 + g2)) rate + g1 g2 = 0
    const RcTree tree = RcTree::from_net(test::two_segment_ladder(), "buf_0:X", {});
    const ReducedTree reduced = reduce(tree);
    ASSERT_EQ(reduced.rates.size(), 2u);
    const double g1 = 1.0 / 100, g2 = 1.0 / 200, c1 = 10 * fF, c2 = 20 * fF;
    const double a = c1 * c2, b = -(c1 * g2 + c2 * (g1 + g2)), c = g1 * g2;
    const double root = std::sqrt(b * b - 4 * a * c);
    expect_relative(reduced.rates[0], (-b - root) / (2 * a), 1e-9);
    expect_relative(reduced.rates[1], (-b + root) / (2 * a), 1e-9);
}

TEST(Reduce, EveryNodeKeepsItsFirstThreeMoments)
{
    const RcTree tree = oe_n_of_rb4x2();
    const ReducedTree reduced = reduce(tree);
    ASSERT_EQ(reduced.rates.size(), 3u);
    const std::vector<NodeMoments> moments = tree.moments();
    for (std::size_t k = 1; k < tree.size(); ++k) {
        const NodeMoments kept = reduced_moments(reduced, k);
        expect_relative(kept.m1, moments[k].m1, 1e-7);
        expect_relative(kept.m2, moments[k].m2, 1e-7);
        expect_relative(kept.m3, moments[k].m3, 1e-6);
    }
}

TEST(Reduce, EveryNetOfTheFiveCasesReducesWithItsMoments)
{
    // reduce() itself refuses a node whose reduced moments leave its own by one part in a million
    std::size_t nets = 0;
    for (const char* name : {"rb2x2", "rb4x2", "rb8x3", "rb16x4", "rb32x5"}) {
        const SpefFile wires = read_spef(std::filesystem::path(CIBANK_SOURCE_DIR) / "tests/cases" / name / "wires.spef");
        for (const SpefNet& net : wires.nets) {
            std::string driver;
            std::map<std::string, double> pins;
            for (const Connection& connection : net.connections) {
                if ((connection.port && connection.direction == 'I') || (!connection.port && connection.direction == 'O'))
                    driver = connection.node;
                else
                    pins[connection.node] = 5 * fF;
            }
            ASSERT_FALSE(driver.empty()) << name << " " << net.name;
            const RcTree tree = RcTree::from_net(net, driver, pins);
            if (tree.size() < 2 || !check_realisable(tree).realisable)
                continue;
            EXPECT_NO_THROW(reduce(tree)) << name << " " << net.name;
            ++nets;
        }
    }
    EXPECT_GT(nets, 200u);
}

TEST(Reduce, RefusesATreeOfItsRootAlone)
{
    SpefNet net;
    net.name = "lone";
    net.connections = {{"buf_0:X", false, 'O'}};
    net.capacitors = {{"buf_0:X", 1 * fF}};
    const RcTree tree = RcTree::from_net(net, "buf_0:X", {});
    expect_error_containing<Error>([&] { reduce(tree); }, "root alone");
}

// the response

TEST(RampResponse, SingleRcStepAndRampByHand)
{
    const double tau = 10 * ps;
    const ReducedTree reduced = reduce(RcTree::from_net(single_rc(1000, 10 * fF), "buf_0:X", {}));

    // step: 50 percent at tau ln 2, 20 to 80 percent in tau ln 4
    const SinkTiming step = ramp_response(reduced, 1, 0, twenty_eighty);
    expect_relative(step.delay, tau * std::log(2.0), 1e-6);
    expect_relative(step.slew, tau * std::log(4.0), 1e-6);

    // a ramp of full-swing time T: after it, v = 1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau)
    const double ramp = 10 * ps;
    const auto after = [&](double level) { return tau * std::log(tau * std::expm1(ramp / tau) / (ramp * (1 - level))); };
    const SinkTiming timing = ramp_response(reduced, 1, ramp, twenty_eighty);
    ASSERT_GT(after(0.5), ramp);
    expect_relative(timing.delay, after(0.5) - ramp / 2, 1e-6);
    // 20 percent falls inside the ramp, where v = t / T - (tau / T) (1 - exp(-t / tau)); so the
    // slew is checked against a bisection of that closed form
    double low = 0, high = ramp;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        ((middle - tau * -std::expm1(-middle / tau)) / ramp < 0.2 ? low : high) = middle;
    }
    expect_relative(timing.slew, after(0.8) - low, 1e-6);

    // the derate divides the slew, the thresholds set it
    expect_relative(ramp_response(reduced, 1, 0, {0.2, 0.8, 0.5}).slew, 2 * tau * std::log(4.0), 1e-6);
    expect_relative(ramp_response(reduced, 1, 0, {0.1, 0.9, 1}).slew, tau * std::log(9.0), 1e-6);
}

TEST(RampResponse, NearEndSinkOfOeNAgreesWithTheFullNetwork)
{
    // read_port_0 sits first on the OE_N trunk of rb4x2, with most of the net beyond it; at an
    // 18.6 ps port slew its TE_B follows the port closely, where the two-moment slew, the port
    // slew and the wire's own slew in quadrature, gives 41.3 ps against the network's 21.8 ps
    const RcTree tree = oe_n_of_rb4x2();
    const ReducedTree reduced = reduce(tree);
    for (const char* sink : {"read_port_0:TE_B", "read_port_3:TE_B"})
        for (double slew : {18.6 * ps, 96.6 * ps}) {
            const double ramp = slew / 0.6;
            const std::size_t node = tree.index(sink);
            const SinkTiming full = full_response(tree, node, ramp, twenty_eighty);
            const SinkTiming model = ramp_response(reduced, node, ramp, twenty_eighty);
            EXPECT_NEAR(model.delay / ps, full.delay / ps, 0.1) << sink << " at " << slew / ps;
            EXPECT_NEAR(model.slew / ps, full.slew / ps, 0.2) << sink << " at " << slew / ps;
        }
    const SinkTiming near_end = full_response(tree, tree.index("read_port_0:TE_B"), 18.6 * ps / 0.6, twenty_eighty);
    EXPECT_NEAR(near_end.slew / ps, 21.8, 0.1);
    EXPECT_NEAR(near_end.delay / ps, 5.1, 0.1);
}

TEST(RampResponse, RefusesTheRootAndBadRamps)
{
    const ReducedTree reduced = reduce(RcTree::from_net(test::two_segment_ladder(), "buf_0:X", {}));
    expect_error_containing<Error>([&] { ramp_response(reduced, 0, 10 * ps, twenty_eighty); }, "root");
    expect_error_containing<Error>(
        [&] { ramp_response(reduced, 2, -std::numeric_limits<double>::denorm_min(), twenty_eighty); }, "ramp time");
    expect_error_containing<Error>(
        [&] { ramp_response(reduced, 2, std::numeric_limits<double>::quiet_NaN(), twenty_eighty); }, "ramp time");
    expect_error_containing<Error>(
        [&] { ramp_response(reduced, 2, std::numeric_limits<double>::infinity(), twenty_eighty); }, "ramp time");
    expect_error_containing<Error>([&] { ramp_response(reduced, 2, 10 * ps, {0.8, 0.2, 1}); }, "thresholds");
    expect_error_containing<Error>([&] { ramp_response(reduced, 2, 10 * ps, {0.2, 0.8, 0}); }, "derate");
    expect_error_containing<Error>([&] { ramp_response(reduced, 3, 10 * ps, twenty_eighty); }, "not in a reduced model");
    EXPECT_GT(ramp_response(reduced, 2, std::numeric_limits<double>::denorm_min(), twenty_eighty).delay, 0);
}

TEST(RampResponse, RefusesAModelThatDoesNotSettle)
{
    // a garbled residue that leaves the node far below the threshold 50 time constants on
    ReducedTree garbled;
    garbled.rates = {1e10};
    garbled.residues = {{0.0}, {-1e30}};
    expect_error_containing<Error>([&] { ramp_response(garbled, 1, 10 * ps, twenty_eighty); }, "does not reach");
    garbled.residues = {{0.0}, {-1.0}};
    EXPECT_GT(ramp_response(garbled, 1, 10 * ps, twenty_eighty).delay, 0);
}

// the inverse

TEST(InputSlewGiving, InvertsTheSinkSlew)
{
    const RcTree tree = oe_n_of_rb4x2();
    const ReducedTree reduced = reduce(tree);
    for (const char* sink : {"read_port_0:TE_B", "read_port_3:TE_B"})
        for (double slew : {18.6 * ps, 300 * ps}) {
            const std::size_t node = tree.index(sink);
            const double at_sink = ramp_response(reduced, node, slew / 0.6, twenty_eighty).slew;
            expect_relative(input_slew_giving(reduced, node, at_sink, twenty_eighty), slew, 1e-6);
        }
}

TEST(InputSlewGiving, RefusesASlewFasterThanTheFastestInputGives)
{
    const RcTree tree = oe_n_of_rb4x2();
    const ReducedTree reduced = reduce(tree);
    for (const char* sink : {"read_port_0:TE_B", "read_port_3:TE_B"}) {
        const std::size_t node = tree.index(sink);
        // the least sink slew over a dense scan of input slews, a step included
        double least = ramp_response(reduced, node, 0, twenty_eighty).slew;
        for (int k = 1; k <= 5000; ++k)
            least = std::min(least, ramp_response(reduced, node, k * 0.001 * ps / 0.6, twenty_eighty).slew);
        for (int k = 1; k <= 2000; ++k)
            least = std::min(least, ramp_response(reduced, node, k * 0.05 * ps / 0.6, twenty_eighty).slew);
        expect_error_containing<Error>([&] { input_slew_giving(reduced, node, least * (1 - 1e-5), twenty_eighty); },
                                       "faster than");
        const double slew = input_slew_giving(reduced, node, least * (1 + 1e-3), twenty_eighty);
        expect_relative(ramp_response(reduced, node, slew / 0.6, twenty_eighty).slew, least * (1 + 1e-3), 1e-6);
    }
    expect_error_containing<Error>(
        [&] { input_slew_giving(reduced, 1, std::numeric_limits<double>::quiet_NaN(), twenty_eighty); }, "finite");
}

// Near the root of a long tree the sink slew falls a little below a step's as the input slew
// rises from zero, and then grows: the inverse takes the rising branch, where a larger sink slew
// needs a larger input slew
TEST(InputSlewGiving, TakesTheRisingBranchPastADip)
{
    const RcTree tree = oe_n_of_rb4x2();
    const ReducedTree reduced = reduce(tree);
    const std::size_t node = tree.index("read_port_0:TE_B");
    const double step = ramp_response(reduced, node, 0, twenty_eighty).slew;
    const double slew = input_slew_giving(reduced, node, step, twenty_eighty);
    expect_relative(ramp_response(reduced, node, slew / 0.6, twenty_eighty).slew, step, 1e-6);
    const double faster = input_slew_giving(reduced, node, step * 1.01, twenty_eighty);
    EXPECT_GT(faster, slew);
}

}  // namespace
}  // namespace cibank::rc
