// Each arc starts from the kit's own index values. Four calibration runs at the corners of that
// grid fix how long every later run waits after an edge and how large its internal steps may be,
// and the grid is then refined by simulated midpoints. Every deck covers several points with one
// model load, and the runner simulates the decks of one refinement round at once.
#include "charlib/characterise.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include <fmt/format.h>

#include "spice/deck.h"
#include "spice/transient.h"

namespace cibank::charlib {

namespace {

using spice::spice_number;

std::string join_numbers(const std::vector<double>& values)
{
    std::string text;
    for (double value : values) {
        if (!text.empty())
            text += " ";
        text += spice_number(value);
    }
    return text;
}

// the tran lines of every deck's loop, with the step and stop vectors of the templates
std::string tran_field()
{
    std::string lines = spice::tran_lines("step", "stop");
    lines.pop_back();
    return lines;
}

std::string template_name(ArcKind kind)
{
    switch (kind) {
    case ArcKind::combinational: return "combinational.sp.in";
    case ArcKind::three_state_enable: return "three_state_enable.sp.in";
    case ArcKind::three_state_disable: return "three_state_disable.sp.in";
    }
    throw Error("unknown arc kind");
}

double level_volts(int level, double vdd)
{
    if (level != 0 && level != 1)
        throw Error(fmt::format("logic level {} is neither 0 nor 1", level));
    return level ? vdd : 0.0;
}

// side pins held by their own sources, named after the pin
std::string side_sources(const std::map<std::string, int>& levels, double vdd,
                         std::map<std::string, std::string>& nodes)
{
    std::string lines;
    for (const auto& [pin, level] : levels) {
        std::string node = "side_" + pin;
        std::transform(node.begin(), node.end(), node.begin(), [](unsigned char c) { return std::tolower(c); });
        lines += fmt::format("VSIDE_{} {} 0 {}\n", pin, node, spice_number(level_volts(level, vdd)));
        nodes[pin] = node;
    }
    if (!lines.empty())
        lines.pop_back();
    return lines;
}

double ramp_for_edge(double slew, bool rising, const kit::Thresholds& t)
{
    return rising ? ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate)
                  : ramp_time(slew, t.slew_lower_fall, t.slew_upper_fall, t.slew_derate);
}

// Settle and stop times are whole time steps. The tran lines keep the internal step a little
// short of that grid, because time points that land on it drift short of a stop or breakpoint
// and end in a vanishing last step.
double whole_steps(double time, double step)
{
    return std::ceil(time / step - 1e-9) * step;
}

bool arc_input_rises(const ArcSpec& arc)
{
    // three-state arcs are driven by the enable pin's move to or from its disabled level
    if (arc.kind == ArcKind::three_state_enable)
        return arc.disabled_level == 0;
    if (arc.kind == ArcKind::three_state_disable)
        return arc.disabled_level == 1;
    return true;
}

}  // namespace

CornerSetup corner_setup(const kit::Kit& kit, const kit::Corner& corner)
{
    CornerSetup setup;
    setup.corner = corner;
    setup.header = kit::read_liberty_header(kit.cell_liberty(corner));
    setup.vdd = setup.header.operating.voltage;
    setup.temperature = setup.header.operating.temperature;
    if (!(setup.vdd > 0))
        throw Error(fmt::format("corner {}: operating voltage {} is not positive", corner.name, setup.vdd));
    return setup;
}

namespace {

double along_load(double load, double load_low, double load_high, double low, double high)
{
    if (!(load_high > load_low))
        throw Error("calibration loads are not ordered");
    const double share = std::clamp((load - load_low) / (load_high - load_low), 0.0, 1.0);
    return low + share * (high - low);
}

}  // namespace

double Calibration::settle(double slew, double load, double settle_factor) const
{
    if (!(slew_high > slew_low))
        throw Error("calibration slews are not ordered");
    const double fast = along_load(load, load_low, load_high, fast_delay_low, fast_delay_high);
    const double slow = along_load(load, load_low, load_high, delay_low, delay_high);
    const double share = std::clamp((slew - slew_low) / (slew_high - slew_low), 0.0, 1.0);
    const double delay = std::max(0.0, fast + share * (slow - fast));
    return settle_factor * (delay + pull_resistance * load);
}

