#include "kit/header.h"
#include "kit/kit.h"

#include <cstdlib>
#include <fstream>
#include <functional>
#include <optional>
#include <random>

#include <gtest/gtest.h>

namespace cibank::kit {
namespace {

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (root == nullptr || *root == '\0')
        throw std::runtime_error("PDK_ROOT must be set for the kit tests");
    return fs::path(root);
}

// Folder under the system temporary folder, removed with its contents at the end of a test
class TemporaryFolder {
public:
    TemporaryFolder() {
        std::random_device random;
        path_ = fs::temp_directory_path() /
                ("cibank_kit_test_" + std::to_string(random()) + "_" + std::to_string(random()));
        fs::create_directories(path_);
    }
    ~TemporaryFolder() {
        std::error_code error;
        fs::remove_all(path_, error);
    }
    TemporaryFolder(const TemporaryFolder&) = delete;
    TemporaryFolder& operator=(const TemporaryFolder&) = delete;

    const fs::path& path() const { return path_; }

    fs::path write(const std::string& name, const std::string& text) const {
        const fs::path file = path_ / name;
        fs::create_directories(file.parent_path());
        std::ofstream out(file, std::ios::binary);
        out << text;
        if (!out)
            throw std::runtime_error("cannot write " + file.string());
        return file;
    }

private:
    fs::path path_;
};

// Restores PDK_ROOT when the test ends
class SavedPdkRoot {
public:
    SavedPdkRoot() {
        if (const char* value = std::getenv("PDK_ROOT"))
            saved_ = value;
    }
    ~SavedPdkRoot() {
        if (saved_)
            setenv("PDK_ROOT", saved_->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }
    SavedPdkRoot(const SavedPdkRoot&) = delete;
    SavedPdkRoot& operator=(const SavedPdkRoot&) = delete;

private:
    std::optional<std::string> saved_;
};

// Runs the call and returns the message of the kit::Error it must throw
std::string error_of(const std::function<void()>& call) {
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no kit::Error was thrown";
    return "";
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

// corners

TEST(Corners, EveryCornerOfThePlanIsFound) {
    const std::vector<Corner> expected = {
        {"typ", "mos_tt", "sg13g2_stdcell_typ_1p20V_25C", 1},
        {"slow", "mos_ss", "sg13g2_stdcell_slow_1p08V_125C", 1},
        {"fast", "mos_ff", "sg13g2_stdcell_fast_1p32V_m40C", 1},
        {"typ_1p50V", "mos_tt", "sg13g2_stdcell_typ_1p50V_25C", 2},
        {"slow_1p35V", "mos_ss", "sg13g2_stdcell_slow_1p35V_125C", 2},
        {"fast_1p65V", "mos_ff", "sg13g2_stdcell_fast_1p65V_m40C", 2},
    };
    ASSERT_EQ(corner_table().size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k) {
        const Corner& corner = find_corner(expected[k].name);
        EXPECT_EQ(&corner, &corner_table()[k]);
        EXPECT_EQ(corner.name, expected[k].name);
        EXPECT_EQ(corner.mos_section, expected[k].mos_section);
        EXPECT_EQ(corner.liberty_stem, expected[k].liberty_stem);
        EXPECT_EQ(corner.set, expected[k].set);
    }
}

TEST(Corners, UnknownCornerThrowsListingTheKnownNames) {
    const std::string message = error_of([] { find_corner("typical"); });
    EXPECT_TRUE(contains(message, "typical")) << message;
    for (const Corner& corner : corner_table())
        EXPECT_TRUE(contains(message, corner.name)) << message;
}

// kit paths

TEST(Kit, OpensTheKitUnderPdkRoot) {
    const Kit kit = Kit::open("ihp-sg13g2");
    EXPECT_EQ(kit.name(), "ihp-sg13g2");
    EXPECT_EQ(kit.pdk_root(), pdk_root());
    EXPECT_EQ(kit.kit_dir(), pdk_root() / "ihp-sg13g2");
    EXPECT_TRUE(fs::is_regular_file(kit.spiceinit()));
    EXPECT_TRUE(fs::is_directory(kit.osdi_dir()));
    EXPECT_EQ(kit.corner_library().filename(), "cornerMOSlv.lib");
    for (const Corner& corner : corner_table())
        EXPECT_EQ(kit.cell_liberty(corner).filename(), corner.liberty_stem + ".lib");
}

TEST(Kit, UnknownKitThrowsNamingTheSupportedKit) {
    const std::string message = error_of([] { Kit::open("nokit"); });
    EXPECT_TRUE(contains(message, "nokit")) << message;
    EXPECT_TRUE(contains(message, "ihp-sg13g2")) << message;
    EXPECT_THROW(Kit::open_at("nokit", pdk_root()), Error);
}

TEST(Kit, UnsetOrEmptyPdkRootThrows) {
    const fs::path root = pdk_root();
    SavedPdkRoot saved;

    unsetenv("PDK_ROOT");
    EXPECT_TRUE(contains(error_of([] { Kit::open("ihp-sg13g2"); }), "PDK_ROOT"));

    setenv("PDK_ROOT", "", 1);
    EXPECT_TRUE(contains(error_of([] { Kit::open("ihp-sg13g2"); }), "PDK_ROOT"));

    setenv("PDK_ROOT", root.c_str(), 1);
    EXPECT_NO_THROW(Kit::open("ihp-sg13g2"));
}

TEST(Kit, MissingKitFileThrowsNamingIt) {
    // a copy of just the files and folders that open_at checks
    const Kit source = Kit::open("ihp-sg13g2");
    TemporaryFolder folder;
    auto relative = [&](const fs::path& path) { return path.lexically_relative(source.pdk_root()); };
    for (const fs::path& file : {source.spiceinit(), source.corner_library(), source.cell_spice(),
                                 source.cell_lef(), source.tech_lef()}) {
        const fs::path copy = folder.path() / relative(file);
        fs::create_directories(copy.parent_path());
        fs::copy_file(file, copy);
    }
    fs::create_directories(folder.path() / relative(source.osdi_dir()));

    const Kit copy = Kit::open_at("ihp-sg13g2", folder.path());
    EXPECT_EQ(copy.kit_dir(), folder.path() / "ihp-sg13g2");

    // each path moved away in turn
    for (const fs::path& path : {copy.spiceinit(), copy.corner_library(), copy.osdi_dir(),
                                 copy.cell_spice(), copy.cell_lef(), copy.tech_lef()}) {
        const fs::path aside = folder.path() / "aside";
        fs::rename(path, aside);
        const std::string message = error_of([&] { Kit::open_at("ihp-sg13g2", folder.path()); });
        EXPECT_TRUE(contains(message, path.string())) << message;
        fs::rename(aside, path);
    }
    EXPECT_NO_THROW(Kit::open_at("ihp-sg13g2", folder.path()));

    // a Liberty file is checked when it is asked for
    EXPECT_TRUE(contains(error_of([&] { copy.cell_liberty(find_corner("slow")); }),
                         "sg13g2_stdcell_slow_1p08V_125C.lib"));
}

TEST(Kit, CornerLibraryWithoutAMosSectionThrows) {
    const Kit source = Kit::open("ihp-sg13g2");
    TemporaryFolder folder;
    const fs::path kit_dir = folder.path() / "ihp-sg13g2";
    for (const fs::path& file : {source.spiceinit(), source.cell_spice(), source.cell_lef(),
                                 source.tech_lef()}) {
        const fs::path copy = kit_dir / file.lexically_relative(source.kit_dir());
        fs::create_directories(copy.parent_path());
        fs::copy_file(file, copy);
    }
    fs::create_directories(kit_dir / source.osdi_dir().lexically_relative(source.kit_dir()));
    const fs::path library = kit_dir / source.corner_library().lexically_relative(source.kit_dir());

    // lower case section names are accepted
    folder.write(library.lexically_relative(folder.path()).string(),
                 "* corners\n.lib mos_tt\n.endl mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n"
                 ".LIB MOS_FF\n.ENDL MOS_FF\n");
    EXPECT_NO_THROW(Kit::open_at("ihp-sg13g2", folder.path()));

    folder.write(library.lexically_relative(folder.path()).string(),
                 "* corners\n.LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n"
                 ".LIB mos_ff\n.ENDL mos_ff\n");
    const std::string message = error_of([&] { Kit::open_at("ihp-sg13g2", folder.path()); });
    EXPECT_TRUE(contains(message, "mos_ss")) << message;
    EXPECT_TRUE(contains(message, "cornerMOSlv.lib")) << message;
}

// kit Liberty header

TEST(LibertyHeader, TypicalCorner) {
    const Kit kit = Kit::open("ihp-sg13g2");
    const LibertyHeader header = read_liberty_header(kit.cell_liberty(find_corner("typ")));

    EXPECT_EQ(header.library_name, "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltage_unit, 1);
    EXPECT_DOUBLE_EQ(header.current_unit, 1e-6);
    EXPECT_DOUBLE_EQ(header.resistance_unit, 1e3);
    EXPECT_DOUBLE_EQ(header.leakage_power_unit, 1e-12);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);

    const Thresholds& t = header.thresholds;
    for (double value : {t.input_rise, t.input_fall, t.output_rise, t.output_fall})
        EXPECT_DOUBLE_EQ(value, 0.5);
    EXPECT_DOUBLE_EQ(t.slew_lower_rise, 0.2);
    EXPECT_DOUBLE_EQ(t.slew_lower_fall, 0.2);
    EXPECT_DOUBLE_EQ(t.slew_upper_rise, 0.8);
    EXPECT_DOUBLE_EQ(t.slew_upper_fall, 0.8);
    EXPECT_DOUBLE_EQ(t.slew_derate, 1);

    EXPECT_EQ(header.default_operating_conditions, "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_EQ(header.operating.name, "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(header.operating.voltage, 1.2);
    EXPECT_DOUBLE_EQ(header.operating.temperature, 25);
    EXPECT_DOUBLE_EQ(header.operating.process, 1);

    EXPECT_EQ(header.group.type, "library");
    EXPECT_TRUE(header.group.find_groups("cell").empty());
    EXPECT_NE(header.group.find_group("lu_table_template", "TIMING_DELAY_7x7ds1"), nullptr);
}

TEST(LibertyHeader, SlowCornerDiffers) {
    const Kit kit = Kit::open("ihp-sg13g2");
    const LibertyHeader header = read_liberty_header(kit.cell_liberty(find_corner("slow")));
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.08);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 125);
    EXPECT_DOUBLE_EQ(header.operating.voltage, 1.08);
    EXPECT_DOUBLE_EQ(header.operating.temperature, 125);
    EXPECT_EQ(header.operating.name, "sg13g2_stdcell_slow_1p08V_125C");
}

TEST(LibertyHeader, MissingFileThrowsNamingIt) {
    TemporaryFolder folder;
    const fs::path missing = folder.path() / "none.lib";
    EXPECT_TRUE(contains(error_of([&] { read_liberty_header(missing); }), missing.string()));
}

// Small header written for the garbled cases; the cell group marks its end
const std::string good_header = R"(/* library written by the test, with "cell (" in a comment */
library (test_lib) {
  comment : "cell (in_a_string) {";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (test_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : test_typ;
  cell (test_inv) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
}
)";

std::string replaced(const std::string& text, const std::string& from, const std::string& to) {
    const std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the test header has no '" + from + "'");
    return text.substr(0, at) + to + text.substr(at + from.size());
}

LibertyHeader header_of(const std::string& text) {
    return liberty_header_from_text(text, "written.lib");
}

// message of a garbled header, which must name the file and the attribute
void expect_garbled(const std::string& text, const std::string& attribute) {
    const std::string message = error_of([&] { header_of(text); });
    EXPECT_TRUE(contains(message, "written.lib")) << message;
    EXPECT_TRUE(contains(message, attribute)) << message;
}

TEST(LibertyHeader, WrittenHeaderParses) {
    const LibertyHeader header = header_of(good_header);
    EXPECT_EQ(header.library_name, "test_lib");
    EXPECT_DOUBLE_EQ(header.time_unit, 1e-9);
    EXPECT_EQ(header.operating.name, "test_typ");
    EXPECT_TRUE(header.group.find_groups("cell").empty());
}

TEST(LibertyHeader, UnitsScaleToSi) {
    const std::vector<std::pair<std::string, double>> times = {
        {"1s", 1}, {"1ms", 1e-3}, {"1us", 1e-6}, {"1ns", 1e-9}, {"10ps", 1e-11}, {"100fs", 1e-13}};
    for (const auto& [text, seconds] : times)
        EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1ns\"", "\"" + text + "\"")).time_unit,
                         seconds) << text;

