// The wire study: every net of every case in ngspice against the moment metrics and the pi
#include "reference/wire_study.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include <fmt/format.h>

#include "block/block.h"
#include "charlib/cells.h"
#include "charlib/characterise.h"
#include "gencase/cell_library.h"
#include "gencase/generate.h"
#include "gencase/wires.h"
#include "kit/kit.h"
#include "kit/text.h"
#include "rc/metrics.h"
#include "rc/reduced.h"
#include "rc/spef.h"
#include "rc/tree.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/transient.h"

namespace cibank::reference {

namespace {

using spice::spice_number;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// study settings
constexpr double wire_start = 20e-12;
constexpr double wire_steps_per_delay = 400; // largest internal step of a wire deck, against its slowest Elmore delay
constexpr double least_wire_step = 0.25e-12;
constexpr double largest_wire_step = 5e-12;
constexpr double cell_step = 1e-12;
constexpr double clocked_start = 1e-9;       // after the reset's release
constexpr double reset_release = 200e-12;
constexpr double fast_ramp = 30e-12;
constexpr double settle_factor = 5;          // Elmore delays waited out after each ramp

// How a driver cell is made to drive a rising edge at its output from the input ramp
struct DriverStimulus {
    std::string input;
    std::map<std::string, std::string> others;   // pin to node: hi, lo or reset
    bool clocked = false;
};

const DriverStimulus& driver_stimulus(const std::string& cell)
{
    static const std::map<std::string, DriverStimulus> table = {
        {"sg13g2_buf_8", {"A", {}, false}},
        {"sg13g2_ebufn_2", {"A", {{"TE_B", "lo"}}, false}},
        {"sg13g2_dlhq_1", {"D", {{"GATE", "hi"}}, false}},
        {"sg13g2_lgcp_1", {"CLK", {{"GATE", "hi"}}, false}},
        {"sg13g2_dfrbpq_1", {"CLK", {{"D", "hi"}, {"RESET_B", "reset"}}, true}},
        {"sg13g2_sdfrbp_1", {"CLK", {{"D", "hi"}, {"SCD", "lo"}, {"SCE", "lo"}, {"RESET_B", "reset"}}, true}},
    };
    const auto found = table.find(cell);
    if (found == table.end())
        throw Error(fmt::format("the wire study has no stimulus for driver cell {}", cell));
    return found->second;
}

// the port names of one .subckt line of wires.sp
std::vector<std::string> subcircuit_ports(const std::string& wires_text, const std::string& subcircuit,
                                          const std::string& source)
{
    std::istringstream lines(wires_text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        if (keyword != ".subckt" || name != subcircuit)
            continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port)
            ports.push_back(port);
        return ports;
    }
    throw Error(fmt::format("{} has no subcircuit {}", source, subcircuit));
}

double whole_steps(double time, double step)
{
    return std::ceil(time / step - 1e-9) * step;
}

std::string number_list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : " ") + spice_number(value);
    return text;
}

// what one request measures
struct WireJob {
    std::string case_name, net;
    std::vector<std::string> sinks;
    std::vector<rc::NodeMoments> moments;
    rc::ReducedTree reduced;
    std::vector<std::size_t> nodes;        // the sinks' indices in the tree
};

struct PiJob {
    std::string case_name, net, cell;
};

}  // namespace

Spread spread(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("the spread of an empty list");
    std::vector<double> sizes;
    for (double value : values)
        sizes.push_back(std::abs(value));
    std::sort(sizes.begin(), sizes.end());
    const std::size_t n = sizes.size();
    const double median = n % 2 ? sizes[n / 2] : (sizes[n / 2 - 1] + sizes[n / 2]) / 2;
    return Spread{median, sizes.back()};
}

