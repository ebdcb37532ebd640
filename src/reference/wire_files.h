// wires.sp and the totals of wires.spef as the flat netlist reads them, apart from the models' SPEF reader
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "reference/flat.h"

namespace cibank::reference {

namespace fs = std::filesystem;

// A sum of printed values and the most that their printed digits and our double sums can put it off
struct PrintedSum {
    double total = 0;
    double rounding = 0;         // of the printed digits, summed
    double magnitude = 0;        // sum of |value|
    int count = 0;

    // a value as printed, in the file's unit, and the scale of that unit
    void add(double printed, double scale);
    double tolerance() const;
};

// Whether two sums of one quantity agree within the rounding of both
bool sums_agree(const PrintedSum& a, const PrintedSum& b);

struct WireTotals {
    PrintedSum resistance;       // ohms
    PrintedSum capacitance;      // farads
};

// one resistor or grounded capacitor of a wire subcircuit
struct WireElement {
    std::string name;
    char kind = 'r';             // r or c
    std::string node_a, node_b;
    double value = 0;            // ohms or farads
    std::size_t line = 0;        // its first line in the file, from 1
};

struct WireSubcircuit {
    std::string name;
    std::vector<std::string> pins;
    std::size_t line = 0;        // of its .subckt line, from 1
    std::vector<WireElement> elements;
    std::string text;            // from its .subckt line to its .ends line
    WireTotals totals;
};

// A SPICE number (5.15, 0.93f, 1e-15, 2MEG) with any unit letters after its scale suffix, none when
// the word is not one. As in ngspice, 1F is one femtofarad.
std::optional<double> spice_number(const std::string& word);

// The subcircuits of wires.sp in file order, each element line parsed. Comment lines, end-of-line
// comments and + continuations are read as ngspice reads them. Every element must be a resistor
// or a capacitor with two nodes and a value, and a capacitor must have one node at ground (0).
// A line outside a subcircuit, an unknown or repeated element, a missing or unparsable value or
// a wrong count of nodes throws FlatError naming the file, the line and the subcircuit.
std::vector<WireSubcircuit> read_wire_subcircuits(const fs::path& wires_file);

// Throws FlatError naming the file, the line and the subcircuit unless the resistors join the
// pins and every other node into one tree, without a loop
void check_wire_tree(const WireSubcircuit& wire, const fs::path& wires_file);

// The resistance and capacitance totals of each *D_NET of a SPEF file, from its *RES and *CAP
// sections in the units of its *R_UNIT and *C_UNIT. Only grounded capacitors are read. A missing
// or unknown unit, a *NAME_MAP, a repeated net, a coupling capacitor, a value that is not a
// number or any other line that does not parse throws FlatError naming the file and the line.
std::map<std::string, WireTotals> read_spef_totals(const fs::path& spef_file);

}  // namespace cibank::reference