    const std::vector<std::pair<std::string, double>> capacitances = {
        {"(1,ff)", 1e-15}, {"(1,pf)", 1e-12}, {"(10,ff)", 1e-14}, {"(1,nf)", 1e-9}};
    for (const auto& [text, farads] : capacitances)
        EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "(1,pf)", text)).capacitance_unit, farads)
            << text;

    EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1V\"", "\"1mV\"")).voltage_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1uA\"", "\"1nA\"")).current_unit, 1e-9);
    EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1uA\"", "\"1mA\"")).current_unit, 1e-3);
    EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1uA\"", "\"1A\"")).current_unit, 1);
    EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1kohm\"", "\"1ohm\"")).resistance_unit, 1);
    EXPECT_DOUBLE_EQ(header_of(replaced(good_header, "\"1kohm\"", "\"1Mohm\"")).resistance_unit, 1e6);
    const std::vector<std::pair<std::string, double>> powers = {
        {"1nW", 1e-9}, {"1uW", 1e-6}, {"1mW", 1e-3}, {"1W", 1}};
    for (const auto& [text, watts] : powers)
        EXPECT_DOUBLE_EQ(
            header_of(replaced(good_header, "\"1pW\"", "\"" + text + "\"")).leakage_power_unit, watts)
            << text;
}