double Calibration::step(double load, const Method& method) const
{
    const double edge = along_load(load, load_low, load_high, edge_low, edge_high);
    return std::clamp(edge / method.steps_per_edge, method.time_step, method.largest_step);
}

double sample_delay(ArcKind kind, const Sample& sample)
{
    double largest = 0;
    for (const char* name : {"cell_rise", "cell_fall"}) {
        auto found = sample.find(name);
        if (found == sample.end())
            throw Error(fmt::format("calibration sample of a {} arc has no {}", kind_name(kind), name));
        largest = std::max(largest, std::abs(found->second));
    }
    return largest;
}

double sample_edge(ArcKind kind, const Sample& sample, double pull_resistance, double load)
{
    // a disabled output moves with the pull's own time constant
    if (kind == ArcKind::three_state_disable)
        return pull_resistance * load;
    double fastest = std::numeric_limits<double>::infinity();
    for (const char* name : {"rise_transition", "fall_transition"}) {
        auto found = sample.find(name);
        if (found == sample.end())
            throw Error(fmt::format("calibration sample of a {} arc has no {}", kind_name(kind), name));
        if (!(found->second > 0))
            throw Error(fmt::format("calibration {} of {} s is not positive", name, found->second));
        fastest = std::min(fastest, found->second);
    }
    return fastest;
}

double enable_edge_start(const Method& method)
{
    return method.start_time + method.side_ramp + method.enable_data_gap + method.side_ramp +
           method.enable_hold_time + method.side_ramp + method.enable_float_time;
}

double ramp_time(double slew, double lower, double upper, double derate)
{
    if (!(slew > 0) || !std::isfinite(slew))
        throw Error(fmt::format("input slew {} s is not positive", slew));
    if (!(lower > 0 && upper < 1 && lower < upper))
        throw Error(fmt::format("slew thresholds {} and {} are not ordered inside (0, 1)", lower, upper));
    if (!(derate > 0 && derate <= 1))
        throw Error(fmt::format("slew derate {} is outside (0, 1]", derate));
    return slew * derate / (upper - lower);
}

std::vector<std::string> arc_tables(ArcKind)
{
    return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
}

std::vector<std::string> arc_measures(ArcKind kind)
{
    if (kind == ArcKind::three_state_disable)
        return {"held_low",  "held_high", "moved_low",      "moved_high",
                "pull_low",  "pull_high", "transition_low", "transition_high"};
    return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
}

Sample arc_sample(ArcKind kind, const spice::PointResult& raw, const kit::Thresholds& thresholds)
{
    auto get = [&](const std::string& name) {
        auto found = raw.find(name);
        if (found == raw.end())
            throw Error(fmt::format("measure {} is missing", name));
        return found->second;
    };

    Sample sample;
    if (kind == ArcKind::three_state_disable) {
        // 0 to Z is Liberty's cell_rise of a disable arc, 1 to Z its cell_fall
        sample["cell_rise"] = get("moved_low") - get("pull_low");
        sample["cell_fall"] = get("moved_high") - get("pull_high");
        sample["rise_transition"] = get("transition_low") / thresholds.slew_derate;
        sample["fall_transition"] = get("transition_high") / thresholds.slew_derate;
    } else {
        sample["cell_rise"] = get("cell_rise");
        sample["cell_fall"] = get("cell_fall");
        sample["rise_transition"] = get("rise_transition") / thresholds.slew_derate;
        sample["fall_transition"] = get("fall_transition") / thresholds.slew_derate;
    }
    if (!(sample["rise_transition"] > 0) || !(sample["fall_transition"] > 0))
        throw Error("a measured transition is not positive");
    return sample;
}

