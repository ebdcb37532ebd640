// Kit paths and corner table
#include "kit/kit.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace cibank::kit {

namespace {

const char* const supported_kit = "ihp-sg13g2";

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

void check_kit_name(const std::string& kit_name) {
    if (kit_name != supported_kit)
        throw Error(fmt::format("unsupported kit '{}'; the only supported kit is {}", kit_name,
                                supported_kit));
}

void require_file(const fs::path& path) {
    std::error_code error;
    if (!fs::is_regular_file(path, error))
        throw Error(fmt::format("kit file {} is missing", path.string()));
}

void require_folder(const fs::path& path) {
    std::error_code error;
    if (!fs::is_directory(path, error))
        throw Error(fmt::format("kit folder {} is missing", path.string()));
}

// Section names of every ".LIB name" line, lower case
std::set<std::string> library_sections(const fs::path& path) {
    std::ifstream in(path);
    if (!in)
        throw Error(fmt::format("cannot read {}", path.string()));

    std::set<std::string> sections;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, section;
        if (!(words >> keyword) || lower(keyword) != ".lib")
            continue;
        if (words >> section)
            sections.insert(lower(section));
    }
    return sections;
}

}  // namespace

const std::vector<Corner>& corner_table() {
    static const std::vector<Corner> corners = {
        {"typ", "mos_tt", "sg13g2_stdcell_typ_1p20V_25C", 1},
        {"slow", "mos_ss", "sg13g2_stdcell_slow_1p08V_125C", 1},
        {"fast", "mos_ff", "sg13g2_stdcell_fast_1p32V_m40C", 1},
        {"typ_1p50V", "mos_tt", "sg13g2_stdcell_typ_1p50V_25C", 2},
        {"slow_1p35V", "mos_ss", "sg13g2_stdcell_slow_1p35V_125C", 2},
        {"fast_1p65V", "mos_ff", "sg13g2_stdcell_fast_1p65V_m40C", 2},
    };
    return corners;
}

const Corner& find_corner(const std::string& name) {
    std::string known;
    for (const Corner& corner : corner_table()) {
        if (corner.name == name)
            return corner;
        known += known.empty() ? corner.name : ", " + corner.name;
    }
    throw Error(fmt::format("unknown corner '{}'; the known corners are {}", name, known));
}

Kit Kit::open(const std::string& kit_name) {
    check_kit_name(kit_name);
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw Error("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2");
    return open_at(kit_name, fs::path(root));
}

Kit Kit::open_at(const std::string& kit_name, const fs::path& pdk_root) {
    check_kit_name(kit_name);

    Kit kit;
    kit.name_ = kit_name;
    kit.pdk_root_ = pdk_root;

    require_folder(kit.kit_dir());
    require_file(kit.spiceinit());
    require_folder(kit.model_dir());
    require_file(kit.corner_library());
    require_folder(kit.osdi_dir());
    require_file(kit.cell_spice());
    require_file(kit.cell_lef());
    require_file(kit.tech_lef());

    // every MOS section the corner table uses
    const std::set<std::string> sections = library_sections(kit.corner_library());
    for (const Corner& corner : corner_table()) {
        if (sections.count(lower(corner.mos_section)) == 0)
            throw Error(fmt::format("{} has no .LIB {} section", kit.corner_library().string(),
                                    corner.mos_section));
    }
    return kit;
}

fs::path Kit::kit_dir() const { return pdk_root_ / name_; }
fs::path Kit::spiceinit() const { return kit_dir() / "libs.tech" / "ngspice" / ".spiceinit"; }
fs::path Kit::model_dir() const { return kit_dir() / "libs.tech" / "ngspice" / "models"; }
fs::path Kit::corner_library() const { return model_dir() / "cornerMOSlv.lib"; }
fs::path Kit::osdi_dir() const { return kit_dir() / "libs.tech" / "ngspice" / "osdi"; }

fs::path Kit::cell_spice() const {
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice";
}

fs::path Kit::cell_lef() const {
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef";
}

fs::path Kit::tech_lef() const {
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef";
}

fs::path Kit::cell_liberty(const Corner& corner) const {
    fs::path path = kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / (corner.liberty_stem + ".lib");
    require_file(path);
    return path;
}

}  // namespace cibank::kit
