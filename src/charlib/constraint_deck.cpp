// Every instance has its own sources. A pin with a test edge gets a PWL whose edge times the
// deck's control block rewrites with alter before each trial; a pulse pin is the lower (high
// pulse) or higher (low pulse) of two such ramps, so that a pulse narrower than its ramps is a
// triangle with the same threshold crossings.
#include "charlib/constraint_deck.h"

#include <algorithm>
#include <cctype>
#include <cmath>

#include <fmt/format.h>

#include "spice/transient.h"
#include "spice/deck.h"

namespace cibank::charlib {

namespace {

using spice::spice_number;

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string join(const std::vector<std::string>& lines, const std::string& separator = "\n")
{
    std::string text;
    for (const auto& line : lines) {
        if (!text.empty())
            text += separator;
        text += line;
    }
    return text;
}

// compose reads "values -1 -2" as one expression, -3, so every entry stands in parentheses
std::string compose_list(const std::vector<double>& values)
{
    std::vector<std::string> words;
    for (double value : values)
        words.push_back("(" + spice_number(value) + ")");
    return join(words, " ");
}

double edge_ramp(double slew, bool rising, const kit::Thresholds& t)
{
    return rising ? ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate)
                  : ramp_time(slew, t.slew_lower_fall, t.slew_upper_fall, t.slew_derate);
}

// share of a full-swing ramp at which it crosses the input threshold
double input_fraction(bool rising, const kit::Thresholds& t)
{
    return rising ? t.input_rise : 1 - t.input_fall;
}

double output_volts(bool rising, const CornerSetup& setup)
{
    return (rising ? setup.header.thresholds.output_rise : setup.header.thresholds.output_fall) * setup.vdd;
}

// One corner of a PWL wave. The corners of a test edge hold control-block expansions such as
// $&t_con, so that each trial can move them.
struct PwlPoint {
    std::string time;
    double volts;
};

// the level at t = 0 and the power-up edges
std::vector<PwlPoint> prep_corners(const PinWave& wave, const DeckSetup& deck, double prep_ramp)
{
    const ConstraintMethod& method = *deck.method;
    const double vdd = deck.setup->vdd;
    std::vector<PwlPoint> corners = {{"0", wave.initial * vdd}};
    int level = wave.initial;
    for (const auto& [slot, next] : wave.prep) {
        const double start = method.prep_offset + static_cast<double>(slot) * method.prep_interval;
        corners.push_back({spice_number(start), level * vdd});
        corners.push_back({spice_number(start + prep_ramp), next * vdd});
        level = next;
    }
    return corners;
}

std::string pwl_text(const std::vector<PwlPoint>& corners, bool bracketed)
{
    std::vector<std::string> words;
    for (const PwlPoint& corner : corners) {
        words.push_back(corner.time);
        words.push_back(spice_number(corner.volts));
    }
    return bracketed ? "[ " + join(words, " ") + " ]" : "PWL(" + join(words, " ") + ")";
}

// The pin node keeps the near capacitance, so the push-out reference and the judging stay at the pin
void netlist_pi(std::vector<std::string>& netlist, const std::string& name, const std::string& output,
                std::size_t k, const std::string& node, const PiLoad& pi)
{
    for (double value : {pi.near, pi.resistance, pi.far})
        if (!std::isfinite(value) || value < 0)
            throw Error(fmt::format("{}: pi load of output {} has the value {}, every part must be finite and "
                                    "not negative", name, output, value));
    if (!(pi.near + pi.far > 0))
        throw Error(fmt::format("{}: pi load of output {} has no capacitance", name, output));
    const std::string id = fmt::format("{}_{}", lower(output), k);
    if (!(pi.resistance > 0 && pi.far > 0)) {
        netlist.push_back(fmt::format("CL_{} {} 0 {}", id, node, spice_number(pi.near + pi.far)));
        return;
    }
    if (pi.near > 0)
        netlist.push_back(fmt::format("CL_{} {} 0 {}", id, node, spice_number(pi.near)));
    netlist.push_back(fmt::format("RW_{} {} far_{} {}", id, node, id, spice_number(pi.resistance)));
    netlist.push_back(fmt::format("CF_{} far_{} 0 {}", id, id, spice_number(pi.far)));
}

}  // namespace

