// Cell table, subcircuit pins and instance lines
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/cells.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <fstream>
#include <functional>
#include <string>

#include <unistd.h>

#include "charlib/table2d.h"
#include "kit/header.h"
#include "kit/kit.h"

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;

namespace fs = std::filesystem;


void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const std::vector<std::string> ebufn_pins = {"Z", "A", "TE_B", "VDD", "VSS"};

// subcircuit pins

TEST(SubcktPins, KitBufferAndThreeStateBuffer) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    EXPECT_EQ(read_subckt_pins(kit.cell_spice(), "sg13g2_buf_8"),
              (std::vector<std::string>{"X", "A", "VDD", "VSS"}));
    EXPECT_EQ(read_subckt_pins(kit.cell_spice(), "sg13g2_ebufn_2"), ebufn_pins);
}

TEST(SubcktPins, MissingCellThrows) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    expect_error_containing([&] { read_subckt_pins(kit.cell_spice(), "sg13g2_nocell_1"); },
                            "no subcircuit sg13g2_nocell_1");
}

TEST(SubcktPins, MissingFileThrows) {
    TempFolder folder;
    const fs::path missing = folder.path() / "cells.spice";
    expect_error_containing([&] { read_subckt_pins(missing, "sg13g2_buf_8"); }, missing.string());
}

TEST(SubcktPins, SubcktLineWithoutPinsThrows) {
    TempFolder folder;
    const fs::path file = folder.path() / "cells.spice";
    std::ofstream(file) << "* one cell without pins\n.subckt sg13g2_buf_8\n.ends\n";
    expect_error_containing([&] { read_subckt_pins(file, "sg13g2_buf_8"); }, "has no pins");
}

// instance lines

TEST(InstanceLine, MapsPinsByNameAndSuppliesToRails) {
    EXPECT_EQ(instance_line("X1", "sg13g2_ebufn_2", ebufn_pins, {{"A", "in"}, {"TE_B", "en"}, {"Z", "out"}}),
              "X1 out in en vdd vss sg13g2_ebufn_2");
}

TEST(InstanceLine, PinWithoutNodeThrows) {
    expect_error_containing(
        [] { instance_line("X1", "sg13g2_ebufn_2", ebufn_pins, {{"A", "in"}, {"Z", "out"}}); }, "pin TE_B");
}

TEST(InstanceLine, NodeNamingNoPinThrows) {
    expect_error_containing(
        [] {
            instance_line("X1", "sg13g2_ebufn_2", ebufn_pins,
                          {{"A", "in"}, {"TE_B", "en"}, {"Z", "out"}, {"EN", "en2"}});
        },
        "no pin EN");
}

// cell table

TEST(CellSpecs, UnknownCellThrows) {
    expect_error_containing([] { find_cell_spec("sg13g2_nocell_1"); }, "sg13g2_nocell_1");
}

TEST(CellSpecs, ThreeStateExpressionFollowsTheSense) {
    EXPECT_EQ(three_state_expression({"sg13g2_ebufn_2", "Z", "TE_B", true}), "TE_B");
    EXPECT_EQ(three_state_expression({"sg13g2_ebufn_2", "Z", "EN", false}), "!EN");
}

// The sense table and the arcs' disabled levels describe the same cells: an enable pin that is
// active low is the one the decks drive to 1 to turn the output off.
TEST(CellSpecs, SenseTableAgreesWithDisabledLevels) {
    std::size_t checked = 0;
    for (const auto& spec : cell_specs())
        for (const auto& arc : spec.arcs) {
            if (arc.kind != ArcKind::three_state_enable && arc.kind != ArcKind::three_state_disable)
                continue;
            const ThreeStateSense& sense = find_three_state_sense(spec.name, arc.output);
            EXPECT_EQ(sense.enable_pin, arc.related_pin) << arc_name(spec.name, arc);
            EXPECT_EQ(sense.active_low, arc.disabled_level == 1) << arc_name(spec.name, arc);
            ++checked;
        }
    EXPECT_GE(checked, 2u);
}

TEST(CellSpecs, EveryInputOfEveryCellHasACapacitance) {
    for (const auto& spec : cell_specs())
        for (const auto& input : spec.inputs) {
            std::size_t found = 0;
            for (const auto& capacitance : spec.capacitances)
                found += capacitance.pin == input;
            EXPECT_EQ(found, 1u) << spec.name << "/" << input;
        }
}

TEST(CellSpecs, SequentialSubcircuitPinsMatchTheTable) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    for (const char* name : {"sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"}) {
        const CellSpec& spec = find_cell_spec(name);
        std::vector<std::string> pins = spec.inputs;
        for (const auto& output : spec.outputs)
            pins.push_back(output.pin);
        pins.push_back("VDD");
        pins.push_back("VSS");
        std::vector<std::string> kit_pins = read_subckt_pins(kit.cell_spice(), name);
        std::sort(pins.begin(), pins.end());
        std::sort(kit_pins.begin(), kit_pins.end());
        EXPECT_EQ(pins, kit_pins) << name;
    }
}

// A clear or preset arc has no when, so it is simulated with the clock low and high
TEST(CellSpecs, ResetArcsCoverBothClockLevels) {
    std::size_t checked = 0;
    for (const auto& spec : cell_specs())
        for (const auto& arc : spec.arcs) {
            if (arc.kind != ArcKind::clear && arc.kind != ArcKind::preset)
                continue;
            std::vector<int> levels;
            for (const auto& state : arc.side_states)
                levels.push_back(state.clock_level);
            std::sort(levels.begin(), levels.end());
            EXPECT_EQ(levels, (std::vector<int>{0, 1})) << arc_name(spec.name, arc);
            EXPECT_EQ(arc.related_pin, "RESET_B") << arc_name(spec.name, arc);
            ++checked;
        }
    EXPECT_EQ(checked, 3u);
}

// The kit's CLK to GCLK group of the clock gate has no timing_type, so it is found only by the empty type
TEST(CellSpecs, ClockGateIndexIsTheKitGroupWithoutType) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const ArcSpec& arc = find_cell_spec("sg13g2_lgcp_1").arcs.at(0);
    EXPECT_EQ(kit_timing_type(arc), "");
    const fs::path liberty = kit.cell_liberty(kit::find_corner("typ"));
    EXPECT_EQ(kit::read_kit_index(liberty, "sg13g2_lgcp_1", "GCLK", "CLK", kit_timing_type(arc)).index_1.size(), 7u);
    EXPECT_THROW(kit::read_kit_index(liberty, "sg13g2_lgcp_1", "GCLK", "CLK", kind_name(arc.kind)), kit::Error);
    EXPECT_EQ(kit_timing_type(find_cell_spec("sg13g2_dfrbpq_1").arcs.at(1)), "clear");
}

}  // namespace
}  // namespace cibank::charlib
