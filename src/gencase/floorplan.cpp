// The cases of the plan and their floorplan: cells, ports and the route of every net
#include "gencase/floorplan.h"

#include <algorithm>
#include <map>
#include <numeric>

#include <fmt/format.h>

namespace cibank::gencase {

using block::Direction;
using block::PinRef;
using block::Port;

const std::vector<CaseSpec>& case_table()
{
    // rb2x2 keeps rb4x2's wires per bit
    static const std::vector<CaseSpec> cases = {
        {"rb2x2", 2, 2, 1000, 400},   {"rb4x2", 4, 2, 1000, 400},     {"rb8x3", 8, 3, 1500, 800},
        {"rb16x4", 16, 4, 2000, 1500}, {"rb32x5", 32, 5, 3000, 2500},
    };
    return cases;
}

const CaseSpec& find_case(const std::string& name)
{
    std::string known;
    for (const CaseSpec& spec : case_table()) {
        if (spec.name == name)
            return spec;
        known += (known.empty() ? "" : ", ") + spec.name;
    }
    throw Error(fmt::format("unknown case {}; the cases are {}", name, known));
}

namespace {

// floorplan constants, um
constexpr double storage_x = 60;         // storage column, right of the input ports
constexpr double first_bit_share = 0.1;  // bit 0 sits at this share of the clock length
constexpr double clock_branch = 10;      // word clock spine to a flop's CLK
constexpr double reset_branch = 20;
constexpr double port_pitch = 10;        // of the D ports along the top of the block

Port scalar(const std::string& name, Direction direction)
{
    return Port{name, direction, false, 0, 0, false};
}

Port bus(const std::string& name, Direction direction, int width, bool downto)
{
    return downto ? Port{name, direction, true, width - 1, 0, true} : Port{name, direction, true, 0, width - 1, false};
}

PinRef pin(const std::string& instance, const std::string& name)
{
    return PinRef{instance, name};
}

PinRef port_bit(const std::string& name)
{
    return PinRef{"", name};
}

// a net with one sink at the end of its spine
NetRoute straight(const std::string& net, const PinRef& driver, const PinRef& sink, double length)
{
    return NetRoute{net, driver, length, {Branch{sink, length, 0}}};
}

// shares in [low, high) scaled so that the largest is 1
std::vector<double> drawn_shares(Draw& draw, int count, double low, double high)
{
    std::vector<double> shares;
    for (int k = 0; k < count; ++k)
        shares.push_back(draw.uniform(low, high));
    const double largest = *std::max_element(shares.begin(), shares.end());
    for (double& share : shares)
        share /= largest;
    return shares;
}

// increasing positions from first to last with uneven gaps drawn in [0.5, 1.5) of the mean
std::vector<double> uneven_positions(Draw& draw, int count, double first, double last)
{
    std::vector<double> positions{first};
    if (count == 1)
        return positions;
    std::vector<double> gaps;
    for (int k = 1; k < count; ++k)
        gaps.push_back(draw.uniform(0.5, 1.5));
    const double total = std::accumulate(gaps.begin(), gaps.end(), 0.0);
    double sum = 0;
    for (double gap : gaps) {
        sum += gap;
        positions.push_back(first + (last - first) * sum / total);
    }
    positions.back() = last;
    return positions;
}

void check_routes(const std::vector<NetRoute>& routes, const std::vector<block::Net>& nets)
{
    std::map<std::string, const NetRoute*> by_name;
    for (const NetRoute& route : routes)
        if (!by_name.emplace(route.net, &route).second)
            throw Error(fmt::format("net {} is routed twice", route.net));
    for (const block::Net& net : nets) {
        const auto found = by_name.find(net.name);
        if (found == by_name.end())
            throw Error(fmt::format("net {} has no route", net.name));
        const NetRoute& route = *found->second;
        if (route.driver.node() != net.driver.node())
            throw Error(fmt::format("net {} is driven by {} but routed from {}", net.name, net.driver.node(),
                                    route.driver.node()));
        std::vector<std::string> wanted, routed;
        for (const PinRef& sink : net.sinks)
            wanted.push_back(sink.node());
        for (const Branch& branch : route.branches)
            routed.push_back(branch.sink.node());
        std::sort(wanted.begin(), wanted.end());
        std::sort(routed.begin(), routed.end());
        if (wanted != routed)
            throw Error(fmt::format("net {}: the route's sinks are not the netlist's", net.name));
    }
    if (routes.size() != nets.size())
        throw Error(fmt::format("{} routes for {} nets", routes.size(), nets.size()));
}

}  // namespace

Floorplan make_floorplan(const CaseSpec& spec, std::uint32_t seed, Draw& draw, const std::string& wire_layer,
                         const std::map<std::string, std::set<std::string>>& output_pins)
{
    const int width = spec.bits;
    const int address_width = spec.address_bits;
    const double clock_length = spec.clock_length;
    const double bit_line_length = spec.bit_line_length;
    if (width < 2 || address_width < 2)
        throw Error(fmt::format("case {}: both buses need two bits or more", spec.name));

    Floorplan plan;
    block::BlockDescription& description = plan.description;
    description.name = spec.name;
    description.seed = seed;
    description.corners = {"typ", "slow", "fast"};
    description.wire_layer = wire_layer;
    description.cells = {{"clock_driver", "sg13g2_buf_8"},  {"clock_gate", "sg13g2_lgcp_1"},
                         {"storage", "sg13g2_dfrbpq_1"},    {"read_port", "sg13g2_ebufn_2"},
                         {"address_latch", "sg13g2_dlhq_1"}, {"scan_bit", "sg13g2_sdfrbp_1"}};
    description.ports = {scalar("CLK", Direction::input),
                         scalar("WE", Direction::input),
                         scalar("RESET_B", Direction::input),
                         scalar("OE_N", Direction::input),
                         scalar("ALE", Direction::input),
                         scalar("SE", Direction::input),
                         scalar("SI", Direction::input),
                         bus("D", Direction::input, width, true),
                         bus("Q", Direction::three_state, width, true),
                         bus("A", Direction::input, address_width, false),
                         bus("AQ", Direction::output, address_width, false),
                         scalar("SO", Direction::output)};

    // netlist
    block::Netlist& netlist = plan.netlist;
    netlist.module = spec.name;
    for (Port port : description.ports) {
        if (port.direction == Direction::three_state)
            port.direction = Direction::output;
        netlist.ports.push_back(port);
    }
    netlist.wires = {"clock_trunk", "word_clock"};
    for (int i = 0; i < width; ++i)
        netlist.wires.push_back(fmt::format("bit_line_{}", i));
    auto& instances = netlist.instances;
    instances.push_back({"clock_driver", "sg13g2_buf_8", {{"A", "CLK"}, {"X", "clock_trunk"}}});
    instances.push_back({"clock_gate", "sg13g2_lgcp_1", {{"CLK", "clock_trunk"}, {"GATE", "WE"}, {"GCLK", "word_clock"}}});
    for (int i = 0; i < width; ++i)
        instances.push_back({fmt::format("storage_{}", i), "sg13g2_dfrbpq_1",
                             {{"CLK", "word_clock"}, {"D", fmt::format("D[{}]", i)}, {"RESET_B", "RESET_B"},
                              {"Q", fmt::format("bit_line_{}", i)}}});
    for (int i = 0; i < width; ++i)
        instances.push_back({fmt::format("read_port_{}", i), "sg13g2_ebufn_2",
                             {{"A", fmt::format("bit_line_{}", i)}, {"TE_B", "OE_N"}, {"Z", fmt::format("Q[{}]", i)}}});
    for (int j = 0; j < address_width; ++j)
        instances.push_back({fmt::format("address_latch_{}", j), "sg13g2_dlhq_1",
                             {{"D", fmt::format("A[{}]", j)}, {"GATE", "ALE"}, {"Q", fmt::format("AQ[{}]", j)}}});
    instances.push_back({"scan_bit", "sg13g2_sdfrbp_1",
                         {{"CLK", "clock_trunk"}, {"D", "WE"}, {"SCD", "SI"}, {"SCE", "SE"}, {"RESET_B", "RESET_B"},
                          {"Q", "SO"}, {"Q_N", ""}}});

    // drawn places: bit rows, bit lines and address latch rows
    const std::vector<double> bit_y = uneven_positions(draw, width, first_bit_share * clock_length, clock_length);
    std::vector<double> bit_line = drawn_shares(draw, width, 0.4, 1.0);
    for (double& length : bit_line)
        length *= bit_line_length;
    const double latch_spine = 100 + 0.4 * bit_line_length;
    const std::vector<double> latch_y = uneven_positions(draw, address_width, 0.3 * latch_spine, latch_spine);
    const double trunk_length = clock_length / 2;

    // clock: CLK port to the driver, the trunk to the clock gate and the scan bit, the word clock to the flops
    auto& routes = plan.routes;
    routes.push_back(straight("CLK", port_bit("CLK"), pin("clock_driver", "A"), 20));
    routes.push_back(NetRoute{"clock_trunk", pin("clock_driver", "X"), trunk_length,
                              {Branch{pin("clock_gate", "CLK"), trunk_length, 20},
                               Branch{pin("scan_bit", "CLK"), 0.3 * trunk_length, 40}}});
    NetRoute word_clock{"word_clock", pin("clock_gate", "GCLK"), clock_length, {}};
    for (int i = 0; i < width; ++i)
        word_clock.branches.push_back(Branch{pin(fmt::format("storage_{}", i), "CLK"), bit_y[i], clock_branch});
    routes.push_back(word_clock);

    // WE to the clock gate's GATE and the scan bit's D, each on its own branch
    routes.push_back(NetRoute{"WE", port_bit("WE"), trunk_length + 30,
                              {Branch{pin("clock_gate", "GATE"), trunk_length + 30, 20},
                               Branch{pin("scan_bit", "D"), 30, 40}}});

    // reset tree from the scan bit up the storage column
    NetRoute reset{"RESET_B", port_bit("RESET_B"), 10 + trunk_length + clock_length,
                   {Branch{pin("scan_bit", "RESET_B"), 10, 40}}};
    for (int i = 0; i < width; ++i)
        reset.branches.push_back(Branch{pin(fmt::format("storage_{}", i), "RESET_B"), 10 + trunk_length + bit_y[i],
                                        reset_branch});
    routes.push_back(reset);

    // OE_N spine right of the read ports, with a branch across to each
    NetRoute output_enable{"OE_N", port_bit("OE_N"), 20 + clock_length, {}};
    for (int i = 0; i < width; ++i)
        output_enable.branches.push_back(Branch{pin(fmt::format("read_port_{}", i), "TE_B"), 20 + bit_y[i],
                                                bit_line_length + 20 - bit_line[i]});
    routes.push_back(output_enable);

    // ALE spine along the address latches
    NetRoute latch_enable{"ALE", port_bit("ALE"), latch_spine, {}};
    for (int j = 0; j < address_width; ++j)
        latch_enable.branches.push_back(Branch{pin(fmt::format("address_latch_{}", j), "GATE"), latch_y[j], 15});
    routes.push_back(latch_enable);

    // scan ports
    routes.push_back(straight("SE", port_bit("SE"), pin("scan_bit", "SCE"), 60));
    routes.push_back(straight("SI", port_bit("SI"), pin("scan_bit", "SCD"), 80));
    routes.push_back(straight("SO", pin("scan_bit", "Q"), port_bit("SO"), 120));

    // D ports along the top: the far bits get short D wires where their clock branch is long
    for (int i = 0; i < width; ++i) {
        const double port_y = clock_length + 20 + port_pitch * (width - 1 - i);
        routes.push_back(straight(fmt::format("D[{}]", i), port_bit(fmt::format("D[{}]", i)),
                                  pin(fmt::format("storage_{}", i), "D"), storage_x + port_y - bit_y[i]));
    }
    for (int i = 0; i < width; ++i) {
        routes.push_back(straight(fmt::format("bit_line_{}", i), pin(fmt::format("storage_{}", i), "Q"),
                                  pin(fmt::format("read_port_{}", i), "A"), bit_line[i]));
        routes.push_back(straight(fmt::format("Q[{}]", i), pin(fmt::format("read_port_{}", i), "Z"),
                                  port_bit(fmt::format("Q[{}]", i)), bit_line_length - bit_line[i] + 40));
    }
    for (int j = 0; j < address_width; ++j) {
        routes.push_back(straight(fmt::format("A[{}]", j), port_bit(fmt::format("A[{}]", j)),
                                  pin(fmt::format("address_latch_{}", j), "D"), 40 + 0.5 * latch_y[j]));
        routes.push_back(straight(fmt::format("AQ[{}]", j), pin(fmt::format("address_latch_{}", j), "Q"),
                                  port_bit(fmt::format("AQ[{}]", j)), 60 + 0.5 * (latch_spine - latch_y[j])));
    }

    // routes in the order of the netlist's nets
    const std::vector<block::Net> nets = block::block_nets(netlist, output_pins);
    check_routes(routes, nets);
    std::vector<NetRoute> ordered;
    for (const block::Net& net : nets)
        for (const NetRoute& route : routes)
            if (route.net == net.name)
                ordered.push_back(route);
    routes = ordered;
    return plan;
}

}  // namespace cibank::gencase
