// The two wire files of a case: SPEF for the models and SPICE subcircuits for the reference
#pragma once

#include <string>
#include <vector>

#include "gencase/route.h"
#include "kit/lef.h"
#include "rc/spef.h"

namespace cibank::gencase {

// Each segment is a resistor of the layer's resistance per um times its length, with half the
// segment's capacitance at each end. Node capacitances are summed; *CONN gives the driver as
// direction O for a cell pin and I for an input port, and the sinks the other way round.
rc::SpefFile wires_spef(const std::string& design, const std::vector<NetRoute>& routes, const kit::LayerRc& layer);

// A second writer from the same routes, which shares no code with the SPEF side beyond the
// segments: one subcircuit a net in ohms and farads, named wire_<net>, with the driver node
// first and the sinks after it in branch order. Each segment gives one resistor and two
// capacitors of half its capacitance. Comment lines name each subcircuit's pins.
std::string write_wires_spice(const std::string& design, const std::vector<NetRoute>& routes,
                              const kit::LayerRc& layer, const std::vector<std::string>& comment_lines);

// SPICE node and subcircuit names: "D[0]" gives D_0, "storage_0:D" gives storage_0_D
std::string spice_name(const std::string& name);
std::string wire_subcircuit(const std::string& net);

}  // namespace cibank::gencase
