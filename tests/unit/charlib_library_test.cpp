// Liberty library text of hand-made cell results
#include "expect_error.h"
#include "charlib/library.h"

#include <gtest/gtest.h>

#include <functional>
#include <limits>
#include <string>

namespace cibank::charlib {
namespace {

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const std::string command = "cibank cells --kit ihp-sg13g2 --corner typ";

// 2 by 3 table whose entries are first, first + 1 ps, ... first + 5 ps
Table2D grid_table(double first) {
    Table2D table;
    table.index_1 = {20e-12, 100e-12};
    table.index_2 = {1e-15, 10e-15, 50e-15};
    for (int k = 0; k < 6; ++k)
        table.values.push_back(first + k * 1e-12);
    return table;
}

// tables of one arc, each starting 10 ps above the one before so that every entry differs
ArcResult arc_result(const std::string& cell, const ArcSpec& arc, double first) {
    ArcResult result;
    result.cell = cell;
    result.arc = arc;
    for (const auto& name : arc_tables(arc.kind)) {
        result.grid.tables[name] = grid_table(first);
        first += 10e-12;
    }
    return result;
}

std::vector<CellResult> cell_results() {
    CellResult ebufn;
    ebufn.cell = "sg13g2_ebufn_2";
    ebufn.area = 10;
    const std::vector<ArcSpec>& arcs = find_cell_spec("sg13g2_ebufn_2").arcs;
    ebufn.arcs = {arc_result(ebufn.cell, arcs.at(0), 10e-12), arc_result(ebufn.cell, arcs.at(1), 100e-12),
                  arc_result(ebufn.cell, arcs.at(2), 200e-12)};
    ebufn.capacitances = {{"A", 2e-15, 3e-15}, {"TE_B", 4e-15, 3.5e-15}, {"Z", 5e-15, 6e-15}};

    CellResult buffer;
    buffer.cell = "sg13g2_buf_8";
    buffer.area = 20;
    buffer.arcs = {arc_result(buffer.cell, find_cell_spec("sg13g2_buf_8").arcs.at(0), 300e-12)};
    buffer.capacitances = {{"A", 7e-15, 6e-15}};
    return {ebufn, buffer};
}

struct LibraryGroup : ::testing::Test {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const liberty::Group library = library_group(setup, cell_results(), command);

    const liberty::Group& pin(const std::string& cell, const std::string& name) const {
        const liberty::Group* cell_group = library.find_group("cell", cell);
        if (!cell_group)
            throw Error("no cell " + cell);
        const liberty::Group* pin_group = cell_group->find_group("pin", name);
        if (!pin_group)
            throw Error("no pin " + name);
        return *pin_group;
    }

    const liberty::Group& timing(const std::string& type) const {
        for (const liberty::Group* group : pin("sg13g2_ebufn_2", "Z").find_groups("timing"))
            if (group->simple_value("timing_type") == type)
                return *group;
        throw Error("no timing " + type);
    }
};

std::vector<std::string> group_types(const liberty::Group& group) {
    std::vector<std::string> types;
    for (const liberty::Item& item : group.items)
        if (const auto* child = std::get_if<liberty::Group>(&item))
            types.push_back(child->type);
    return types;
}

TEST_F(LibraryGroup, HeaderComesFromTheKit) {
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "sg13g2_cibank_typ");
    EXPECT_EQ(library.simple_value("time_unit"), "1ns");
    EXPECT_DOUBLE_EQ(library.number("nom_voltage"), 1.2);
    for (const char* name : {"time_unit", "voltage_unit", "nom_voltage", "nom_temperature", "slew_derate_from_library",
                             "input_threshold_pct_rise", "slew_upper_threshold_pct_fall", "delay_model"})
        EXPECT_EQ(library.simple_value(name), setup.header.group.simple_value(name)) << name;
    const liberty::Attribute* load_unit = library.find_attribute("capacitive_load_unit");
    ASSERT_NE(load_unit, nullptr);
    ASSERT_EQ(load_unit->values.size(), 2u);
    EXPECT_EQ(load_unit->values[1].text, "pf");
    EXPECT_EQ(library.find_attribute("date"), nullptr);

