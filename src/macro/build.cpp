#include "macro/build.h"

#include <chrono>
#include <fstream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "kit/kit.h"
#include "macro/constraints.h"
#include "macro/leave_out.h"
#include "spice/runner.h"
#include "reference/flat.h"
#include "views/macro_liberty.h"
#include "views/verilog_stub.h"

namespace cibank::macro {

using charlib::Error;

MacroAxes read_macro_axes(const fs::path& unseen_file)
{
    toml::table table;
    try {
        table = toml::parse_file(unseen_file.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: {}", unseen_file.string(), error.description()));
    }
    auto axis = [&](const char* key, double unit) {
        const toml::array* values = table["axes"][key].as_array();
        if (!values || values->size() < 2)
            throw Error(fmt::format("{}: [axes] {} is missing or shorter than two points", unseen_file.string(), key));
        std::vector<double> result;
        for (const auto& value : *values) {
            const auto number = value.value<double>();
            if (!number || !(*number > 0))
                throw Error(fmt::format("{}: [axes] {} holds a value that is not a positive number", unseen_file.string(), key));
            result.push_back(*number * unit);
        }
        if (!std::is_sorted(result.begin(), result.end()))
            throw Error(fmt::format("{}: [axes] {} is not ascending", unseen_file.string(), key));
        return result;
    };
    MacroAxes axes;
    axes.slews = axis("delay_slew_ps", 1e-12);
    axes.data_slews = axis("data_slew_ps", 1e-12);
    return axes;
}

namespace {

nlohmann::json table_json(const charlib::Table2D& table)
{
    return {{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

nlohmann::json pin_json(const Pin& pin)
{
    nlohmann::json entry = {{"name", pin.name}, {"direction", pin.direction}, {"capacitance_rise", pin.capacitance_rise},
                            {"capacitance_fall", pin.capacitance_fall}, {"function", pin.function},
                            {"three_state", pin.three_state}, {"timings", nlohmann::json::array()}};
    for (const Timing& timing : pin.timings) {
        nlohmann::json t = {{"related_pin", timing.related_pin}, {"timing_type", timing.timing_type},
                            {"timing_sense", timing.timing_sense}};
        for (const auto& [name, table] : timing.tables)
            t["tables"][name] = table_json(table);
        for (const auto& [name, pulse] : timing.pulses)
            t["pulses"][name] = {{"index_1", pulse.index_1}, {"values", pulse.values}};
        entry["timings"].push_back(t);
    }
    return entry;
}

}  // namespace

nlohmann::json composition_json(const Composition& composition)
{
    nlohmann::json json;
    const Cell& cell = composition.cell;
    json["cell"] = cell.name;
    json["area"] = cell.area;
    json["unrealisable_nets"] = composition.unrealisable_nets;
    json["left_out"] = composition.left_out;
    json["constraint_tables"] = composition.constraint_tables;
    json["constraint_log"] = composition.constraint_log;
    json["constraint_misses"] = composition.constraint_misses;
    json["constraint_core_seconds"] = composition.constraint_core_seconds;
    json["stage_core_seconds"] = composition.stage_core_seconds;
    for (const auto& [slew, flops] : composition.flop_clock) {
        nlohmann::json entry = {{"clock_slew", slew}};
        for (const auto& [arrival, at_pin] : flops)
            entry["flops"].push_back({{"arrival", arrival}, {"slew", at_pin}});
        json["flop_clock"].push_back(entry);
    }
    for (const Pin& pin : cell.pins)
        json["pins"].push_back(pin_json(pin));
    for (const Bus& bus : cell.buses)
        for (const Pin& pin : bus.bits)
            json["pins"].push_back(pin_json(pin));
    for (const StageResult& stage : composition.stages) {
        nlohmann::json entry = {{"name", stage.name}, {"points", stage.simulated_points},
                                {"worst_midpoint_ratio", stage.worst_midpoint_error},
                                {"worst_midpoint", stage.worst_midpoint}, {"miss", stage.miss}};
        for (const auto& [name, table] : stage.tables)
            entry["tables"][name] = table_json(table);
        json["stages"].push_back(entry);
    }
    return json;
}

Composition build_macro(const MacroOptions& options, const std::string& command, std::ostream& log)
{
    const auto start = std::chrono::steady_clock::now();
    const kit::Kit kit = kit::Kit::open(options.kit_name);
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner(options.corner));
    spice::Runner runner(kit, options.runs, options.cache, options.jobs);
    const liberty::Group cell_library = liberty::parse_file(options.cell_library.string());
    StageRunner stages(kit, setup, runner, options.decks, {}, {}, &cell_library);
    // A pi's far capacitance slows the last tenth of an output edge, so the judged window of a
    // macro constraint is four reference delays, where the cell library's is two
    charlib::ConstraintMethod constraint_method;
    constraint_method.settle_factor = 4;
    MacroConstraints constraints(kit, setup, runner, options.decks, constraint_method);

    ComposeOptions compose;
    compose.case_folder = options.case_folder;
    compose.cell_library = options.cell_library;
    compose.axes = read_macro_axes(options.case_folder / "unseen.toml");
    compose.data_slews = compose.axes.data_slews;
    compose.sample = options.sample;
    Composition composition = compose_macro(compose, kit, stages, constraints, setup, log);
    log << std::flush;

    // every composed table, those left out below included
    fs::create_directories(options.out);
    const nlohmann::json composed = composition_json(composition);

    // arcs that signoff found outside their bounds stand in the pending list and leave the library
    if (!options.pending.empty()) {
        const std::vector<LeftOut> rows = read_left_out(options.pending, options.corner, composition.cell.name);
        for (const std::string& key : remove_left_out(composition.cell, rows, {}))
            composition.left_out.push_back(key + ": listed in " + options.pending.string());
    }

    const std::string stem = fmt::format("{}_{}", composition.cell.name, options.corner);
    nlohmann::json written = composed;
    written["left_out"] = composition.left_out;
    std::ofstream(options.out / (stem + ".json")) << written.dump(1) << "\n";
    const fs::path liberty = views::write_macro_library(setup, composition.cell, command, options.out);
    const fs::path stub = options.out / (composition.cell.name + ".v");
    std::ofstream(stub) << views::verilog_stub(composition.cell, command);
    const fs::path flat = options.out / (composition.cell.name + ".sp");
    reference::write_flat_netlist(options.case_folder, kit, options.corner, flat);
    log << fmt::format("wrote {}, {} and {}\n", liberty.string(), stub.string(), flat.string());

    const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    log << fmt::format("{}: {} arcs left out\n", command, composition.left_out.size());
    for (const std::string& line : composition.left_out)
        log << "  left out " << line << "\n";
    for (const std::string& line : composition.constraint_log)
        log << "  constraint " << line << "\n";
    for (const std::string& line : composition.constraint_misses)
        log << "  constraint miss " << line << "\n";
    log << fmt::format("ngspice: {} runs simulated ({} points), {} from the cache, {:.1f} s simulated, {:.1f} s wall on {} jobs\n",
                       runner.simulated_runs(), runner.simulated_points(), runner.cached_runs(),
                       runner.simulated_seconds(), elapsed, runner.jobs());
    log << fmt::format("core-minutes: stage runs {:.2f}, constraints {:.2f}\n", composition.stage_core_seconds / 60,
                       composition.constraint_core_seconds / 60);
    return composition;
}

}  // namespace cibank::macro