TEST(LibertyHeader, MissingOrGarbledAttributesThrow) {
    expect_garbled(replaced(good_header, "  time_unit : \"1ns\";\n", ""), "time_unit");
    expect_garbled(replaced(good_header, "\"1ns\"", "\"1parsec\""), "time_unit");
    expect_garbled(replaced(good_header, "\"1ns\"", "\"ns\""), "time_unit");
    expect_garbled(replaced(good_header, "(1,pf)", "(1,parsec)"), "capacitive_load_unit");
    expect_garbled(replaced(good_header, "(1,pf)", "(pf)"), "capacitive_load_unit");
    expect_garbled(replaced(good_header, "\"1uA\"", "\"1uV\""), "current_unit");
    expect_garbled(replaced(good_header, "nom_voltage : 1.2", "nom_voltage : high"), "nom_voltage");
    expect_garbled(replaced(good_header, "  nom_process : 1;\n", ""), "nom_process");
    expect_garbled(replaced(good_header, "    voltage : 1.2;\n", ""), "voltage");
    expect_garbled(replaced(good_header, "  default_operating_conditions : test_typ;\n", ""),
                   "default_operating_conditions");
}

// the written header with one attribute's value changed
std::string with_value(const std::string& attribute, const std::string& from, const std::string& to) {
    return replaced(good_header, attribute + " : " + from + ";", attribute + " : " + to + ";");
}