std::map<std::string, std::string> arc_fields(const CornerSetup& setup, const Method& method,
                                              const std::string& cell, const std::vector<std::string>& subckt_pins,
                                              const ArcSpec& arc)
{
    const double vdd = setup.vdd;
    const kit::Thresholds& t = setup.header.thresholds;

    std::map<std::string, std::string> fields;
    fields["arc"] = arc_name(cell, arc);
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["vdd"] = spice_number(vdd);
    fields["t0"] = spice_number(method.start_time);
    fields["tran"] = tran_field();

    // every arc deck measures an output slew, and all but the disable deck an output threshold
    fields["slew_lower_rise_volts"] = spice_number(t.slew_lower_rise * vdd);
    fields["slew_upper_rise_volts"] = spice_number(t.slew_upper_rise * vdd);
    fields["slew_lower_fall_volts"] = spice_number(t.slew_lower_fall * vdd);
    fields["slew_upper_fall_volts"] = spice_number(t.slew_upper_fall * vdd);
    if (arc.kind != ArcKind::three_state_disable) {
        fields["output_rise_volts"] = spice_number(t.output_rise * vdd);
        fields["output_fall_volts"] = spice_number(t.output_fall * vdd);
    }

    if (arc.kind == ArcKind::combinational) {
        std::map<std::string, std::string> nodes;
        fields["side_sources"] = side_sources(arc.side_levels, vdd, nodes);
        nodes[arc.related_pin] = "in";
        nodes[arc.output] = "out";
        fields["instance"] = instance_line("X1", cell, subckt_pins, nodes);
        fields["input_rise_volts"] = spice_number(t.input_rise * vdd);
        fields["input_fall_volts"] = spice_number(t.input_fall * vdd);
        fields["cell_rise_trigger"] = arc.positive_unate ? "rise" : "fall";
        fields["cell_fall_trigger"] = arc.positive_unate ? "fall" : "rise";
        return fields;
    }

    if (arc.data_pin.empty() || (arc.disabled_level != 0 && arc.disabled_level != 1))
        throw Error(fmt::format("{}: a three-state arc needs its data pin and disabled level", arc_name(cell, arc)));
    const bool input_rises = arc_input_rises(arc);
    const std::string disabled_node = arc.disabled_level ? "hi" : "lo";
    auto instance = [&](const std::string& name, const std::string& data, const std::string& enable,
                        const std::string& output) {
        std::map<std::string, std::string> nodes = {{arc.data_pin, data}, {arc.related_pin, enable}, {arc.output, output}};
        return instance_line(name, cell, subckt_pins, nodes);
    };
    fields["input_volts"] = spice_number((input_rises ? t.input_rise : t.input_fall) * vdd);

    if (arc.kind == ArcKind::three_state_enable) {
        fields["t0"] = spice_number(enable_edge_start(method));
        fields["t_off"] = spice_number(method.start_time);
        fields["side"] = spice_number(method.side_ramp);
        fields["data_gap"] = spice_number(method.enable_data_gap);
        fields["hold_time"] = spice_number(method.enable_hold_time);
        fields["hold_resistance"] = spice_number(method.hold_resistance);
        fields["enable_start"] = spice_number(level_volts(arc.disabled_level, vdd));
        fields["enable_end"] = spice_number(level_volts(1 - arc.disabled_level, vdd));
        fields["enable_edge"] = input_rises ? "rise" : "fall";
        fields["instance_rise"] = instance("XR", "dr", "en", "zr");
        fields["instance_fall"] = instance("XF", "df", "en", "zf");
        return fields;
    }

    fields["disable_start"] = spice_number(level_volts(1 - arc.disabled_level, vdd));
    fields["disable_end"] = spice_number(level_volts(arc.disabled_level, vdd));
    fields["disable_edge"] = input_rises ? "rise" : "fall";
    fields["pull_resistance"] = spice_number(method.pull_resistance);
    fields["move_fraction"] = spice_number(method.move_fraction);
    fields["instance_low"] = instance("XH0", "lo", "en", "z0");
    fields["instance_high"] = instance("XH1", "hi", "en", "z1");
    fields["instance_pull_low"] = instance("XP0", "lo", disabled_node, "p0");
    fields["instance_pull_high"] = instance("XP1", "hi", disabled_node, "p1");
    return fields;
}

