#include "macro/stage.h"

#include <algorithm>
#include <cmath>
#include <regex>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "rc/reduced.h"
#include "spice/deck.h"

namespace cibank::macro {

using charlib::Error;
using charlib::Point;
using charlib::Sample;
using charlib::Table2D;
using spice::spice_number;

StageLoad pi_load(const rc::PiModel& pi)
{
    if (!(pi.c1 >= 0) || !(pi.resistance > 0) || !(pi.c2 > 0))
        throw Error(fmt::format("pi of C1 {} F, R {} ohm, C2 {} F is no load", pi.c1, pi.resistance, pi.c2));
    StageLoad load;
    load.pi = pi;
    return load;
}

StageLoad tree_load(const rc::RcTree& tree, const std::string& port_node)
{
    const std::size_t port = tree.index(port_node);
    if (port == 0)
        throw Error(fmt::format("net {}: the port {} is the driver", tree.net_name(), port_node));
    auto name = [&](std::size_t k) {
        if (k == 0)
            return std::string("root");
        if (k == port)
            return std::string("port");
        return fmt::format("t{}", k);
    };

    StageLoad load;
    load.tree = true;
    for (std::size_t k = 0; k < tree.size(); ++k) {
        if (k > 0)
            load.elements.push_back({'R', name(tree.parent(k)), name(k), tree.resistance(k)});
        if (tree.capacitance(k) > 0)
            load.elements.push_back({'C', name(k), "0", tree.capacitance(k)});
    }
    return load;
}

std::string attach_load(const std::string& deck_text, const StageLoad& load)
{
    static const std::regex load_line(R"(^(C\S*) (\S+) 0 'cload'$)");
    std::vector<std::string> lines;
    {
        std::istringstream stream(deck_text);
        for (std::string line; std::getline(stream, line);)
            lines.push_back(line);
    }

    std::set<std::string> nodes;
    std::vector<std::string> out;
    for (const std::string& line : lines) {
        std::smatch match;
        if (!std::regex_match(line, match, load_line)) {
            out.push_back(line);
            continue;
        }
        const std::string element = match[1], node = match[2];
        nodes.insert(node);
        if (!load.tree) {
            out.push_back(fmt::format("{} {} 0 {}", element, node, spice_number(load.pi.c1)));
            out.push_back(fmt::format("R{}_pi {} {}_far {}", element, node, node, spice_number(load.pi.resistance)));
            out.push_back(fmt::format("{}_far {}_far 0 'cload'", element, node));
            continue;
        }
        auto node_name = [&](const std::string& name) {
            if (name == "0")
                return name;
            if (name == "port")
                return node;
            return fmt::format("{}_{}", node, name);
        };
        for (std::size_t k = 0; k < load.elements.size(); ++k) {
            const Element& e = load.elements[k];
            out.push_back(fmt::format("{}{}_w{} {} {} {}", e.kind, element, k, node_name(e.from), node_name(e.to),
                                      spice_number(e.value)));
        }
        out.push_back(line);
    }
    if (nodes.empty())
        throw Error("the deck has no load capacitor to replace");

    // a tree's cell pins move to the root node
    if (load.tree) {
        for (std::string& line : out) {
            if (line.empty() || (line[0] != 'X' && line[0] != 'x'))
                continue;
            std::istringstream stream(line);
            std::string token, rewritten;
            while (stream >> token) {
                if (nodes.count(token))
                    token += "_root";
                rewritten += (rewritten.empty() ? "" : " ") + token;
            }
            line = rewritten;
        }
    }

    std::string text;
    for (const std::string& line : out)
        text += line + "\n";
    return text;
}

std::string attach_input(const std::string& deck_text, const InputWire& wire)
{
    if (wire.rates.empty() || wire.rates.size() != wire.residues.size())
        throw Error(fmt::format("an input wire of {} rates and {} residues", wire.rates.size(), wire.residues.size()));
    for (std::size_t j = 0; j < wire.rates.size(); ++j)
        if (!(wire.rates[j] > 0) || !std::isfinite(wire.rates[j]) || !std::isfinite(wire.residues[j]))
            throw Error(fmt::format("an input wire with rate {} /s and residue {}", wire.rates[j], wire.residues[j]));

    // the one node that a measure starts at and a source drives
    static const std::regex measure_start(R"(^\s*meas tran \S+ trig v\(([^)]+)\))");
    static const std::regex source_node(R"(^V\S* (\S+) 0 )");
    std::vector<std::string> lines;
    std::set<std::string> starts, driven;
    {
        std::istringstream stream(deck_text);
        for (std::string line; std::getline(stream, line);) {
            std::smatch match;
            if (std::regex_search(line, match, measure_start))
                starts.insert(match[1]);
            if (std::regex_search(line, match, source_node))
                driven.insert(match[1]);
            lines.push_back(line);
        }
    }
    std::vector<std::string> inputs;
    for (const std::string& node : starts)
        if (driven.count(node))
            inputs.push_back(node);
    if (inputs.size() != 1)
        throw Error(fmt::format("the deck's measures start at {} driven nodes, not one", inputs.size()));
    const std::string node = inputs.front();

    // the source of that node drives the port end, and the wire's response drives the pin
    const std::regex source_line("^(V\\S*) " + node + " 0 (.*)$");
    std::vector<std::string> out;
    int sources = 0;
    for (const std::string& line : lines) {
        std::smatch match;
        if (!std::regex_match(line, match, source_line)) {
            out.push_back(line);
            continue;
        }
        ++sources;
        const std::string source = match[1];
        out.push_back(fmt::format("{} {}_port 0 {}", source, node, std::string(match[2])));
        double direct = 1;
        std::string expression;
        for (std::size_t j = 0; j < wire.rates.size(); ++j) {
            // one pole as a 1 kOhm low-pass of time constant 1 / rate
            out.push_back(fmt::format("R{}_w{} {}_port {}_w{} 1k", source, j, node, node, j));
            out.push_back(fmt::format("C{}_w{} {}_w{} 0 {}", source, j, node, j, spice_number(1e-3 / wire.rates[j])));
            direct += wire.residues[j];
            expression += fmt::format(" - ({})*v({}_w{})", spice_number(wire.residues[j]), node, j);
        }
        out.push_back(fmt::format("B{}_pin {} 0 V='{}*v({}_port){}'", source, node, spice_number(direct), node, expression));
    }
    if (sources != 1)
        throw Error(fmt::format("{} sources drive node {}, not one", sources, node));

    std::string text;
    for (const std::string& line : out)
        text += line + "\n";
    return text;
}

std::vector<double> merged_axis(std::vector<double> values, double merge)
{
    for (double value : values)
        if (!(value > 0) || !std::isfinite(value))
            throw Error(fmt::format("slew {} s is not positive", value));
    std::sort(values.begin(), values.end());
    std::vector<double> axis;
    for (double value : values)
        if (axis.empty() || value - axis.back() >= merge)
            axis.push_back(value);
    // the axis spans every seed, so that each one is read inside it
    if (!values.empty() && axis.size() > 1 && values.back() > axis.back())
        axis.back() = values.back();
    if (!values.empty() && axis.size() == 1 && values.back() > axis.back())
        axis.push_back(values.back());
    return axis;
}

double stage_value(const Table2D& table, double slew, double load)
{
    if (table.index_2.size() != 1)
        return table.interpolate(slew, load);
    if (std::abs(load - table.index_2.front()) > 1e-6 * table.index_2.front())
        throw Error(fmt::format("load {} F is not the stage's one load {} F", load, table.index_2.front()));
    const auto& x = table.index_1;
    if (!(slew >= x.front() && slew <= x.back()))
        throw Error(fmt::format("slew {} s is outside the stage's axis [{}, {}]", slew, x.front(), x.back()));
    std::size_t i = 0;
    while (i + 2 < x.size() && slew > x[i + 1])
        ++i;
    if (x.size() == 1)
        return table.values.front();
    const double t = (slew - x[i]) / (x[i + 1] - x[i]);
    return (1 - t) * table.values[i] + t * table.values[i + 1];
}

StageRunner::StageRunner(const kit::Kit& kit, charlib::CornerSetup setup, spice::Runner& runner, fs::path decks_folder,
                         charlib::Method method, StageMethod stage_method, const liberty::Group* library)
    : kit_(kit), setup_(std::move(setup)), runner_(runner), decks_folder_(std::move(decks_folder)), method_(method),
      stage_method_(stage_method), library_(library)
{
}

namespace {

std::vector<double> numbers(const liberty::Group& table, const std::string& name, double unit)
{
    const liberty::Attribute* attribute = table.find_attribute(name);
    if (!attribute || attribute->values.empty())
        throw Error(fmt::format("a library table has no {}", name));
    std::vector<double> values;
    for (const liberty::Value& row : attribute->values)
        for (double value : liberty::number_list(row.text))
            values.push_back(value * unit);
    return values;
}

// bilinear, going on along the end intervals outside the grid
double extrapolated(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& values,
                    double u, double v)
{
    if (x.size() < 2 || y.size() < 2 || values.size() != x.size() * y.size())
        throw Error("a library table needs two points on each axis and a value for each pair");
    auto interval = [](const std::vector<double>& axis, double at) {
        std::size_t i = 0;
        while (i + 2 < axis.size() && at > axis[i + 1])
            ++i;
        return i;
    };
    const std::size_t i = interval(x, u), j = interval(y, v);
    const double a = (u - x[i]) / (x[i + 1] - x[i]), b = (v - y[j]) / (y[j + 1] - y[j]);
    const std::size_t n = y.size();
    const double low = values[i * n + j] * (1 - b) + values[i * n + j + 1] * b;
    const double high = values[(i + 1) * n + j] * (1 - b) + values[(i + 1) * n + j + 1] * b;
    return low * (1 - a) + high * a;
}

}  // namespace

charlib::Calibration library_calibration(const liberty::Group& library, const std::string& cell,
                                         const charlib::ArcSpec& arc, double slew_low, double slew_high,
                                         double load_low, double load_high, const charlib::Method& method,
                                         const kit::LibertyHeader& header)
{
    const std::string name = charlib::arc_name(cell, arc);
    const liberty::Group* cell_group = library.find_group("cell", cell);
    const liberty::Group* pin = cell_group ? cell_group->find_group("pin", arc.output) : nullptr;
    if (!pin)
        throw Error(fmt::format("{}: the cell library has no pin {}", name, arc.output));
    const liberty::Group* timing = nullptr;
    for (const liberty::Group* group : pin->find_groups("timing")) {
        const liberty::Attribute* related = group->find_attribute("related_pin");
        const liberty::Attribute* type = group->find_attribute("timing_type");
        if (related && !related->values.empty() && related->values.front().text == arc.related_pin && type &&
            !type->values.empty() && type->values.front().text == charlib::kind_name(arc.kind))
            timing = group;
    }
    if (!timing)
        throw Error(fmt::format("{}: the cell library has no such timing group", name));

    auto sample = [&](double slew, double load) {
        charlib::Sample values;
        for (const std::string& table : charlib::arc_tables(arc.kind)) {
            const liberty::Group* group = nullptr;
            for (const liberty::Group* found : timing->find_groups(table))
                group = found;
            if (!group)
                throw Error(fmt::format("{}: the cell library's timing group has no {}", name, table));
            values[table] = extrapolated(numbers(*group, "index_1", header.time_unit),
                                         numbers(*group, "index_2", header.capacitance_unit),
                                         numbers(*group, "values", header.time_unit), slew, load);
        }
        return values;
    };

    charlib::Calibration c;
    c.slew_low = slew_low;
    c.slew_high = slew_high;
    c.load_low = load_low;
    c.load_high = load_high;
    if (arc.kind == charlib::ArcKind::three_state_disable)
        c.pull_resistance = method.pull_resistance;
    const charlib::Sample fast_low = sample(slew_low, load_low), fast_high = sample(slew_low, load_high);
    c.edge_low = charlib::sample_edge(arc.kind, fast_low, method.pull_resistance, load_low);
    c.edge_high = charlib::sample_edge(arc.kind, fast_high, method.pull_resistance, load_high);
    c.fast_delay_low = charlib::sample_delay(arc.kind, fast_low);
    c.fast_delay_high = charlib::sample_delay(arc.kind, fast_high);
    c.delay_low = charlib::sample_delay(arc.kind, sample(slew_high, load_low));
    c.delay_high = charlib::sample_delay(arc.kind, sample(slew_high, load_high));
    return c;
}

namespace {

// points of one stage in one round, with the settle times and steps they run with
struct Job {
    std::size_t stage = 0;
    std::vector<Point> points;
    std::vector<double> gaps, steps;
    std::string tag;
};

}  // namespace

std::vector<StageResult> StageRunner::run(const std::vector<StageRequest>& requests)
{
    const std::size_t n = requests.size();
    std::vector<std::vector<std::string>> pins(n);
    std::vector<std::vector<double>> slews(n), loads(n);
    std::set<std::string> names;
    for (std::size_t s = 0; s < n; ++s) {
        const StageRequest& r = requests[s];
        if (!names.insert(r.name).second)
            throw Error(fmt::format("stage {} is requested twice", r.name));
        pins[s] = charlib::read_subckt_pins(kit_.cell_spice(), r.cell);
        slews[s] = merged_axis(r.slews, stage_method_.merge);
        if (slews[s].empty())
            throw Error(fmt::format("stage {}: its slew axis is empty", r.name));
        // a regenerated clock gives one slew; the axis then brackets it
        if (slews[s].size() == 1) {
            const double slew = slews[s].front();
            slews[s] = {slew * (1 - stage_method_.bracket), slew, slew * (1 + stage_method_.bracket)};
        }
        loads[s] = r.loads;
        if (loads[s].empty() || !std::is_sorted(loads[s].begin(), loads[s].end()))
            throw Error(fmt::format("stage {}: its loads are empty or not ascending", r.name));
        if (!r.load.tree && loads[s].size() != 1)
            throw Error(fmt::format("stage {}: a pi stage has one load, its far capacitance", r.name));
        for (double load : loads[s])
            if (!(load > 0))
                throw Error(fmt::format("stage {}: load {} F is not positive", r.name, load));
        if (r.refine_loads && (r.refined || !r.load.tree || loads[s].size() < 2))
            throw Error(fmt::format("stage {}: only a stage into a tree with two loads or more, whose slew axis is not "
                                    "refined, refines its load axis",
                                    r.name));
        if (r.library_rule && (r.refined || r.refine_loads || !r.load.tree || loads[s].size() < 2 || slews[s].size() < 2))
            throw Error(fmt::format("stage {}: only a stage into a tree with two loads and two slews or more, under no "
                                    "other rule, takes the cell library's rule",
                                    r.name));
    }

    // one batch of jobs, in as many decks as the method allows
    auto simulate = [&](const std::vector<Job>& jobs) {
        std::vector<spice::RunRequest> runs;
        std::vector<std::pair<std::size_t, std::size_t>> owner;   // job, first point
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            const Job& job = jobs[j];
            const StageRequest& r = requests[job.stage];
            const std::size_t chunk = charlib::deck_size(job.points.size(), method_);
            for (std::size_t first = 0; first < job.points.size(); first += chunk) {
                const std::size_t last = std::min(job.points.size(), first + chunk);
                const std::vector<Point> part(job.points.begin() + first, job.points.begin() + last);
                const std::vector<double> gaps(job.gaps.begin() + first, job.gaps.begin() + last);
                const std::vector<double> steps(job.steps.begin() + first, job.steps.begin() + last);
                spice::RunRequest run;
                run.name = fmt::format("{}.{}.{}.{}", setup_.corner.name, r.name, job.tag, runs.size());
                run.deck_text = attach_load(charlib::render_arc_deck(decks_folder_, setup_, method_, r.cell, pins[job.stage],
                                                                     r.arc, part, gaps, steps),
                                            r.load);
                if (r.input)
                    run.deck_text = attach_input(run.deck_text, *r.input);
                run.measures = charlib::arc_measures(r.arc);
                run.points = part.size();
                runs.push_back(std::move(run));
                owner.push_back({j, first});
            }
        }
        const std::vector<spice::RunResult> results = runner_.run(runs);
        std::vector<std::vector<Sample>> samples(jobs.size());
        for (std::size_t j = 0; j < jobs.size(); ++j)
            samples[j].resize(jobs[j].points.size());
        for (std::size_t k = 0; k < results.size(); ++k) {
            const auto [j, first] = owner[k];
            const StageRequest& r = requests[jobs[j].stage];
            for (std::size_t p = 0; p < results[k].points.size(); ++p)
                samples[j].at(first + p) = charlib::arc_sample(r.arc, results[k].points[p], setup_.header.thresholds);
        }
        return samples;
    };

