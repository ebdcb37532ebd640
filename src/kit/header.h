// Library header of the kit's sg13g2_stdcell Liberty of one corner
#pragma once

#include <filesystem>
#include <string>

#include "liberty/ast.h"

namespace cibank::kit {

struct Thresholds {
    double input_rise = 0, input_fall = 0;          // fractions of the swing, 0.5 for 50 percent
    double output_rise = 0, output_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;                         // slew_derate_from_library
};

struct OperatingConditions {
    std::string name;
    double process = 0;
    double temperature = 0;                          // degrees C
    double voltage = 0;                              // volts
};

// Every value is read from the file; a missing or garbled attribute throws Error.
struct LibertyHeader {
    std::string library_name;
    double time_unit = 0;            // seconds per Liberty time unit (1ns gives 1e-9)
    double capacitance_unit = 0;     // farads per Liberty capacitance unit (1,pf gives 1e-12)
    double voltage_unit = 0;         // volts
    double current_unit = 0;         // amperes
    double resistance_unit = 0;      // ohms (pulling_resistance_unit)
    double leakage_power_unit = 0;   // watts
    double nom_process = 0, nom_temperature = 0, nom_voltage = 0;
    Thresholds thresholds;
    OperatingConditions operating;
    std::string default_operating_conditions;
    liberty::Group group;            // the library group with every attribute and group before the first cell
};

// Reads the header of a kit Liberty file: the library group up to its first cell group
LibertyHeader read_liberty_header(const std::filesystem::path& liberty_file);
LibertyHeader liberty_header_from_text(const std::string& text, const std::string& source_name);

// The index values of one cell's tables, taken from the kit's file to seed our own grids
struct KitIndex {
    std::vector<double> index_1;     // in the file's time unit
    std::vector<double> index_2;     // in the file's capacitance unit
};
// First timing group of pin `pin` of `cell` with related_pin `related` and timing_type `type`
// (empty type matches a group without timing_type); throws Error when none is found
KitIndex read_kit_index(const std::filesystem::path& liberty_file, const std::string& cell,
                        const std::string& pin, const std::string& related, const std::string& type);

// Cell area from the kit's cell LEF: SIZE width BY height, in square micrometres
double read_lef_area(const std::filesystem::path& cell_lef, const std::string& cell);

}  // namespace cibank::kit
