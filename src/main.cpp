// cibank: characterises kit cells and, later, register-bank macros for the IHP SG13G2 kit
#include <chrono>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <algorithm>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "charlib/characterise.h"
#include "charlib/constraint_characteriser.h"
#include "charlib/library.h"
#include "charlib/pending.h"
#include "block/block.h"
#include "commands/macro.h"
#include "gencase/generate.h"
#include "kit/kit.h"
#include "commands/reference.h"
#include "reference/wire_study.h"
#include "liberty/ast.h"
#include "spice/runner.h"
#include "views/bus_order.h"

namespace fs = std::filesystem;
using namespace cibank;

namespace {

struct CellsOptions {
    std::string kit_name;
    std::string corner;
    std::vector<std::string> cells;
    fs::path out = "build/lib";
    fs::path report = "build/report";
    fs::path runs = "build/runs";
    fs::path cache = "build/cache";
    fs::path decks = "decks";
    fs::path pending;
    std::size_t jobs = 0;
    bool no_constraints = false;
    std::vector<std::string> constraint_cells;
    bool constraint_cells_given = false;
    fs::path replace_in;                   // a committed library whose named cells this run rebuilds in place
};

std::string ps(double seconds)
{
    return fmt::format("{:.2f}", seconds * 1e12);
}

nlohmann::json constraint_report(const charlib::ConstraintResult& group, const charlib::ConstraintTable& table)
{
    nlohmann::json entry;
    entry["table"] = charlib::constraint_group_name(group) + "/" + table.name;
    entry["rule"] = table.rule;
    entry["load_ff"] = table.load * 1e15;
    if (table.one_dimensional) {
        entry["slew_points"] = table.pulse.index_1.size();
    } else {
        entry["slew_points"] = table.table.index_1.size();
        entry["related_points"] = table.table.index_2.size();
    }
    entry["rounds"] = table.rounds;
    entry["simulated_points"] = table.simulated_points;
    entry["runs"] = table.runs;
    entry["trials"] = table.trials;
    entry["core_seconds"] = table.core_seconds;
    entry["worst_midpoint_ratio"] = table.worst_midpoint_error;
    entry["worst_midpoint_ps"] = {table.worst_midpoint.first * 1e12, table.worst_midpoint.second * 1e12};
    entry["misses"] = table.misses;
    nlohmann::json step;
    step["chosen_ps"] = table.step.chosen_step * 1e12;
    step["largest_move_ps"] = table.step.largest_move * 1e12;
    for (std::size_t k = 0; k < table.step.separations.size(); ++k)
        step["crossings"].push_back({{"separation_ps", table.step.separations[k] * 1e12},
                                     {"coarse_ps", table.step.coarse_crossings.at(k) * 1e12},
                                     {"fine_ps", table.step.fine_crossings.at(k) * 1e12}});
    entry["step_decision"] = step;
    return entry;
}

nlohmann::json arc_report(const charlib::ArcResult& arc)
{
    nlohmann::json entry;
    entry["arc"] = charlib::arc_name(arc.cell, arc.arc);
    const auto& first = arc.grid.tables.begin()->second;
    entry["slew_points"] = first.index_1.size();
    entry["load_points"] = first.index_2.size();
    entry["rounds"] = arc.grid.rounds;
    entry["simulated_points"] = arc.grid.simulated_points;
    entry["worst_midpoint_ratio"] = arc.grid.worst_midpoint_error;
    entry["worst_midpoint_table"] = arc.grid.worst_midpoint_table;
    entry["worst_midpoint_slew_ps"] = arc.grid.worst_midpoint.first * 1e12;
    entry["worst_midpoint_load_ff"] = arc.grid.worst_midpoint.second * 1e15;
    entry["misses"] = arc.grid.misses;
    return entry;
}

int run_cells(const CellsOptions& options, const std::string& command)
{
    const auto start = std::chrono::steady_clock::now();
    const kit::Kit kit = kit::Kit::open(options.kit_name);
    const kit::Corner& corner = kit::find_corner(options.corner);
    charlib::CornerSetup setup = charlib::corner_setup(kit, corner);

    std::vector<std::string> names = options.cells;
    if (names.empty())
        for (const auto& spec : charlib::cell_specs())
            names.push_back(spec.name);

    spice::Runner runner(kit, options.runs, options.cache, options.jobs);
    runner.set_progress([](const spice::Progress& progress) {
        std::cout << fmt::format("  {}: {} of {} points, {} from the cache\n", progress.batch, progress.points_done,
                                 progress.points_total, progress.points_cached)
                  << std::flush;
    });
    charlib::Characteriser characteriser(kit, setup, runner, options.decks);
    charlib::ConstraintCharacteriser constraints(kit, setup, runner, options.decks);
    // cells whose constraint tables this run builds
    std::set<std::string> constraint_cells;
    if (!options.no_constraints)
        constraint_cells.insert(names.begin(), names.end());
    if (options.constraint_cells_given) {
        if (options.no_constraints)
            throw charlib::Error("--no-constraints and --constraint-cells exclude each other");
        constraint_cells.clear();
        for (const auto& name : options.constraint_cells) {
            if (std::find(names.begin(), names.end(), name) == names.end())
                throw charlib::Error(fmt::format("--constraint-cells names {}, which this run does not characterise", name));
            constraint_cells.insert(name);
        }
    }

    std::vector<charlib::CellResult> cells;
    std::vector<double> cell_seconds;
    for (const auto& name : names) {
        std::cout << fmt::format("characterising {} at {}", name, corner.name) << std::endl;
        const double before = runner.simulated_seconds();
        cells.push_back(characteriser.characterise(charlib::find_cell_spec(name)));
        if (constraint_cells.count(name))
            cells.back().constraints = constraints.characterise(name);
        cell_seconds.push_back(runner.simulated_seconds() - before);
    }

    const std::vector<charlib::GridMiss> misses = charlib::grid_misses(corner.name, cells);
    if (!options.pending.empty())
        charlib::check_pending(options.pending, corner.name, misses,
                               charlib::PendingScope{{names.begin(), names.end()}, constraint_cells});
    const std::vector<charlib::CellResult> written = charlib::without_left_out(cells, misses);

    fs::create_directories(options.out);
    const fs::path liberty_path = options.out / fmt::format("sg13g2_cibank_{}.lib", corner.name);
    liberty::Group library = charlib::library_group(setup, written, command);
    if (!options.replace_in.empty()) {
        if (options.cells.empty())
            throw charlib::Error("--replace-in needs the cells it rebuilds named by --cells");
        library = charlib::replace_cells(liberty::parse_file(options.replace_in.string()), library, names, command);
    }
    const std::string text = liberty::write(library);
    if (liberty::write(liberty::parse(text, liberty_path.string())) != text)
        throw liberty::Error(fmt::format("{}: write, parse, write does not give the same text", liberty_path.string()));
    std::ofstream(liberty_path) << text;

    // report
    const double elapsed = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    nlohmann::json report;
    report["corner"] = corner.name;
    report["library"] = liberty_path.string();
    report["jobs"] = runner.jobs();
    report["simulated_runs"] = runner.simulated_runs();
    report["cached_runs"] = runner.cached_runs();
    report["simulated_seconds"] = runner.simulated_seconds();
    report["simulated_points"] = runner.simulated_points();
    report["seconds_per_run"] = runner.simulated_runs() ? runner.simulated_seconds() / runner.simulated_runs() : 0.0;
    report["seconds_per_point"] =
        runner.simulated_points() ? runner.simulated_seconds() / runner.simulated_points() : 0.0;
    report["wall_seconds"] = elapsed;
    for (std::size_t k = 0; k < cells.size(); ++k) {
        const charlib::CellResult& cell = cells[k];
        nlohmann::json entry;
        entry["cell"] = cell.cell;
        entry["simulated_seconds"] = cell_seconds[k];
        entry["area_um2"] = cell.area;
        for (const auto& capacitance : cell.capacitances)
            entry["capacitance_ff"][capacitance.pin] = {{"rise", capacitance.rise * 1e15}, {"fall", capacitance.fall * 1e15}};
        for (const auto& arc : cell.arcs)
            entry["arcs"].push_back(arc_report(arc));
        for (const auto& group : cell.constraints)
            for (const auto& table : group.tables)
                entry["constraints"].push_back(constraint_report(group, table));
        report["cells"].push_back(entry);
    }
    for (const auto& miss : misses)
        report["misses"].push_back({{"key", miss.key}, {"worst_ratio", miss.worst_ratio}, {"left_out", miss.left_out}});
    fs::create_directories(options.report);
    std::ofstream(options.report / fmt::format("cells_{}.json", corner.name)) << report.dump(2) << "\n";

    std::cout << fmt::format("wrote {}\n", liberty_path.string());
    for (std::size_t k = 0; k < cells.size(); ++k)
        std::cout << fmt::format("  {:<48} {:.1f} s simulated\n", cells[k].cell, cell_seconds[k]);
    for (const auto& cell : cells)
        for (const auto& arc : cell.arcs) {
            const auto& first = arc.grid.tables.begin()->second;
            std::cout << fmt::format("  {:<48} grid {:>2} x {:<2} rounds {} points {:>4}  worst midpoint {:.2f} of target ({} at {} ps, {} fF)\n",
                                     charlib::arc_name(arc.cell, arc.arc), first.index_1.size(), first.index_2.size(),
                                     arc.grid.rounds, arc.grid.simulated_points, arc.grid.worst_midpoint_error,
                                     arc.grid.worst_midpoint_table, ps(arc.grid.worst_midpoint.first),
                                     fmt::format("{:.2f}", arc.grid.worst_midpoint.second * 1e15));
        }
    for (const auto& cell : cells)
        for (const auto& group : cell.constraints)
            for (const auto& table : group.tables) {
                const std::string grid = table.one_dimensional
                                             ? fmt::format("{:>2}", table.pulse.index_1.size())
                                             : fmt::format("{:>2} x {:<2}", table.table.index_1.size(),
                                                           table.table.index_2.size());
                std::cout << fmt::format("  {:<64} grid {} rounds {} points {:>4} trials {:>5}  step {:g} ps "
                                         "(move {:.2f} ps)  worst midpoint {:.2f} of target\n",
                                         charlib::constraint_group_name(group) + "/" + table.name, grid, table.rounds,
                                         table.simulated_points, table.trials, table.step.chosen_step * 1e12,
                                         table.step.largest_move * 1e12, table.worst_midpoint_error);
            }
    for (const auto& miss : misses)
        std::cout << fmt::format("  miss {} ({:.2f} times its target){}\n", miss.key, miss.worst_ratio,
                                 miss.left_out ? ", left out of the library" : "");
    std::cout << fmt::format("ngspice runs {} simulated ({} points), {} from the cache, {:.1f} s simulated, "
                             "{:.2f} s a run, {:.2f} s a point, {:.1f} s wall on {} jobs\n",
                             runner.simulated_runs(), runner.simulated_points(), runner.cached_runs(),
                             runner.simulated_seconds(), report["seconds_per_run"].get<double>(),
                             report["seconds_per_point"].get<double>(), elapsed, runner.jobs());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"cibank: macro characteriser for the IHP SG13G2 kit"};
    app.require_subcommand(1);

