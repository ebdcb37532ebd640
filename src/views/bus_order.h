// OpenSTA and Yosys read the macro Liberty and must hold every bus in the block's order. Each tool
// runs its own script (sta/bus_order.tcl, yosys/bus_order.ys) from the project root and prints one
// line a bus (bus D D[3] D[2] D[1] D[0]). The lines of both tools are compared with the bus ports
// of block.toml, because OpenSTA takes a range from bit_from and bit_to alone while Yosys takes
// its order from downto alone, so a wrong downto flips Yosys without a message.
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "block/block.h"
#include "views/macro_liberty.h"

namespace cibank::views {

// One run of a reader script, both output streams together
struct ReaderRun {
    std::string tool;                  // OpenSTA or Yosys
    int status = -1;                   // exit status, or -1 when the shell did not exit normally
    std::vector<std::string> lines;
};

ReaderRun run_sta_bus_order(const std::filesystem::path& root, const std::filesystem::path& liberty,
                            const std::string& cell);
ReaderRun run_yosys_bus_order(const std::filesystem::path& root, const std::filesystem::path& liberty,
                              const std::string& cell);

struct BusOrderReport {
    std::vector<std::string> sta_lines;
    std::vector<std::string> yosys_lines;
};

// Runs both scripts on macro cell `cell` of `liberty`. A clean run exits with status 0 and prints
// nothing but bus lines, each once, in the form above. The check passes when each tool's run is
// clean and prints exactly the bus ports of `block`, each with the block's bits in declared
// order. Otherwise it throws Error with one line a fault, each naming the tool and the bus. A
// missing Liberty or script, a tool not on the PATH, a run that prints nothing and a block
// without a bus port fail too.
BusOrderReport check_bus_order(const std::filesystem::path& root, const std::filesystem::path& liberty,
                               const std::string& cell, const block::BlockDescription& block);

}  // namespace cibank::views
