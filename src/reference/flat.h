// The flat transistor-level netlist of a block: kit cells joined by the full RC trees of wires.sp
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>

#include "kit/kit.h"

namespace cibank::reference {

namespace fs = std::filesystem;

struct FlatError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The netlist text for one corner of a case folder (block.toml, block.v, wires.sp, wires.spef).
// It includes the kit's cell SPICE by its absolute path and holds a copy of the wire
// subcircuits, then `.subckt <block>` with the block's port bits as written in Liberty (D[0])
// and VDD and VSS. Every cell pin and port bit is a node of its own, and each net's wire
// subcircuit joins them. Every element line of wires.sp is parsed, and each net's total
// resistance and capacitance must match its *D_NET in wires.spef within the rounding of the
// printed digits. Throws FlatError naming the case and the net or file for a corner the case or
// kit lacks, a missing file or cell, a line of wires.sp or wires.spef that does not parse, a net
// missing from either file, totals that disagree, a subcircuit with no net, or a subcircuit
// whose pins are not the net's driver followed by its sinks.
std::string flat_netlist(const fs::path& case_folder, const kit::Kit& kit, const std::string& corner);

// Writes flat_netlist to out_path, making its folder. Nothing is written when it throws.
void write_flat_netlist(const fs::path& case_folder, const kit::Kit& kit, const std::string& corner,
                        const fs::path& out_path);

}  // namespace cibank::reference
