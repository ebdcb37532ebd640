// The fixed unseen points of a case, drawn once from its seed
#pragma once

#include <string>
#include <vector>

#include "gencase/floorplan.h"

namespace cibank::gencase {

// The seed axes that the points are placed against, all in SI units
struct UnseenAxes {
    std::vector<double> delay_slew;          // the kit's sg13g2_buf_8 A to X input slews
    std::vector<double> delay_load;          // the kit's sg13g2_ebufn_2 A to Z loads
    std::vector<double> data_slew;           // the kit's sg13g2_dfrbpq_1 D setup data slews
    std::vector<double> clock_slew;          // the kit's sg13g2_buf_8 A to X input slews, as the CLK port drives it
};

// Where a point lies: "interior" (no last interval), "last_interval_1" (last interval of the
// first axis), "last_interval_2", or "widest_interval" (between the midpoint and the three-quarter
// point of each axis's widest interval, among the points that refinement adds first)
struct UnseenPoint {
    std::string place;
    double first = 0;                         // delay: input slew; constraint: data slew
    double second = 0;                        // delay: load; constraint: clock slew
};

struct UnseenPoints {
    UnseenAxes axes;
    std::vector<UnseenPoint> delay;           // six points
    std::vector<UnseenPoint> constraint;      // six points
};

// Three interior points, one in the last interval of each axis and one in the widest interval,
// for each plane. No point lies on a seed grid line or an interval's midpoint. An axis of fewer
// than three points throws Error.
UnseenPoints draw_unseen(const UnseenAxes& axes, Draw& draw);

std::string write_unseen(const UnseenPoints& points, unsigned seed, const std::vector<std::string>& comment_lines);

}  // namespace cibank::gencase