TEST(LibertyHeader, ThresholdsMustLieInsideTheSwing) {
    expect_garbled(with_value("input_threshold_pct_rise", "50", "120"), "input_threshold_pct_rise");
    expect_garbled(with_value("output_threshold_pct_fall", "50", "100"), "output_threshold_pct_fall");
    expect_garbled(with_value("slew_lower_threshold_pct_rise", "20", "0"),
                   "slew_lower_threshold_pct_rise");
    EXPECT_DOUBLE_EQ(header_of(with_value("output_threshold_pct_fall", "50", "99.9")).thresholds.output_fall,
                     0.999);
    EXPECT_DOUBLE_EQ(
        header_of(with_value("slew_lower_threshold_pct_rise", "20", "0.1")).thresholds.slew_lower_rise,
        0.001);

    // lower above, equal to and just below upper
    expect_garbled(with_value("slew_lower_threshold_pct_fall", "20", "90"), "slew_lower_threshold_pct_fall");
    expect_garbled(with_value("slew_lower_threshold_pct_rise", "20", "80"), "slew_lower_threshold_pct_rise");
    EXPECT_NO_THROW(header_of(with_value("slew_lower_threshold_pct_rise", "20", "79.9")));
}

TEST(LibertyHeader, DerateMustLieInUnitInterval) {
    auto derate = [](const std::string& value) {
        return with_value("slew_derate_from_library", "1", value);
    };
    expect_garbled(derate("1.001"), "slew_derate_from_library");
    expect_garbled(derate("0"), "slew_derate_from_library");
    EXPECT_DOUBLE_EQ(header_of(derate("0.001")).thresholds.slew_derate, 0.001);
    EXPECT_DOUBLE_EQ(header_of(derate("1")).thresholds.slew_derate, 1);
}

TEST(LibertyHeader, OperatingConditionsMustExist) {
    expect_garbled(replaced(good_header, "default_operating_conditions : test_typ",
                            "default_operating_conditions : test_slow"),
                   "test_slow");
}

TEST(LibertyHeader, FileWithoutACellGroupThrows) {
    const std::size_t cell = good_header.find("  cell (test_inv)");
    const std::string without_cell = good_header.substr(0, cell) + "}\n";
    expect_garbled(without_cell, "cell");
    expect_garbled("", "library");
}