WireStudy run_wire_study(const WireStudyOptions& options, std::ostream& log)
{
    const kit::Kit kit = kit::Kit::open(options.kit_name);
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const kit::Thresholds& thresholds = setup.header.thresholds;
    const rc::SlewThresholds slew_thresholds{thresholds.slew_lower_rise, thresholds.slew_upper_rise,
                                             thresholds.slew_derate};
    const gencase::CellLibrary library = gencase::read_cell_library(options.cell_library);
    const spice::DeckTemplate wire_deck = spice::DeckTemplate::load(options.decks / "wire_tree.sp.in");
    const spice::DeckTemplate pi_deck = spice::DeckTemplate::load(options.decks / "pi_loss.sp.in");
    const double vdd = setup.vdd;
    auto ramp_time = [&](double slew) {
        return charlib::ramp_time(slew, thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.slew_derate);
    };
    if (options.slews.empty())
        throw Error("the wire study needs at least one input slew");

    WireStudy study;
    std::vector<spice::RunRequest> wire_requests, pi_requests;
    std::vector<WireJob> wire_jobs;
    std::vector<PiJob> pi_jobs;

    for (const fs::path& case_folder : options.cases) {
        const block::Block block = block::read_block(case_folder);
        const std::string case_name = block.description.name;
        const rc::SpefFile wires = rc::read_spef(case_folder / "wires.spef");
        const fs::path wires_spice = fs::absolute(case_folder / "wires.sp").lexically_normal();
        const std::string wires_text = kit::detail::read_text(wires_spice);
        const std::vector<block::Net> nets = block::block_nets(block.netlist, library.output_pins);
        study.nets += nets.size();

        for (const block::Net& net : nets) {
            const std::map<std::string, double> pins = gencase::sink_pin_capacitance(net, block.netlist, library);
            const rc::RcTree tree = rc::RcTree::from_net(wires.net(net.name), net.driver.node(), pins);
            const rc::Realisability check = rc::check_realisable(tree);
            if (!check.realisable) {
                study.unrealisable.push_back(fmt::format("{}/{}: {}", case_name, net.name, check.reason));
                continue;
            }

            // subcircuit ports in the order wires.sp gives them
            const std::string subcircuit = gencase::wire_subcircuit(net.name);
            const std::vector<std::string> ports = subcircuit_ports(wires_text, subcircuit, wires_spice.string());
            std::map<std::string, std::string> deck_node{{gencase::spice_name(net.driver.node()), "driver"}};
            std::map<std::string, std::string> full_node{{gencase::spice_name(net.driver.node()), "out_full"}};
            std::string pin_loads, full_loads, measures;
            WireJob job{case_name, net.name, {}, {}, rc::reduce(tree), {}};
            double slowest = 0;
            for (std::size_t k = 0; k < net.sinks.size(); ++k) {
                const block::PinRef& sink = net.sinks[k];
                const std::string name = gencase::spice_name(sink.node());
                deck_node[name] = fmt::format("s{}", k);
                full_node[name] = fmt::format("f{}", k);
                const auto pin = pins.find(sink.node());
                if (pin != pins.end()) {
                    pin_loads += fmt::format("Cpin{} s{} 0 {}\n", k, k, spice_number(pin->second));
                    full_loads += fmt::format("Cpin{} f{} 0 {}\n", k, k, spice_number(pin->second));
                }
                measures += fmt::format(
                    "  meas tran delay{0} trig v(driver) val={1} rise=1 targ v(s{0}) val={2} rise=1\n"
                    "  meas tran slew{0} trig v(s{0}) val={3} rise=1 targ v(s{0}) val={4} rise=1\n",
                    k, spice_number(thresholds.input_rise * vdd), spice_number(thresholds.output_rise * vdd),
                    spice_number(thresholds.slew_lower_rise * vdd), spice_number(thresholds.slew_upper_rise * vdd));
                job.sinks.push_back(sink.node());
                job.moments.push_back(tree.moments(sink.node()));
                job.nodes.push_back(tree.index(sink.node()));
                slowest = std::max(slowest, rc::elmore_delay(job.moments.back()));
            }
            std::string tree_nodes, full_nodes;
            for (const std::string& port : ports) {
                if (!deck_node.count(port))
                    throw Error(fmt::format("{}: subcircuit {} has port {}, which is not a pin of net {}",
                                            wires_spice.string(), subcircuit, port, net.name));
                tree_nodes += (tree_nodes.empty() ? "" : " ") + deck_node.at(port);
                full_nodes += (full_nodes.empty() ? "" : " ") + full_node.at(port);
            }
            if (ports.size() != net.sinks.size() + 1)
                throw Error(fmt::format("{}: subcircuit {} has {} ports for {} pins", wires_spice.string(), subcircuit,
                                        ports.size(), net.sinks.size() + 1));

            // wire deck, one point a slew, saving only the measured nodes
            const double wire_step =
                std::clamp(slowest / wire_steps_per_delay, least_wire_step, largest_wire_step);
            std::vector<double> ramps, stops, steps;
            for (double slew : options.slews) {
                ramps.push_back(ramp_time(slew));
                stops.push_back(whole_steps(wire_start + ramps.back() + settle_factor * slowest + 50e-12, wire_step));
                steps.push_back(wire_step);
            }
            std::string saves = ".save v(driver)";
            for (std::size_t k = 0; k < net.sinks.size(); ++k)
                saves += fmt::format(" v(s{})", k);
            std::map<std::string, std::string> fields{{"net", net.name},
                                                      {"wires", wires_spice.string()},
                                                      {"vdd", spice_number(vdd)},
                                                      {"t0", spice_number(wire_start)},
                                                      {"tree_nodes", tree_nodes},
                                                      {"subcircuit", subcircuit},
                                                      {"pin_loads", pin_loads},
                                                      {"saves", saves},
                                                      {"ramps", number_list(ramps)},
                                                      {"stops", number_list(stops)},
                                                      {"steps", number_list(steps)},
                                                      {"count", std::to_string(ramps.size())},
                                                      {"tran", spice::tran_lines("step", "stop")},
                                                      {"measures", measures}};
            spice::RunRequest request;
            request.name = fmt::format("wires.{}.{}", case_name, gencase::spice_name(net.name));
            request.deck_text = wire_deck.render(fields);
            for (std::size_t k = 0; k < net.sinks.size(); ++k) {
                request.measures.push_back(fmt::format("delay{}", k));
                request.measures.push_back(fmt::format("slew{}", k));
            }
            request.points = ramps.size();
            wire_requests.push_back(request);
            wire_jobs.push_back(job);

            // pi deck, for a net driven by a cell
            if (net.driver.instance.empty())
                continue;
            const std::string& cell = gencase::find_instance(block.netlist, net.driver.instance).cell;
            const DriverStimulus& stimulus = driver_stimulus(cell);
            const std::vector<std::string> cell_pins = charlib::read_subckt_pins(kit.cell_spice(), cell);
            auto nodes_for = [&](const std::string& copy) {
                std::map<std::string, std::string> nodes;
                for (const std::string& pin : cell_pins) {
                    if (pin == "VDD" || pin == "VSS")
                        continue;
                    if (pin == stimulus.input)
                        nodes[pin] = "in";
                    else if (pin == net.driver.pin)
                        nodes[pin] = "out_" + copy;
                    else if (stimulus.others.count(pin))
                        nodes[pin] = stimulus.others.at(pin);
                    else
                        nodes[pin] = fmt::format("open_{}_{}", pin, copy);
                }
                return nodes;
            };
            const rc::PiModel pi = rc::pi_model(tree.admittance());
            const double start = stimulus.clocked ? clocked_start : wire_start;
            const double ramp = ramp_time(options.pi_slew);
            std::map<std::string, std::string> pi_fields{
                {"net", net.name},
                {"mos_section", setup.corner.mos_section},
                {"wires", wires_spice.string()},
                {"temperature", spice_number(setup.temperature)},
                {"vdd", spice_number(vdd)},
                {"t0", spice_number(start)},
                {"reset_release", spice_number(reset_release)},
                {"fast", spice_number(fast_ramp)},
                {"pi_instance", charlib::instance_line("Xpi", cell, cell_pins, nodes_for("pi"))},
                {"c1", spice_number(pi.c1)},
                {"resistance", spice_number(pi.resistance)},
                {"c2", spice_number(pi.c2)},
                {"full_instance", charlib::instance_line("Xfull", cell, cell_pins, nodes_for("full"))},
                {"tree_nodes", full_nodes},
                {"subcircuit", subcircuit},
                {"pin_loads", full_loads},
                {"ramps", spice_number(ramp)},
                {"stops", spice_number(whole_steps(start + ramp + 4e-9 + settle_factor * slowest, cell_step))},
                {"steps", spice_number(cell_step)},
                {"count", "1"},
                {"tran", spice::tran_lines("step", "stop")},
                {"input_volts", spice_number(thresholds.input_rise * vdd)},
                {"output_volts", spice_number(thresholds.output_rise * vdd)},
                {"lower_volts", spice_number(thresholds.slew_lower_rise * vdd)},
                {"upper_volts", spice_number(thresholds.slew_upper_rise * vdd)}};
            spice::RunRequest pi_request;
            pi_request.name = fmt::format("pi.{}.{}", case_name, gencase::spice_name(net.name));
            pi_request.deck_text = pi_deck.render(pi_fields);
            pi_request.measures = {"pi_delay", "full_delay", "pi_slew", "full_slew"};
            pi_request.points = 1;
            pi_requests.push_back(pi_request);
            pi_jobs.push_back(PiJob{case_name, net.name, cell});
        }
        log << fmt::format("{}: {} nets, {} unrealisable so far\n", case_name, nets.size(), study.unrealisable.size());
    }

    spice::Runner runner(kit, options.runs, options.cache, options.jobs);
    runner.set_progress([&log](const spice::Progress& progress) {
        log << fmt::format("  {}: {} of {} points, {} from the cache\n", progress.batch, progress.points_done,
                           progress.points_total, progress.points_cached)
            << std::flush;
    });

    // wire decks
    const std::vector<spice::RunResult> wire_results = runner.run(wire_requests);
    for (std::size_t r = 0; r < wire_results.size(); ++r) {
        const WireJob& job = wire_jobs[r];
        for (std::size_t p = 0; p < options.slews.size(); ++p) {
            const double slew = options.slews[p];
            const double ramp = ramp_time(slew);
            for (std::size_t k = 0; k < job.sinks.size(); ++k) {
                const spice::PointResult& point = wire_results[r].points.at(p);
                const rc::NodeMoments& moments = job.moments[k];
                SinkResult sink;
                sink.case_name = job.case_name;
                sink.net = job.net;
                sink.sink = job.sinks[k];
                sink.input_slew = slew;
                sink.spice_delay = point.at(fmt::format("delay{}", k));
                sink.spice_slew = point.at(fmt::format("slew{}", k)) / thresholds.slew_derate;
                sink.elmore = rc::elmore_delay(moments);
                sink.d2m = rc::d2m_delay(moments);
                sink.ramp = rc::ramp_delay(moments, ramp);
                sink.slew_two_moment = rc::sink_slew(slew, rc::wire_slew(moments, slew_thresholds));
                sink.slew_elmore = rc::sink_slew(slew, rc::elmore_slew(moments, slew_thresholds));
                const rc::SinkTiming reduced = rc::ramp_response(job.reduced, job.nodes[k], ramp, slew_thresholds);
                sink.reduced = reduced.delay;
                sink.slew_reduced = reduced.slew;
                study.sinks.push_back(sink);
            }
        }
    }

    // pi decks
    const std::vector<spice::RunResult> pi_results = runner.run(pi_requests);
    for (std::size_t r = 0; r < pi_results.size(); ++r) {
        const spice::PointResult& point = pi_results[r].points.at(0);
        PiLossResult loss{pi_jobs[r].case_name, pi_jobs[r].net, pi_jobs[r].cell, options.pi_slew, 0, 0, 0, 0};
        loss.full_delay = point.at("full_delay");
        loss.pi_delay = point.at("pi_delay");
        loss.full_slew = point.at("full_slew") / thresholds.slew_derate;
        loss.pi_slew = point.at("pi_slew") / thresholds.slew_derate;
        study.pi_losses.push_back(loss);
    }

    study.simulated_runs = runner.simulated_runs();
    study.cached_runs = runner.cached_runs();
    study.simulated_seconds = runner.simulated_seconds();
    return study;
}

