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
    case ArcKind::rising_edge:
    case ArcKind::clear:
    case ArcKind::preset: return "clocked.sp.in";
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

// A time of the clocked deck: t0 plus settle times, ramps of the measured pin and fast ramps. It is
// written as a parameter expression in the sources and evaluated for the stop time.
struct Moment {
    double gaps = 0;
    int ramp_rises = 0, ramp_falls = 0, fasts = 0;

    std::string expression() const
    {
        std::string text = "t0";
        auto term = [&](double count, const char* name) {
            if (count == 1)
                text += fmt::format("+{}", name);
            else if (count != 0)
                text += fmt::format("+{:g}*{}", count, name);
        };
        term(gaps, "gap");
        term(ramp_rises, "ramp_rise");
        term(ramp_falls, "ramp_fall");
        term(fasts, "fast");
        return text;
    }

    double value(double t0, double gap, double ramp_rise, double ramp_fall, double fast) const
    {
        return t0 + gaps * gap + ramp_rises * ramp_rise + ramp_falls * ramp_fall + fasts * fast;
    }
};

enum class Ramp { fast, rise, fall };

// A piecewise-linear source whose edges start at moments of the timeline
struct Waveform {
    std::string source, node;
    int level = 0;
    std::string points;

    Waveform(std::string source_name, std::string node_name, int start)
        : source(std::move(source_name)), node(std::move(node_name)), level(start),
          points(fmt::format("0 {}", volts(start)))
    {
    }

    static std::string volts(int level) { return level ? "'vdd'" : "0"; }

    void move(const Moment& start, Ramp ramp, int to)
    {
        if (to == level)
            throw Error(fmt::format("source {} is at level {} already", source, to));
        const char* name = ramp == Ramp::fast ? "fast" : ramp == Ramp::rise ? "ramp_rise" : "ramp_fall";
        points += fmt::format(" '{0}' {1} '{0}+{2}' {3}", start.expression(), volts(level), name, volts(to));
        level = to;
    }

    std::string line() const { return fmt::format("{} {} 0 PWL({})", source, node, points); }
};

struct Timeline {
    Moment now;

    void pass(Ramp ramp)
    {
        if (ramp == Ramp::fast)
            ++now.fasts;
        else if (ramp == Ramp::rise)
            ++now.ramp_rises;
        else
            ++now.ramp_falls;
    }
    void wait(double gaps) { now.gaps += gaps; }
};

struct ClockedDeck {
    std::string sources, instances, load_capacitors, measures;
    Moment stop;
};

void check_level(int level, const std::string& what, const std::string& arc)
{
    if (level != 0 && level != 1)
        throw Error(fmt::format("{}: {} {} is neither 0 nor 1", arc, what, level));
}