    const liberty::Group* conditions = library.find_group("operating_conditions", "sg13g2_stdcell_typ_1p20V_25C");
    ASSERT_NE(conditions, nullptr);
    EXPECT_DOUBLE_EQ(conditions->number("voltage"), 1.2);
    EXPECT_DOUBLE_EQ(conditions->number("temperature"), 25);
    EXPECT_EQ(library.simple_value("default_operating_conditions"), "sg13g2_stdcell_typ_1p20V_25C");
}

TEST_F(LibraryGroup, OpensWithACommentNamingTheCommand) {
    ASSERT_FALSE(library.items.empty());
    const auto* comment = std::get_if<liberty::Comment>(&library.items.front());
    ASSERT_NE(comment, nullptr);
    EXPECT_NE(comment->text.find(command), std::string::npos) << comment->text;
}

TEST_F(LibraryGroup, CapacitanceIsTheLargerEdgeInPicofarads) {
    // A falls larger, TE_B rises larger
    EXPECT_EQ(pin("sg13g2_ebufn_2", "A").simple_value("capacitance"), "0.003");
    EXPECT_EQ(pin("sg13g2_ebufn_2", "A").simple_value("rise_capacitance"), "0.002");
    EXPECT_EQ(pin("sg13g2_ebufn_2", "A").simple_value("fall_capacitance"), "0.003");
    EXPECT_EQ(pin("sg13g2_ebufn_2", "TE_B").simple_value("capacitance"), "0.004");
    EXPECT_EQ(pin("sg13g2_ebufn_2", "TE_B").simple_value("fall_capacitance"), "0.0035");
    EXPECT_EQ(pin("sg13g2_ebufn_2", "Z").simple_value("capacitance"), "0.006");
    EXPECT_EQ(pin("sg13g2_buf_8", "A").simple_value("capacitance"), "0.007");
    EXPECT_EQ(pin("sg13g2_buf_8", "X").find_attribute("capacitance"), nullptr);
}

TEST_F(LibraryGroup, TablesAreInNanosecondsAndPicofarads) {
    const liberty::Group* rise = timing("three_state_enable").find_group("cell_rise", "cibank_delay_2x3");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->find_attribute("index_1")->values.at(0).text, "0.02, 0.1");
    EXPECT_EQ(rise->find_attribute("index_2")->values.at(0).text, "0.001, 0.01, 0.05");
    const liberty::Attribute* values = rise->find_attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0].text, "0.1, 0.101, 0.102");
    EXPECT_EQ(values->values[1].text, "0.103, 0.104, 0.105");
    EXPECT_EQ(pin("sg13g2_ebufn_2", "Z").simple_value("max_capacitance"), "0.05");
}

