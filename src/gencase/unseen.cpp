// The fixed unseen points of a case, drawn once from its seed
#include "gencase/unseen.h"

#include <cmath>

#include <fmt/format.h>

namespace cibank::gencase {

namespace {

// a share of an interval away from its ends and its midpoint
double off_grid_share(Draw& draw)
{
    const double share = draw.uniform(0.1, 0.4);
    return draw.uniform() < 0.5 ? share : 1 - share;
}

double in_interval(const std::vector<double>& axis, std::size_t k, double share)
{
    return axis[k] + share * (axis[k + 1] - axis[k]);
}

// an interval of the axis other than the last
double interior(const std::vector<double>& axis, Draw& draw)
{
    const std::size_t intervals = axis.size() - 2;
    const std::size_t k = std::min(intervals - 1, static_cast<std::size_t>(draw.uniform() * intervals));
    return in_interval(axis, k, off_grid_share(draw));
}

double last_interval(const std::vector<double>& axis, Draw& draw)
{
    return in_interval(axis, axis.size() - 2, draw.uniform(0.6, 0.9));
}

double widest_interval(const std::vector<double>& axis, Draw& draw)
{
    std::size_t widest = 0;
    for (std::size_t k = 1; k + 1 < axis.size(); ++k)
        if (axis[k + 1] - axis[k] > axis[widest + 1] - axis[widest])
            widest = k;
    return in_interval(axis, widest, draw.uniform(0.55, 0.7));
}

std::vector<UnseenPoint> plane_points(const std::vector<double>& first, const std::vector<double>& second, Draw& draw)
{
    std::vector<UnseenPoint> points;
    for (int k = 0; k < 3; ++k) {
        const double x = interior(first, draw);
        points.push_back(UnseenPoint{"interior", x, interior(second, draw)});
    }
    {
        const double x = last_interval(first, draw);
        points.push_back(UnseenPoint{"last_interval_1", x, interior(second, draw)});
    }
    {
        const double x = interior(first, draw);
        points.push_back(UnseenPoint{"last_interval_2", x, last_interval(second, draw)});
    }
    const double x = widest_interval(first, draw);
    points.push_back(UnseenPoint{"widest_interval", x, widest_interval(second, draw)});
    return points;
}

void check_axis(const std::vector<double>& axis, const std::string& name)
{
    if (axis.size() < 3)
        throw Error(fmt::format("the {} axis has {} points; unseen points need three or more", name, axis.size()));
    for (std::size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw Error(fmt::format("the {} axis does not increase at point {}", name, k));
}

std::string list(const std::vector<double>& axis, double scale)
{
    std::string text;
    for (double value : axis)
        text += (text.empty() ? "" : ", ") + fmt::format("{:.6g}", value * scale);
    return "[" + text + "]";
}

}  // namespace

UnseenPoints draw_unseen(const UnseenAxes& axes, Draw& draw)
{
    check_axis(axes.delay_slew, "delay slew");
    check_axis(axes.delay_load, "delay load");
    check_axis(axes.data_slew, "data slew");
    check_axis(axes.clock_slew, "clock slew");
    UnseenPoints points;
    points.axes = axes;
    points.delay = plane_points(axes.delay_slew, axes.delay_load, draw);
    points.constraint = plane_points(axes.data_slew, axes.clock_slew, draw);

    // the values as unseen.toml writes them, so that every user of the points sees the same
    auto round_to = [](double value, double unit) { return std::round(value / unit) * unit; };
    for (UnseenPoint& point : points.delay) {
        point.first = round_to(point.first, 1e-14);
        point.second = round_to(point.second, 1e-18);
    }
    for (UnseenPoint& point : points.constraint) {
        point.first = round_to(point.first, 1e-14);
        point.second = round_to(point.second, 1e-14);
    }
    return points;
}

std::string write_unseen(const UnseenPoints& points, unsigned seed, const std::vector<std::string>& comment_lines)
{
    std::string text;
    for (const std::string& line : comment_lines)
        text += "# " + line + "\n";
    text += fmt::format("seed = {}\n\n", seed);
    text += "# seed axes from the kit's typical Liberty, which the points avoid\n";
    text += "[axes]\n";
    text += fmt::format("delay_slew_ps = {}\n", list(points.axes.delay_slew, 1e12));
    text += fmt::format("delay_load_ff = {}\n", list(points.axes.delay_load, 1e15));
    text += fmt::format("data_slew_ps = {}\n", list(points.axes.data_slew, 1e12));
    text += fmt::format("clock_slew_ps = {}\n", list(points.axes.clock_slew, 1e12));
    for (const UnseenPoint& point : points.delay)
        text += fmt::format("\n[[delay]]\nplace = \"{}\"\nslew_ps = {:.2f}\nload_ff = {:.3f}\n", point.place,
                            point.first * 1e12, point.second * 1e15);
    for (const UnseenPoint& point : points.constraint)
        text += fmt::format("\n[[constraint]]\nplace = \"{}\"\ndata_slew_ps = {:.2f}\nclock_slew_ps = {:.2f}\n",
                            point.place, point.first * 1e12, point.second * 1e12);
    return text;
}

}  // namespace cibank::gencase