// kit table index

TEST(KitIndex, Buffer8HasSevenPointsOnEachAxis) {
    const Kit kit = Kit::open("ihp-sg13g2");
    const KitIndex index = read_kit_index(kit.cell_liberty(find_corner("typ")), "sg13g2_buf_8", "X", "A",
                                          "combinational");
    ASSERT_EQ(index.index_1.size(), 7u);
    ASSERT_EQ(index.index_2.size(), 7u);
    EXPECT_DOUBLE_EQ(index.index_1.front(), 0.0186);
    EXPECT_DOUBLE_EQ(index.index_1.back(), 2.5074);
    EXPECT_DOUBLE_EQ(index.index_2.front(), 0.001);
    EXPECT_DOUBLE_EQ(index.index_2.back(), 2.4);
}

TEST(KitIndex, ConstraintTableAndMissingGroupsThrow) {
    const Kit kit = Kit::open("ihp-sg13g2");
    const fs::path file = kit.cell_liberty(find_corner("typ"));

    const KitIndex hold = read_kit_index(file, "sg13g2_dfrbp_1", "D", "CLK", "hold_rising");
    EXPECT_EQ(hold.index_1.size(), 4u);
    EXPECT_EQ(hold.index_2.size(), 4u);

    EXPECT_TRUE(contains(error_of([&] { read_kit_index(file, "sg13g2_nocell", "X", "A", "combinational"); }),
                         "sg13g2_nocell"));
    EXPECT_TRUE(contains(error_of([&] { read_kit_index(file, "sg13g2_buf_8", "Y", "A", "combinational"); }),
                         "pin Y"));
    EXPECT_THROW(read_kit_index(file, "sg13g2_buf_8", "X", "B", "combinational"), Error);
    EXPECT_THROW(read_kit_index(file, "sg13g2_buf_8", "X", "A", "rising_edge"), Error);
    // the buffer's timing group has a timing_type, so an empty type finds none
    EXPECT_THROW(read_kit_index(file, "sg13g2_buf_8", "X", "A", ""), Error);
}

TEST(KitIndex, TableWithoutIndex2Throws) {
    TemporaryFolder folder;
    const std::string cell = R"(  cell (test_inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (line) {
          index_1 ("0.1, 0.2");
          values ("1, 2");
        }
      }
    }
  }
)";
    const std::string text = good_header.substr(0, good_header.find("  cell (test_inv)")) + cell + "}\n";
    const fs::path file = folder.write("one_axis.lib", text);
    const std::string message = error_of([&] { read_kit_index(file, "test_inv", "Y", "A", ""); });
    EXPECT_TRUE(contains(message, "index_2")) << message;
    EXPECT_TRUE(contains(message, file.string())) << message;
}

// cell area

TEST(LefArea, Buffer8) {
    const Kit kit = Kit::open("ihp-sg13g2");
    EXPECT_DOUBLE_EQ(read_lef_area(kit.cell_lef(), "sg13g2_buf_8"), 6.24 * 3.78);
}

TEST(LefArea, MissingMacroOrGarbledSizeThrows) {
    const Kit kit = Kit::open("ihp-sg13g2");
    const std::string message = error_of([&] { read_lef_area(kit.cell_lef(), "sg13g2_nocell"); });
    EXPECT_TRUE(contains(message, "sg13g2_nocell")) << message;
    EXPECT_TRUE(contains(message, kit.cell_lef().string())) << message;

    TemporaryFolder folder;
    const std::string macro = "MACRO test_inv\n  CLASS CORE ;\n  SIZE {} ;\nEND test_inv\n";
    auto lef = [&](const std::string& size) {
        return folder.write("cells.lef", replaced(macro, "{}", size));
    };
    EXPECT_DOUBLE_EQ(read_lef_area(lef("1.5 BY 3.78"), "test_inv"), 1.5 * 3.78);
    EXPECT_THROW(read_lef_area(lef("1.5 3.78"), "test_inv"), Error);
    EXPECT_THROW(read_lef_area(lef("1.5 BY wide"), "test_inv"), Error);
    EXPECT_THROW(read_lef_area(lef("0 BY 3.78"), "test_inv"), Error);
    const fs::path no_size = folder.write("no_size.lef", "MACRO test_inv\n  CLASS CORE ;\nEND test_inv\n");
    EXPECT_TRUE(contains(error_of([&] { read_lef_area(no_size, "test_inv"); }), "SIZE"));
}

}  // namespace
}  // namespace cibank::kit
