// Routes of the case generator's nets and their split into wire segments
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "block/block.h"

namespace cibank::gencase {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A sink's branch leaves the spine at spine_position and runs `length` to the sink's pin. A
// branch of length 0 puts the pin on the spine itself.
struct Branch {
    block::PinRef sink;
    double spine_position = 0;   // um from the driver along the spine
    double length = 0;           // um
};

// A net routed as one spine from its driver with a branch to each sink, all on one layer
struct NetRoute {
    std::string net;
    block::PinRef driver;
    double spine_length = 0;     // um; equal to the largest spine_position
    std::vector<Branch> branches;
};

// One straight wire piece between two nodes; node_a is the one nearer the driver
struct Segment {
    std::string node_a, node_b;
    double length = 0;           // um
};

// Splits the spine at every branch point and every piece into equal segments no longer than
// `longest`. Internal nodes are named "<net>:<k>" from k = 1 in order along the spine and then
// along each branch. A spine length that is not the largest spine position, a length or position
// that is negative or not finite, two pins at one spine point or a pin at the driver throws Error.
std::vector<Segment> route_segments(const NetRoute& route, double longest = 10.0);

// Total wire length, um
double route_length(const NetRoute& route);

}  // namespace cibank::gencase