bool judged_by_crossing(Rule rule)
{
    return rule == Rule::push_out || rule == Rule::pulse_height;
}

double reference_key(const ConstraintCase& c, const DeckPoint& point)
{
    return c.trigger_constrained ? point.constrained_slew : point.related_slew;
}

double ready_time(const ConstraintCase& c, const ConstraintMethod& method)
{
    return method.prep_offset + static_cast<double>(c.prep_slots) * method.prep_interval;
}

std::vector<std::string> constraint_deck_measures(const ConstraintCase& c, DeckMode mode)
{
    std::vector<std::string> names;
    if (mode == DeckMode::bisection) {
        names.push_back("value");
        for (std::size_t k = 0; k < c.instances.size(); ++k)
            names.push_back(fmt::format("reference{}", k));
        names.push_back("trials");
        names.push_back("widenings");
    } else {
        names.push_back("pass");
        for (std::size_t k = 0; k < c.instances.size(); ++k)
            names.push_back(fmt::format("crossing{}", k));
    }
    names.push_back("aborts");
    return names;
}

std::string render_constraint_deck(const std::filesystem::path& decks_folder, const DeckSetup& deck, DeckMode mode,
                                   const std::vector<DeckPoint>& points,
                                   const std::vector<std::pair<double, double>>& history)
{
    if (deck.setup == nullptr || deck.method == nullptr || deck.sequence == nullptr)
        throw Error("a constraint deck needs its corner, method and sequence");
    const CornerSetup& setup = *deck.setup;
    const ConstraintMethod& method = *deck.method;
    const ConstraintCase& c = *deck.sequence;
    const kit::Thresholds& t = setup.header.thresholds;
    const double vdd = setup.vdd;
    const std::string name = c.name();

    if (points.empty())
        throw Error(fmt::format("{}: a deck without points", name));
    if (history.size() > 2)
        throw Error(fmt::format("{}: a seed history of {} points, at most two are kept", name, history.size()));
    if (mode == DeckMode::bisection && !points.front().seed_given && history.empty())
        throw Error(fmt::format("{}: the first point has neither a seed nor a point before it", name));
    for (const DeckPoint& point : points) {
        if (!(point.step > 0) || !std::isfinite(point.step))
            throw Error(fmt::format("{}: step limit {} s is not positive", name, point.step));
        if (c.pulse && point.constrained_slew != point.related_slew)
            throw Error(fmt::format("{}: a pulse's two edges have one slew", name));
    }
    if (!(deck.prep_slew > 0))
        throw Error(fmt::format("{}: power-up slew {} s is not positive", name, deck.prep_slew));

    const double prep_ramp = edge_ramp(deck.prep_slew, true, t);
    if (!(prep_ramp < method.prep_interval))
        throw Error(fmt::format("{}: power-up ramp {} s does not fit the interval {} s", name, prep_ramp,
                                method.prep_interval));
    const double t_ready = ready_time(c, method);

    // netlist
    std::vector<std::string> netlist, alters, state, reference_measures, limits, judges, fixed_measures,
        reference_prints, fixed_prints;
    std::vector<std::string> outputs;
    for (const std::string& pin : deck.subckt_pins) {
        if (pin == "VDD" || pin == "VSS")
            continue;
        const bool input = std::any_of(c.instances.front().pins.begin(), c.instances.front().pins.end(),
                                       [&](const PinWave& wave) { return wave.pin == pin; });
        if (!input)
            outputs.push_back(pin);
    }
    std::vector<std::string> inputs;
    for (const PinWave& wave : c.instances.front().pins)
        inputs.push_back(wave.pin);
    check_case(c, inputs);

    // netlist edge times, valid until the first alter replaces them
    const std::string placeholder_start = spice_number(t_ready);
    const std::string placeholder_end = spice_number(t_ready + prep_ramp);
    const std::string placeholder_late = spice_number(t_ready + 2 * prep_ramp);
    for (std::size_t k = 0; k < c.instances.size(); ++k) {
        const CaseInstance& instance = c.instances[k];
        std::map<std::string, std::string> nodes;
        for (const PinWave& wave : instance.pins) {
            const std::string id = fmt::format("{}_{}", lower(wave.pin), k);
            const std::string node = "in_" + id;
            nodes[wave.pin] = node;
            const int before = wave.level_after_prep();
            const std::vector<PwlPoint> base = prep_corners(wave, deck, prep_ramp);

            auto test_corners = [&](const std::string& start, const std::string& end, int from) {
                std::vector<PwlPoint> corners = base;
                corners.push_back({start, from * vdd});
                corners.push_back({end, (1 - from) * vdd});
                return corners;
            };

            if (c.pulse && wave.pin == c.pin) {
                const int trail_from = c.constrained_rises ? 1 : 0;
                std::vector<PwlPoint> trail = {{"0", trail_from * vdd}};
                auto trail_corners = [&](const std::string& start, const std::string& end) {
                    std::vector<PwlPoint> corners = trail;
                    corners.push_back({start, trail_from * vdd});
                    corners.push_back({end, (1 - trail_from) * vdd});
                    return corners;
                };
                netlist.push_back(fmt::format("VLEAD_{} lead_{} 0 {}", id, id,
                                              pwl_text(test_corners(placeholder_start, placeholder_end, before), false)));
                netlist.push_back(fmt::format("VTRAIL_{} trail_{} 0 {}", id, id,
                                              pwl_text(trail_corners(placeholder_end, placeholder_late), false)));
                netlist.push_back(fmt::format("BIN_{} {} 0 V={}(v(lead_{}), v(trail_{}))", id, node,
                                              c.constrained_rises ? "min" : "max", id, id));
                alters.push_back(fmt::format("alter @vlead_{}[pwl] = {}", id,
                                             pwl_text(test_corners("$&t_con", "$&t_con_end", before), true)));
                alters.push_back(fmt::format("alter @vtrail_{}[pwl] = {}", id,
                                             pwl_text(trail_corners("$&t_rel", "$&t_rel_end"), true)));
            } else if (!c.pulse && (wave.pin == c.pin || wave.pin == c.related_pin)) {
                const bool constrained = wave.pin == c.pin;
                const std::string start = constrained ? "$&t_con" : "$&t_rel";
                const std::string end = constrained ? "$&t_con_end" : "$&t_rel_end";
                netlist.push_back(fmt::format("VIN_{} {} 0 {}", id, node,
                                              pwl_text(test_corners(placeholder_start, placeholder_end, before), false)));
                alters.push_back(fmt::format("alter @vin_{}[pwl] = {}", id, pwl_text(test_corners(start, end, before), true)));
            } else {
                netlist.push_back(fmt::format("VIN_{} {} 0 {}", id, node, pwl_text(base, false)));
            }
        }

        const std::string out = fmt::format("out_{}", k);
        for (const std::string& output : outputs) {
            const std::string node = output == instance.output ? out : fmt::format("{}_{}", lower(output), k);
            nodes[output] = node;
            const auto pi = deck.pi_loads.find(output);
            if (pi != deck.pi_loads.end()) {
                if (deck.loads.count(output))
                    throw Error(fmt::format("{}: output {} has both a capacitor and a pi load", name, output));
                netlist_pi(netlist, name, output, k, node, pi->second);
                continue;
            }
            const auto load = deck.loads.find(output);
            if (load == deck.loads.end() || !(load->second > 0))
                throw Error(fmt::format("{}: output {} has no positive load", name, output));
            netlist.push_back(fmt::format("CL_{}_{} {} 0 {}", lower(output), k, node, spice_number(load->second)));
        }
        if (!nodes.count(instance.output))
            throw Error(fmt::format("{}: {} is no output of {}", name, instance.output, c.cell));
        netlist.push_back(instance_line(fmt::format("X{}", k), c.cell, deck.subckt_pins, nodes));

        // reference trial: the output starts at its level and moves away from it
        const bool rising = instance.output_start == 0;
        const std::string threshold = spice_number(output_volts(rising, setup));
        const std::string start_volts = spice_number(instance.output_start * vdd);
        const std::string level_volts = spice_number(method.level_fraction * vdd);
        const std::string direction = rising ? "rise" : "fall";
        state.push_back(fmt::format("let reference{} = 0", k));
        state.push_back(fmt::format("let t_lim{} = 0", k));
        reference_measures.push_back(fmt::format("    meas tran m_start{} find v({}) at=$&t_ready", k, out));
        reference_measures.push_back(
            fmt::format("    meas tran m_ref{} when v({})={} {}=1 td=$&t_ready", k, out, threshold, direction));
        reference_measures.push_back(fmt::format("    let reference{} = m_ref{} - a_trig", k, k));
        reference_measures.push_back(fmt::format("    if abs(m_start{} - {}) gt {}", k, start_volts, level_volts));
        reference_measures.push_back(fmt::format(
            "      echo Error: point $&k reference trial, {} of instance {} is at $&m_start{} V and not {} V when the test edges start",
            instance.output, k, k, start_volts));
        reference_measures.push_back("      quit");
        reference_measures.push_back("    end");
        reference_measures.push_back(fmt::format("    if reference{} le 0", k));
        reference_measures.push_back(fmt::format(
            "      echo Error: point $&k reference trial, {} of instance {} moves $&reference{} s after the trigger",
            instance.output, k, k));
        reference_measures.push_back("      quit");
        reference_measures.push_back("    end");
        reference_measures.push_back(k == 0 ? "    let refmax = reference0"
                                            : fmt::format("    let refmax = refmax + (reference{} gt refmax) * "
                                                          "(reference{} - refmax)", k, k));
        limits.push_back(fmt::format("      let t_lim{} = a_trig + (1 + push) * reference{}", k, k));
        reference_prints.push_back(fmt::format("    print reference{}", k));

        // judging
        const std::string high_volts = spice_number((1 - method.level_fraction) * vdd);
        switch (c.rule) {
        case Rule::push_out:
            // min and max see only the time points inside their window, so the value at the
            // limit itself is found by interpolation
            judges.push_back(fmt::format("      meas tran m_at{} find v({}) at=$&t_lim{}", k, out, k));
            judges.push_back(fmt::format("      meas tran m_hold{} {} v({}) from=$&t_lim{} to=$&judge_end", k,
                                         rising ? "min" : "max", out, k));
            judges.push_back(fmt::format("      meas tran m_end{} find v({}) at=$&judge_end", k, out));
            judges.push_back(fmt::format("      let pass = pass * (m_at{} {} {}) * (m_hold{} {} {}) * (m_end{} {} {})", k,
                                         rising ? "ge" : "le", threshold, k, rising ? "ge" : "le", threshold, k,
                                         rising ? "ge" : "le", rising ? high_volts : level_volts));
            break;
        case Rule::held_value:
            judges.push_back(fmt::format("      meas tran m_peak{} {} v({}) from=$&t_ready to=$&judge_end", k,
                                         rising ? "max" : "min", out));
            judges.push_back(fmt::format("      let pass = pass * (m_peak{} {} {})", k, rising ? "le" : "ge",
                                         rising ? level_volts : high_volts));
            break;
        case Rule::glitch:
            judges.push_back(fmt::format("      meas tran m_peak{} max v({}) from=$&t_ready to=$&judge_end", k, out));
            judges.push_back(fmt::format("      let pass = pass * (m_peak{} lt {})", k, level_volts));
            break;
        case Rule::pulse_height:
            judges.push_back(fmt::format("      meas tran m_early{} max v({}) from=$&t_ready to=$&t_lim{}", k, out, k));
            judges.push_back(fmt::format("      meas tran m_at{} find v({}) at=$&t_lim{}", k, out, k));
            judges.push_back(fmt::format("      meas tran m_top{} max v({}) from=$&t_ready to=$&judge_end", k, out));
            judges.push_back(fmt::format("      let pass = pass * (((m_early{} ge {}) + (m_at{} ge {})) gt 0) * "
                                         "(m_top{} ge {})", k, threshold, k, threshold, k, high_volts));
            break;
        }
        // fixed mode times the judged edge, or the departure from the held rail past its limit
        const bool edge = judged_by_crossing(c.rule);
        const std::string timed_volts = edge ? threshold : (rising ? level_volts : high_volts);
        state.push_back(fmt::format("let crossing{} = 0", k));
        fixed_measures.push_back(fmt::format("        meas tran m_cross{} when v({})={} {}=1 td=$&t_ready", k, out,
                                             timed_volts, direction));
        fixed_measures.push_back(fmt::format("        let crossing{} = m_cross{} - a_trig", k, k));
        fixed_prints.push_back(fmt::format("    print crossing{}", k));
    }
    // The clock gate's GCLK is judged until CLK's high phase ends, which the deck holds for
    // clock_high_phase after CLK's crossing: a latch that closes on GATE near its threshold may
    // resolve, and pulse or collapse GCLK, long after the window of reference delays
    if (c.judged_through_clock_high) {
        const std::string end = fmt::format("(a_rel + {})", spice_number(method.clock_high_phase));
        limits.push_back(fmt::format("      let judge_end = judge_end + ({0} gt judge_end) * ({0} - judge_end)", end));
        limits.push_back("      let stop = judge_end + margin");
    }

    // points
    std::vector<double> constrained_ramps, related_ramps, seeds, given, axis, keys, steps, fixed;
    for (const DeckPoint& point : points) {
        constrained_ramps.push_back(edge_ramp(point.constrained_slew, c.constrained_rises, t));
        related_ramps.push_back(edge_ramp(point.related_slew, c.related_rises, t));
        seeds.push_back(point.seed_given ? point.seed : 0.0);
        given.push_back(point.seed_given ? 1 : 0);
        axis.push_back(point.axis);
        keys.push_back(reference_key(c, point));
        steps.push_back(point.step);
        fixed.push_back(point.fixed_separation);
    }

    std::map<std::string, std::string> fields;
    fields["table"] = name;
    fields["resolution_ps"] = fmt::format("{:g}", method.resolution * 1e12);
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["transient_options"] = join(method.transient.options);
    std::string tran = spice::tran_lines("step", "stop");
    tran.pop_back();
    fields["tran"] = tran;
    fields["vdd"] = spice_number(vdd);
    fields["netlist"] = join(netlist);
    fields["constrained_ramps"] = compose_list(constrained_ramps);
    fields["related_ramps"] = compose_list(related_ramps);
    fields["seeds"] = compose_list(seeds);
    fields["seed_given"] = compose_list(given);
    fields["axis"] = compose_list(axis);
    fields["reference_keys"] = compose_list(keys);
    fields["steps"] = compose_list(steps);
    fields["fixed_separations"] = compose_list(fixed);
    fields["mode"] = mode == DeckMode::bisection ? "0" : "1";
    fields["count"] = std::to_string(points.size());
    fields["history_count"] = std::to_string(history.size());
    const std::pair<double, double> none{0, 0};
    const auto& newest = history.empty() ? none : history.back();
    const auto& oldest = history.size() < 2 ? none : history.front();
    fields["history_x1"] = spice_number(newest.first);
    fields["history_r1"] = spice_number(newest.second);
    fields["history_x2"] = spice_number(oldest.first);
    fields["history_r2"] = spice_number(oldest.second);
    fields["t_ready"] = spice_number(t_ready);
    fields["order"] = c.constrained_first ? "1" : "-1";
    fields["trigger_constrained"] = c.trigger_constrained ? "1" : "0";
    fields["reference_before"] = c.reference_before ? "1" : "0";
    fields["constrained_fraction"] = spice_number(input_fraction(c.constrained_rises, t));
    fields["related_fraction"] = spice_number(input_fraction(c.related_rises, t));
    fields["long_gap"] = spice_number(method.long_gap);
    fields["reference_window"] = spice_number(method.reference_window);
    fields["settle_factor"] = spice_number(method.settle_factor);
    fields["stop_margin"] = spice_number(method.stop_margin);
    fields["push_out"] = spice_number(method.push_out);
    fields["resolution"] = spice_number(method.resolution);
    fields["bracket"] = spice_number(method.bracket);
    fields["max_widenings"] = std::to_string(method.max_widenings);
    fields["reference_state"] = join(state);
    fields["alter_lines"] = join(alters);
    fields["reference_measures"] = join(reference_measures);
    fields["limit_lines"] = join(limits);
    fields["judge_lines"] = join(judges);
    fields["fixed_measures"] = join(fixed_measures);
    fields["reference_prints"] = join(reference_prints);
    fields["fixed_prints"] = join(fixed_prints);
    return spice::DeckTemplate::load(decks_folder / "constraint.sp.in").render(fields);
}

