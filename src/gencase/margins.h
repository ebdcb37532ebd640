// The planted faults' margins on a case, from the wire models
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace cibank::gencase {

// The downto fault swaps bits i and W-1-i, so each such pair's D setup must differ by twice the
// 5 ps bound of D setup. The resistance-unit fault takes the wires' resistance as a thousandth,
// so the far bit's clock wire delay less its D wire delay must reach 15 ps.
inline constexpr double downto_limit = 10e-12;
inline constexpr double resistance_limit = 15e-12;

// Wire delays at one unseen point, s: per bit the D wire and the word clock wire, and the clock
// trunk to the clock gate, which every bit shares
struct PointDelays {
    std::vector<double> data;
    std::vector<double> clock;
    double trunk = 0;
    double trunk_slew = 0;           // the clock drivers' output slews that drive the two clock wires
    double word_clock_slew = 0;
};

struct PairMargin {
    int bit = 0, swapped = 0;        // bit < swapped
    double least = 0;                // the least |difference| of D setup's wire part over the points
    std::size_t point = 0;           // where it is least
};

struct FaultMargins {
    std::vector<PairMargin> downto;  // one a swapped pair
    double resistance_least = 0;     // the least over the points
    std::size_t resistance_point = 0;
    int far_bit = 0;                 // the bit with the largest clock wire delay at that point
};

// D setup's wire part of bit i is its D wire delay less its clock wire delay. The far bit is
// picked at each point. Points with bit counts that differ, fewer than two bits or no point
// throw Error.
FaultMargins fault_margins(const std::vector<PointDelays>& points);

// One line for each margin under its limit; none when the case passes
std::vector<std::string> margin_misses(const FaultMargins& margins);

}  // namespace cibank::gencase
