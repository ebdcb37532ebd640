// cibank macro: one block at one corner, composed and written
#pragma once

#include <filesystem>
#include <ostream>
#include <string>

#include <nlohmann/json.hpp>

#include "macro/compose.h"

namespace cibank::commands {

namespace fs = std::filesystem;

struct MacroOptions {
    std::string kit_name;
    std::string corner = "typ";
    fs::path case_folder;
    fs::path cell_library;
    fs::path out = "build/typ";
    fs::path runs = "build/runs";
    fs::path cache = "build/cache";
    fs::path decks = "decks";
    std::size_t jobs = 0;
    bool sample = false;                   // CI's fixed sample (ComposeOptions::sample)
    fs::path pending;                      // its macro:<corner>/<block>/ rows name arcs left out
};

// Composes the block and writes the build's files (Liberty, Verilog stub, flat netlist and the
// JSON of composition_json); returns the composition. Every file's text is made before any is
// written, so a build that throws writes none.
macro::Composition build_macro(const MacroOptions& options, const std::string& command, std::ostream& log);

// Every composed table and stage of a build, for the report and the tests
nlohmann::json composition_json(const macro::Composition& composition);

}  // namespace cibank::commands
