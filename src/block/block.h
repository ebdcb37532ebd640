// Block description (block.toml), structural netlist (block.v) and the net and pin graph
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace cibank::block {

namespace fs = std::filesystem;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Direction { input, output, three_state };

// A scalar port, or a bus from bit_from to bit_to; downto is true when bit_from > bit_to. A bus
// of one bit (A[0:0]) is allowed and has downto false. Bit numbers run from 0 to 999999. A
// scalar has the one bit 0, and bit_name throws Error for a bit outside the port.
struct Port {
    std::string name;
    Direction direction = Direction::input;
    bool bus = false;
    int bit_from = 0, bit_to = 0;
    bool downto = false;

    int width() const;                         // 1 for a scalar
    std::vector<int> bits() const;             // in declared order, [3, 2, 1, 0] for D[3:0]
    std::string bit_name(int bit) const;       // "D[3]", or the name of a scalar
};

// block.toml: the first line is a comment naming the command that wrote it
struct BlockDescription {
    std::string name;                          // module name
    unsigned seed = 0;                         // of the case generator
    std::vector<std::string> corners;          // names of the corner table
    std::string wire_layer;                    // routing layer of every net, as in the technology LEF
    std::map<std::string, std::string> cells;  // role to cell: clock_driver, clock_gate, storage, read_port, address_latch, scan_bit
    std::vector<Port> ports;                   // in the order of the module header
};

// One instance with its connections, pin to net in written order; an empty net is an open pin
struct Instance {
    std::string name;
    std::string cell;
    std::vector<std::pair<std::string, std::string>> connections;
};

// block.v: one module of ports, wires and cell instances with named connections. Its ports are
// input or output, because Verilog writes a three-state port as output.
struct Netlist {
    std::string module;
    std::vector<Port> ports;                   // in the order of the module header
    std::vector<std::string> wires;            // scalar wires
    std::vector<Instance> instances;
};

struct Block {
    BlockDescription description;
    Netlist netlist;
};

// A pin of an instance, or a port bit when instance is empty (pin is then "D[0]")
struct PinRef {
    std::string instance;
    std::string pin;
    // the node name in SPEF and in the wire subcircuits: "storage_0:D", or the port bit "D[0]"
    std::string node() const;
};

struct Net {
    std::string name;                          // "D[0]", "word_clock"
    PinRef driver;
    std::vector<PinRef> sinks;                 // in instance order, then ports
};

// Readers. A missing file, a line that does not parse, a missing or unknown key, a role without
// a cell, an unknown direction, a bus whose bit_from, bit_to and downto disagree, a repeated
// port, wire or instance, or a connection to an undeclared net throws Error naming the file.
// block.v may hold one module with `//` and `/* */` comments, input, output and scalar wire
// declarations, and cell instances whose connections are named and go to a scalar, one bit of a
// bus port or nothing; anything else throws Error naming the file and line.
BlockDescription parse_block_toml(const std::string& text, const std::string& source_name);
Netlist parse_block_verilog(const std::string& text, const std::string& source_name);

// Reads block.toml and block.v of a case folder and checks that they agree: the same module
// name, the same ports in the same order with the same directions and ranges, and every
// instance's cell one of the roles' cells. A disagreement throws Error naming both files and
// the port or instance ("D is [3:0] in block.v but [4:0] in block.toml").
Block read_block(const fs::path& case_folder);

// Writers; `comment_lines` open the file as # or // lines. parse(write(x)) gives x back for
// every x the parser can return. A comment line with a line break, or a role of cells that is
// not one of the six, throws Error.
std::string write_block_toml(const BlockDescription& description, const std::vector<std::string>& comment_lines);
std::string write_block_verilog(const Netlist& netlist, const std::vector<std::string>& comment_lines);

// The nets of the block: each net's driver is the one output pin of a cell (from `output_pins`,
// cell to its output pin names) or an input port bit, and its sinks the input pins and output
// port bits on it. Port bits are nets of their own name. A net with no driver or two, a net with
// no sink, a cell missing from output_pins or an open input pin throws Error naming the net or pin.
std::vector<Net> block_nets(const Netlist& netlist, const std::map<std::string, std::set<std::string>>& output_pins);

}  // namespace cibank::block