    // calibration at the corners of each seed grid; a pi stage brackets its one load with twice it
    std::vector<charlib::Calibration> calibrations(n);
    std::vector<double> network(n, 0.0);
    for (std::size_t s = 0; s < n; ++s) {
        const StageLoad& load = requests[s].load;
        network[s] = load.tree ? 0.0 : load.pi.c1;
        for (const Element& e : load.elements)
            if (e.kind == 'C')
                network[s] += e.value;
    }
    if (library_) {
        for (std::size_t s = 0; s < n; ++s) {
            const double low = loads[s].front();
            const double high = loads[s].size() > 1 ? loads[s].back() : 2 * low;
            calibrations[s] = library_calibration(*library_, requests[s].cell, requests[s].arc, slews[s].front(),
                                                  slews[s].back(), low + network[s], high + network[s], method_,
                                                  setup_.header);
            // the calibration's loads are the totals, and the points give the loads alone
            calibrations[s].load_low = low;
            calibrations[s].load_high = high;
        }
    } else {
        std::vector<Job> jobs;
        for (std::size_t s = 0; s < n; ++s) {
            const double low = loads[s].front();
            const double high = loads[s].size() > 1 ? loads[s].back() : 2 * low;
            Job job{s, {{slews[s].front(), low}, {slews[s].front(), high}, {slews[s].back(), low}, {slews[s].back(), high}},
                    std::vector<double>(4, method_.calibration_gap), std::vector<double>(4, method_.calibration_step),
                    "calibration"};
            jobs.push_back(job);
        }
        const auto measured = simulate(jobs);
        for (std::size_t s = 0; s < n; ++s) {
            const charlib::ArcKind kind = requests[s].arc.kind;
            charlib::Calibration& c = calibrations[s];
            c.slew_low = slews[s].front();
            c.slew_high = slews[s].back();
            c.load_low = jobs[s].points[0].second;
            c.load_high = jobs[s].points[1].second;
            if (kind == charlib::ArcKind::three_state_disable)
                c.pull_resistance = method_.pull_resistance;
            c.edge_low = charlib::sample_edge(kind, measured[s][0], method_.pull_resistance, c.load_low);
            c.edge_high = charlib::sample_edge(kind, measured[s][1], method_.pull_resistance, c.load_high);
            c.fast_delay_low = charlib::sample_delay(kind, measured[s][0]);
            c.fast_delay_high = charlib::sample_delay(kind, measured[s][1]);
            c.delay_low = charlib::sample_delay(kind, measured[s][2]);
            c.delay_high = charlib::sample_delay(kind, measured[s][3]);
        }
    }

