// Transient command of a deck's .control loop
#pragma once

#include <string>

namespace cibank::spice {

// ngspice adds each internal step to its time in floating point, so after some hundreds of
// largest steps a time point meant to land on a breakpoint or on the stop can fall about 1e-22 s
// short of it, and the step of that remainder aborts the transient with "Timestep too small".
// This needs a grid of largest steps that meets a deck time exactly, as a 1 ps grid meets times
// on half picoseconds. A largest step a ten-thousandth short of the deck's step keeps a grid of
// 1 ps or 5 ps steps off every time on a 1 fs lattice.
inline constexpr double largest_step_share = 0.9999;

// Lines for the body of the .control loop that run tran with the step held in step_vector to
// the stop held in stop_vector, with largest_step_share of the step as the largest internal
// step. A vector name that is not a letter followed by letters, digits or underscores throws Error.
std::string tran_lines(const std::string& step_vector, const std::string& stop_vector);

}  // namespace cibank::spice