nlohmann::json study_json(const WireStudy& study)
{
    nlohmann::json json;
    json["nets"] = study.nets;
    json["unrealisable"] = study.unrealisable;
    json["simulated_runs"] = study.simulated_runs;
    json["cached_runs"] = study.cached_runs;
    json["simulated_seconds"] = study.simulated_seconds;
    json["sinks"] = nlohmann::json::array();
    for (const SinkResult& sink : study.sinks)
        json["sinks"].push_back({{"case", sink.case_name},
                                 {"net", sink.net},
                                 {"sink", sink.sink},
                                 {"input_slew_ps", sink.input_slew * 1e12},
                                 {"spice_delay_ps", sink.spice_delay * 1e12},
                                 {"spice_slew_ps", sink.spice_slew * 1e12},
                                 {"elmore_ps", sink.elmore * 1e12},
                                 {"d2m_ps", sink.d2m * 1e12},
                                 {"ramp_ps", sink.ramp * 1e12},
                                 {"slew_two_moment_ps", sink.slew_two_moment * 1e12},
                                 {"slew_elmore_ps", sink.slew_elmore * 1e12},
                                 {"reduced_ps", sink.reduced * 1e12},
                                 {"slew_reduced_ps", sink.slew_reduced * 1e12}});
    json["pi_losses"] = nlohmann::json::array();
    for (const PiLossResult& loss : study.pi_losses)
        json["pi_losses"].push_back({{"case", loss.case_name},
                                     {"net", loss.net},
                                     {"cell", loss.cell},
                                     {"input_slew_ps", loss.input_slew * 1e12},
                                     {"full_delay_ps", loss.full_delay * 1e12},
                                     {"pi_delay_ps", loss.pi_delay * 1e12},
                                     {"full_slew_ps", loss.full_slew * 1e12},
                                     {"pi_slew_ps", loss.pi_slew * 1e12}});
    return json;
}

