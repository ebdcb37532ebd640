// Nets and a comparison shared by the rc tests
#pragma once

#include <cmath>

#include <gtest/gtest.h>

#include "rc/spef.h"

namespace cibank::test {

// R1 = 100 ohm from the driver buf_0:X to w:1 with 10 fF, R2 = 200 ohm from w:1 to flop_0:D with 20 fF
inline rc::SpefNet two_segment_ladder() {
    rc::SpefNet net;
    net.name = "w";
    net.total_capacitance = 30e-15;
    net.connections = {{"buf_0:X", false, 'O'}, {"flop_0:D", false, 'I'}};
    net.capacitors = {{"w:1", 10e-15}, {"flop_0:D", 20e-15}};
    net.resistors = {{"buf_0:X", "w:1", 100}, {"w:1", "flop_0:D", 200}};
    return net;
}

inline void expect_relative(double actual, double expected, double tolerance = 1e-9) {
    EXPECT_NEAR(actual, expected, tolerance * std::fabs(expected)) << "expected " << expected;
}

}  // namespace cibank::test