    CellsOptions cells;
    CLI::App* cells_command = app.add_subcommand("cells", "characterise the kit cells into sg13g2_cibank_<corner>.lib");
    cells_command->add_option("--kit", cells.kit_name, "kit name")->required();
    cells_command->add_option("--corner", cells.corner, "corner name, as in the corner table")->required();
    cells_command->add_option("--cells", cells.cells, "cells to characterise (default: all)")->delimiter(',');
    cells_command->add_option("--out", cells.out, "folder of the Liberty file");
    cells_command->add_option("--report", cells.report, "folder of the run report");
    cells_command->add_option("--runs", cells.runs, "folder of the ngspice runs");
    cells_command->add_option("--cache", cells.cache, "folder of the result cache");
    cells_command->add_option("--decks", cells.decks, "folder of the deck templates");
    cells_command->add_option("--pending", cells.pending, "pending list that must name every grid miss");
    cells_command->add_option("--jobs", cells.jobs, "ngspice runs at once (default: CIBANK_JOBS or the cores)");
    cells_command->add_option("--replace-in", cells.replace_in,
                              "a library whose cells named by --cells this run rebuilds, every other item kept");
    cells_command->add_flag("--no-constraints", cells.no_constraints,
                            "leave out setup, hold, recovery, removal and pulse width tables");
    cells_command
        ->add_option_function<std::vector<std::string>>(
            "--constraint-cells",
            [&cells](const std::vector<std::string>& names) {
                // an empty value names no cell
                for (const auto& name : names)
                    if (!name.empty())
                        cells.constraint_cells.push_back(name);
                cells.constraint_cells_given = true;
            },
            "cells whose constraint tables to build (default: every cell; an empty value gives none)")
        ->delimiter(',')
        ->expected(0, -1);