namespace {

struct Column {
    std::string name;
    double SinkResult::*model;
    bool slew;
};

const std::vector<Column>& columns()
{
    static const std::vector<Column> list = {
        {"Elmore", &SinkResult::elmore, false},
        {"D2M", &SinkResult::d2m, false},
        {"ramp two-moment", &SinkResult::ramp, false},
        {"reduced", &SinkResult::reduced, false},
        {"two-moment slew", &SinkResult::slew_two_moment, true},
        {"Elmore slew", &SinkResult::slew_elmore, true},
        {"reduced slew", &SinkResult::slew_reduced, true},
    };
    return list;
}

}  // namespace

double bound(double reference)
{
    return std::max(0.05 * std::abs(reference), 2e-12);
}

namespace {

// "median / worst" of |errors| times scale
std::string error_cell(const std::vector<double>& errors, double scale)
{
    const Spread s = spread(errors);
    return fmt::format("{:.2f} / {:.2f}", s.median * scale, s.worst * scale);
}

}  // namespace

std::string study_report(const WireStudy& study, const std::string& command, const std::string& revision,
                         const std::string& picture_folder)
{
    std::vector<std::string> cases;
    for (const SinkResult& sink : study.sinks)
        if (std::find(cases.begin(), cases.end(), sink.case_name) == cases.end())
            cases.push_back(sink.case_name);

    std::string text;
    text += "# Wire study\n\n";
    text += fmt::format("<!-- Generated by {} at revision {}; rerun it, do not edit this file. -->\n\n", command,
                        revision);
    text += "Every net of every case was driven in ngspice at the typical corner with an ideal ramp at its driver "
            "node, through the full RC tree of the case's wires.sp, with each sink pin loaded by its input "
            "capacitance from our cell library. The sink delays (50 to 50 percent) and slews (20 to 80 percent) "
            "are compared with the moment metrics and the three-pole reduced model computed from the case's wires.sp "
            "twin, wires.spef. ";
    std::string slews;
    for (const SinkResult& sink : study.sinks) {
        const std::string value = fmt::format("{:.0f} ps", sink.input_slew * 1e12);
        if (slews.find(value) == std::string::npos)
            slews += (slews.empty() ? "" : ", ") + value;
    }
    text += fmt::format("The input slews were {}. The figures come from {} ngspice runs, {} of them taken from the "
                        "result cache of an earlier run of the same decks, and this run simulated {:.1f} "
                        "core-minutes, at revision {} with `{}`.\n\n",
                        slews, study.simulated_runs + study.cached_runs, study.cached_runs,
                        study.simulated_seconds / 60, revision, command);
    text += fmt::format("{} nets were read and {} failed the realisability check.\n\n", study.nets,
                        study.unrealisable.size());
    for (const std::string& line : study.unrealisable)
        text += fmt::format("- unrealisable: {}\n", line);

    // delay and slew tables
    for (const bool slew : {false, true}) {
        text += slew ? "## Sink slew\n\n" : "## Sink delay\n\n";
        text += "Each entry is the median and the worst error against ngspice over every sink and input slew of the "
                "case, first in picoseconds and then in percent of the ngspice value.\n\n";
        text += "| Case | Sinks |";
        std::string rule = "|---|---|";
        for (const Column& column : columns())
            if (column.slew == slew) {
                text += fmt::format(" {} (ps) | {} (%) |", column.name, column.name);
                rule += "---|---|";
            }
        text += "\n" + rule + "\n";
        for (const std::string& case_name : cases) {
            std::size_t count = 0;
            std::string row;
            for (const Column& column : columns()) {
                if (column.slew != slew)
                    continue;
                std::vector<double> absolute, relative;
                for (const SinkResult& sink : study.sinks) {
                    if (sink.case_name != case_name)
                        continue;
                    const double reference = slew ? sink.spice_slew : sink.spice_delay;
                    absolute.push_back(sink.*column.model - reference);
                    relative.push_back((sink.*column.model - reference) / reference);
                }
                count = absolute.size();
                row += fmt::format(" {} | {} |", error_cell(absolute, 1e12), error_cell(relative, 100));
            }
            text += fmt::format("| {} | {} |{}\n", case_name, count, row);
        }
        text += "\n";
    }

    // misses of the bound of a macro arc, 5 percent or 2 ps, applied to the wire alone
    text += "## Sinks over 5 percent or 2 ps\n\n";
    text += "The bound of a macro arc is 5 percent or 2 ps, whichever is larger. Here it is applied to the wire's "
            "own delay or slew, which is stricter than applying it to a whole arc. Each entry is the count of sink "
            "and slew pairs over the bound, and the worst of them as its error over the bound, its net and sink "
            "and the input slew.\n\n";
    text += "| Case | Metric | Over | Worst |\n|---|---|---|---|\n";
    for (const std::string& case_name : cases)
        for (const Column& column : columns()) {
            std::size_t over = 0;
            const SinkResult* worst = nullptr;
            double worst_ratio = 0;
            for (const SinkResult& sink : study.sinks) {
                if (sink.case_name != case_name)
                    continue;
                const double reference = column.slew ? sink.spice_slew : sink.spice_delay;
                const double ratio = std::abs(sink.*column.model - reference) / bound(reference);
                if (ratio > 1)
                    ++over;
                if (worst == nullptr || ratio > worst_ratio) {
                    worst = &sink;
                    worst_ratio = ratio;
                }
            }
            if (worst == nullptr)
                continue;
            text += fmt::format("| {} | {} | {} | {:.2f} times the bound, {} at {}, {:.0f} ps |\n", case_name,
                                column.name, over, worst_ratio, worst->net, worst->sink, worst->input_slew * 1e12);
        }
    text += "\n";

    // pi loss
    text += "## The pi model's own loss\n\n";
    text += fmt::format("Each net with a driver cell was simulated twice at an input slew of {:.0f} ps, once with the "
                        "driver loaded by the net's O'Brien and Savarino pi and once by the full tree. The loss is the "
                        "pi's delay and slew at the driver pin less the full tree's, as median and worst.\n\n",
                        study.pi_losses.empty() ? 0.0 : study.pi_losses.front().input_slew * 1e12);
    text += "| Case | Nets | Delay loss (ps) | Delay loss (%) | Slew loss (ps) | Slew loss (%) |\n";
    text += "|---|---|---|---|---|---|\n";
    for (const std::string& case_name : cases) {
        std::vector<double> delay, delay_share, slew, slew_share;
        for (const PiLossResult& loss : study.pi_losses) {
            if (loss.case_name != case_name)
                continue;
            delay.push_back((loss.pi_delay - loss.full_delay) * 1e12);
            delay_share.push_back((loss.pi_delay - loss.full_delay) / loss.full_delay * 100);
            slew.push_back((loss.pi_slew - loss.full_slew) * 1e12);
            slew_share.push_back((loss.pi_slew - loss.full_slew) / loss.full_slew * 100);
        }
        if (delay.empty())
            continue;
        const Spread d = spread(delay), ds = spread(delay_share), s = spread(slew), ss = spread(slew_share);
        text += fmt::format("| {} | {} | {:.2f} / {:.2f} | {:.2f} / {:.2f} | {:.2f} / {:.2f} | {:.2f} / {:.2f} |\n",
                            case_name, delay.size(), d.median, d.worst, ds.median, ds.worst, s.median, s.worst,
                            ss.median, ss.worst);
    }
    text += "\n## Histograms\n\n";
    text += "Each picture shows the error in percent of every sink, or of every net for the pi, over all cases.\n\n";
    for (const char* name : {"elmore", "d2m", "ramp", "reduced", "slew_two_moment", "slew_elmore", "slew_reduced", "pi_delay",
                             "pi_slew"})
        text += fmt::format("![{}]({}/{}.png)\n", name, picture_folder, name);
    return text;
}

}  // namespace cibank::reference
