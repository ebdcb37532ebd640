// Wire delay and slew metrics and the pi model
#include "rc/metrics.h"

#include <cmath>

#include <fmt/format.h>

namespace cibank::rc {

namespace {

double normal_cdf(double x) { return 0.5 * std::erfc(-x / std::sqrt(2.0)); }

// ln((1 - lower) / (1 - upper)) / derate
double slew_factor(const SlewThresholds& thresholds) {
    if (!(0 < thresholds.lower && thresholds.lower < thresholds.upper && thresholds.upper < 1))
        throw Error(fmt::format("slew thresholds {} and {} must satisfy 0 < lower < upper < 1", thresholds.lower,
                                thresholds.upper));
    if (!(0 < thresholds.derate && thresholds.derate <= 1))
        throw Error(fmt::format("slew derate {} must lie in (0, 1]", thresholds.derate));
    return std::log((1 - thresholds.lower) / (1 - thresholds.upper)) / thresholds.derate;
}

}  // namespace

PiModel pi_model(const Admittance& admittance) {
    const Realisability realisability = check_realisable(std::vector<NodeMoments>{}, admittance);
    if (!realisability.realisable)
        throw Error("no pi model for this admittance: " + realisability.reason);
    PiModel pi;
    pi.c2 = admittance.y2 * admittance.y2 / admittance.y3;
    pi.c1 = admittance.y1 - pi.c2;
    pi.resistance = -admittance.y3 * admittance.y3 / (admittance.y2 * admittance.y2 * admittance.y2);
    return pi;
}

double elmore_delay(const NodeMoments& moments) { return -moments.m1; }

double d2m_delay(const NodeMoments& moments) {
    if (!(moments.m2 > 0) || !std::isfinite(moments.m2))
        throw Error(fmt::format("D2M needs a positive m2, not {} s^2", moments.m2));
    return std::log(2.0) * moments.m1 * moments.m1 / std::sqrt(moments.m2);
}

double ramp_delay(const NodeMoments& moments, double ramp_time) {
    const double mean = -moments.m1;
    const double variance = 2 * moments.m2 - moments.m1 * moments.m1;
    if (!(mean > 0) || !std::isfinite(mean))
        throw Error(fmt::format("ramp delay needs a positive Elmore delay, not {} s", mean));
    if (!(variance >= 0) || !std::isfinite(variance))
        throw Error(fmt::format("ramp delay needs 2 m2 - m1^2 at or above zero, not {} s^2", variance));
    if (!(ramp_time >= 0) || !std::isfinite(ramp_time))
        throw Error(fmt::format("ramp time {} s is not a finite number at or above zero", ramp_time));

    // A tree with no spread is a pure delay, for a step and for a ramp alike
    if (variance == 0)
        return mean;
    if (ramp_time == 0)
        return moments.m1 * moments.m1 / std::sqrt(2 * moments.m2);

    // log-normal of that mean and variance
    const double s2 = std::log1p(variance / (mean * mean));
    const double s = std::sqrt(s2);
    const double location = std::log(mean) - s2 / 2;
    const double median = std::exp(location);

    // integral of the step response from 0 to x
    const auto integral = [&](double x) {
        if (x <= 0)
            return 0.0;
        const double z = (std::log(x) - location) / s;
        return x * normal_cdf(z) - mean * normal_cdf(z - s);
    };
    const auto output = [&](double t) { return (integral(t) - integral(t - ramp_time)) / ramp_time; };

    // The output lies between the step response delayed by the ramp and the step response,
    // so it crosses half the swing between the median and the median plus the ramp time
    double low = median, high = median + ramp_time;
    for (int iteration = 0; iteration < 200 && high - low > 1e-13 * high; ++iteration) {
        const double middle = 0.5 * (low + high);
        if (output(middle) < 0.5)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high) - ramp_time / 2;
}

double wire_slew(const NodeMoments& moments, const SlewThresholds& thresholds) {
    const double factor = slew_factor(thresholds);
    const double variance = 2 * moments.m2 - moments.m1 * moments.m1;
    if (!(variance >= 0) || !std::isfinite(variance))
        throw Error(fmt::format("wire slew needs 2 m2 - m1^2 at or above zero, not {} s^2", variance));
    return factor * std::sqrt(variance);
}

double elmore_slew(const NodeMoments& moments, const SlewThresholds& thresholds) {
    const double factor = slew_factor(thresholds);
    const double elmore = -moments.m1;
    if (!(elmore >= 0) || !std::isfinite(elmore))
        throw Error(fmt::format("Elmore slew needs an Elmore delay at or above zero, not {} s", elmore));
    return factor * elmore;
}

double sink_slew(double input_slew, double wire_slew) {
    if (!(input_slew >= 0) || !std::isfinite(input_slew) || !(wire_slew >= 0) || !std::isfinite(wire_slew))
        throw Error(fmt::format("slews {} s and {} s must be finite and at or above zero", input_slew, wire_slew));
    return std::hypot(input_slew, wire_slew);
}

}  // namespace cibank::rc
