#include "commands/macro.h"

#include <chrono>
#include <fstream>
#include <system_error>
#include <vector>

#include <fmt/format.h>

#include "kit/kit.h"
#include "macro/axes.h"
#include "macro/constraints.h"
#include "macro/leave_out.h"
#include "reference/flat.h"
#include "spice/runner.h"
#include "views/macro_liberty.h"
#include "views/verilog_stub.h"

namespace cibank::commands {

using charlib::Error;
using macro::Composition;

namespace {

nlohmann::json table_json(const charlib::Table2D& table)
{
    return {{"index_1", table.index_1}, {"index_2", table.index_2}, {"values", table.values}};
}

nlohmann::json pin_json(const macro::Pin& pin)
{
    nlohmann::json entry = {{"name", pin.name}, {"direction", pin.direction}, {"capacitance_rise", pin.capacitance_rise},
                            {"capacitance_fall", pin.capacitance_fall}, {"function", pin.function},
                            {"three_state", pin.three_state}, {"timings", nlohmann::json::array()}};
    for (const macro::Timing& timing : pin.timings) {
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

// one file of the build with its whole text
struct OutputFile {
    fs::path path;
    std::string text;
};

// Each file goes to a .partial copy first, and the copies are renamed into place once every one
// is written, so a failed write leaves no file of the build.
void write_files(const fs::path& out, const std::vector<OutputFile>& files)
{
    fs::create_directories(out);
    auto remove_partials = [&] {
        std::error_code ignored;
        for (const OutputFile& file : files)
            fs::remove(file.path.string() + ".partial", ignored);
    };
    for (const OutputFile& file : files) {
        std::ofstream stream(file.path.string() + ".partial", std::ios::binary);
        stream << file.text;
        stream.close();
        if (!stream) {
            remove_partials();
            throw Error(fmt::format("cannot write {}", file.path.string()));
        }
    }
    for (const OutputFile& file : files) {
        std::error_code error;
        fs::rename(file.path.string() + ".partial", file.path, error);
        if (error) {
            remove_partials();
            throw Error(fmt::format("cannot write {}: {}", file.path.string(), error.message()));
        }
    }
}

}  // namespace

nlohmann::json composition_json(const Composition& composition)
{
    nlohmann::json json;
    const macro::Cell& cell = composition.cell;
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
    for (const macro::Pin& pin : cell.pins)
        json["pins"].push_back(pin_json(pin));
    for (const macro::Bus& bus : cell.buses)
        for (const macro::Pin& pin : bus.bits)
            json["pins"].push_back(pin_json(pin));
    for (const macro::StageResult& stage : composition.stages) {
        nlohmann::json entry = {{"name", stage.name}, {"points", stage.simulated_points},
                                {"worst_midpoint_ratio", stage.worst_midpoint_error},
                                {"worst_midpoint", stage.worst_midpoint}, {"miss", stage.miss},
                                {"worst_load_midpoint_ratio", stage.worst_load_midpoint_error},
                                {"worst_load_midpoint", stage.worst_load_midpoint}, {"load_miss", stage.load_miss}};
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
    // the flat netlist first, so that a garbled wires.sp stops the build before any run
    const std::string flat_text = reference::flat_netlist(options.case_folder, kit, options.corner);
    spice::Runner runner(kit, options.runs, options.cache, options.jobs);
    const liberty::Group cell_library = liberty::parse_file(options.cell_library.string());
    macro::StageRunner stages(kit, setup, runner, options.decks, {}, {}, &cell_library);
    // A pi's far capacitance slows the last tenth of an output edge, so the judged window of a
    // macro constraint is four reference delays, where the cell library's is two
    charlib::ConstraintMethod constraint_method;
    constraint_method.settle_factor = 4;
    macro::MacroConstraints constraints(kit, setup, runner, options.decks, constraint_method);

    macro::ComposeOptions compose;
    compose.case_folder = options.case_folder;
    compose.cell_library = options.cell_library;
    compose.axes = macro::read_macro_axes(options.case_folder / "unseen.toml");
    compose.data_slews = compose.axes.data_slews;
    compose.sample = options.sample;
    Composition composition = macro::compose_macro(compose, kit, stages, constraints, setup, log);
    log << std::flush;

    // every composed table, those left out below included
    const nlohmann::json composed = composition_json(composition);

    // arcs that signoff found outside their bounds stand in the pending list and leave the library
    if (!options.pending.empty()) {
        const std::vector<macro::LeftOut> rows =
            macro::read_left_out(options.pending, options.corner, composition.cell.name);
        for (const std::string& key : macro::remove_left_out(composition.cell, rows, {}))
            composition.left_out.push_back(key + ": listed in " + options.pending.string());
    }

    // every file's text first
    const std::string stem = fmt::format("{}_{}", composition.cell.name, options.corner);
    nlohmann::json written = composed;
    written["left_out"] = composition.left_out;
    const OutputFile json{options.out / (stem + ".json"), written.dump(1) + "\n"};
    const OutputFile liberty{options.out / (composition.cell.name + "_" + setup.corner.name + ".lib"),
                             liberty::write(views::macro_library(setup, composition.cell, command))};
    const OutputFile stub{options.out / (composition.cell.name + ".v"), views::verilog_stub(composition.cell, command)};
    const OutputFile flat{options.out / (composition.cell.name + ".sp"), flat_text};
    write_files(options.out, {json, liberty, stub, flat});
    log << fmt::format("wrote {}, {} and {}\n", liberty.path.string(), stub.path.string(), flat.path.string());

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

}  // namespace cibank::commands