std::string render_arc_deck(const fs::path& decks_folder, const CornerSetup& setup, const Method& method,
                            const std::string& cell, const std::vector<std::string>& subckt_pins,
                            const ArcSpec& arc, const std::vector<Point>& points,
                            const std::vector<double>& gaps, const std::vector<double>& steps)
{
    if (points.empty() || points.size() != gaps.size() || points.size() != steps.size())
        throw Error(fmt::format("{}: {} points, {} settle times and {} steps", arc_name(cell, arc), points.size(),
                                gaps.size(), steps.size()));

    const kit::Thresholds& t = setup.header.thresholds;
    std::map<std::string, std::string> fields = arc_fields(setup, method, cell, subckt_pins, arc);
    std::vector<double> loads, stops;

    std::vector<double> settle;
    for (double gap : gaps)
        settle.push_back(whole_steps(gap, method.time_step));
    for (std::size_t k = 0; k < points.size(); ++k) {
        if (!(points[k].second > 0))
            throw Error(fmt::format("{}: load {} F is not positive", arc_name(cell, arc), points[k].second));
        loads.push_back(points[k].second);
    }

    if (arc.kind == ArcKind::combinational) {
        std::vector<double> ramp_rises, ramp_falls;
        for (std::size_t k = 0; k < points.size(); ++k) {
            ramp_rises.push_back(ramp_for_edge(points[k].first, true, t));
            ramp_falls.push_back(ramp_for_edge(points[k].first, false, t));
            stops.push_back(whole_steps(method.start_time + ramp_rises[k] + settle[k] + ramp_falls[k] + settle[k],
                                        method.time_step));
        }
        fields["ramp_rises"] = join_numbers(ramp_rises);
        fields["ramp_falls"] = join_numbers(ramp_falls);
        fields["gaps"] = join_numbers(settle);
    } else {
        const bool input_rises = arc_input_rises(arc);
        const double edge_start =
            arc.kind == ArcKind::three_state_enable ? enable_edge_start(method) : method.start_time;
        std::vector<double> ramps;
        for (std::size_t k = 0; k < points.size(); ++k) {
            ramps.push_back(ramp_for_edge(points[k].first, input_rises, t));
            stops.push_back(whole_steps(edge_start + ramps[k] + settle[k], method.time_step));
        }
        fields["ramps"] = join_numbers(ramps);
    }
    for (double step : steps)
        if (!(step >= method.time_step))
            throw Error(fmt::format("{}: internal step {} s is below {} s", arc_name(cell, arc), step, method.time_step));
    fields["loads"] = join_numbers(loads);
    fields["stops"] = join_numbers(stops);
    fields["steps"] = join_numbers(steps);
    fields["count"] = std::to_string(points.size());

    return spice::DeckTemplate::load(decks_folder / template_name(arc.kind)).render(fields);
}

Characteriser::Characteriser(const kit::Kit& kit, CornerSetup setup, spice::Runner& runner, fs::path decks_folder,
                             Method method)
    : kit_(kit), setup_(std::move(setup)), runner_(runner), decks_folder_(std::move(decks_folder)),
      method_(method)
{
}

