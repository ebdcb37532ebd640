// The macro cell as an empty Verilog module, for netlists that instantiate it
#pragma once

#include <string>

#include "macro/model.h"

namespace cibank::views {

// One module named after the cell with its ports in Cell::port_order (scalar pins and then buses
// when that is empty), each bus
// with its own range (input [3:0] D, input [0:1] A). The first line names `command`. The cell
// passes check_macro_cell first; Error otherwise.
std::string verilog_stub(const macro::Cell& cell, const std::string& command);

}  // namespace cibank::views
