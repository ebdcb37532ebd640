// Cell table, subcircuit pins and instance lines
#include "expect_error.h"
#include "temp_folder.h"
#include "charlib/cells.h"

#include <gtest/gtest.h>

#include <atomic>
#include <fstream>
#include <functional>
#include <string>

#include <unistd.h>

#include "charlib/table2d.h"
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
            if (arc.kind == ArcKind::combinational)
                continue;
            const ThreeStateSense& sense = find_three_state_sense(spec.name, arc.output);
            EXPECT_EQ(sense.enable_pin, arc.related_pin) << arc_name(spec.name, arc);
            EXPECT_EQ(sense.active_low, arc.disabled_level == 1) << arc_name(spec.name, arc);
            ++checked;
        }
    EXPECT_GE(checked, 2u);
}

}  // namespace
}  // namespace cibank::charlib
