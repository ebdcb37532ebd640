// cibank gen-case: one case folder of the plan from a seed
#include "gencase/generate.h"

#include <fstream>

#include <fmt/format.h>

#include "block/block.h"
#include "charlib/characterise.h"
#include "gencase/wires.h"
#include "kit/header.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "rc/metrics.h"

namespace cibank::gencase {

namespace {

// seed axes of the unseen points from the kit's typical Liberty
UnseenAxes kit_axes(const kit::Kit& kit)
{
    const fs::path liberty = kit.cell_liberty(kit::find_corner("typ"));
    const kit::LibertyHeader header = kit::read_liberty_header(liberty);
    UnseenAxes axes;
    const kit::KitIndex buffer = kit::read_kit_index(liberty, "sg13g2_buf_8", "X", "A", "combinational");
    const kit::KitIndex read_port = kit::read_kit_index(liberty, "sg13g2_ebufn_2", "Z", "A", "combinational");
    const kit::KitIndex setup = kit::read_kit_index(liberty, "sg13g2_dfrbpq_1", "D", "CLK", "setup_rising");
    axes.delay_slew = scaled(buffer.index_1, header.time_unit);
    axes.delay_load = scaled(read_port.index_2, header.capacitance_unit);
    // the CLK port drives sg13g2_buf_8, so the macro's clock slew axis is the buffer's input axis
    axes.data_slew = scaled(setup.index_1, header.time_unit);
    axes.clock_slew = scaled(buffer.index_1, header.time_unit);
    return axes;
}

const NetRoute& find_route(const std::vector<NetRoute>& routes, const std::string& net)
{
    for (const NetRoute& route : routes)
        if (route.net == net)
            return route;
    throw Error(fmt::format("no route of net {}", net));
}

double full_ramp(const kit::Thresholds& thresholds, double slew)
{
    return charlib::ramp_time(slew, thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.slew_derate);
}

void write_file(const fs::path& path, const std::string& text)
{
    std::ofstream stream(path);
    stream << text;
    if (!stream)
        throw Error(fmt::format("cannot write {}", path.string()));
}

}  // namespace

block::Net route_net(const NetRoute& route)
{
    block::Net net{route.net, route.driver, {}};
    for (const Branch& branch : route.branches)
        net.sinks.push_back(branch.sink);
    return net;
}

const block::Instance& find_instance(const block::Netlist& netlist, const std::string& name)
{
    for (const block::Instance& instance : netlist.instances)
        if (instance.name == name)
            return instance;
    throw Error(fmt::format("module {} has no instance {}", netlist.module, name));
}

std::map<std::string, double> sink_pin_capacitance(const block::Net& net, const block::Netlist& netlist,
                                                   const CellLibrary& library)
{
    std::map<std::string, double> pins;
    for (const block::PinRef& sink : net.sinks)
        if (!sink.instance.empty())
            pins[sink.node()] = pin_capacitance(library, find_instance(netlist, sink.instance).cell, sink.pin);
    return pins;
}

rc::RcTree net_tree(const block::Net& net, const rc::SpefFile& wires, const block::Netlist& netlist,
                    const CellLibrary& library)
{
    return rc::RcTree::from_net(wires.net(net.name), net.driver.node(), sink_pin_capacitance(net, netlist, library));
}

std::vector<PointDelays> margin_delays(const Floorplan& floorplan, const rc::SpefFile& wires, const CellLibrary& library,
                                       const std::vector<UnseenPoint>& constraint_points)
{
    const std::vector<NetRoute>& routes = floorplan.routes;
    const block::Netlist& netlist = floorplan.netlist;
    const kit::Thresholds& thresholds = library.header.thresholds;
    const rc::SlewThresholds slew_thresholds{thresholds.slew_lower_rise, thresholds.slew_upper_rise,
                                             thresholds.slew_derate};
    int width = 0;
    for (const block::Port& port : netlist.ports)
        if (port.name == "D")
            width = port.width();

    const rc::RcTree trunk = net_tree(route_net(find_route(routes, "clock_trunk")), wires, netlist, library);
    const rc::RcTree word_clock = net_tree(route_net(find_route(routes, "word_clock")), wires, netlist, library);
    std::vector<rc::RcTree> data;
    for (int i = 0; i < width; ++i)
        data.push_back(net_tree(route_net(find_route(routes, fmt::format("D[{}]", i))), wires, netlist, library));
    const TransitionTable& buffer_slew = find_rise_transition(library, "sg13g2_buf_8", "X", "A");
    const TransitionTable& gate_slew = find_rise_transition(library, "sg13g2_lgcp_1", "GCLK", "CLK");

    std::vector<PointDelays> delays;
    for (const UnseenPoint& point : constraint_points) {
        PointDelays at;

        // clock: buf_8 into the trunk, lgcp_1 into the word clock
        const double trunk_slew = buffer_slew.lookup(point.second, trunk.total_capacitance());
        const rc::NodeMoments gate_input = trunk.moments("clock_gate:CLK");
        at.trunk = rc::ramp_delay(gate_input, full_ramp(thresholds, trunk_slew));
        const double gate_input_slew = rc::sink_slew(trunk_slew, rc::wire_slew(gate_input, slew_thresholds));
        const double word_slew = gate_slew.lookup(gate_input_slew, word_clock.total_capacitance());
        at.trunk_slew = trunk_slew;
        at.word_clock_slew = word_slew;

        for (int i = 0; i < width; ++i) {
            at.clock.push_back(rc::ramp_delay(word_clock.moments(fmt::format("storage_{}:CLK", i)),
                                              full_ramp(thresholds, word_slew)));
            at.data.push_back(rc::ramp_delay(data[i].moments(fmt::format("storage_{}:D", i)),
                                             full_ramp(thresholds, point.first)));
        }
        delays.push_back(at);
    }
    return delays;
}

std::string write_top(const Floorplan& floorplan, const std::vector<std::string>& comment_lines)
{
    const block::BlockDescription& description = floorplan.description;
    int width = 0, address_width = 0;
    for (const block::Port& port : description.ports) {
        if (port.name == "D")
            width = port.width();
        if (port.name == "A")
            address_width = port.width();
    }
    const std::string& storage = description.cells.at("storage");

    std::string text;
    for (const std::string& line : comment_lines)
        text += "// " + line + "\n";
    text += fmt::format("module {}_top (clock, reset_b, write_enable, output_enable_n, address_latch_enable, "
                        "scan_enable, scan_in, data_in, data_out, address, address_out, scan_out);\n",
                        description.name);
    for (const char* name : {"clock", "reset_b", "write_enable", "output_enable_n", "address_latch_enable",
                             "scan_enable", "scan_in"})
        text += fmt::format("  input {};\n", name);
    text += fmt::format("  input [{}:0] data_in;\n  output [{}:0] data_out;\n", width - 1, width - 1);
    text += fmt::format("  input [0:{}] address;\n  output [0:{}] address_out;\n  output scan_out;\n",
                        address_width - 1, address_width - 1);
    text += fmt::format("  wire [{}:0] d;\n  wire [{}:0] q;\n", width - 1, width - 1);
    for (int i = 0; i < width; ++i)
        text += fmt::format("  {} launch_{} (.CLK(clock), .D(data_in[{}]), .RESET_B(reset_b), .Q(d[{}]));\n", storage, i,
                            i, i);
    text += fmt::format("  {} macro (.CLK(clock), .WE(write_enable), .RESET_B(reset_b), .OE_N(output_enable_n), "
                        ".ALE(address_latch_enable), .SE(scan_enable), .SI(scan_in), .D(d), .Q(q), .A(address), "
                        ".AQ(address_out), .SO(scan_out));\n",
                        description.name);
    for (int i = 0; i < width; ++i)
        text += fmt::format("  {} capture_{} (.CLK(clock), .D(q[{}]), .RESET_B(reset_b), .Q(data_out[{}]));\n", storage,
                            i, i, i);
    text += "endmodule\n";
    return text;
}

void refuse_missed_case(const std::string& case_name, unsigned seed, const FaultMargins& margins,
                        std::size_t unrealisable_nets)
{
    std::vector<std::string> refusals = margin_misses(margins);
    if (unrealisable_nets > 0)
        refusals.push_back(fmt::format("{} unrealisable nets", unrealisable_nets));
    if (refusals.empty())
        return;
    std::string message = fmt::format("case {} with seed {} is refused:", case_name, seed);
    for (const std::string& refusal : refusals)
        message += "\n  " + refusal;
    throw Error(message);
}

GeneratedCase generate_case(const GenerateOptions& options, const std::string& command, std::ostream& log)
{
    const kit::Kit kit = kit::Kit::open(options.kit_name);
    const CaseSpec& spec = find_case(options.case_name);
    const std::vector<kit::LayerRc> layers = kit::read_layer_rc(kit.tech_lef());
    const kit::LayerRc& layer = kit::find_layer(layers, options.wire_layer);
    const CellLibrary library = read_cell_library(options.cell_library);

    GeneratedCase result;
    Draw draw(options.seed);
    result.floorplan = make_floorplan(spec, options.seed, draw, options.wire_layer, library.output_pins);
    result.unseen = draw_unseen(kit_axes(kit), draw);
    const Floorplan& floorplan = result.floorplan;
    const rc::SpefFile wires = wires_spef(spec.name, floorplan.routes, layer);

    // realisability of every net's tree with its pins
    for (const NetRoute& route : floorplan.routes) {
        const rc::Realisability check = rc::check_realisable(net_tree(route_net(route), wires, floorplan.netlist, library));
        if (!check.realisable) {
            log << fmt::format("  net {} is not realisable: {}\n", route.net, check.reason);
            ++result.unrealisable_nets;
        }
    }
    log << fmt::format("{}: {} nets, {} unrealisable\n", spec.name, floorplan.routes.size(), result.unrealisable_nets);

    // fault margins at the unseen constraint points; the wire part stands for the whole until the
    // macro composes the cells' own share
    result.margins = fault_margins(margin_delays(floorplan, wires, library, result.unseen.constraint));
    for (const PairMargin& pair : result.margins.downto) {
        const UnseenPoint& point = result.unseen.constraint.at(pair.point);
        log << fmt::format("  downto margin, bits {} and {}: {:.2f} ps (limit {:.0f} ps), least at data slew {:.2f} ps "
                           "and clock slew {:.2f} ps\n",
                           pair.bit, pair.swapped, pair.least * 1e12, downto_limit * 1e12, point.first * 1e12,
                           point.second * 1e12);
    }
    {
        const UnseenPoint& point = result.unseen.constraint.at(result.margins.resistance_point);
        log << fmt::format("  resistance-unit margin, far bit {}: {:.2f} ps (limit {:.0f} ps), least at data slew "
                           "{:.2f} ps and clock slew {:.2f} ps\n",
                           result.margins.far_bit, result.margins.resistance_least * 1e12, resistance_limit * 1e12,
                           point.first * 1e12, point.second * 1e12);
    }
    log << "  these margins are the wire part of each fault's effect at typ\n";

    refuse_missed_case(spec.name, options.seed, result.margins, result.unrealisable_nets);

    // files
    const std::string origin = fmt::format("Generated by {}; edit the generator, not this file.", command);
    fs::create_directories(options.out);
    auto write = [&](const std::string& name, const std::string& text) {
        write_file(options.out / name, text);
        result.files.push_back(name);
    };
    write("block.toml", block::write_block_toml(floorplan.description, {origin}));
    write("block.v", block::write_block_verilog(floorplan.netlist, {origin}));
    write("wires.spef", rc::write_spef(wires, {origin, fmt::format("Full RC trees of {} on {}", spec.name, layer.layer)}));
    write("wires.sp", write_wires_spice(spec.name, floorplan.routes, layer, {origin}));
    write("unseen.toml",
          write_unseen(result.unseen, options.seed,
                       {origin, fmt::format("Unseen points of {}, drawn once from the seed. No table, fit or "
                                            "refinement uses them.", spec.name)}));
    write("top.v", write_top(floorplan, {origin, fmt::format("Top design of {} for timed paths: a launching flop "
                                                             "drives each D[i] and each Q[i] drives a capturing flop.",
                                                             spec.name)}));
    return result;
}

}  // namespace cibank::gencase
