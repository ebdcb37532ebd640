// Routes of the case generator's nets and their split into wire segments
#include "gencase/route.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <fmt/format.h>

namespace cibank::gencase {

namespace {

bool finite_non_negative(double value)
{
    return std::isfinite(value) && value >= 0;
}

// Appends equal segments from `from` to `to` over `length`, naming new internal nodes
void split_piece(const std::string& net, const std::string& from, const std::string& to, double length,
                 double longest, int& serial, std::vector<Segment>& segments)
{
    const int count = std::max(1, static_cast<int>(std::ceil(length / longest - 1e-9)));
    std::string previous = from;
    for (int k = 1; k <= count; ++k) {
        const std::string next = k == count ? to : fmt::format("{}:{}", net, serial++);
        segments.push_back(Segment{previous, next, length / count});
        previous = next;
    }
}

}  // namespace

std::vector<Segment> route_segments(const NetRoute& route, double longest)
{
    const std::string& net = route.net;
    if (!(longest > 0) || !std::isfinite(longest))
        throw Error(fmt::format("net {}: segment length {} um is not positive", net, longest));
    if (route.branches.empty())
        throw Error(fmt::format("net {} has no sink", net));
    if (!finite_non_negative(route.spine_length))
        throw Error(fmt::format("net {}: spine length {} um is not a length", net, route.spine_length));

    double furthest = 0;
    for (const Branch& branch : route.branches) {
        if (!finite_non_negative(branch.spine_position) || !finite_non_negative(branch.length))
            throw Error(fmt::format("net {}: branch to {} has position {} um and length {} um", net,
                                    branch.sink.node(), branch.spine_position, branch.length));
        furthest = std::max(furthest, branch.spine_position);
    }
    if (std::abs(furthest - route.spine_length) > 1e-9)
        throw Error(fmt::format("net {}: spine length {} um is not its furthest branch point {} um", net,
                                route.spine_length, furthest));

    // spine points, each with the pin that sits on it, if any
    std::map<double, std::string> spine_pins;
    for (const Branch& branch : route.branches) {
        spine_pins.emplace(branch.spine_position, "");
        if (branch.length == 0) {
            if (branch.spine_position == 0)
                throw Error(fmt::format("net {}: pin {} sits on the driver", net, branch.sink.node()));
            std::string& pin = spine_pins[branch.spine_position];
            if (!pin.empty())
                throw Error(fmt::format("net {}: pins {} and {} sit on one spine point", net, pin,
                                        branch.sink.node()));
            pin = branch.sink.node();
        }
    }

    int serial = 1;
    std::vector<Segment> segments;
    std::map<double, std::string> spine_nodes{{0.0, route.driver.node()}};
    double position = 0;
    std::string node = route.driver.node();

    // spine
    for (const auto& [point, pin] : spine_pins) {
        if (point == 0)
            continue;
        std::string end = pin;
        if (end.empty())
            end = fmt::format("{}:{}", net, serial++);
        split_piece(net, node, end, point - position, longest, serial, segments);
        spine_nodes[point] = end;
        node = end;
        position = point;
    }

    // branches
    for (const Branch& branch : route.branches) {
        if (branch.length == 0)
            continue;
        split_piece(net, spine_nodes.at(branch.spine_position), branch.sink.node(), branch.length, longest,
                    serial, segments);
    }
    return segments;
}

double route_length(const NetRoute& route)
{
    double length = route.spine_length;
    for (const Branch& branch : route.branches)
        length += branch.length;
    return length;
}

}  // namespace cibank::gencase
