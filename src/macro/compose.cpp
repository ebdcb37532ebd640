#include "macro/compose.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <limits>
#include <set>

#include <fmt/format.h>

#include "charlib/cells.h"
#include "gencase/generate.h"
#include "kit/lef.h"
#include "liberty/ast.h"
#include "macro/constraints.h"

namespace cibank::macro {

using charlib::Error;
using charlib::Table2D;

const NetModel& BlockModel::net(const std::string& name) const
{
    auto found = nets.find(name);
    if (found == nets.end())
        throw Error(fmt::format("block {} has no net {}", block.description.name, name));
    return found->second;
}

const NetModel& BlockModel::net_of(const std::string& node) const
{
    for (const auto& [name, model] : nets) {
        if (model.net.driver.node() == node)
            return model;
        for (const auto& sink : model.net.sinks)
            if (sink.node() == node)
                return model;
    }
    throw Error(fmt::format("block {} has no net on {}", block.description.name, node));
}

NetModel net_model(const block::Net& net, const rc::RcTree& tree)
{
    NetModel entry{net, tree, false, "", {}, {}};
    const rc::Realisability check = rc::check_realisable(entry.tree);
    entry.realisable = check.realisable;
    entry.reason = check.reason;
    if (entry.realisable) {
        entry.pi = rc::pi_model(entry.tree.admittance());
        entry.reduced = rc::reduce(entry.tree);
    }
    return entry;
}

BlockModel read_block_model(const fs::path& case_folder, const gencase::CellLibrary& library,
                            const kit::Thresholds& thresholds)
{
    BlockModel model;
    model.block = block::read_block(case_folder);
    model.thresholds = thresholds;
    model.slew_thresholds = {thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.slew_derate};
    const rc::SpefFile wires = rc::read_spef(case_folder / "wires.spef");
    for (const block::Net& net : block::block_nets(model.block.netlist, library.output_pins)) {
        NetModel entry = net_model(net, gencase::net_tree(net, wires, model.block.netlist, library));
        if (!entry.realisable)
            model.unrealisable.push_back(fmt::format("{}: {}", net.name, entry.reason));
        model.nets.emplace(net.name, std::move(entry));
    }
    return model;
}

Table2D largest_table(const std::vector<Table2D>& tables)
{
    if (tables.empty())
        throw Error("the largest of no tables");
    Table2D result = tables.front();
    for (const Table2D& table : tables) {
        if (table.index_1 != result.index_1 || table.index_2 != result.index_2 || table.values.size() != result.values.size())
            throw Error("the largest of tables with different axes");
        for (std::size_t k = 0; k < table.values.size(); ++k)
            result.values[k] = std::max(result.values[k], table.values[k]);
    }
    return result;
}

std::vector<double> refine_composed(std::vector<double> axis, const std::function<std::vector<double>(double)>& values,
                                    double target, std::size_t cap)
{
    if (axis.size() < 2 || !std::is_sorted(axis.begin(), axis.end()))
        throw Error("a composed axis needs two ascending points");
    if (!(target > 0))
        throw Error(fmt::format("composed target {} s is not positive", target));
    std::map<double, std::vector<double>> known;
    auto at = [&](double x) -> const std::vector<double>& {
        auto found = known.find(x);
        if (found == known.end())
            found = known.emplace(x, values(x)).first;
        return found->second;
    };
    std::set<std::pair<double, double>> judged;
    for (;;) {
        std::vector<double> added;
        for (std::size_t i = 0; i + 1 < axis.size(); ++i) {
            const double a = axis[i], b = axis[i + 1];
            if (judged.count({a, b}))
                continue;
            judged.insert({a, b});
            const double middle = (a + b) / 2;
            const std::vector<double>& low = at(a);
            const std::vector<double>& high = at(b);
            const std::vector<double>& mid = at(middle);
            if (low.size() != mid.size() || high.size() != mid.size())
                throw Error("a composed column changed its length");
            bool over = false;
            for (std::size_t k = 0; k < mid.size(); ++k)
                over = over || std::abs(mid[k] - (low[k] + high[k]) / 2) > target;
            if (over && axis.size() + added.size() < cap)
                added.push_back(middle);
        }
        if (added.empty())
            return axis;
        axis.insert(axis.end(), added.begin(), added.end());
        std::sort(axis.begin(), axis.end());
    }
}

WireDelay wire_delay(const BlockModel& model, const std::string& net, const std::string& sink_node, double slew)
{
    const NetModel& entry = model.net(net);
    if (!entry.realisable)
        throw Error(fmt::format("net {} has no wire model: {}", net, entry.reason));
    const kit::Thresholds& t = model.thresholds;
    const double ramp = charlib::ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    const rc::SinkTiming sink = rc::ramp_response(entry.reduced, entry.tree.index(sink_node), ramp, model.slew_thresholds);
    return {sink.delay, sink.slew};
}

namespace {

const charlib::ArcSpec& find_arc(const std::string& cell, charlib::ArcKind kind, const std::string& related,
                                 const std::string& output)
{
    for (const auto& arc : charlib::find_cell_spec(cell).arcs)
        if (arc.kind == kind && arc.related_pin == related && arc.output == output)
            return arc;
    throw Error(fmt::format("{} has no {} arc from {} to {}", cell, charlib::kind_name(kind), related, output));
}

// Liberty capacitance of a pin, from our own library of the corner
double liberty_pin_capacitance(const liberty::Group& library, const std::string& cell, const std::string& pin,
                               double unit)
{
    const liberty::Group* group = library.find_group("cell", cell);
    if (!group)
        throw Error(fmt::format("the cell library has no {}", cell));
    const liberty::Group* p = group->find_group("pin", pin);
    if (!p)
        throw Error(fmt::format("the cell library's {} has no pin {}", cell, pin));
    return p->number("capacitance") * unit;
}

// the min_pulse_width table of a pin from our own library: rise_constraint is the high pulse
charlib::Table1D liberty_pulse(const liberty::Group& library, const std::string& cell, const std::string& pin,
                               const std::string& table, double time_unit)
{
    const liberty::Group* group = library.find_group("cell", cell);
    const liberty::Group* p = group ? group->find_group("pin", pin) : nullptr;
    if (!p)
        throw Error(fmt::format("the cell library has no pin {} of {}", pin, cell));
    for (const liberty::Group* timing : p->find_groups("timing")) {
        const liberty::Attribute* type = timing->find_attribute("timing_type");
        if (!type || type->values.empty() || type->values.front().text != "min_pulse_width")
            continue;
        for (const liberty::Group* found : timing->find_groups(table)) {
            charlib::Table1D result;
            result.index_1 = gencase::scaled(liberty::number_list(found->find_attribute("index_1")->values.at(0).text), time_unit);
            result.values = gencase::scaled(liberty::number_list(found->find_attribute("values")->values.at(0).text), time_unit);
            return result;
        }
    }
    throw Error(fmt::format("the cell library has no {} pulse width of {}/{}", table, cell, pin));
}

// index_2 of the cell_rise table of one timing group of our own library
std::vector<double> library_load_axis(const liberty::Group& library, const std::string& cell, const std::string& pin,
                                      const std::string& related, const std::string& timing_type, double unit)
{
    const liberty::Group* group = library.find_group("cell", cell);
    const liberty::Group* p = group ? group->find_group("pin", pin) : nullptr;
    if (!p)
        throw Error(fmt::format("the cell library has no pin {} of {}", pin, cell));
    for (const liberty::Group* timing : p->find_groups("timing")) {
        const liberty::Attribute* r = timing->find_attribute("related_pin");
        const liberty::Attribute* t = timing->find_attribute("timing_type");
        if (!r || r->values.empty() || r->values.front().text != related || !t || t->values.empty() ||
            t->values.front().text != timing_type)
            continue;
        for (const liberty::Group* table : timing->find_groups("cell_rise")) {
            const liberty::Attribute* index = table->find_attribute("index_2");
            if (!index || index->values.empty())
                break;
            return gencase::scaled(liberty::number_list(index->values.front().text), unit);
        }
    }
    throw Error(fmt::format("the cell library has no cell_rise of {}/{} from {} ({})", cell, pin, related, timing_type));
}

// A receiver's pulse width at its own slew. The wire's own slew can take that slew past the cell
// table's last point, and then the end interval goes on, as STA tools take a Liberty table.
double pulse_at(const charlib::Table1D& table, double slew)
{
    const std::vector<double>& x = table.index_1;
    if (x.size() < 2 || table.values.size() != x.size())
        throw Error("a pulse width table needs two points and a value for each");
    if (slew >= x.front() && slew <= x.back())
        return table.interpolate(slew);
    const std::size_t i = slew < x.front() ? 0 : x.size() - 2;
    const double t = (slew - x[i]) / (x[i + 1] - x[i]);
    return (1 - t) * table.values[i] + t * table.values[i + 1];
}

// a table over the macro's axes, filled point by point
Table2D macro_table(const MacroAxes& axes, const std::vector<double>& index_2,
                    const std::function<double(double, double)>& value)
{
    Table2D table;
    table.index_1 = axes.slews;
    table.index_2 = index_2;
    for (double slew : axes.slews)
        for (double load : index_2)
            table.values.push_back(value(slew, load));
    return table;
}

struct Stages {
    std::vector<StageRequest> requests;
    std::map<std::string, StageResult> results;