    gencase::GenerateOptions case_options;
    CLI::App* case_command = app.add_subcommand("gen-case", "write one case folder: block, wires, unseen points and top");
    case_command->add_option("--kit", case_options.kit_name, "kit name")->required();
    case_command->add_option("--case", case_options.case_name, "case name, as in the case table")->required();
    case_command->add_option("--seed", case_options.seed, "seed of the floorplan and the unseen points")->required();
    case_command->add_option("--cell-library", case_options.cell_library, "our typical cell library")->required();
    case_command->add_option("--out", case_options.out, "case folder")->required();
    case_command->add_option("--layer", case_options.wire_layer, "routing layer of every net");

    reference::WireStudyOptions study;
    fs::path study_json = "build/wires/wire_study.json";
    fs::path study_report = "doc/wire_study.md";
    std::string picture_folder = "wire_study";
    std::string revision = "unknown";
    CLI::App* wires_command = app.add_subcommand("wires", "the wire study: every net of the cases against ngspice");
    wires_command->add_option("--kit", study.kit_name, "kit name")->required();
    wires_command->add_option("--cases", study.cases, "case folders")->required()->delimiter(',');
    wires_command->add_option("--cell-library", study.cell_library, "our typical cell library")->required();
    wires_command->add_option("--runs", study.runs, "folder of the ngspice runs");
    wires_command->add_option("--cache", study.cache, "folder of the result cache");
    wires_command->add_option("--decks", study.decks, "folder of the deck templates");
    wires_command->add_option("--jobs", study.jobs, "ngspice runs at once (default: CIBANK_JOBS or the cores)");
    wires_command->add_option("--json", study_json, "every sink's figures, for the histograms");
    wires_command->add_option("--report", study_report, "the markdown report");
    wires_command->add_option("--pictures", picture_folder, "folder of the histograms, relative to the report");
    wires_command->add_option("--revision", revision, "revision of the sources, named in the report");

