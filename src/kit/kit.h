// Kit paths under $PDK_ROOT and the corner table
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace cibank::kit {

namespace fs = std::filesystem;

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;            // typ
    std::string mos_section;     // mos_tt, the section of cornerMOSlv.lib
    std::string liberty_stem;    // sg13g2_stdcell_typ_1p20V_25C
    int set = 1;                 // 1 first release, 2 later release
};

// Every corner of the plan; a name not in it throws Error
const std::vector<Corner>& corner_table();
const Corner& find_corner(const std::string& name);

class Kit {
public:
    // kit_name must be "ihp-sg13g2"; the root comes from $PDK_ROOT.
    // Throws Error for an unknown kit, an unset PDK_ROOT or any missing file below.
    static Kit open(const std::string& kit_name);
    static Kit open_at(const std::string& kit_name, const fs::path& pdk_root);

    const std::string& name() const { return name_; }
    const fs::path& pdk_root() const { return pdk_root_; }
    fs::path kit_dir() const;              // $PDK_ROOT/ihp-sg13g2
    fs::path spiceinit() const;            // libs.tech/ngspice/.spiceinit
    fs::path model_dir() const;            // libs.tech/ngspice/models
    fs::path corner_library() const;       // models/cornerMOSlv.lib
    fs::path osdi_dir() const;             // libs.tech/ngspice/osdi
    fs::path cell_spice() const;           // libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    fs::path cell_lef() const;             // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    fs::path tech_lef() const;             // libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    fs::path cell_liberty(const Corner& corner) const;   // libs.ref/sg13g2_stdcell/lib/<stem>.lib

private:
    std::string name_;
    fs::path pdk_root_;
};

}  // namespace cibank::kit
