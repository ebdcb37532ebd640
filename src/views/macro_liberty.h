// The macro cell's Liberty library. The cell is checked first and the library is built only
// when every check passes: bus ranges against the model's bits, the order the bus bits will be
// written in, the pins that timing groups name, and every table. A bus is written once for all
// its bits when they agree, and bit by bit otherwise.
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

#include "charlib/characterise.h"
#include "liberty/ast.h"
#include "macro/model.h"

namespace cibank::views {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Pin group name of the block's bit `bit` of `bus`: Q[2] for bit 2. Every pin group of a bus
// bit, every related_pin and expression that names a bus bit, and the order check take the
// name from here.
std::string bit_pin_name(const macro::Bus& bus, int bit);

// Bits of a bus agree when every capacitance, table axis and table value of one is within
// bit_tolerance of the larger magnitude of the other's, or within the absolute floor of its
// kind, and every text (function, three_state, related_pin, timing_type, timing_sense, table
// names) is the same.
constexpr double bit_tolerance = 1e-3;
constexpr double time_floor = 1e-15;          // s, table values and slew axes
constexpr double capacitance_floor = 1e-18;   // F, pin capacitances and load axes

// Throws Error, naming the cell, bus, pin or timing group, when a bus's bit_width
// (|bit_from - bit_to| + 1) differs from its number of bits, when its bit names do not cover
// its range once each or downto disagrees with the order they are written in (from bit_from to
// bit_to), when a related_pin names no scalar pin or bus bit of the cell, or when a table is
// empty, not finite, or has an axis that does not increase.
void check_macro_cell(const macro::Cell& cell);

// Library <block>_<corner>: the kit's header as the cell library carries it, our own table
// templates, one array type a bus (bus_D for bus D) and the one macro cell. Bus bits named in Timing::related_pin, Pin::function,
// Pin::three_state and the storage groups are given by the block's bit index (A[1]) and are
// written through bit_pin_name; every other name stands as it is. A bank variable's bit keeps
// Liberty's numbering of the bank. `command` is the command line that made the library.
liberty::Group macro_library(const charlib::CornerSetup& setup, const macro::Cell& cell, const std::string& command);

// Writes <out>/<block>_<corner>.lib and returns its path. Nothing is written when a check fails.
std::filesystem::path write_macro_library(const charlib::CornerSetup& setup, const macro::Cell& cell,
                                          const std::string& command, const std::filesystem::path& out);

}  // namespace cibank::views
