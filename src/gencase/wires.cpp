// The two wire files of a case: SPEF for the models and SPICE subcircuits for the reference
#include "gencase/wires.h"

#include <map>

#include <fmt/format.h>

namespace cibank::gencase {

rc::SpefFile wires_spef(const std::string& design, const std::vector<NetRoute>& routes, const kit::LayerRc& layer)
{
    rc::SpefFile file;
    file.design = design;
    for (const NetRoute& route : routes) {
        rc::SpefNet net;
        net.name = route.net;
        const bool port_driver = route.driver.instance.empty();
        net.connections.push_back(rc::Connection{route.driver.node(), port_driver, port_driver ? 'I' : 'O'});
        for (const Branch& branch : route.branches) {
            const bool port_sink = branch.sink.instance.empty();
            net.connections.push_back(rc::Connection{branch.sink.node(), port_sink, port_sink ? 'O' : 'I'});
        }

        std::vector<std::string> order;
        std::map<std::string, double> node_capacitance;
        auto add = [&](const std::string& node, double farads) {
            if (node_capacitance.emplace(node, 0.0).second)
                order.push_back(node);
            node_capacitance[node] += farads;
        };
        for (const Segment& segment : route_segments(route)) {
            const double half = layer.capacitance_per_um * segment.length / 2;
            add(segment.node_a, half);
            add(segment.node_b, half);
            net.resistors.push_back(rc::Resistor{segment.node_a, segment.node_b, layer.resistance_per_um * segment.length});
        }
        for (const std::string& node : order) {
            net.capacitors.push_back(rc::Capacitor{node, node_capacitance.at(node)});
            net.total_capacitance += node_capacitance.at(node);
        }
        file.nets.push_back(net);
    }
    return file;
}

std::string spice_name(const std::string& name)
{
    std::string result;
    for (char c : name) {
        if (c == '[' || c == ':' || c == '/')
            result += '_';
        else if (c != ']')
            result += c;
    }
    return result;
}

std::string wire_subcircuit(const std::string& net)
{
    return "wire_" + spice_name(net);
}

std::string write_wires_spice(const std::string& design, const std::vector<NetRoute>& routes,
                              const kit::LayerRc& layer, const std::vector<std::string>& comment_lines)
{
    std::string text;
    for (const std::string& line : comment_lines)
        text += "* " + line + "\n";
    text += fmt::format("* Full RC trees of the nets of {} on {}, {:.9g} ohm and {:.9g} F per um, one subcircuit a net\n\n",
                        design, layer.layer, layer.resistance_per_um, layer.capacitance_per_um);

    for (const NetRoute& route : routes) {
        // subcircuit pins keep their names, internal nodes are numbered
        std::map<std::string, std::string> local;
        std::string pins = spice_name(route.driver.node());
        local[route.driver.node()] = pins;
        std::string pin_list = route.driver.node();
        for (const Branch& branch : route.branches) {
            local[branch.sink.node()] = spice_name(branch.sink.node());
            pins += " " + spice_name(branch.sink.node());
            pin_list += " " + branch.sink.node();
        }
        auto node = [&](const std::string& name) {
            auto found = local.find(name);
            if (found == local.end())
                found = local.emplace(name, fmt::format("n{}", local.size() - route.branches.size())).first;
            return found->second;
        };

        text += fmt::format("* net {}: {}\n", route.net, pin_list);
        text += fmt::format(".subckt {} {}\n", wire_subcircuit(route.net), pins);
        int k = 1;
        for (const Segment& segment : route_segments(route)) {
            const double ohms = layer.resistance_per_um * segment.length;
            const double farads = layer.capacitance_per_um * segment.length;
            const std::string a = node(segment.node_a);
            const std::string b = node(segment.node_b);
            text += fmt::format("R{} {} {} {:.12g}\n", k, a, b, ohms);
            text += fmt::format("C{}a {} 0 {:.12g}\n", k, a, farads / 2);
            text += fmt::format("C{}b {} 0 {:.12g}\n", k, b, farads / 2);
            ++k;
        }
        text += ".ends\n\n";
    }
    return text;
}

}  // namespace cibank::gencase
