// SPEF of RC trees: reader and writer of the parasitics of internal nets
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace cibank::rc {

namespace fs = std::filesystem;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A node is named as in the file: a port ("D[0]"), an instance pin ("flop_0:D") or an internal
// node of the net ("D[0]:3"), after any *NAME_MAP has been applied.
struct Connection {
    std::string node;
    bool port = false;           // *P, else *I
    char direction = 'I';        // I, O or B
};

struct Resistor {
    std::string node_a, node_b;
    double ohms = 0;
};

struct Capacitor {
    std::string node;            // to ground; coupling capacitors are refused
    double farads = 0;
};

struct SpefNet {
    std::string name;
    double total_capacitance = 0;            // farads, the *D_NET value
    std::vector<Connection> connections;     // *CONN
    std::vector<Capacitor> capacitors;       // *CAP
    std::vector<Resistor> resistors;         // *RES
};

struct SpefFile {
    std::string design;
    std::vector<SpefNet> nets;               // in file order

    // throws Error naming the net when it is not in the file
    const SpefNet& net(const std::string& name) const;
};

// Reads *D_NET sections with *CONN, *CAP and *RES. Values are scaled by the file's *R_UNIT and
// *C_UNIT (OHM or KOHM, and FF or PF, with any positive number before them), names
// through *NAME_MAP, and the divider, delimiter and bus delimiter from the header. A missing
// header line, an unknown unit, a coupling capacitor, a *R_NET or *D_PNET section, a net
// without resistors or connections, a repeated net, a value that is not a finite number or any
// line that does not parse throws Error naming the source and line.
SpefFile read_spef(const fs::path& path);
SpefFile parse_spef(const std::string& text, const std::string& source_name);

// Writes the file with *R_UNIT 1 KOHM, *C_UNIT 1 FF and *T_UNIT 1 PS, no name map, and
// `comment_lines` as // lines before the header. The text ends in a newline, and
// parse_spef(write_spef(f)) gives f back within the printed digits. A name that is not one SPEF
// word, a value that is not finite, a direction other than I, O or B, a repeated net, a net
// without resistors or connections, a quote in the design name or a line end in a comment or
// the design name throws Error.
std::string write_spef(const SpefFile& file, const std::vector<std::string>& comment_lines);

}  // namespace cibank::rc
