// Per-unit resistance and capacitance of the routing layers in the kit's technology LEF
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace cibank::kit {

struct LayerRc {
    std::string layer;                 // Metal2
    double width = 0;                  // minimum width, um
    double sheet_resistance = 0;       // RESISTANCE RPERSQ, ohm per square
    double area_capacitance = 0;       // CAPACITANCE CPERSQDIST, F per um^2
    double edge_capacitance = 0;       // EDGECAPACITANCE, F per um
    double resistance_per_um = 0;      // sheet_resistance / width, ohm per um
    double capacitance_per_um = 0;     // area_capacitance * width + 2 * edge_capacitance, F per um
};

// Every ROUTING layer of the file with all four values, in file order. LEF capacitances are in
// picofarads; the number of UNITS CAPACITANCE PICOFARADS is the database resolution, so it must
// be positive but does not scale them. A ROUTING layer that lacks one of the four values, or a
// value that is not a positive finite number, throws kit::Error naming the file, the layer and
// the keyword; so does a missing file or a file with no ROUTING layer.
std::vector<LayerRc> read_layer_rc(const std::filesystem::path& tech_lef);
std::vector<LayerRc> layer_rc_from_text(const std::string& text, const std::string& source_name);

// The layer of that name; throws kit::Error naming the file's layers when it is not there
const LayerRc& find_layer(const std::vector<LayerRc>& layers, const std::string& name);

}  // namespace cibank::kit
