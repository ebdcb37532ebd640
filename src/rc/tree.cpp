// RC tree of a net and its moments
#include "rc/tree.h"

#include <cmath>
#include <functional>
#include <limits>
#include <set>
#include <utility>

#include <fmt/format.h>

namespace cibank::rc {

namespace {

constexpr std::size_t no_edge = std::numeric_limits<std::size_t>::max();

Realisability refused(const std::string& reason) {
    Realisability result;
    result.reason = reason;
    return result;
}

// Comparisons are written so that a NaN fails them
Realisability check(const std::vector<NodeMoments>& node_moments, const Admittance& admittance,
                    const std::function<std::string(std::size_t)>& node_name) {
    for (std::size_t k = 1; k < node_moments.size(); ++k) {
        const NodeMoments& m = node_moments[k];
        if (!(m.m1 < 0))
            return refused(fmt::format("m1 = {} s is not negative at node {}", m.m1, node_name(k)));
        if (!(m.m2 > 0))
            return refused(fmt::format("m2 = {} s^2 is not positive at node {}", m.m2, node_name(k)));
        if (!(2 * m.m2 >= m.m1 * m.m1))
            return refused(fmt::format("2 m2 = {} s^2 is below m1^2 = {} s^2 at node {}", 2 * m.m2, m.m1 * m.m1,
                                       node_name(k)));
    }

    if (!(admittance.y2 < 0))
        return refused(fmt::format("y2 = {} is not negative", admittance.y2));
    if (!(admittance.y3 > 0))
        return refused(fmt::format("y3 = {} is not positive", admittance.y3));
    const double c2 = admittance.y2 * admittance.y2 / admittance.y3;
    if (!(c2 > 0))
        return refused(fmt::format("C2 = y2^2 / y3 = {} F is not positive", c2));
    if (!(c2 <= admittance.y1))
        return refused(fmt::format("C2 = y2^2 / y3 = {} F is above y1 = {} F", c2, admittance.y1));
    Realisability result;
    result.realisable = true;
    return result;
}

}  // namespace

RcTree RcTree::from_net(const SpefNet& net, const std::string& driver,
                        const std::map<std::string, double>& pin_capacitance) {
    // nodes of the net with their grounded capacitance
    std::map<std::string, double> wire_capacitance;
    std::vector<std::string> net_nodes;
    const auto add_node = [&](const std::string& node) {
        if (wire_capacitance.emplace(node, 0.0).second)
            net_nodes.push_back(node);
    };
    for (const Connection& connection : net.connections)
        add_node(connection.node);
    for (const Capacitor& capacitor : net.capacitors) {
        if (!std::isfinite(capacitor.farads) || capacitor.farads < 0)
            throw Error(fmt::format("net {}: capacitance {} F at node {} is not a finite number at or above zero",
                                    net.name, capacitor.farads, capacitor.node));
        add_node(capacitor.node);
        wire_capacitance[capacitor.node] += capacitor.farads;
    }

    // resistors as edges
    std::map<std::string, std::vector<std::size_t>> edges;
    std::set<std::pair<std::string, std::string>> node_pairs;
    for (std::size_t r = 0; r < net.resistors.size(); ++r) {
        const Resistor& resistor = net.resistors[r];
        if (!std::isfinite(resistor.ohms) || resistor.ohms <= 0)
            throw Error(fmt::format("net {}: resistance {} ohm between {} and {} is not a finite positive number",
                                    net.name, resistor.ohms, resistor.node_a, resistor.node_b));
        if (resistor.node_a == resistor.node_b)
            throw Error(fmt::format("net {}: a resistor loops from node {} to itself", net.name, resistor.node_a));
        if (!node_pairs.insert(std::minmax(resistor.node_a, resistor.node_b)).second)
            throw Error(fmt::format("net {}: parallel resistors between {} and {}", net.name, resistor.node_a,
                                    resistor.node_b));
        add_node(resistor.node_a);
        add_node(resistor.node_b);
        edges[resistor.node_a].push_back(r);
        edges[resistor.node_b].push_back(r);
    }

    if (wire_capacitance.count(driver) == 0)
        throw Error(fmt::format("net {}: driver {} is not a node of the net", net.name, driver));
    for (const auto& [node, farads] : pin_capacitance) {
        if (wire_capacitance.count(node) == 0)
            throw Error(fmt::format("net {}: pin {} is not a node of the net", net.name, node));
        if (!std::isfinite(farads) || farads < 0)
            throw Error(fmt::format("net {}: pin capacitance {} F at {} is not a finite number at or above zero",
                                    net.name, farads, node));
    }

    // breadth-first from the driver
    RcTree tree;
    tree.net_name_ = net.name;
    std::vector<std::size_t> parent_edge;
    const auto add_tree_node = [&](const std::string& node, std::size_t parent, double ohms, std::size_t edge) {
        tree.index_[node] = tree.nodes_.size();
        tree.nodes_.push_back(node);
        tree.parent_.push_back(parent);
        tree.resistance_.push_back(ohms);
        parent_edge.push_back(edge);
    };
    add_tree_node(driver, 0, 0, no_edge);
    for (std::size_t k = 0; k < tree.nodes_.size(); ++k) {
        const std::string node = tree.nodes_[k];
        for (std::size_t r : edges[node]) {
            if (r == parent_edge[k])
                continue;
            const Resistor& resistor = net.resistors[r];
            const std::string& other = resistor.node_a == node ? resistor.node_b : resistor.node_a;
            if (tree.index_.count(other) != 0)
                throw Error(fmt::format("net {}: the resistor between {} and {} closes a loop", net.name,
                                        resistor.node_a, resistor.node_b));
            add_tree_node(other, k, resistor.ohms, r);
        }
    }
    for (const std::string& node : net_nodes)
        if (tree.index_.count(node) == 0)
            throw Error(fmt::format("net {}: node {} is not reached from the driver {}", net.name, node, driver));

    for (const std::string& node : tree.nodes_) {
        const auto pin = pin_capacitance.find(node);
        tree.capacitance_.push_back(wire_capacitance[node] + (pin == pin_capacitance.end() ? 0.0 : pin->second));
    }
    return tree;
}

std::size_t RcTree::index(const std::string& node) const {
    const auto found = index_.find(node);
    if (found == index_.end())
        throw Error(fmt::format("node {} is not in the tree of net {}", node, net_name_));
    return found->second;
}

double RcTree::total_capacitance() const {
    double total = 0;
    for (double farads : capacitance_)
        total += farads;
    return total;
}

std::vector<double> RcTree::downstream_capacitance() const {
    std::vector<double> downstream = capacitance_;
    for (std::size_t k = downstream.size(); k-- > 1;)
        downstream[parent_[k]] += downstream[k];
    return downstream;
}

std::vector<NodeMoments> RcTree::moments() const {
    const std::size_t n = nodes_.size();
    std::vector<NodeMoments> result(n);
    std::vector<double> previous(n, 1.0);
    for (int q = 1; q <= 3; ++q) {
        // sums of C m_{q-1} over each subtree, leaves first
        std::vector<double> downstream(n);
        for (std::size_t k = 0; k < n; ++k)
            downstream[k] = capacitance_[k] * previous[k];
        for (std::size_t k = n; k-- > 1;)
            downstream[parent_[k]] += downstream[k];

        // m_q from the root down
        std::vector<double> current(n, 0.0);
        for (std::size_t k = 1; k < n; ++k)
            current[k] = current[parent_[k]] - resistance_[k] * downstream[k];

        for (std::size_t k = 0; k < n; ++k)
            (q == 1 ? result[k].m1 : q == 2 ? result[k].m2 : result[k].m3) = current[k];
        previous = std::move(current);
    }
    return result;
}

NodeMoments RcTree::moments(const std::string& node) const {
    return moments().at(index(node));
}

Admittance RcTree::admittance() const {
    const std::vector<NodeMoments> node_moments = moments();
    Admittance admittance;
    for (std::size_t k = 0; k < nodes_.size(); ++k) {
        admittance.y1 += capacitance_[k];
        admittance.y2 += capacitance_[k] * node_moments[k].m1;
        admittance.y3 += capacitance_[k] * node_moments[k].m2;
    }
    return admittance;
}

Realisability check_realisable(const std::vector<NodeMoments>& node_moments, const Admittance& admittance) {
    return check(node_moments, admittance, [](std::size_t k) { return std::to_string(k); });
}

Realisability check_realisable(const RcTree& tree) {
    return check(tree.moments(), tree.admittance(), [&tree](std::size_t k) { return tree.node(k); });
}

}  // namespace cibank::rc