    const StageResult& at(const std::string& name) const
    {
        auto found = results.find(name);
        if (found == results.end())
            throw Error(fmt::format("stage {} was not run", name));
        return found->second;
    }
    void run(StageRunner& runner, std::vector<StageResult>& all)
    {
        if (requests.empty())
            return;
        for (StageResult& result : runner.run(requests)) {
            all.push_back(result);
            results[result.name] = std::move(result);
        }
        requests.clear();
    }
};

// the load axis of a stage, which every table of it shares
const std::vector<double>& stage_loads(const StageResult& stage)
{
    if (stage.tables.empty())
        throw Error(fmt::format("stage {} has no table", stage.name));
    return stage.tables.begin()->second.index_2;
}

double look(const StageResult& stage, const std::string& table, double slew, double load)
{
    auto found = stage.tables.find(table);
    if (found == stage.tables.end())
        throw Error(fmt::format("stage {} has no {}", stage.name, table));
    return stage_value(found->second, slew, load);
}

}  // namespace

std::string refinement_miss(const StageResult& stage)
{
    if (!stage.grid_misses.empty()) {
        std::string tables;
        for (const std::string& table : stage.grid_misses)
            tables += (tables.empty() ? "" : ", ") + table;
        return fmt::format("stage {} reached the axis cap with {} over target, worst midpoint {:.2f} times it ({})",
                           stage.name, tables, stage.worst_midpoint_error, stage.worst_midpoint);
    }
    if (stage.load_miss)
        return fmt::format("stage {} reached the load axis cap with a midpoint {:.2f} times its target ({})", stage.name,
                           stage.worst_load_midpoint_error, stage.worst_load_midpoint);
    return "";
}

std::vector<double> port_slews_giving(const BlockModel& model, const std::string& net, const std::string& sink,
                                      const std::vector<double>& pin_slews)
{
    const NetModel& entry = model.net(net);
    if (!entry.realisable)
        throw Error(fmt::format("net {} has no wire model: {}", net, entry.reason));
    std::vector<double> slews;
    for (double pin_slew : pin_slews) {
        try {
            slews.push_back(rc::input_slew_giving(entry.reduced, entry.tree.index(sink), pin_slew, model.slew_thresholds));
        } catch (const rc::Error& error) {
            throw Error(fmt::format("{}: pin slew {} s is no sink slew of a ramp through the wire: {}", sink, pin_slew,
                                    error.what()));
        }
    }
    return slews;
}

ClockPoint clock_point(const BlockModel& model, const StageResult& driver, const StageResult* gate, int width,
                       double slew)
{
    ClockPoint point;
    const double trunk_load = model.net("clock_trunk").pi.c2;
    const WireDelay in = wire_delay(model, "CLK", "clock_driver:A", slew);
    for (const bool rise : {true, false}) {
        const double delay = look(driver, rise ? "cell_rise" : "cell_fall", in.slew, trunk_load);
        const double out = look(driver, rise ? "rise_transition" : "fall_transition", in.slew, trunk_load);
        const WireDelay to_gate = wire_delay(model, "clock_trunk", "clock_gate:CLK", out);
        const WireDelay to_scan = wire_delay(model, "clock_trunk", "scan_bit:CLK", out);
        (rise ? point.arrival_gate : point.fall_gate) = in.delay + delay + to_gate.delay;
        (rise ? point.slew_gate : point.fall_slew_gate) = to_gate.slew;
        (rise ? point.arrival_scan : point.fall_scan) = in.delay + delay + to_scan.delay;
        (rise ? point.slew_scan : point.fall_slew_scan) = to_scan.slew;
    }
    if (!gate)
        return point;
    const double word_load = model.net("word_clock").pi.c2;
    const double delay = look(*gate, "cell_rise", point.slew_gate, word_load);
    const double out = look(*gate, "rise_transition", point.slew_gate, word_load);
    const double fall_delay = look(*gate, "cell_fall", point.fall_slew_gate, word_load);
    const double fall_out = look(*gate, "fall_transition", point.fall_slew_gate, word_load);
    for (int k = 0; k < width; ++k) {
        const std::string sink = fmt::format("storage_{}:CLK", k);
        const WireDelay to_flop = wire_delay(model, "word_clock", sink, out);
        point.arrival_flop.push_back(point.arrival_gate + delay + to_flop.delay);
        point.slew_flop.push_back(to_flop.slew);
        const WireDelay fall_flop = wire_delay(model, "word_clock", sink, fall_out);
        point.fall_flop.push_back(point.fall_gate + fall_delay + fall_flop.delay);
        point.fall_slew_flop.push_back(fall_flop.slew);
    }
    return point;
}

ArcValue clock_to_q(const BlockModel& model, const ClockPoint& point, int k, const StageResult& flop,
                    const StageResult& read_port, bool rise, double load)
{
    const std::string delay_table = rise ? "cell_rise" : "cell_fall";
    const std::string slew_table = rise ? "rise_transition" : "fall_transition";
    const std::string bit_line = fmt::format("bit_line_{}", k);
    const double bit_load = model.net(bit_line).pi.c2;
    const double flop_delay = look(flop, delay_table, point.slew_flop[k], bit_load);
    const double flop_slew = look(flop, slew_table, point.slew_flop[k], bit_load);
    const WireDelay line = wire_delay(model, bit_line, fmt::format("read_port_{}:A", k), flop_slew);
    ArcValue value;
    value.delay = point.arrival_flop[k] + flop_delay + line.delay + look(read_port, delay_table, line.slew, load);
    value.transition = look(read_port, slew_table, line.slew, load);
    return value;
}

double along_constraint(const BlockModel& model, const AlongData& along, const ClockPoint& point, int receiver,
                        bool setup, const std::string& pin, const std::string& net, const std::string& sink,
                        double data_slew)
{
    const WireDelay data = wire_delay(model, net, sink, data_slew);
    const double arrival = receiver == -1 ? point.arrival_gate : receiver == -2 ? point.arrival_scan
                                                                                : point.arrival_flop.at(receiver);
    const double clock_slew = receiver == -1 ? point.slew_gate : receiver == -2 ? point.slew_scan
                                                                                : point.slew_flop.at(receiver);
    const double at_clock = along.clock_low == along.clock_high ? along.clock_low : clock_slew;
    // a port slew mapped back from the axis returns to it within rounding
    const double at_data = std::clamp(data.slew, along.data_slews.front(), along.data_slews.back());
    if (std::abs(at_data - data.slew) > 1e-18)
        throw Error(fmt::format("{}: data slew {} s is outside the bisected axis", pin, data.slew));
    const double cell_value = along.value(at_data, at_clock);
    return setup ? cell_value + data.delay - arrival : cell_value - data.delay + arrival;
}

Composition compose_macro(const ComposeOptions& options, const kit::Kit& kit, StageRunner& runner,
                          MacroConstraints& constraints, const charlib::CornerSetup& setup, std::ostream& log)
{
    using charlib::ArcKind;
    const gencase::CellLibrary library = gencase::read_cell_library(options.cell_library);
    const liberty::Group cell_liberty = liberty::parse_file(options.cell_library.string());
    const BlockModel model = read_block_model(options.case_folder, library, setup.header.thresholds);
    const block::BlockDescription& description = model.block.description;
    const MacroAxes& axes = options.axes;
    const std::string& name = description.name;
    if (axes.slews.size() < 2)
        throw Error("the macro's slew axis needs two points");

    Composition result;
    result.unrealisable_nets = model.unrealisable.size();
    log << fmt::format("{}: {} nets, {} unrealisable\n", name, model.nets.size(), model.unrealisable.size());
    for (const std::string& line : model.unrealisable)
        log << "  unrealisable " << line << "\n";

    auto role = [&](const std::string& key) {
        auto found = description.cells.find(key);
        if (found == description.cells.end())
            throw Error(fmt::format("{}: block.toml names no cell for {}", name, key));
        return found->second;
    };
    const std::string buffer = role("clock_driver"), gate = role("clock_gate"), flop = role("storage"),
                      port_cell = role("read_port"), latch = role("address_latch"), scan = role("scan_bit");
    const block::Port* d_port = nullptr;
    const block::Port* a_port = nullptr;
    for (const block::Port& port : description.ports) {
        if (port.name == "D")
            d_port = &port;
        if (port.name == "A")
            a_port = &port;
    }
    if (!d_port || !a_port)
        throw Error(fmt::format("{}: block.toml has no D or A bus", name));
    const int width = d_port->width(), address_width = a_port->width();

    // each output's loads are the cell library's refined load axis of the cell that drives it
    const double capacitance_unit = setup.header.capacitance_unit;
    const std::vector<double> q_loads = library_load_axis(cell_liberty, port_cell, "Z", "A", "combinational", capacitance_unit);
    const std::vector<double> aq_loads = library_load_axis(cell_liberty, latch, "Q", "D", "combinational", capacitance_unit);
    const std::vector<double> so_loads = library_load_axis(cell_liberty, scan, "Q", "CLK", "rising_edge", capacitance_unit);

    // which nets have models; an arc through a net without one is left out, by its name
    auto usable = [&](const std::vector<std::string>& nets, const std::string&) {
        for (const std::string& net : nets)
            if (!model.net(net).realisable)
                return false;
        return true;
    };
    auto leave_out = [&](const std::string& arc, const std::vector<std::string>& nets) {
        for (const std::string& net : nets) {
            const NetModel& entry = model.net(net);
            if (!entry.realisable) {
                result.left_out.push_back(fmt::format("{}/{}: net {} is unrealisable ({})", name, arc, net, entry.reason));
                return;
            }
        }
        result.left_out.push_back(fmt::format("{}/{}: a stage is missing", name, arc));
    };
    // an output arc whose last stage misses its target between points leaves the macro
    auto missed = [&](const std::string& arc, const StageResult& stage) {
        const std::string reason = refinement_miss(stage);
        if (!reason.empty())
            result.left_out.push_back(fmt::format("{}/{}: {}", name, arc, reason));
        return !reason.empty();
    };
    const std::vector<std::string> clock_nets = {"CLK", "clock_trunk", "word_clock"};
    auto wire = [&](const std::string& net, const std::string& sink, double slew) {
        return wire_delay(model, net, sink, slew);
    };
    // a table over the port slews of a stage that a port drives through its wire, and its loads
    auto port_fed_table = [&](const StageResult& stage, const std::function<double(double, double)>& value) {
        MacroAxes own = axes;
        own.slews = stage.tables.begin()->second.index_1;
        return macro_table(own, stage_loads(stage), value);
    };
    auto bit = [](const std::string& bus, int k) { return fmt::format("{}[{}]", bus, k); };
    auto instance = [](const std::string& prefix, int k) { return fmt::format("{}_{}", prefix, k); };

    Stages stages;
    // Every stage runs at the slews that the macro's axes give it, where the composition reads
    // it, and its grid grows from there. The clock path's slew axes are refined to the stage
    // target, so that a point between the macro's own reads them within it. A stage that a port
    // drives through a wire runs behind the wire's reduced model at the port's slews. Into an
    // output's tree it takes the cell library's own rule on both axes, and its output tables take
    // its refined port slews. A stage into an output's tree fed by earlier stages refines its load
    // axis alone, at the slews where the composition reads it. Every other stage, and the read
    // ports' disable stages, whose tables signoff/pending leaves out, run at their seed grid.
    enum class Grid { seed, clock, loads, library };
    auto request = [&](const std::string& stage, const std::string& cell, const charlib::ArcSpec& arc, StageLoad load,
                       std::vector<double> slews, std::vector<double> loads, Grid grid = Grid::seed) {
        StageRequest r{fmt::format("{}.{}", name, stage), cell, arc, std::move(load), std::move(slews), std::move(loads),
                       grid == Grid::clock, grid == Grid::loads};
        r.library_rule = grid == Grid::library;
        stages.requests.push_back(std::move(r));
    };
    auto pi_stage = [&](const std::string& net) { return pi_load(model.net(net).pi); };
    auto far_load = [&](const std::string& net) { return std::vector<double>{model.net(net).pi.c2}; };
    auto tree_stage = [&](const std::string& net, const std::string& port) { return tree_load(model.net(net).tree, port); };
    auto stage_name = [&](const std::string& stage) { return fmt::format("{}.{}", name, stage); };
    // the last stage requested runs behind the port's wire to its sink, at the port's slews
    auto behind_wire = [&](const std::string& net, const std::string& sink) {
        const NetModel& entry = model.net(net);
        InputWire input{entry.reduced.rates, entry.reduced.residues.at(entry.tree.index(sink))};
        stages.requests.back().input = std::move(input);
    };

    // port slews at each sink that a port drives
    auto port_slews = [&](const std::string& net, const std::string& sink) {
        std::vector<double> slews;
        for (double slew : axes.slews)
            slews.push_back(wire(net, sink, slew).slew);
        return slews;
    };

    const bool clock_ok = usable(clock_nets, "clock path");
    const bool reset_ok = usable({"RESET_B"}, "RESET_B arcs");
    const bool enable_ok = usable({"OE_N"}, "OE_N arcs");

    // stages fed by ports alone
    if (clock_ok)
        request("clock_driver", buffer, find_arc(buffer, ArcKind::combinational, "A", "X"), pi_stage("clock_trunk"),
                port_slews("CLK", "clock_driver:A"), far_load("clock_trunk"), Grid::clock);
    for (int k = 0; k < width; ++k) {
        const std::string storage = instance("storage", k), read_port = instance("read_port", k);
        const std::string bit_line = fmt::format("bit_line_{}", k), q = bit("Q", k);
        if (reset_ok && usable({bit_line}, storage + " clear")) {
            request(storage + ".clear", flop, find_arc(flop, ArcKind::clear, "RESET_B", "Q"), pi_stage(bit_line),
                    axes.slews, far_load(bit_line));
            behind_wire("RESET_B", storage + ":RESET_B");
        }
        if (enable_ok && usable({q}, read_port + " enable")) {
            request(read_port + ".enable", port_cell, find_arc(port_cell, ArcKind::three_state_enable, "TE_B", "Z"),
                    tree_stage(q, q), axes.slews, q_loads, Grid::library);
            behind_wire("OE_N", read_port + ":TE_B");
            request(read_port + ".disable", port_cell, find_arc(port_cell, ArcKind::three_state_disable, "TE_B", "Z"),
                    tree_stage(q, q), axes.slews, q_loads);
            behind_wire("OE_N", read_port + ":TE_B");
        }
    }
    for (int k = 0; k < address_width; ++k) {
        const std::string latch_name = instance("address_latch", k), aq = bit("AQ", k), a = bit("A", k);
        if (usable({a, aq}, latch_name + " D")) {
            request(latch_name + ".data", latch, find_arc(latch, ArcKind::combinational, "D", "Q"), tree_stage(aq, aq),
                    axes.slews, aq_loads, Grid::library);
            behind_wire(a, latch_name + ":D");
        }
        if (usable({"ALE", aq}, latch_name + " GATE")) {
            request(latch_name + ".gate", latch, find_arc(latch, ArcKind::rising_edge, "GATE", "Q"), tree_stage(aq, aq),
                    axes.slews, aq_loads, Grid::library);
            behind_wire("ALE", latch_name + ":GATE");
        }
    }
    const bool scan_ok = usable({"SO"}, "scan_bit arcs");
    if (scan_ok && reset_ok) {
        request("scan_bit.clear", scan, find_arc(scan, ArcKind::clear, "RESET_B", "Q"), tree_stage("SO", "SO"),
                axes.slews, so_loads, Grid::library);
        behind_wire("RESET_B", "scan_bit:RESET_B");
    }
    stages.run(runner, result.stages);

    // The rising and falling clock at every receiver for one CLK port slew, from the clock path's
    // refined stages, so that it holds between the macro's slews too. The flops' values need the
    // clock gate's stage.
    auto clock_at = [&](double slew) {
        auto gate_stage = stages.results.find(stage_name("clock_gate"));
        return clock_point(model, stages.at(stage_name("clock_driver")),
                           gate_stage == stages.results.end() ? nullptr : &gate_stage->second, width, slew);
    };

    std::map<double, ClockPoint> clock;
    if (clock_ok) {
        std::vector<double> gate_slews, scan_slews;
        for (double slew : axes.slews) {
            const ClockPoint point = clock_at(slew);
            clock[slew] = point;
            gate_slews.push_back(point.slew_gate);
            gate_slews.push_back(point.fall_slew_gate);
            scan_slews.push_back(point.slew_scan);
        }
        request("clock_gate", gate, find_arc(gate, ArcKind::combinational, "CLK", "GCLK"), pi_stage("word_clock"),
                gate_slews, far_load("word_clock"), Grid::clock);
        if (scan_ok)
            request("scan_bit.clock", scan, find_arc(scan, ArcKind::rising_edge, "CLK", "Q"), tree_stage("SO", "SO"),
                    scan_slews, so_loads, Grid::loads);
        stages.run(runner, result.stages);

        for (auto& [slew, point] : clock) {
            point = clock_at(slew);
            for (int k = 0; k < width; ++k)
                result.flop_clock[slew].push_back({point.arrival_flop[k], point.slew_flop[k]});
        }
        for (int k = 0; k < width; ++k) {
            const std::string bit_line = fmt::format("bit_line_{}", k);
            if (!usable({bit_line}, instance("storage", k) + " clock to Q"))
                continue;
            std::vector<double> slews;
            for (const auto& [slew, point] : clock)
                slews.push_back(point.slew_flop[k]);
            request(instance("storage", k) + ".clock", flop, find_arc(flop, ArcKind::rising_edge, "CLK", "Q"),
                    pi_stage(bit_line), slews, far_load(bit_line), Grid::clock);
        }
        stages.run(runner, result.stages);
    }

    // the read port's data stage takes every slew that reaches its A pin
    std::map<int, std::vector<double>> read_slews;
    for (int k = 0; k < width; ++k) {
        const std::string storage = instance("storage", k), bit_line = fmt::format("bit_line_{}", k);
        const std::string sink = instance("read_port", k) + ":A";
        const double bit_load = model.net(bit_line).realisable ? model.net(bit_line).pi.c2 : 0;
        auto clock_stage = stages.results.find(stage_name(storage + ".clock"));
        if (clock_stage != stages.results.end())
            for (const auto& [slew, point] : clock)
                for (const char* table : {"rise_transition", "fall_transition"})
                    read_slews[k].push_back(
                        wire(bit_line, sink, look(clock_stage->second, table, point.slew_flop[k], bit_load)).slew);
        auto clear_stage = stages.results.find(stage_name(storage + ".clear"));
        if (clear_stage != stages.results.end())
            for (double slew : axes.slews)
                read_slews[k].push_back(
                    wire(bit_line, sink, look(clear_stage->second, "fall_transition", slew, bit_load)).slew);
        const std::string q = bit("Q", k);
        if (!read_slews[k].empty() && usable({q}, instance("read_port", k) + " data"))
            request(instance("read_port", k) + ".data", port_cell, find_arc(port_cell, ArcKind::combinational, "A", "Z"),
                    tree_stage(q, q), read_slews[k], q_loads, Grid::loads);
    }
    stages.run(runner, result.stages);

    // the cell and its pins
    Cell& cell = result.cell;
    cell.name = name;
    const double cap_unit = setup.header.capacitance_unit;
    for (const block::Instance& inst : model.block.netlist.instances)
        cell.area += kit::read_lef_area(kit.cell_lef(), inst.cell);

    auto input_capacitance = [&](Pin& pin, const std::string& net) {
        const double total = model.net(net).tree.total_capacitance();
        pin.capacitance_rise = total;
        pin.capacitance_fall = total;
    };

    std::map<std::string, Pin> scalar;
    for (const block::Port& port : description.ports) {
        if (port.bus)
            continue;
        Pin pin;
        pin.name = port.name;
        pin.direction = port.direction == block::Direction::input ? "input" : "output";
        if (pin.direction == "input")
            input_capacitance(pin, port.name);
        scalar[port.name] = pin;
    }
    scalar.at("CLK").clock = true;
    scalar.at("ALE").clock = true;

    std::map<std::string, Bus> buses;
    for (const block::Port& port : description.ports) {
        if (!port.bus)
            continue;
        Bus bus;
        bus.name = port.name;
        bus.direction = port.direction == block::Direction::input ? "input" : "output";
        bus.bit_from = port.bit_from;
        bus.bit_to = port.bit_to;
        bus.downto = port.downto;
        bus.bits.resize(port.width());
        for (int k = 0; k < port.width(); ++k) {
            Pin& pin = bus.bits[k];
            pin.name = bit(port.name, k);
            pin.direction = bus.direction;
            if (bus.direction == "input")
                input_capacitance(pin, pin.name);
        }
        buses[port.name] = bus;
    }

    // Q[k]: clock to Q, clear, enable and disable
    const double z_capacitance = liberty_pin_capacitance(cell_liberty, port_cell, "Z", cap_unit);
    for (int k = 0; k < width; ++k) {
        Pin& pin = buses.at("Q").bits[k];
        const std::string storage = instance("storage", k), read_port = instance("read_port", k);
        const std::string bit_line = fmt::format("bit_line_{}", k), q = bit("Q", k);

        pin.three_state = "OE_N";
        pin.capacitance_rise = pin.capacitance_fall = model.net(q).tree.total_capacitance() + z_capacitance;
        auto data_stage = stages.results.find(stage_name(read_port + ".data"));
        const double bit_load = model.net(bit_line).realisable ? model.net(bit_line).pi.c2 : 0;
        const std::string port_sink = read_port + ":A";

        auto clock_stage = stages.results.find(stage_name(storage + ".clock"));
        if (clock_stage != stages.results.end() && data_stage != stages.results.end() &&
            !missed(fmt::format("CLK-{}/rising_edge", q), data_stage->second)) {
            Timing timing;
            timing.related_pin = "CLK";
            timing.timing_type = "rising_edge";
            timing.timing_sense = "non_unate";
            for (const bool rise : {true, false}) {
                auto through = [&](double slew, double load) {
                    return clock_to_q(model, clock.at(slew), k, clock_stage->second, data_stage->second, rise, load);
                };
                const std::vector<double>& loads = stage_loads(data_stage->second);
                timing.tables[rise ? "cell_rise" : "cell_fall"] =
                    macro_table(axes, loads, [&](double s, double l) { return through(s, l).delay; });
                timing.tables[rise ? "rise_transition" : "fall_transition"] =
                    macro_table(axes, loads, [&](double s, double l) { return through(s, l).transition; });
            }
            pin.timings.push_back(timing);
        } else if (clock_stage == stages.results.end() || data_stage == stages.results.end()) {
            leave_out(fmt::format("CLK-{}/rising_edge", q), {"CLK", "clock_trunk", "word_clock", bit_line, q});
        }

        auto clear_stage = stages.results.find(stage_name(storage + ".clear"));
        if (clear_stage != stages.results.end() && data_stage != stages.results.end() &&
            !missed(fmt::format("RESET_B-{}/clear", q), data_stage->second)) {
            Timing timing;
            timing.related_pin = "RESET_B";
            timing.timing_type = "clear";
            timing.timing_sense = "positive_unate";
            auto through = [&](double slew, double load, bool delay) {
                const WireDelay in = wire("RESET_B", storage + ":RESET_B", slew);
                const double flop_delay = look(clear_stage->second, "cell_fall", slew, bit_load);
                const double flop_slew = look(clear_stage->second, "fall_transition", slew, bit_load);
                const WireDelay line = wire(bit_line, port_sink, flop_slew);
                if (!delay)
                    return look(data_stage->second, "fall_transition", line.slew, load);
                return in.delay + flop_delay + line.delay + look(data_stage->second, "cell_fall", line.slew, load);
            };
            const std::vector<double>& loads = stage_loads(data_stage->second);
            timing.tables["cell_fall"] = macro_table(axes, loads, [&](double s, double l) { return through(s, l, true); });
            timing.tables["fall_transition"] = macro_table(axes, loads, [&](double s, double l) { return through(s, l, false); });
            pin.timings.push_back(timing);
        } else if (clear_stage == stages.results.end() || data_stage == stages.results.end()) {
            leave_out(fmt::format("RESET_B-{}/clear", q), {"RESET_B", bit_line, q});
        }

        for (const std::string kind : {"enable", "disable"}) {
            auto stage = stages.results.find(stage_name(read_port + "." + kind));
            if (stage == stages.results.end()) {
                leave_out(fmt::format("OE_N-{}/three_state_{}", q, kind), {"OE_N", q});
                continue;
            }
            if (missed(fmt::format("OE_N-{}/three_state_{}", q, kind), stage->second))
                continue;
            Timing timing;
            timing.related_pin = "OE_N";
            timing.timing_type = "three_state_" + kind;
            timing.timing_sense = kind == "enable" ? "negative_unate" : "positive_unate";
            for (const auto& [table, values] : stage->second.tables) {
                const bool delay = table == "cell_rise" || table == "cell_fall";
                timing.tables[table] = port_fed_table(stage->second, [&, table = table](double s, double l) {
                    return (delay ? wire("OE_N", read_port + ":TE_B", s).delay : 0.0) + look(stage->second, table, s, l);
                });
            }
            pin.timings.push_back(timing);
        }
    }

    // AQ[k]: data and gate arcs of the address latches
    for (int k = 0; k < address_width; ++k) {
        Pin& pin = buses.at("AQ").bits[k];
        const std::string latch_name = instance("address_latch", k);

        struct Arc {
            std::string stage, related, net, sink, type;
        };
        for (const Arc& arc : {Arc{"data", bit("A", k), bit("A", k), latch_name + ":D", "combinational"},
                               Arc{"gate", "ALE", "ALE", latch_name + ":GATE", "rising_edge"}}) {
            auto stage = stages.results.find(stage_name(latch_name + "." + arc.stage));
            if (stage == stages.results.end()) {
                leave_out(fmt::format("{}-AQ[{}]/{}", arc.related, k, arc.type), {arc.net, bit("AQ", k)});
                continue;
            }
            if (missed(fmt::format("{}-AQ[{}]/{}", arc.related, k, arc.type), stage->second))
                continue;
            Timing timing;
            timing.related_pin = arc.related;
            timing.timing_type = arc.type;
            timing.timing_sense = arc.type == "combinational" ? "positive_unate" : "non_unate";
            for (const auto& [table, values] : stage->second.tables) {
                const bool delay = table == "cell_rise" || table == "cell_fall";
                timing.tables[table] = port_fed_table(stage->second, [&, table = table](double s, double l) {
                    return (delay ? wire(arc.net, arc.sink, s).delay : 0.0) + look(stage->second, table, s, l);
                });
            }
            pin.timings.push_back(timing);
        }
    }

    // SO: the scan bit on the trunk
    {
        Pin& pin = scalar.at("SO");
        pin.function = "IS";
        auto clock_stage = stages.results.find(stage_name("scan_bit.clock"));
        if (clock_stage != stages.results.end() && !missed("CLK-SO/rising_edge", clock_stage->second)) {
            Timing timing;
            timing.related_pin = "CLK";
            timing.timing_type = "rising_edge";
            timing.timing_sense = "non_unate";
            for (const auto& [table, values] : clock_stage->second.tables) {
                const bool delay = table == "cell_rise" || table == "cell_fall";
                timing.tables[table] = macro_table(axes, stage_loads(clock_stage->second), [&, table = table](double s, double l) {
                    const ClockPoint& point = clock.at(s);
                    return (delay ? point.arrival_scan : 0.0) + look(clock_stage->second, table, point.slew_scan, l);
                });
            }
            pin.timings.push_back(timing);
        } else if (clock_stage == stages.results.end()) {
            leave_out("CLK-SO/rising_edge", {"CLK", "clock_trunk", "SO"});
        }
        auto clear_stage = stages.results.find(stage_name("scan_bit.clear"));
        if (clear_stage != stages.results.end() && !missed("RESET_B-SO/clear", clear_stage->second)) {
            Timing timing;
            timing.related_pin = "RESET_B";
            timing.timing_type = "clear";
            timing.timing_sense = "positive_unate";
            for (const auto& [table, values] : clear_stage->second.tables) {
                const bool delay = table == "cell_rise" || table == "cell_fall";
                timing.tables[table] = port_fed_table(clear_stage->second, [&, table = table](double s, double l) {
                    return (delay ? wire("RESET_B", "scan_bit:RESET_B", s).delay : 0.0) + look(clear_stage->second, table, s, l);
                });
            }
            pin.timings.push_back(timing);
        } else if (clear_stage == stages.results.end()) {
            leave_out("RESET_B-SO/clear", {"RESET_B", "SO"});
        }
    }

    result.stage_core_seconds = runner.simulated_seconds();

    // constraints: each instance's own table along its data slew at the clock slews it sees,
    // plus the data wire, less the clock's arrival at the instance
    {
        const std::vector<double>& data_axis = options.data_slews;
        Batch batch;
        struct Use {
            std::string pin;                   // macro pin: D[2], WE, SI, SE, RESET_B, A[1]
            std::string related;               // CLK or ALE
            std::string timing_type;           // setup_rising, ...
            std::string table;                 // rise_constraint or fall_constraint
            std::string net, sink;             // the data wire to the instance's pin
            int clock = -2;                    // -1 the clock gate, -2 the scan bit, k storage_k; -3 a latch
            std::string gate_sink;             // a latch: its GATE pin on the ALE net
            bool along = true;
            std::size_t job = 0;
        };
        std::vector<Use> uses;
        const double narrow = options.one_clock_slew;

        // the clock slew range an instance sees, one slew where it is narrower than `narrow`
        auto clock_range = [&](int which) {
            std::vector<double> slews;
            for (const auto& [slew, point] : clock)
                slews.push_back(which == -1 ? point.slew_gate : which == -2 ? point.slew_scan : point.slew_flop[which]);
            double low = *std::min_element(slews.begin(), slews.end());
            double high = *std::max_element(slews.begin(), slews.end());
            if (high - low < narrow)
                low = high = (low + high) / 2;
            return std::pair<double, double>(low, high);
        };
        auto seeds = [&](const std::string& net, const std::string& sink) {
            std::vector<double> values;
            for (double slew : data_axis)
                values.push_back(wire(net, sink, slew).slew);
            return values;
        };
        auto pi_of = [&](const std::string& net) {
            const rc::PiModel& pi = model.net(net).pi;
            return PiLoad{pi.c1, pi.resistance, pi.c2};
        };
        auto add_along = [&](const std::string& instance_name, const std::string& cell_name,
                             const std::map<std::string, PiLoad>& loads, int which, const std::string& pin,
                             const std::string& cell_pin, const std::string& timing_type, const std::string& table,
                             const std::string& net) {
            const std::string sink = instance_name + ":" + cell_pin;
            const auto [low, high] = clock_range(which);
            ConstraintRequest request{cell_name, fmt::format("{}/{}-CLK/{}/{}", cell_name, cell_pin, timing_type, table),
                                      loads, fmt::format("{}.{}", name, instance_name)};
            batch.along_data.push_back({request, seeds(net, sink), low, high});
            uses.push_back({pin, "CLK", timing_type, table, net, sink, which, "", true, batch.along_data.size() - 1});
        };

        const bool constraints_ok = clock_ok;
        if (!constraints_ok)
            leave_out("D, WE, SI, SE and RESET_B constraints to CLK", clock_nets);
        else if (!scan_ok)
            leave_out("WE, SI, SE and RESET_B constraints at the scan bit", {"SO"});
        if (constraints_ok) {
            for (int k = 0; k < width; ++k) {
                const std::string storage = instance("storage", k), bit_line = fmt::format("bit_line_{}", k);
                if (!usable({bit_line, bit("D", k)}, storage + " constraints")) {
                    leave_out(fmt::format("{}/setup_rising and hold_rising", bit("D", k)), {bit_line, bit("D", k)});
                    continue;
                }
                const std::map<std::string, PiLoad> loads{{"Q", pi_of(bit_line)}};
                for (const std::string type : {"setup_rising", "hold_rising"})
                    for (const std::string table : {"rise_constraint", "fall_constraint"})
                        add_along(storage, flop, loads, k, bit("D", k), "D", type, table, bit("D", k));
                if (reset_ok && !options.sample)
                    for (const std::string type : {"recovery_rising", "removal_rising"})
                        add_along(storage, flop, loads, k, "RESET_B", "RESET_B", type, "rise_constraint", "RESET_B");
            }
        }
        // CI's sample stops at the storage flops' D setup and hold
        if (constraints_ok && !options.sample) {
            if (!usable({"WE"}, "WE constraints"))
                leave_out("WE/setup_rising and hold_rising", {"WE"});
            if (usable({"WE"}, "WE constraints")) {
                const std::map<std::string, PiLoad> loads{{"GCLK", pi_of("word_clock")}};
                for (const std::string type : {"setup_rising", "hold_rising"})
                    for (const std::string table : {"rise_constraint", "fall_constraint"})
                        add_along("clock_gate", gate, loads, -1, "WE", "GATE", type, table, "WE");
            }
            if (scan_ok) {
                // Q_N is open in the block; its deck takes the least load a deck allows
                const std::map<std::string, PiLoad> loads{{"Q", pi_of("SO")}, {"Q_N", PiLoad{0, 0, options.open_load}}};
                struct ScanPin {
                    std::string pin, cell_pin, net;
                    std::vector<std::string> tables;
                };
                for (const ScanPin& p : {ScanPin{"WE", "D", "WE", {"rise_constraint", "fall_constraint"}},
                                         ScanPin{"SI", "SCD", "SI", {"rise_constraint", "fall_constraint"}},
                                         ScanPin{"SE", "SCE", "SE", {"rise_constraint", "fall_constraint"}}}) {
                    if (!usable({p.net}, "scan_bit " + p.pin + " constraints")) {
                        leave_out(p.pin + "/setup_rising and hold_rising at the scan bit", {p.net});
                        continue;
                    }
                    for (const std::string type : {"setup_rising", "hold_rising"})
                        for (const std::string& table : p.tables)
                            add_along("scan_bit", scan, loads, -2, p.pin, p.cell_pin, type, table, p.net);
                }
                if (reset_ok)
                    for (const std::string type : {"recovery_rising", "removal_rising"})
                        add_along("scan_bit", scan, loads, -2, "RESET_B", "RESET_B", type, "rise_constraint", "RESET_B");
            }
        }
        for (int k = 0; k < (options.sample ? 0 : address_width); ++k) {
            const std::string latch_name = instance("address_latch", k), aq = bit("AQ", k), a = bit("A", k);
            if (!usable({a, aq, "ALE"}, latch_name + " constraints")) {
                leave_out(fmt::format("{}/setup_falling and hold_falling", a), {a, aq, "ALE"});
                continue;
            }
            const std::map<std::string, PiLoad> loads{{"Q", pi_of(aq)}};
            // seeded with the kit's four constraint slews on both axes, as the cell library's tables are
            std::vector<double> gate_slews;
            for (double slew : data_axis)
                gate_slews.push_back(wire("ALE", latch_name + ":GATE", slew).slew);
            for (const std::string type : {"setup_falling", "hold_falling"})
                for (const std::string table : {"rise_constraint", "fall_constraint"}) {
                    ConstraintRequest request{latch, fmt::format("{}/D-GATE/{}/{}", latch, type, table), loads,
                                              fmt::format("{}.{}", name, latch_name)};
                    batch.tables.push_back({request, seeds(a, latch_name + ":D"), gate_slews});
                    uses.push_back({a, "ALE", type, table, a, latch_name + ":D", -3, latch_name + ":GATE", false,
                                    batch.tables.size() - 1});
                }
        }

        const double before = runner.simulated_seconds();
        const BatchResult solved = constraints.run(batch);
        result.constraint_core_seconds = runner.simulated_seconds() - before;
        result.constraint_tables = solved.along_data.size() + solved.tables.size();
        for (std::size_t j = 0; j < solved.along_data.size(); ++j) {
            const AlongData& along = solved.along_data[j];
            result.constraint_log.push_back(fmt::format(
                "{}: {} data slews, clock {:.2f} to {:.2f} ps, {} bisections, {} trials, {:.1f} core-seconds, middle {:.3f} ps{}",
                batch.along_data[j].request.tag + "/" + batch.along_data[j].request.table, along.data_slews.size(),
                along.clock_low * 1e12, along.clock_high * 1e12, along.bisections, along.trials, along.core_seconds,
                along.worst_middle_error * 1e12, along.miss ? ", a miss: " + along.miss_text : ""));
            if (along.miss)
                result.constraint_misses.push_back(batch.along_data[j].request.tag + "/" + batch.along_data[j].request.table +
                                                   ": " + along.miss_text);
        }
        for (std::size_t j = 0; j < solved.tables.size(); ++j) {
            const charlib::ConstraintTable& table = solved.tables[j];
            result.constraint_log.push_back(fmt::format("{}: {} x {} points, {} trials, {:.1f} core-seconds{}",
                                                        batch.tables[j].request.tag + "/" + batch.tables[j].request.table,
                                                        table.table.index_1.size(), table.table.index_2.size(),
                                                        table.trials, table.core_seconds, table.misses.empty() ? "" : ", a miss"));
            for (const std::string& miss : table.misses)
                result.constraint_misses.push_back(batch.tables[j].request.tag + "/" + miss);
        }

        // port slews whose sink slews through a wire are the given pin slews
        // the composed value of one use at (constrained port slew, related port slew)
        auto composed = [&](const Use& use, double data_slew, double related_slew) {
            const bool setup = use.timing_type.rfind("setup", 0) == 0 || use.timing_type.rfind("recovery", 0) == 0;
            if (!use.along) {
                const WireDelay data = wire(use.net, use.sink, data_slew);
                const WireDelay enable = wire("ALE", use.gate_sink, related_slew);
                const Table2D& cell_table = solved.tables[use.job].table;
                const double at_data = std::clamp(data.slew, cell_table.index_1.front(), cell_table.index_1.back());
                const double at_enable = std::clamp(enable.slew, cell_table.index_2.front(), cell_table.index_2.back());
                if (std::abs(at_data - data.slew) > 1e-18 || std::abs(at_enable - enable.slew) > 1e-18)
                    throw Error(fmt::format("{}: slews {} s and {} s are outside the bisected table", use.pin,
                                            data.slew, enable.slew));
                const double cell_value = cell_table.interpolate(at_data, at_enable);
                return setup ? cell_value + data.delay - enable.delay : cell_value - data.delay + enable.delay;
            }
            return along_constraint(model, solved.along_data[use.job], clock_at(related_slew), use.clock, setup, use.pin,
                                    use.net, use.sink, data_slew);
        };

        // one timing group a pin and type, the largest over the uses where several feed one pin
        std::map<std::tuple<std::string, std::string, std::string>, std::map<std::string, std::vector<const Use*>>> groups;
        for (const Use& use : uses)
            groups[{use.pin, use.related, use.timing_type}][use.table].push_back(&use);
        for (const auto& [key, tables] : groups) {
            const auto& [pin_name, related, type] = key;
            Timing timing;
            timing.related_pin = related;
            timing.timing_type = type;
            for (const auto& [table_name, list] : tables) {
                // The instance's refined pin slews, mapped back to port slews through the data wire,
                // are the table's constrained axis, so that its refinement serves the macro's table.
                // A latch's related axis is its refined GATE slews, mapped back through the ALE wire.
                std::vector<double> index_1, index_2;
                for (const Use* use : list) {
                    const std::vector<double>& pin_slews =
                        use->along ? solved.along_data[use->job].data_slews : solved.tables[use->job].table.index_1;
                    for (double slew : port_slews_giving(model, use->net, use->sink, pin_slews))
                        index_1.push_back(slew);
                    if (use->along)
                        index_2.insert(index_2.end(), axes.slews.begin(), axes.slews.end());
                    else
                        for (double slew : port_slews_giving(model, "ALE", use->gate_sink, solved.tables[use->job].table.index_2))
                            index_2.push_back(slew);
                }
                index_1 = merged_axis(index_1, options.axis_merge);
                index_2 = merged_axis(index_2, options.axis_merge);

                // the CLK axis of a flop's table gains composed midpoints where its interpolation
                // misses the target, since the clock stages hold between the macro's slews
                auto largest_at = [&](double data_slew, double related_slew) {
                    double largest = -std::numeric_limits<double>::infinity();
                    for (const Use* use : list)
                        largest = std::max(largest, composed(*use, data_slew, related_slew));
                    return largest;
                };
                if (list.front()->along)
                    index_2 = refine_composed(index_2, [&](double related_slew) {
                        std::vector<double> column;
                        for (double data_slew : index_1)
                            column.push_back(largest_at(data_slew, related_slew));
                        return column;
                    }, options.constraint_target, options.axis_cap);
                std::vector<Table2D> candidates;
                for (const Use* use : list) {
                    Table2D table;
                    table.index_1 = index_1;
                    table.index_2 = index_2;
                    for (double data_slew : index_1)
                        for (double related_slew : index_2)
                            table.values.push_back(composed(*use, data_slew, related_slew));
                    candidates.push_back(table);
                }
                const Table2D table = largest_table(candidates);
                timing.tables[table_name] = table;
            }
            Pin* target = nullptr;
            if (scalar.count(pin_name))
                target = &scalar.at(pin_name);
            else
                for (auto& [bus_name, bus] : buses)
                    for (std::size_t k = 0; k < bus.bits.size(); ++k)
                        if (bit(bus_name, static_cast<int>(k)) == pin_name)
                            target = &bus.bits[k];
            if (!target)
                throw Error(fmt::format("{}: constraint on {}, which is no pin", name, pin_name));
            target->timings.push_back(timing);
        }
    }

    // minimum pulse widths: the widest any receiver needs at its own slew, less what the path
    // widens the pulse by (a path whose trailing edge is slower widens it)
    {
        const double time_unit = setup.header.time_unit;
        // each pulse table's slew axis gains composed midpoints where its interpolation misses
        // the constraint target
        auto pulse_table = [&](const std::function<double(double)>& width_at) {
            charlib::Table1D table;
            table.index_1 = refine_composed(axes.slews, [&](double slew) { return std::vector<double>{width_at(slew)}; },
                                            options.constraint_target, options.axis_cap);
            for (double slew : table.index_1)
                table.values.push_back(width_at(slew));
            return table;
        };
        struct Receiver {
            std::string cell, pin;
        };
        if (clock_ok) {
            Timing timing;
            timing.related_pin = "CLK";
            timing.timing_type = "min_pulse_width";
            for (const bool high : {true, false}) {
                const std::string table = high ? "rise_constraint" : "fall_constraint";
                const charlib::Table1D gate_pulse = liberty_pulse(cell_liberty, gate, "CLK", table, time_unit);
                const charlib::Table1D scan_pulse = liberty_pulse(cell_liberty, scan, "CLK", table, time_unit);
                const charlib::Table1D flop_pulse = liberty_pulse(cell_liberty, flop, "CLK", table, time_unit);
                timing.pulses[table] = pulse_table([&](double slew) {
                    const ClockPoint p = clock_at(slew);
                    // leading minus trailing arrival, which the port pulse must cover
                    auto need = [&](const charlib::Table1D& pulse, double rise, double fall, double rise_slew,
                                    double fall_slew) {
                        const double shrink = high ? rise - fall : fall - rise;
                        return pulse_at(pulse, std::max(rise_slew, fall_slew)) + shrink;
                    };
                    double widest = need(gate_pulse, p.arrival_gate, p.fall_gate, p.slew_gate, p.fall_slew_gate);
                    widest = std::max(widest, need(scan_pulse, p.arrival_scan, p.fall_scan, p.slew_scan, p.fall_slew_scan));
                    for (int k = 0; k < width; ++k)
                        widest = std::max(widest, need(flop_pulse, p.arrival_flop[k], p.fall_flop[k], p.slew_flop[k],
                                                       p.fall_slew_flop[k]));
                    return widest;
                });
            }
            scalar.at("CLK").timings.push_back(timing);
        } else {
            leave_out("CLK/min_pulse_width", clock_nets);
        }
        if (usable({"ALE"}, "ALE pulse width")) {
            Timing timing;
            timing.related_pin = "ALE";
            timing.timing_type = "min_pulse_width";
            const charlib::Table1D pulse = liberty_pulse(cell_liberty, latch, "GATE", "rise_constraint", time_unit);
            timing.pulses["rise_constraint"] = pulse_table([&](double slew) {
                double widest = 0;
                for (int k = 0; k < address_width; ++k)
                    widest = std::max(widest, pulse_at(pulse, wire("ALE", instance("address_latch", k) + ":GATE", slew).slew));
                return widest;
            });
            scalar.at("ALE").timings.push_back(timing);
        } else {
            leave_out("ALE/min_pulse_width", {"ALE"});
        }
        if (reset_ok) {
            Timing timing;
            timing.related_pin = "RESET_B";
            timing.timing_type = "min_pulse_width";
            const charlib::Table1D flop_pulse = liberty_pulse(cell_liberty, flop, "RESET_B", "fall_constraint", time_unit);
            const charlib::Table1D scan_pulse = liberty_pulse(cell_liberty, scan, "RESET_B", "fall_constraint", time_unit);
            timing.pulses["fall_constraint"] = pulse_table([&](double slew) {
                double widest = pulse_at(scan_pulse, wire("RESET_B", "scan_bit:RESET_B", slew).slew);
                for (int k = 0; k < width; ++k)
                    widest = std::max(widest, pulse_at(flop_pulse, 
                                                  wire("RESET_B", instance("storage", k) + ":RESET_B", slew).slew));
                return widest;
            });
            scalar.at("RESET_B").timings.push_back(timing);
        } else {
            leave_out("RESET_B/min_pulse_width", {"RESET_B"});
        }
    }

    // storage functions; the outputs read the banks as whole buses
    buses.at("Q").function = "IQ";
    buses.at("AQ").function = "IAQ";
    cell.ff_banks.push_back({"IQ", "IQN", width, "CLK", "(D & WE) | (IQ & !WE)", "!RESET_B"});
    cell.ffs.push_back({"IS", "ISN", "CLK", "(SE & SI) | (!SE & WE)", "!RESET_B"});
    cell.latch_banks.push_back({"IAQ", "IAQN", address_width, "ALE", "A"});

    for (const block::Port& port : description.ports) {
        cell.port_order.push_back(port.name);
        if (port.bus)
            cell.buses.push_back(buses.at(port.name));
        else
            cell.pins.push_back(scalar.at(port.name));
    }
    for (const StageResult& stage : result.stages) {
        log << fmt::format("stage {}: {} slews, {} loads, {} points, worst midpoint {:.2f} of target ({}){}", stage.name,
                           stage.tables.begin()->second.index_1.size(), stage.tables.begin()->second.index_2.size(),
                           stage.simulated_points, stage.worst_midpoint_error, stage.worst_midpoint,
                           stage.miss ? ", a miss" : "");
        if (!stage.worst_load_midpoint.empty())
            log << fmt::format(", worst load midpoint {:.2f} of target ({}){}", stage.worst_load_midpoint_error,
                               stage.worst_load_midpoint, stage.load_miss ? ", a miss" : "");
        log << "\n";
    }
    return result;
}

}  // namespace cibank::macro
