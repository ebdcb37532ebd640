// The three-pole reduced model of an RC tree and the sink delay and slew of its ramp response
#pragma once

#include <vector>

#include "rc/metrics.h"
#include "rc/tree.h"

namespace cibank::rc {

// An RC tree driven by an ideal source at its root, projected onto the span of its first three
// moment vectors by congruence, as PRIMA projects a network. The projected conductance and
// capacitance stay symmetric and positive definite, so the poles are real and negative, and
// every node keeps its own m1, m2 and m3. Node k's transfer function is
// H(s) = 1 + sum_j residues[k][j] s / (s + rates[j]).
struct ReducedTree {
    std::vector<double> rates;                   // minus the poles, 1/s, ascending
    std::vector<std::vector<double>> residues;   // indexed as the tree, then as rates; the root's are zero
};

// Throws Error for a tree of its root alone, a projection that is not positive definite, and a
// node whose reduced m1, m2 or m3 differs from its own by more than one part in a million
ReducedTree reduce(const RcTree& tree);

// m1, m2 and m3 of node k's reduced transfer function
NodeMoments reduced_moments(const ReducedTree& reduced, std::size_t node);

struct SinkTiming {
    double delay = 0;                            // 50 percent of the sink less 50 percent of the input, s
    double slew = 0;                             // Liberty slew of the sink, s
};

// Node k's response to a straight input ramp of full-swing time `ramp_time` (0 for a step),
// its 50 percent delay and its slew between the thresholds divided by the derate. Throws Error
// for the root, a ramp time that is negative or not finite, and a response that does not reach
// the upper threshold.
SinkTiming ramp_response(const ReducedTree& reduced, std::size_t node, double ramp_time,
                         const SlewThresholds& thresholds);

// The input slew whose ramp gives node k the sink slew `sink_slew`, on the branch where the sink
// slew grows with the input slew; throws Error when no input slew gives so fast a sink slew
double input_slew_giving(const ReducedTree& reduced, std::size_t node, double sink_slew,
                         const SlewThresholds& thresholds);

}  // namespace cibank::rc