    // a stage behind an input wire waits for the wire's delay as well
    for (std::size_t s = 0; s < n; ++s) {
        if (!requests[s].input)
            continue;
        const kit::Thresholds& t = setup_.header.thresholds;
        const rc::SlewThresholds thresholds{t.slew_lower_rise, t.slew_upper_rise, t.slew_derate};
        rc::ReducedTree sink;
        sink.rates = requests[s].input->rates;
        sink.residues = {std::vector<double>(sink.rates.size(), 0.0), requests[s].input->residues};
        auto wire_delay = [&](double slew) {
            const double ramp = charlib::ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
            return std::max(0.0, rc::ramp_response(sink, 1, ramp, thresholds).delay);
        };
        charlib::Calibration& c = calibrations[s];
        c.fast_delay_low += wire_delay(slews[s].front());
        c.fast_delay_high += wire_delay(slews[s].front());
        c.delay_low += wire_delay(slews[s].back());
        c.delay_high += wire_delay(slews[s].back());
    }

    std::vector<double> wire_capacitance(n, 0.0);
    for (std::size_t s = 0; s < n; ++s)
        for (const Element& e : requests[s].load.elements)
            if (e.kind == 'C')
                wire_capacitance[s] += e.value;

    // known samples of each stage, by (slew, load). An axis slew runs at every load and a slew
    // midpoint at the end loads alone, where the check reads it; a midpoint that joins the axis
    // then runs at the inner loads.
    std::vector<std::map<Point, Sample>> known(n);
    std::vector<std::vector<double>> pending(n), fill(n), pending_loads(n);
    // the error over target of the last midpoint of each load interval, by its two ends
    std::vector<std::map<std::pair<double, double>, std::pair<double, std::string>>> load_intervals(n);
    for (std::size_t s = 0; s < n; ++s) {
        if (!requests[s].library_rule)
            fill[s] = slews[s];
        if (requests[s].refined)
            for (std::size_t i = 0; i + 1 < slews[s].size(); ++i)
                pending[s].push_back((slews[s][i] + slews[s][i + 1]) / 2);
        if (requests[s].refine_loads)
            for (std::size_t i = 0; i + 1 < loads[s].size(); ++i)
                pending_loads[s].push_back((loads[s][i] + loads[s][i + 1]) / 2);
    }