    commands::MacroOptions macro_options;
    CLI::App* macro_command = app.add_subcommand("macro", "compose one block at one corner into its macro Liberty");
    macro_command->add_option("--kit", macro_options.kit_name, "kit name")->required();
    macro_command->add_option("--corner", macro_options.corner, "corner name, as in the corner table");
    macro_command->add_option("--case", macro_options.case_folder, "case folder")->required();
    macro_command->add_option("--cell-library", macro_options.cell_library, "our cell library of the corner")->required();
    macro_command->add_option("--out", macro_options.out, "folder of the macro's files");
    macro_command->add_option("--runs", macro_options.runs, "folder of the ngspice runs");
    macro_command->add_option("--cache", macro_options.cache, "folder of the result cache");
    macro_command->add_option("--decks", macro_options.decks, "folder of the deck templates");
    macro_command->add_option("--jobs", macro_options.jobs, "ngspice runs at once (default: CIBANK_JOBS or the cores)");
    macro_command->add_option("--pending", macro_options.pending, "pending list whose macro: rows name arcs left out");
    macro_command->add_flag("--sample", macro_options.sample,
                            "CI's fixed sample: every delay, slew, capacitance and pulse width table, and of the "
                            "constraints the storage flops' D setup and hold alone");

    fs::path order_case;
    fs::path order_liberty;
    CLI::App* order_command =
        app.add_subcommand("bus-order", "check that OpenSTA and Yosys hold the macro's buses in the block's order");
    order_command->add_option("--case", order_case, "case folder")->required();
    order_command->add_option("--liberty", order_liberty, "the macro Liberty")->required();