void check_clocked(const std::string& cell, const ArcSpec& arc)
{
    const std::string name = arc_name(cell, arc);
    if (arc.clock_pin.empty() || arc.side_states.empty())
        throw Error(fmt::format("{}: a clocked arc needs its clock pin and at least one side state", name));
    if (arc.kind == ArcKind::rising_edge && arc.related_pin != arc.clock_pin)
        throw Error(fmt::format("{}: a rising_edge arc is related to its clock pin {}", name, arc.clock_pin));
    if (arc.kind != ArcKind::rising_edge && (arc.reset_pin.empty() || arc.related_pin != arc.reset_pin))
        throw Error(fmt::format("{}: a clear or preset arc is related to its reset pin", name));
    if ((arc.kind == ArcKind::clear && arc.inverted_output) || (arc.kind == ArcKind::preset && !arc.inverted_output))
        throw Error(fmt::format("{}: a clear arc drives the true output and a preset arc the complement", name));
    for (const auto& state : arc.side_states) {
        if (state.data_pin.empty())
            throw Error(fmt::format("{}: a side state has no data pin", name));
        for (const auto& [pin, level] : state.held)
            check_level(level, "held level of " + pin, name);
        if (arc.kind != ArcKind::rising_edge) {
            check_level(state.clock_level, "clock level", name);
            check_level(state.data_level, "data level", name);
        }
    }
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Power-up comes from the reset, held asserted from time 0, or for a latch from the gate held open
// with the data at 0. A rising_edge deck then stores 1 and 0 with two measured clock edges. A clear
// or preset deck stores 1 with a fast clock edge, moves the clock and the data to the levels of
// each side state and then lets the measured reset fall.
ClockedDeck compose_clocked(const CornerSetup& setup, const std::string& cell,
                            const std::vector<std::string>& subckt_pins, const ArcSpec& arc)
{
    check_clocked(cell, arc);
    const double vdd = setup.vdd;
    const kit::Thresholds& t = setup.header.thresholds;
    const CellSpec& spec = find_cell_spec(cell);

    ClockedDeck deck;
    Timeline timeline;
    std::vector<Waveform> waveforms;
    std::vector<std::map<std::string, std::string>> nodes(arc.side_states.size());

    // held pins, outputs
    for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
        for (const auto& [pin, level] : arc.side_states[k].held)
            nodes[k][pin] = level ? "hi" : "lo";
        for (const auto& output : spec.outputs)
            nodes[k][output.pin] = output.pin == arc.output ? fmt::format("out{}", k)
                                                            : fmt::format("open{}_{}", k, lower(output.pin));
    }

    const std::string output_rise = spice_number(t.output_rise * vdd);
    const std::string output_fall = spice_number(t.output_fall * vdd);
    auto transition_measure = [&](const std::string& table, std::size_t k) {
        const bool rise = table == "rise_transition";
        return fmt::format("  meas tran {0}_{1} trig v(out{1}) val={2} {3}=1 targ v(out{1}) val={4} {3}=1\n", table, k,
                           spice_number((rise ? t.slew_lower_rise : t.slew_upper_fall) * vdd),
                           rise ? "rise" : "fall",
                           spice_number((rise ? t.slew_upper_rise : t.slew_lower_fall) * vdd));
    };

    if (arc.kind == ArcKind::rising_edge) {
        Waveform clock("VCLOCK", "clock", arc.reset_pin.empty() ? 1 : 0);
        Waveform data("VDATA", "data", 0);
        Waveform reset("VRESET", "reset", 0);

        // power-up
        if (!arc.reset_pin.empty()) {
            reset.move(timeline.now, Ramp::fast, 1);
            timeline.pass(Ramp::fast);
        } else {
            clock.move(timeline.now, Ramp::fall, 0);
            timeline.pass(Ramp::fall);
        }

        // store 1, then 0
        for (int stored : {1, 0}) {
            if (stored == 0) {
                clock.move(timeline.now, Ramp::fall, 0);
                timeline.pass(Ramp::fall);
            }
            timeline.wait(0.5);
            data.move(timeline.now, Ramp::fast, stored);
            timeline.pass(Ramp::fast);
            timeline.wait(0.5);
            clock.move(timeline.now, Ramp::rise, 1);
            timeline.pass(Ramp::rise);
            timeline.wait(1);
        }

        waveforms.push_back(clock);
        waveforms.push_back(data);
        if (!arc.reset_pin.empty())
            waveforms.push_back(reset);
        for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
            nodes[k][arc.clock_pin] = "clock";
            nodes[k][arc.side_states[k].data_pin] = "data";
            if (!arc.reset_pin.empty())
                nodes[k][arc.reset_pin] = "reset";
        }

        const std::string input = spice_number(t.input_rise * vdd);
        for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
            for (int edge : {1, 2}) {
                const bool output_rises = (edge == 1) != arc.inverted_output;
                deck.measures += fmt::format("  meas tran {0}_{1} trig v(clock) val={2} rise={3} targ v(out{1}) val={4} {5}=1\n",
                                             output_rises ? "cell_rise" : "cell_fall", k, input, edge,
                                             output_rises ? output_rise : output_fall, output_rises ? "rise" : "fall");
            }
            deck.measures += transition_measure("rise_transition", k);
            deck.measures += transition_measure("fall_transition", k);
        }
    } else {
        Waveform reset("VRESET", "reset", 0);
        std::vector<Waveform> clock_sources, data_sources;
        for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
            clock_sources.emplace_back(fmt::format("VCLOCK{}", k), fmt::format("clock{}", k), 0);
            data_sources.emplace_back(fmt::format("VDATA{}", k), fmt::format("data{}", k), 0);
        }

        // release the reset and store 1
        reset.move(timeline.now, Ramp::fast, 1);
        timeline.pass(Ramp::fast);
        timeline.wait(0.5);
        for (auto& data : data_sources)
            data.move(timeline.now, Ramp::fast, 1);
        timeline.pass(Ramp::fast);
        timeline.wait(0.5);
        for (auto& clock : clock_sources)
            clock.move(timeline.now, Ramp::fast, 1);
        timeline.pass(Ramp::fast);
        timeline.wait(1);

        // side state
        for (std::size_t k = 0; k < clock_sources.size(); ++k)
            if (arc.side_states[k].clock_level == 0)
                clock_sources[k].move(timeline.now, Ramp::fast, 0);
        timeline.pass(Ramp::fast);
        timeline.wait(0.5);
        for (std::size_t k = 0; k < data_sources.size(); ++k)
            if (arc.side_states[k].data_level == 0)
                data_sources[k].move(timeline.now, Ramp::fast, 0);
        timeline.pass(Ramp::fast);
        timeline.wait(0.5);

        // measured reset edge
        reset.move(timeline.now, Ramp::fall, 0);
        timeline.pass(Ramp::fall);
        timeline.wait(1);

        waveforms.push_back(reset);
        for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
            waveforms.push_back(clock_sources[k]);
            waveforms.push_back(data_sources[k]);
            nodes[k][arc.clock_pin] = clock_sources[k].node;
            nodes[k][arc.side_states[k].data_pin] = data_sources[k].node;
            nodes[k][arc.reset_pin] = "reset";
        }

        const bool output_rises = arc.kind == ArcKind::preset;
        const std::string input = spice_number(t.input_fall * vdd);
        for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
            deck.measures += fmt::format("  meas tran {0}_{1} trig v(reset) val={2} fall=1 targ v(out{1}) val={3} {4}=1\n",
                                         output_rises ? "cell_rise" : "cell_fall", k, input,
                                         output_rises ? output_rise : output_fall, output_rises ? "rise" : "fall");
            deck.measures += transition_measure(output_rises ? "rise_transition" : "fall_transition", k);
        }
    }

    for (const auto& waveform : waveforms)
        deck.sources += waveform.line() + "\n";
    for (std::size_t k = 0; k < arc.side_states.size(); ++k) {
        deck.instances += instance_line(fmt::format("X{}", k), cell, subckt_pins, nodes[k]) + "\n";
        deck.load_capacitors += fmt::format("CL{0} out{0} 0 'cload'\n", k);
    }
    for (std::string* text : {&deck.sources, &deck.instances, &deck.load_capacitors, &deck.measures})
        if (!text->empty())
            text->pop_back();
    deck.stop = timeline.now;
    return deck;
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