std::vector<Sample> Characteriser::simulate(const CellSpec& spec, const ArcSpec& arc,
                                            const std::vector<std::string>& subckt_pins,
                                            const std::vector<Point>& points, const std::vector<double>& gaps,
                                            const std::vector<double>& steps, const std::string& tag)
{
    // decks of at most points_per_deck points, so that the pool has work for every core
    const std::size_t jobs = std::max<std::size_t>(1, runner_.jobs());
    std::size_t chunk = (points.size() + jobs - 1) / jobs;
    chunk = std::clamp<std::size_t>(chunk, 1, method_.points_per_deck);

    std::vector<spice::RunRequest> requests;
    std::string base = arc_name(spec.name, arc);
    std::replace(base.begin(), base.end(), '/', '.');
    for (std::size_t first = 0; first < points.size(); first += chunk) {
        const std::size_t last = std::min(points.size(), first + chunk);
        std::vector<Point> part(points.begin() + first, points.begin() + last);
        std::vector<double> part_gaps(gaps.begin() + first, gaps.begin() + last);
        std::vector<double> part_steps(steps.begin() + first, steps.begin() + last);
        spice::RunRequest request;
        request.name = fmt::format("{}.{}.{}.{}", setup_.corner.name, base, tag, requests.size());
        request.deck_text = render_arc_deck(decks_folder_, setup_, method_, spec.name, subckt_pins, arc, part, part_gaps,
                                             part_steps);
        request.measures = arc_measures(arc.kind);
        request.points = part.size();
        requests.push_back(std::move(request));
    }

    std::vector<spice::RunResult> results = runner_.run(requests);
    std::vector<Sample> samples;
    for (const auto& result : results)
        for (const auto& raw : result.points)
            samples.push_back(arc_sample(arc.kind, raw, setup_.header.thresholds));
    if (samples.size() != points.size())
        throw Error(fmt::format("{}: {} samples for {} points", base, samples.size(), points.size()));
    return samples;
}

ArcResult Characteriser::characterise_arc(const CellSpec& spec, const ArcSpec& arc,
                                          const std::vector<std::string>& subckt_pins)
{
    ArcResult result;
    result.cell = spec.name;
    result.arc = arc;

    // seed axes from the kit's index values
    const kit::KitIndex index = kit::read_kit_index(kit_.cell_liberty(setup_.corner), spec.name, arc.output,
                                                    arc.related_pin, kind_name(arc.kind));
    std::vector<double> slews, loads;
    for (double value : index.index_1)
        slews.push_back(value * setup_.header.time_unit);
    for (double value : index.index_2)
        loads.push_back(value * setup_.header.capacitance_unit);
    if (slews.size() < 2 || loads.size() < 2)
        throw Error(fmt::format("{}: the kit's index has fewer than two points", arc_name(spec.name, arc)));

    // calibration at the four corners of the seed grid
    const std::vector<Point> corners = {{slews.front(), loads.front()}, {slews.front(), loads.back()},
                                        {slews.back(), loads.front()}, {slews.back(), loads.back()}};
    const std::vector<Sample> measured =
        simulate(spec, arc, subckt_pins, corners, std::vector<double>(4, method_.calibration_gap),
                 std::vector<double>(4, method_.time_step), "calibration");
    Calibration& calibration = result.calibration;
    calibration.slew_low = slews.front();
    calibration.slew_high = slews.back();
    calibration.load_low = loads.front();
    calibration.load_high = loads.back();
    if (arc.kind == ArcKind::three_state_disable)
        calibration.pull_resistance = method_.pull_resistance;
    calibration.edge_low = sample_edge(arc.kind, measured[0], method_.pull_resistance, loads.front());
    calibration.edge_high = sample_edge(arc.kind, measured[1], method_.pull_resistance, loads.back());
    calibration.fast_delay_low = sample_delay(arc.kind, measured[0]);
    calibration.fast_delay_high = sample_delay(arc.kind, measured[1]);
    calibration.delay_low = sample_delay(arc.kind, measured[2]);
    calibration.delay_high = sample_delay(arc.kind, measured[3]);

    std::size_t round = 0;
    Simulator simulator = [&](const std::vector<Point>& points) {
        std::vector<double> gaps, steps;
        for (const auto& point : points) {
            gaps.push_back(calibration.settle(point.first, point.second, method_.settle_factor));
            steps.push_back(calibration.step(point.second, method_));
        }
        return simulate(spec, arc, subckt_pins, points, gaps, steps, fmt::format("round{}", round++));
    };

    std::map<std::string, Target> targets;
    for (const auto& name : arc_tables(arc.kind))
        targets[name] = method_.delay_target;

    result.grid = refine(slews, loads, simulator, targets, method_.axis_cap);
    return result;
}