    std::vector<StageResult> results(n);
    for (std::size_t round = 0;; ++round) {
        std::vector<Job> jobs;
        for (std::size_t s = 0; s < n; ++s) {
            Job job;
            job.stage = s;
            job.tag = fmt::format("round{}", round);
            auto add = [&](double slew, double load) {
                if (known[s].count({slew, load}))
                    return;
                job.points.push_back({slew, load});
                // a disabled output's pull also charges the wire's own capacitance
                job.gaps.push_back(calibrations[s].settle(slew, load, method_.settle_factor) +
                                   method_.settle_factor * calibrations[s].pull_resistance * wire_capacitance[s]);
                job.steps.push_back(calibrations[s].step(load, method_));
            };
            for (double slew : fill[s])
                for (double load : loads[s])
                    add(slew, load);
            for (double slew : pending[s]) {
                add(slew, loads[s].front());
                add(slew, loads[s].back());
            }
            for (double load : pending_loads[s])
                for (double slew : slews[s])
                    add(slew, load);
            fill[s].clear();
            if (!job.points.empty())
                jobs.push_back(job);
        }
        if (jobs.empty())
            break;
        const auto measured = simulate(jobs);
        for (std::size_t j = 0; j < jobs.size(); ++j) {
            const std::size_t s = jobs[j].stage;
            for (std::size_t p = 0; p < jobs[j].points.size(); ++p)
                known[s][jobs[j].points[p]] = measured[j][p];
            results[s].simulated_points += jobs[j].points.size();
        }

        // split every interval whose midpoint is over target at an end load
        for (std::size_t s = 0; s < n; ++s) {
            if (pending[s].empty())
                continue;
            pending[s].clear();
            std::vector<double>& axis = slews[s];
            std::vector<double> next = axis;
            StageResult& result = results[s];
            result.worst_midpoint_error = 0;
            result.miss = false;
            for (std::size_t i = 0; i + 1 < axis.size(); ++i) {
                const double middle = (axis[i] + axis[i + 1]) / 2;
                double worst = 0;
                std::string where;
                for (double load : {loads[s].front(), loads[s].back()}) {
                    const Sample& a = known[s].at({axis[i], load});
                    const Sample& b = known[s].at({axis[i + 1], load});
                    const Sample& m = known[s].at({middle, load});
                    for (const auto& [table, value] : m) {
                        // share of the target, transitions by their own
                        const bool transition = table.find("transition") != std::string::npos;
                        const double allowed = transition ? std::max(stage_method_.transition_target,
                                                                     stage_method_.transition_share * std::abs(value))
                                                          : stage_method_.target;
                        const double error = std::abs(value - (a.at(table) + b.at(table)) / 2) / allowed;
                        if (error > worst) {
                            worst = error;
                            where = fmt::format("{} at {:.2f} ps and {:.3f} fF", table, middle * 1e12, load * 1e15);
                        }
                    }
                }
                if (worst > result.worst_midpoint_error) {
                    result.worst_midpoint_error = worst;
                    result.worst_midpoint = where;
                }
                if (worst <= 1)
                    continue;
                if (next.size() >= stage_method_.axis_cap) {
                    result.miss = true;
                    continue;
                }
                next.push_back(middle);
                fill[s].push_back(middle);
                pending[s].push_back((axis[i] + middle) / 2);
                pending[s].push_back((middle + axis[i + 1]) / 2);
            }
            std::sort(next.begin(), next.end());
            axis = next;
        }

        // split every load interval whose midpoint is over target at any slew
        for (std::size_t s = 0; s < n; ++s) {
            if (pending_loads[s].empty())
                continue;
            const std::vector<double> midpoints = std::move(pending_loads[s]);
            pending_loads[s].clear();
            std::vector<double>& axis = loads[s];
            std::vector<double> next = axis;
            for (double middle : midpoints) {
                const auto above = std::upper_bound(axis.begin(), axis.end(), middle);
                if (above == axis.begin() || above == axis.end())
                    throw Error(fmt::format("stage {}: load midpoint {} F lies outside its axis", requests[s].name, middle));
                const double low = *(above - 1), high = *above;
                double worst = 0;
                std::string where;
                for (double slew : slews[s]) {
                    const Sample& a = known[s].at({slew, low});
                    const Sample& b = known[s].at({slew, high});
                    const Sample& m = known[s].at({slew, middle});
                    for (const auto& [table, value] : m) {
                        const double allowed =
                            std::max(stage_method_.load_target, stage_method_.load_share * std::abs(value));
                        const double error = std::abs(value - (a.at(table) + b.at(table)) / 2) / allowed;
                        if (error > worst) {
                            worst = error;
                            where = fmt::format("{} at {:.2f} ps and {:.3f} fF", table, slew * 1e12, middle * 1e15);
                        }
                    }
                }
                load_intervals[s][{low, high}] = {worst, where};
                if (worst <= 1)
                    continue;
                if (next.size() >= stage_method_.load_axis_cap)
                    continue;
                load_intervals[s].erase({low, high});
                next.push_back(middle);
                pending_loads[s].push_back((low + middle) / 2);
                pending_loads[s].push_back((middle + high) / 2);
            }
            std::sort(next.begin(), next.end());
            axis = next;
        }
    }

