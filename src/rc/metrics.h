// Wire delay and slew metrics from moments, and the pi model of a driving-point admittance
#pragma once

#include "rc/tree.h"

namespace cibank::rc {

// O'Brien and Savarino: C1 at the driver, R, C2 at the far node
struct PiModel {
    double c1 = 0, resistance = 0, c2 = 0;
};

// C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3; throws Error when the admittance is not
// realisable (the conditions of check_realisable)
PiModel pi_model(const Admittance& admittance);

// Slew thresholds as fractions of the swing, and the header's slew derate
struct SlewThresholds {
    double lower = 0.2, upper = 0.8, derate = 1;
};

// -m1
double elmore_delay(const NodeMoments& moments);
// ln 2 * m1^2 / sqrt(m2)
double d2m_delay(const NodeMoments& moments);

// The ramp two-moment metric. The impulse response is a log-normal density with the node's
// mean -m1 and variance 2 m2 - m1^2, the input is a straight ramp of full-swing time
// `ramp_time` (0 for a step), and the output is the log-normal's step response averaged over
// the ramp, so the output's mean and variance are the sums of the ramp's and the tree's. The
// delay is the time at which the output reaches half the swing less ramp_time / 2. A step gives
// the log-normal's median m1^2 / sqrt(2 m2), and a slow ramp tends to the Elmore delay.
double ramp_delay(const NodeMoments& moments, double ramp_time);

// The wire's own slew as a Liberty value, ln((1 - lower) / (1 - upper)) * sqrt(2 m2 - m1^2)
// divided by the derate (a Liberty slew is the time between the thresholds over the derate);
// the factor is ln 4 for 20 and 80 percent
double wire_slew(const NodeMoments& moments, const SlewThresholds& thresholds);
// The same factor times the Elmore delay, the single-pole slew
double elmore_slew(const NodeMoments& moments, const SlewThresholds& thresholds);
// The input slew and the wire slew added in quadrature
double sink_slew(double input_slew, double wire_slew);

}  // namespace cibank::rc
