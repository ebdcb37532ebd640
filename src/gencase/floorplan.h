// The cases of the plan and their floorplan: cells, ports and the route of every net
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "block/block.h"
#include "gencase/route.h"

namespace cibank::gencase {

// One case of the plan's case table
struct CaseSpec {
    std::string name;            // rb4x2
    int bits = 0;                // W
    int address_bits = 0;        // K
    double clock_length = 0;     // um, the word clock's spine to the far bit
    double bit_line_length = 0;  // um, the longest bit line
};

const std::vector<CaseSpec>& case_table();
// throws Error naming the known cases
const CaseSpec& find_case(const std::string& name);

// Uniform numbers in [0, 1) from the 32-bit Mersenne Twister, whose sequence is fixed by the
// standard for a seed (std::uniform_real_distribution is not)
class Draw {
public:
    explicit Draw(std::uint32_t seed) : engine_(seed) {}
    double uniform() { return engine_() / 4294967296.0; }
    double uniform(double low, double high) { return low + (high - low) * uniform(); }

private:
    std::mt19937 engine_;
};

struct Floorplan {
    block::BlockDescription description;
    block::Netlist netlist;
    std::vector<NetRoute> routes;        // one a net, in the order of block_nets
};

// Places the block's cells and routes every net as a spine with branches. The bit pitch, the bit
// lines and the address latches' places are drawn from `draw`, made from `seed`, so the same
// seed gives the same case. Every net's route is checked against the netlist's nets (same driver and sinks).
Floorplan make_floorplan(const CaseSpec& spec, std::uint32_t seed, Draw& draw, const std::string& wire_layer,
                         const std::map<std::string, std::set<std::string>>& output_pins);

}  // namespace cibank::gencase