namespace {

double figure(const spice::PointResult& raw, const std::string& name, const std::string& where)
{
    const auto found = raw.find(name);
    if (found == raw.end())
        throw Error(fmt::format("{}: {} is missing", where, name));
    if (!std::isfinite(found->second))
        throw Error(fmt::format("{}: {} is not finite", where, name));
    return found->second;
}

std::size_t count_figure(const spice::PointResult& raw, const std::string& name, const std::string& where)
{
    const double value = figure(raw, name, where);
    if (value < 0 || value != std::floor(value) || value > 1e9)
        throw Error(fmt::format("{}: {} = {} is not a count", where, name, value));
    return static_cast<std::size_t>(value);
}

}  // namespace

BisectionPoint read_bisection_point(const ConstraintCase& c, const spice::PointResult& raw)
{
    const std::string where = c.name();
    BisectionPoint point;
    point.value = figure(raw, "value", where);
    for (std::size_t k = 0; k < c.instances.size(); ++k) {
        const double reference = figure(raw, fmt::format("reference{}", k), where);
        if (!(reference > 0))
            throw Error(fmt::format("{}: reference delay {} s of instance {} is not positive", where, reference, k));
        point.references.push_back(reference);
    }
    point.trials = count_figure(raw, "trials", where);
    point.widenings = count_figure(raw, "widenings", where);
    point.aborts = count_figure(raw, "aborts", where);
    if (point.trials == 0)
        throw Error(fmt::format("{}: a bisection without trials", where));
    if (point.aborts > point.trials)
        throw Error(fmt::format("{}: {} aborted trials of {}", where, point.aborts, point.trials));
    return point;
}

FixedPoint read_fixed_point(const ConstraintCase& c, const spice::PointResult& raw)
{
    const std::string where = c.name();
    FixedPoint point;
    const double pass = figure(raw, "pass", where);
    if (pass != 0 && pass != 1)
        throw Error(fmt::format("{}: pass = {} is neither 0 nor 1", where, pass));
    point.pass = pass == 1;
    for (std::size_t k = 0; k < c.instances.size(); ++k)
        point.values.push_back(figure(raw, fmt::format("crossing{}", k), where));
    point.aborts = count_figure(raw, "aborts", where);
    return point;
}

}  // namespace cibank::charlib