std::string render_capacitance_deck(const fs::path& decks_folder, const CornerSetup& setup, const Method& method,
                                    const CellSpec& spec, const std::vector<std::string>& subckt_pins,
                                    const CapacitanceSpec& pin, double slew, double gap)
{
    const double vdd = setup.vdd;
    std::map<std::string, std::string> nodes;
    std::map<std::string, std::string> fields;
    fields["side_sources"] = side_sources(pin.side_levels, vdd, nodes);
    nodes[pin.pin] = "pin";
    for (const auto& output : spec.outputs)
        if (!nodes.count(output.pin))
            nodes[output.pin] = "open_" + output.pin;
    fields["instance"] = instance_line("X1", spec.name, subckt_pins, nodes);
    fields["arc"] = fmt::format("{}/{}", spec.name, pin.pin);
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["vdd"] = spice_number(vdd);
    fields["t0"] = spice_number(method.start_time);
    fields["step"] = spice_number(method.time_step);
    fields["tran"] = tran_field();

    // one ramp for both edges, the rising one by the rise thresholds
    const double ramp = ramp_for_edge(slew, true, setup.header.thresholds);
    const double settle = whole_steps(gap, method.time_step);
    fields["ramps"] = spice_number(ramp);
    fields["gaps"] = spice_number(settle);
    fields["stops"] = spice_number(whole_steps(method.start_time + 2 * ramp + 2 * settle, method.time_step));
    fields["count"] = "1";
    return spice::DeckTemplate::load(decks_folder / "pin_capacitance.sp.in").render(fields);
}

CapacitanceResult capacitance_from_charges(const std::string& cell, const std::string& pin,
                                           const spice::PointResult& raw, double vdd)
{
    auto get = [&](const std::string& name) {
        auto found = raw.find(name);
        if (found == raw.end())
            throw Error(fmt::format("{}/{}: measure {} is missing", cell, pin, name));
        return found->second;
    };
    CapacitanceResult result;
    result.pin = pin;
    // the source delivers charge into the pin on the rising edge and takes it back on the falling one
    result.rise = -get("charge_rise") / vdd;
    result.fall = get("charge_fall") / vdd;
    if (!(result.rise > 0) || !(result.fall > 0))
        throw Error(fmt::format("{}/{}: capacitance {} F rising, {} F falling is not positive", cell, pin,
                                result.rise, result.fall));
    return result;
}

CapacitanceResult Characteriser::measure_capacitance(const CellSpec& spec, const CapacitanceSpec& pin,
                                                     const std::vector<std::string>& subckt_pins, double slew,
                                                     double gap)
{
    spice::RunRequest request;
    request.name = fmt::format("{}.{}.{}.capacitance", setup_.corner.name, spec.name, pin.pin);
    request.deck_text = render_capacitance_deck(decks_folder_, setup_, method_, spec, subckt_pins, pin, slew, gap);
    request.measures = {"charge_rise", "charge_fall"};
    request.points = 1;
    return capacitance_from_charges(spec.name, pin.pin, runner_.run({request}).at(0).points.at(0), setup_.vdd);
}

CellResult Characteriser::characterise(const CellSpec& spec)
{
    CellResult result;
    result.cell = spec.name;
    result.area = kit::read_lef_area(kit_.cell_lef(), spec.name);
    const std::vector<std::string> subckt_pins = read_subckt_pins(kit_.cell_spice(), spec.name);

    for (const auto& arc : spec.arcs)
        result.arcs.push_back(characterise_arc(spec, arc, subckt_pins));

    // capacitance at the middle slew of the first arc's grid, settled as that arc at its least load
    const ArcResult& first = result.arcs.at(0);
    const std::vector<double>& slews = first.grid.tables.begin()->second.index_1;
    const double slew = slews[slews.size() / 2];
    const double gap = first.calibration.settle(slew, first.calibration.load_low, method_.settle_factor);
    for (const auto& pin : spec.capacitances)
        result.capacitances.push_back(measure_capacitance(spec, pin, subckt_pins, slew, gap));
    return result;
}

}  // namespace cibank::charlib
