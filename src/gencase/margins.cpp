// The planted faults' margins on a case, from the wire models
#include "gencase/margins.h"

#include <cmath>
#include <limits>

#include <fmt/format.h>

#include "gencase/route.h"

namespace cibank::gencase {

FaultMargins fault_margins(const std::vector<PointDelays>& points)
{
    if (points.empty())
        throw Error("fault margins need at least one unseen point");
    const std::size_t width = points.front().data.size();
    if (width < 2)
        throw Error(fmt::format("fault margins need two bits or more, not {}", width));
    for (const PointDelays& point : points)
        if (point.data.size() != width || point.clock.size() != width)
            throw Error("the points of the fault margins have different bit counts");

    FaultMargins margins;
    for (std::size_t i = 0; i < width / 2; ++i)
        margins.downto.push_back(PairMargin{static_cast<int>(i), static_cast<int>(width - 1 - i),
                                            std::numeric_limits<double>::infinity(), 0});
    margins.resistance_least = std::numeric_limits<double>::infinity();

    for (std::size_t p = 0; p < points.size(); ++p) {
        const PointDelays& point = points[p];
        for (PairMargin& pair : margins.downto) {
            const double a = point.data[pair.bit] - point.clock[pair.bit];
            const double b = point.data[pair.swapped] - point.clock[pair.swapped];
            if (std::abs(a - b) < pair.least) {
                pair.least = std::abs(a - b);
                pair.point = p;
            }
        }
        std::size_t far = 0;
        for (std::size_t i = 1; i < width; ++i)
            if (point.clock[i] > point.clock[far])
                far = i;
        const double resistance = point.trunk + point.clock[far] - point.data[far];
        if (resistance < margins.resistance_least) {
            margins.resistance_least = resistance;
            margins.resistance_point = p;
            margins.far_bit = static_cast<int>(far);
        }
    }
    return margins;
}

std::vector<std::string> margin_misses(const FaultMargins& margins)
{
    std::vector<std::string> misses;
    for (const PairMargin& pair : margins.downto)
        if (!(pair.least >= downto_limit))
            misses.push_back(fmt::format("downto: bits {} and {} differ in D setup by {:.2f} ps, under {:.0f} ps",
                                         pair.bit, pair.swapped, pair.least * 1e12, downto_limit * 1e12));
    if (!(margins.resistance_least >= resistance_limit))
        misses.push_back(fmt::format("resistance unit: the far bit {}'s clock wire delay less its D wire delay is "
                                     "{:.2f} ps, under {:.0f} ps",
                                     margins.far_bit, margins.resistance_least * 1e12, resistance_limit * 1e12));
    return misses;
}

}  // namespace cibank::gencase