namespace {

bool is_delay_table(const std::string& name)
{
    return name == "cell_rise" || name == "cell_fall";
}

}  // namespace

double sample_delay(ArcKind kind, const Sample& sample)
{
    double largest = 0;
    for (const auto& name : arc_tables(kind)) {
        if (!is_delay_table(name))
            continue;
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
    for (const auto& name : arc_tables(kind)) {
        if (is_delay_table(name))
            continue;
        auto found = sample.find(name);
        if (found == sample.end())
            throw Error(fmt::format("calibration sample of a {} arc has no {}", kind_name(kind), name));
        if (!(found->second > 0))
            throw Error(fmt::format("calibration {} of {} s is not positive", name, found->second));
        fastest = std::min(fastest, found->second);
    }
    return fastest;
}

std::size_t deck_size(std::size_t points, const Method& method)
{
    if (method.decks_per_round == 0 || method.points_per_deck == 0)
        throw Error("the method allows no deck or no point in a deck");
    const std::size_t size = (points + method.decks_per_round - 1) / method.decks_per_round;
    return std::clamp<std::size_t>(size, 1, method.points_per_deck);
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

std::vector<std::string> arc_tables(ArcKind kind)
{
    if (kind == ArcKind::clear)
        return {"cell_fall", "fall_transition"};
    if (kind == ArcKind::preset)
        return {"cell_rise", "rise_transition"};
    return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
}

std::vector<std::string> arc_measures(const ArcSpec& arc)
{
    if (arc.kind == ArcKind::three_state_disable)
        return {"held_low",  "held_high", "moved_low",      "moved_high",
                "pull_low",  "pull_high", "transition_low", "transition_high"};
    if (!is_clocked(arc.kind))
        return {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    if (arc.side_states.empty())
        throw Error(fmt::format("a {} arc has no side state", kind_name(arc.kind)));
    std::vector<std::string> names;
    for (std::size_t k = 0; k < arc.side_states.size(); ++k)
        for (const auto& table : arc_tables(arc.kind))
            names.push_back(fmt::format("{}_{}", table, k));
    return names;
}

Sample arc_sample(const ArcSpec& arc, const spice::PointResult& raw, const kit::Thresholds& thresholds)
{
    auto get = [&](const std::string& name) {
        auto found = raw.find(name);
        if (found == raw.end())
            throw Error(fmt::format("measure {} is missing", name));
        return found->second;
    };

    Sample sample;
    if (arc.kind == ArcKind::three_state_disable) {
        // 0 to Z is Liberty's cell_rise of a disable arc, 1 to Z its cell_fall
        sample["cell_rise"] = get("moved_low") - get("pull_low");
        sample["cell_fall"] = get("moved_high") - get("pull_high");
        sample["rise_transition"] = get("transition_low");
        sample["fall_transition"] = get("transition_high");
    } else if (is_clocked(arc.kind)) {
        // the slowest side state of each table
        if (arc.side_states.empty())
            throw Error(fmt::format("a {} arc has no side state", kind_name(arc.kind)));
        for (const auto& table : arc_tables(arc.kind)) {
            double slowest = get(table + "_0");
            for (std::size_t k = 1; k < arc.side_states.size(); ++k)
                slowest = std::max(slowest, get(fmt::format("{}_{}", table, k)));
            sample[table] = slowest;
        }
    } else {
        for (const auto& table : arc_tables(arc.kind))
            sample[table] = get(table);
    }

    for (const char* name : {"rise_transition", "fall_transition"}) {
        auto found = sample.find(name);
        if (found == sample.end())
            continue;
        found->second /= thresholds.slew_derate;
        if (!(found->second > 0))
            throw Error("a measured transition is not positive");
    }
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

    // a clocked deck has its thresholds in its composed measures
    if (is_clocked(arc.kind)) {
        const ClockedDeck deck = compose_clocked(setup, cell, subckt_pins, arc);
        fields["fast"] = spice_number(method.side_ramp);
        fields["sources"] = deck.sources;
        fields["instances"] = deck.instances;
        fields["load_capacitors"] = deck.load_capacitors;
        fields["measures"] = deck.measures;
        return fields;
    }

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

    if (is_clocked(arc.kind)) {
        if (!(method.side_ramp > 0))
            throw Error(fmt::format("{}: side ramp {} s is not positive", arc_name(cell, arc), method.side_ramp));
        const Moment stop = compose_clocked(setup, cell, subckt_pins, arc).stop;
        std::vector<double> ramp_rises, ramp_falls;
        for (std::size_t k = 0; k < points.size(); ++k) {
            ramp_rises.push_back(ramp_for_edge(points[k].first, true, t));
            ramp_falls.push_back(ramp_for_edge(points[k].first, false, t));
            stops.push_back(whole_steps(
                stop.value(method.start_time, settle[k], ramp_rises[k], ramp_falls[k], method.side_ramp),
                method.time_step));
        }
        fields["ramp_rises"] = join_numbers(ramp_rises);
        fields["ramp_falls"] = join_numbers(ramp_falls);
        fields["gaps"] = join_numbers(settle);
    } else if (arc.kind == ArcKind::combinational) {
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
    const std::size_t chunk = deck_size(points.size(), method_);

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
        request.measures = arc_measures(arc);
        request.points = part.size();
        requests.push_back(std::move(request));
    }

    std::vector<spice::RunResult> results = runner_.run(requests);
    std::vector<Sample> samples;
    for (const auto& result : results)
        for (const auto& raw : result.points)
            samples.push_back(arc_sample(arc, raw, setup_.header.thresholds));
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
                                                    arc.related_pin, kit_timing_type(arc));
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
                 std::vector<double>(4, method_.calibration_step), "calibration");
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
    const std::string name = fmt::format("{}/{}", spec.name, pin.pin);
    if (pin.pin_start != 0 && pin.pin_start != 1)
        throw Error(fmt::format("{}: pin start level {} is neither 0 nor 1", name, pin.pin_start));

    // one ramp for both edges, the rising one by the rise thresholds
    const double ramp = ramp_for_edge(slew, true, setup.header.thresholds);
    const double settle = whole_steps(gap, method.time_step);

    // a side pin with a start level is released at start_time, and the pin's edges wait a settle time
    std::map<std::string, std::string> nodes;
    std::string sources;
    double t0 = method.start_time;
    if (!pin.start_levels.empty())
        t0 = whole_steps(method.start_time + method.side_ramp + settle, method.time_step);
    for (const auto& [side, level] : pin.side_levels) {
        const std::string node = "side_" + lower(side);
        const std::string held = spice_number(level_volts(level, vdd));
        auto start = pin.start_levels.find(side);
        if (start == pin.start_levels.end()) {
            sources += fmt::format("VSIDE_{} {} 0 {}\n", side, node, held);
        } else {
            if (start->second == level)
                throw Error(fmt::format("{}: side pin {} starts at its held level", name, side));
            sources += fmt::format("VSIDE_{0} {1} 0 PWL(0 {2} {3} {2} {4} {5})\n", side, node,
                                   spice_number(level_volts(start->second, vdd)), spice_number(method.start_time),
                                   spice_number(method.start_time + method.side_ramp), held);
        }
        nodes[side] = node;
    }
    for (const auto& [side, level] : pin.start_levels)
        if (!pin.side_levels.count(side))
            throw Error(fmt::format("{}: side pin {} has a start level and no held level", name, side));
    if (!sources.empty())
        sources.pop_back();

    std::map<std::string, std::string> fields;
    fields["side_sources"] = sources;
    nodes[pin.pin] = "pin";
    for (const auto& output : spec.outputs)
        if (!nodes.count(output.pin))
            nodes[output.pin] = "open_" + output.pin;
    fields["instance"] = instance_line("X1", spec.name, subckt_pins, nodes);
    fields["arc"] = name;
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["vdd"] = spice_number(vdd);
    fields["t0"] = spice_number(t0);
    fields["step"] = spice_number(method.time_step);
    fields["tran"] = tran_field();
    fields["pin_start"] = spice_number(level_volts(pin.pin_start, vdd));
    fields["pin_end"] = spice_number(level_volts(1 - pin.pin_start, vdd));

    const double first_end = t0 + ramp + settle;
    const double stop = whole_steps(t0 + 2 * ramp + 2 * settle, method.time_step);
    const std::string first_from = spice_number(t0), first_to = spice_number(first_end);
    const std::string second_from = spice_number(first_end), second_to = spice_number(stop);
    fields["rise_from"] = pin.pin_start == 0 ? first_from : second_from;
    fields["rise_to"] = pin.pin_start == 0 ? first_to : second_to;
    fields["fall_from"] = pin.pin_start == 0 ? second_from : first_from;
    fields["fall_to"] = pin.pin_start == 0 ? second_to : first_to;
    fields["ramps"] = spice_number(ramp);
    fields["gaps"] = spice_number(settle);
    fields["stops"] = spice_number(stop);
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
