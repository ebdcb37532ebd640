// cibank gen-case: one case folder of the plan from a seed
#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "gencase/cell_library.h"
#include "gencase/floorplan.h"
#include "gencase/margins.h"
#include "gencase/unseen.h"
#include "rc/spef.h"
#include "rc/tree.h"

namespace cibank::gencase {

namespace fs = std::filesystem;

struct GenerateOptions {
    std::string kit_name;
    std::string case_name;
    unsigned seed = 0;
    fs::path cell_library;           // our own typical library, for pin capacitances and driver slews
    fs::path out;                    // the case folder
    std::string wire_layer = "Metal2";
};

struct GeneratedCase {
    Floorplan floorplan;
    UnseenPoints unseen;
    FaultMargins margins;
    std::size_t unrealisable_nets = 0;
    std::vector<std::string> files;  // written, in order
};

// Makes the case, prints the fault margins and the count of unrealisable nets to `log`, and
// writes block.toml, block.v, wires.spef, wires.sp, unseen.toml and top.v, each opening with a
// comment that names `command`. A case that misses a fault margin or has an unrealisable net
// throws Error and writes nothing.
GeneratedCase generate_case(const GenerateOptions& options, const std::string& command, std::ostream& log);

// Throws Error listing every margin under its limit and the unrealisable nets, if any
void refuse_missed_case(const std::string& case_name, unsigned seed, const FaultMargins& margins,
                        std::size_t unrealisable_nets);

// The margins' wire delays at each unseen constraint point: the D wires at the point's data
// slew, and the clock trunk and word clock at the slews of their drivers, looked up in the cell
// library's rise_transition tables at each net's total capacitance
std::vector<PointDelays> margin_delays(const Floorplan& floorplan, const rc::SpefFile& wires, const CellLibrary& library,
                                       const std::vector<UnseenPoint>& constraint_points);

// throws Error naming the module when it has no instance of that name
const block::Instance& find_instance(const block::Netlist& netlist, const std::string& name);

// The cell library's input capacitance of each sink pin of a cell on the net, by node name
std::map<std::string, double> sink_pin_capacitance(const block::Net& net, const block::Netlist& netlist,
                                                   const CellLibrary& library);

// The RC tree of one net from the wire SPEF, rooted at its driver, with the cell library's
// capacitance at each sink pin of a cell; an output port adds nothing
rc::RcTree net_tree(const block::Net& net, const rc::SpefFile& wires, const block::Netlist& netlist,
                    const CellLibrary& library);
block::Net route_net(const NetRoute& route);

std::string write_top(const Floorplan& floorplan, const std::vector<std::string>& comment_lines);

}  // namespace cibank::gencase