TEST_F(LibraryGroup, ThreeStateArcsAndPin) {
    EXPECT_EQ(pin("sg13g2_ebufn_2", "Z").simple_value("three_state"), "TE_B");
    EXPECT_TRUE(pin("sg13g2_ebufn_2", "Z").find_attribute("three_state")->values.at(0).quoted);
    EXPECT_EQ(pin("sg13g2_buf_8", "X").find_attribute("three_state"), nullptr);

    EXPECT_EQ(timing("combinational").simple_value("timing_sense"), "positive_unate");
    EXPECT_EQ(timing("three_state_enable").simple_value("timing_sense"), "negative_unate");
    EXPECT_EQ(timing("three_state_disable").simple_value("timing_sense"), "positive_unate");
    EXPECT_EQ(timing("three_state_disable").simple_value("related_pin"), "TE_B");
    EXPECT_EQ(group_types(timing("three_state_disable")),
              (std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
    EXPECT_EQ(group_types(timing("three_state_enable")),
              (std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
}

TEST_F(LibraryGroup, WriteParseWriteIsStable) {
    const std::string text = liberty::write(library);
    EXPECT_EQ(liberty::write(liberty::parse(text, "sg13g2_cibank_typ")), text);
}

TEST_F(LibraryGroup, MissingCapacitanceThrows) {
    std::vector<CellResult> cells = cell_results();
    cells[0].capacitances.pop_back();
    expect_error_containing([&] { library_group(setup, cells, command); }, "sg13g2_ebufn_2/Z");
}

TEST(LibertyNumber, NonFiniteThrows) {
    EXPECT_EQ(liberty_number(0.1), "0.1");
    EXPECT_EQ(liberty_number(-0.0), "0");
    expect_error_containing([] { liberty_number(std::numeric_limits<double>::quiet_NaN()); }, "not finite");
    expect_error_containing([] { liberty_number(std::numeric_limits<double>::infinity()); }, "not finite");
}

}  // namespace
}  // namespace cibank::charlib

namespace cibank::charlib {
namespace {

// the largest load of any arc of a pin, with the wider grid first and then last
TEST(LibraryMaxCapacitance, LargestLoadOfAnyArcInBothOrders) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    for (std::size_t wide : {0u, 2u}) {
        std::vector<CellResult> cells = cell_results();
        for (auto& [name, table] : cells[0].arcs.at(wide).grid.tables)
            table.index_2.back() = 80e-15;
        const liberty::Group library = library_group(setup, cells, command);
        const liberty::Group* z = library.find_group("cell", "sg13g2_ebufn_2")->find_group("pin", "Z");
        ASSERT_NE(z, nullptr);
        EXPECT_EQ(z->simple_value("max_capacitance"), "0.08") << "wide arc " << wide;
    }
}

}  // namespace
}  // namespace cibank::charlib

namespace cibank::charlib {
namespace {

// A library of two cells, each with one attribute, and the templates named
liberty::Group small_library(const std::string& comment, const std::vector<std::string>& templates, double buf_area,
                             double lgcp_area)
{
    liberty::Group library;
    library.type = "library";
    library.names = {liberty::Value{"sg13g2_cibank_typ", false}};
    library.items.push_back(liberty::Comment{comment});
    library.add_simple("time_unit", "1ns", true);
    for (const std::string& name : templates) {
        liberty::Group& t = library.add_group("lu_table_template", {liberty::Value{name, false}});
        t.add_simple("variable_1", "input_net_transition");
    }
    library.add_group("cell", {liberty::Value{"sg13g2_buf_8", false}}).add_simple("area", liberty_number(buf_area));
    library.add_group("cell", {liberty::Value{"sg13g2_lgcp_1", false}}).add_simple("area", liberty_number(lgcp_area));
    return library;
}

TEST(ReplaceCells, NamedCellTakesItsPlaceAndEverythingElseStays)
{
    const liberty::Group existing = small_library("Generated by first.", {"cibank_delay_7x7"}, 10, 20);
    const liberty::Group rebuilt = small_library("Generated by second.", {"cibank_delay_7x7", "cibank_pulse_16"}, 11, 21);
    const liberty::Group merged = replace_cells(existing, rebuilt, {"sg13g2_lgcp_1"}, "second");
    EXPECT_EQ(merged.find_group("cell", "sg13g2_lgcp_1")->simple_value("area"), "21");
    EXPECT_EQ(merged.find_group("cell", "sg13g2_buf_8")->simple_value("area"), "10");
    // the new template joins the others, before the cells, and the shared one is not repeated
    const std::string text = liberty::write(merged);
    EXPECT_LT(text.find("cibank_pulse_16"), text.find("cell (sg13g2_buf_8)")) << text;
    EXPECT_EQ(merged.find_groups("lu_table_template").size(), 2u);
    EXPECT_NE(text.find("Generated by first. The cells sg13g2_lgcp_1 were rebuilt in place by second."),
              std::string::npos)
        << text;
    // the cells keep their order
    EXPECT_LT(text.find("cell (sg13g2_buf_8)"), text.find("cell (sg13g2_lgcp_1)"));

    // the other cell in the other order
    const liberty::Group other = replace_cells(existing, rebuilt, {"sg13g2_buf_8"}, "second");
    EXPECT_EQ(other.find_group("cell", "sg13g2_buf_8")->simple_value("area"), "11");
    EXPECT_EQ(other.find_group("cell", "sg13g2_lgcp_1")->simple_value("area"), "20");
}

TEST(ReplaceCells, MissingCellOrAnotherLibraryThrows)
{
    const liberty::Group existing = small_library("Generated by first.", {}, 10, 20);
    const liberty::Group rebuilt = small_library("Generated by second.", {}, 11, 21);
    expect_error_containing([&] { replace_cells(existing, rebuilt, {"sg13g2_nokind_1"}, "second"); }, "no cell sg13g2_nokind_1");
    liberty::Group without = existing;
    without.items.pop_back();
    expect_error_containing([&] { replace_cells(without, rebuilt, {"sg13g2_lgcp_1"}, "second"); },
                            "has no cell sg13g2_lgcp_1 to replace");
    liberty::Group renamed = rebuilt;
    renamed.names = {liberty::Value{"sg13g2_cibank_slow", false}};
    expect_error_containing([&] { replace_cells(existing, renamed, {"sg13g2_lgcp_1"}, "second"); }, "cannot replace");
}

}  // namespace
}  // namespace cibank::charlib
