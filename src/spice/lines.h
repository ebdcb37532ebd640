// Line splitting shared by the measure parser and the runner
#pragma once

#include <string>
#include <vector>

namespace cibank::spice {

// ngspice ends progress lines with a bare carriage return, so "\r", "\n" and "\r\n" all end a line
std::vector<std::string> split_lines(const std::string& text);

}  // namespace cibank::spice
