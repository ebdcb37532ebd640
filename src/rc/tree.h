// RC trees of nets with their transfer and admittance moments
#pragma once

#include <map>
#include <string>
#include <vector>

#include "rc/spef.h"

namespace cibank::rc {

// Transfer moments of a node against an ideal source at the root, H(s) = 1 + m1 s + m2 s^2 + m3 s^3
struct NodeMoments {
    double m1 = 0, m2 = 0, m3 = 0;
};

// Driving-point admittance moments at the root, Y(s) = y1 s + y2 s^2 + y3 s^3
struct Admittance {
    double y1 = 0, y2 = 0, y3 = 0;
};

struct Realisability {
    bool realisable = false;
    std::string reason;          // empty when realisable, else the first condition that failed and where
};

class RcTree {
public:
    // The tree of `net` rooted at `driver`, with `pin_capacitance` (farads) added at each named
    // node. Parallel resistors between the same two nodes are refused. A loop, a node not
    // reached from the driver, a driver or pin node that is not in the net, a resistance that is
    // not positive or a capacitance that is negative throws Error naming the net.
    static RcTree from_net(const SpefNet& net, const std::string& driver,
                           const std::map<std::string, double>& pin_capacitance);

    const std::string& net_name() const { return net_name_; }
    const std::string& driver() const { return nodes_.at(0); }
    std::size_t size() const { return nodes_.size(); }
    // throws Error for a name not in the tree
    std::size_t index(const std::string& node) const;
    const std::string& node(std::size_t k) const { return nodes_.at(k); }
    std::size_t parent(std::size_t k) const { return parent_.at(k); }     // the root is its own parent
    double resistance(std::size_t k) const { return resistance_.at(k); } // to the parent, 0 at the root
    double capacitance(std::size_t k) const { return capacitance_.at(k); } // wire and pin, to ground

    double total_capacitance() const;
    // capacitance of the node and all below it
    std::vector<double> downstream_capacitance() const;
    // moments of every node, indexed as the tree, by one pass up and passes down
    std::vector<NodeMoments> moments() const;
    NodeMoments moments(const std::string& node) const;
    Admittance admittance() const;

private:
    std::string net_name_;
    std::vector<std::string> nodes_;         // root first, every parent before its children
    std::vector<std::size_t> parent_;
    std::vector<double> resistance_;
    std::vector<double> capacitance_;
    std::map<std::string, std::size_t> index_;
};

// m1 < 0 < m2 and 2 m2 >= m1^2 at every node but the root, and y2 < 0 < y3 and 0 < C2 <= y1
// for the pi of the admittance. `node_moments` is indexed as the tree, so its first entry is the
// root's, and the reason gives a node's index where the tree's overload gives its name.
Realisability check_realisable(const std::vector<NodeMoments>& node_moments, const Admittance& admittance);
Realisability check_realisable(const RcTree& tree);

}  // namespace cibank::rc