    reference::ReferenceOptions reference_options;
    CLI::App* reference_command = app.add_subcommand(
        "reference", "hold the macro's Liberty to flat runs of the block at the unseen points; prints name = value lines");
    reference_command->add_option("--kit", reference_options.kit_name, "kit name")->required();
    reference_command->add_option("--corner", reference_options.corner, "corner name, as in the corner table");
    reference_command->add_option("--case", reference_options.case_folder, "case folder")->required();
    reference_command->add_option("--liberty", reference_options.liberty, "the judged macro Liberty")->required();
    reference_command->add_option("--netlist", reference_options.netlist, "the flat netlist, or a file including it (default: written from the case)");
    reference_command->add_option("--header", reference_options.header,
                                  "models and corner of every deck (default: written from the kit)");
    reference_command->add_option("--cell-library", reference_options.cell_library, "our cell library of the corner")
        ->required();
    reference_command->add_option("--pending", reference_options.pending, "pending list whose macro: rows leave arcs out");
    reference_command->add_option("--work", reference_options.work, "folder of the runs and the written header");
    reference_command->add_option("--cache", reference_options.cache, "folder of the result cache");
    reference_command->add_option("--decks", reference_options.decks, "folder of the deck templates");
    reference_command->add_option("--jobs", reference_options.jobs, "ngspice runs at once (default: CIBANK_JOBS or the cores)");
    reference_command->add_option("--benches", reference_options.benches, "benches to run, in order")
        ->required()
        ->delimiter(',');
    reference_command->add_flag("--sample", reference_options.sample,
                                "CI's fixed sample: one unseen point a bench and two side states");
    reference_command->add_option("--probes", reference_options.probes,
                                  "probe points run after the unseen ones (a TOML file of [[delay]] and [[constraint]] points)");
    reference_command->add_flag("--probes-alone", reference_options.probes_alone,
                                "run the probe points alone, not the unseen ones");
    reference_command->add_flag("--each-bit-alone", reference_options.each_bit_alone,
                                "the delay benches add each bit switching alone against all the others");
    reference_command->add_flag("--check", reference_options.check,
                                "exit non-zero after printing when a figure is outside its bound");
    reference_command->add_option("--pins", reference_options.pins, "pins judged, such as Q[1] or D[0] (default: every pin)")
        ->delimiter(',');

    CLI11_PARSE(app, argc, argv);

    // the command as the files name it; the output folder is left out, so a copy written
    // elsewhere compares equal
    std::string command = "cibank";
    for (int i = 1; i < argc; ++i) {
        const std::string argument = argv[i];
        if (case_command->parsed() && argument == "--out") {
            ++i;
            continue;
        }
        if (case_command->parsed() && argument.rfind("--out=", 0) == 0)
            continue;
        command += " " + argument;
    }

    try {
        if (cells_command->parsed())
            return run_cells(cells, command);
        if (wires_command->parsed()) {
            const reference::WireStudy result = reference::run_wire_study(study, std::cout);
            fs::create_directories(study_json.parent_path());
            std::ofstream(study_json) << reference::study_json(result).dump(1) << "\n";
            std::string shown = "cibank";
            for (int i = 1; i < argc; ++i)
                if (std::string(argv[i]) != "--revision" && (i == 1 || std::string(argv[i - 1]) != "--revision"))
                    shown += std::string(" ") + argv[i];
            fs::create_directories(study_report.parent_path());
            std::ofstream(study_report) << reference::study_report(result, shown, revision, picture_folder);
            std::cout << fmt::format("wrote {} and {}\n", study_json.string(), study_report.string());
            return 0;
        }
        if (macro_command->parsed()) {
            commands::build_macro(macro_options, command, std::cout);
            return 0;
        }
        if (reference_command->parsed()) {
            commands::run_reference(reference_options, std::cout, std::cerr);
            return 0;
        }
        if (order_command->parsed()) {
            // run from the project root, where the scripts are
            const block::BlockDescription description = block::read_block(order_case).description;
            const views::BusOrderReport report =
                views::check_bus_order(fs::current_path(), order_liberty, description.name, description);
            for (const auto& line : report.sta_lines)
                std::cout << "OpenSTA " << line << "\n";
            for (const auto& line : report.yosys_lines)
                std::cout << "Yosys   " << line << "\n";
            std::cout << fmt::format("bus order: OpenSTA and Yosys hold every bus of {} in the order of block.toml\n",
                                     description.name);
            return 0;
        }
        if (case_command->parsed()) {
            gencase::generate_case(case_options, command, std::cout);
            std::cout << fmt::format("wrote {}\n", case_options.out.string());
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "cibank: " << error.what() << std::endl;
        return 1;
    }
    return 1;
}