    // the stages under the cell library's rule, one after the other, each round's points spread
    // over the method's decks
    for (std::size_t s = 0; s < n; ++s) {
        if (!requests[s].library_rule)
            continue;
        std::size_t round = 0;
        const charlib::Simulator simulator = [&](const std::vector<Point>& points) {
            Job job;
            job.stage = s;
            job.tag = fmt::format("grid{}", round++);
            for (const Point& point : points) {
                job.points.push_back(point);
                job.gaps.push_back(calibrations[s].settle(point.first, point.second, method_.settle_factor) +
                                   method_.settle_factor * calibrations[s].pull_resistance * wire_capacitance[s]);
                job.steps.push_back(calibrations[s].step(point.second, method_));
            }
            results[s].simulated_points += points.size();
            return simulate({job}).at(0);
        };
        std::map<std::string, charlib::Target> targets;
        for (const std::string& table : charlib::arc_tables(requests[s].arc.kind))
            targets[table] = method_.delay_target;
        charlib::RefinedGrid grid = charlib::refine(slews[s], loads[s], simulator, targets, method_.axis_cap);
        StageResult& result = results[s];
        result.name = requests[s].name;
        result.tables = std::move(grid.tables);
        result.grid_misses = grid.misses;
        result.worst_midpoint_error = grid.worst_midpoint_error;
        if (!grid.worst_midpoint_table.empty())
            result.worst_midpoint = fmt::format("{} at {:.2f} ps and {:.3f} fF", grid.worst_midpoint_table,
                                                grid.worst_midpoint.first * 1e12, grid.worst_midpoint.second * 1e15);
        result.miss = !grid.misses.empty();
    }

    for (std::size_t s = 0; s < n; ++s) {
        StageResult& result = results[s];
        for (const auto& [interval, judged] : load_intervals[s]) {
            if (judged.first > result.worst_load_midpoint_error) {
                result.worst_load_midpoint_error = judged.first;
                result.worst_load_midpoint = judged.second;
            }
            if (judged.first > 1)
                result.load_miss = true;
        }
    }

    for (std::size_t s = 0; s < n; ++s) {
        if (requests[s].library_rule)
            continue;
        StageResult& result = results[s];
        result.name = requests[s].name;
        for (const auto& [table, value] : known[s].at({slews[s].front(), loads[s].front()})) {
            Table2D t;
            t.index_1 = slews[s];
            t.index_2 = loads[s];
            for (double slew : slews[s])
                for (double load : loads[s])
                    t.values.push_back(known[s].at({slew, load}).at(table));
            result.tables[table] = t;
        }
    }
    return results;
}

}  // namespace cibank::macro
