// Liberty groups of the flops, the latch and the clock gate, with made-up tables
#include "expect_error.h"
#include "charlib/library.h"

#include <gtest/gtest.h>

#include <functional>
#include <string>

namespace cibank::charlib {
namespace {

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const std::string command = "cibank cells --kit ihp-sg13g2 --corner typ";

// 2 by 3 table whose entries are first, first + 1 ps, ... first + 5 ps
Table2D delay_table(double first) {
    Table2D table;
    table.index_1 = {20e-12, 100e-12};
    table.index_2 = {1e-15, 10e-15, 50e-15};
    for (int k = 0; k < 6; ++k)
        table.values.push_back(first + k * 1e-12);
    return table;
}

ArcResult arc_result(const std::string& cell, const ArcSpec& arc, double first) {
    ArcResult result;
    result.cell = cell;
    result.arc = arc;
    for (const auto& name : arc_tables(arc.kind)) {
        result.grid.tables[name] = delay_table(first);
        first += 10e-12;
    }
    return result;
}

// Constraint tables whose four corners, and every other entry, differ: constrained slews on
// index_1 (2 points), related slews on index_2 (3 points), so that a swap of the axes shows
ConstraintTable constraint_table(const std::string& name, double first) {
    ConstraintTable table;
    table.name = name;
    table.table.index_1 = {10e-12, 500e-12};
    table.table.index_2 = {20e-12, 300e-12, 1200e-12};
    table.table.values = {first, first + 3e-12, first + 7e-12, first - 11e-12, first - 13e-12, first + 17e-12};
    return table;
}

ConstraintTable pulse_table(const std::string& name, double first) {
    ConstraintTable table;
    table.name = name;
    table.one_dimensional = true;
    table.pulse.index_1 = {10e-12, 500e-12, 2500e-12};
    table.pulse.values = {first, first + 5e-12, first + 23e-12};
    return table;
}

ConstraintResult constraint(const std::string& cell, const std::string& pin, const std::string& related,
                            const std::string& type, std::vector<ConstraintTable> tables) {
    ConstraintResult result;
    result.cell = cell;
    result.pin = pin;
    result.related_pin = related;
    result.timing_type = type;
    result.tables = std::move(tables);
    return result;
}

CellResult cell_result(const std::string& name, double first) {
    const CellSpec& spec = find_cell_spec(name);
    CellResult cell;
    cell.cell = name;
    cell.area = 40;
    for (const auto& arc : spec.arcs) {
        cell.arcs.push_back(arc_result(name, arc, first));
        first += 100e-12;
    }
    double capacitance = 1e-15;
    for (const auto& input : spec.inputs) {
        cell.capacitances.push_back({input, capacitance, capacitance + 0.5e-15});
        capacitance += 1e-15;
    }
    return cell;
}

std::vector<CellResult> sequential_results() {
    CellResult flop = cell_result("sg13g2_dfrbpq_1", 100e-12);
    flop.constraints = {
        constraint("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising",
                   {constraint_table("rise_constraint", 60e-12), constraint_table("fall_constraint", 90e-12)}),
        constraint("sg13g2_dfrbpq_1", "D", "CLK", "hold_rising",
                   {constraint_table("rise_constraint", -20e-12), constraint_table("fall_constraint", -30e-12)}),
        constraint("sg13g2_dfrbpq_1", "RESET_B", "CLK", "recovery_rising", {constraint_table("rise_constraint", 40e-12)}),
        constraint("sg13g2_dfrbpq_1", "CLK", "CLK", "min_pulse_width",
                   {pulse_table("rise_constraint", 110e-12), pulse_table("fall_constraint", 130e-12)})};
    return {flop, cell_result("sg13g2_sdfrbp_1", 200e-12), cell_result("sg13g2_dlhq_1", 300e-12),
            cell_result("sg13g2_lgcp_1", 400e-12)};
}

struct SequentialLibrary : ::testing::Test {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const liberty::Group library = library_group(setup, sequential_results(), command);

    const liberty::Group& cell(const std::string& name) const {
        const liberty::Group* found = library.find_group("cell", name);
        if (!found)
            throw Error("no cell " + name);
        return *found;
    }
    const liberty::Group& pin(const std::string& cell_name, const std::string& name) const {
        const liberty::Group* found = cell(cell_name).find_group("pin", name);
        if (!found)
            throw Error("no pin " + name);
        return *found;
    }
    const liberty::Group& timing(const std::string& cell_name, const std::string& pin_name, const std::string& related,
                                 const std::string& type) const {
        for (const liberty::Group* group : pin(cell_name, pin_name).find_groups("timing"))
            if (group->simple_value("related_pin") == related && group->simple_value("timing_type") == type)
                return *group;
        throw Error("no timing " + type + " related to " + related);
    }
};

std::vector<std::string> group_types(const liberty::Group& group) {
    std::vector<std::string> types;
    for (const liberty::Item& item : group.items)
        if (const auto* child = std::get_if<liberty::Group>(&item))
            types.push_back(child->type);
    return types;
}

std::string quoted_value(const liberty::Group& group, const std::string& name) {
    const liberty::Attribute* attribute = group.find_attribute(name);
    if (!attribute || attribute->values.size() != 1 || !attribute->values[0].quoted)
        throw Error(name + " is missing or not one quoted value");
    return attribute->values[0].text;
}

TEST_F(SequentialLibrary, FlopState) {
    const liberty::Group* ff = cell("sg13g2_dfrbpq_1").find_group("ff", "IQ");
    ASSERT_NE(ff, nullptr);
    ASSERT_EQ(ff->names.size(), 2u);
    EXPECT_EQ(ff->names[1].text, "IQN");
    EXPECT_EQ(quoted_value(*ff, "clocked_on"), "CLK");
    EXPECT_EQ(quoted_value(*ff, "next_state"), "D");
    EXPECT_EQ(quoted_value(*ff, "clear"), "!RESET_B");
    EXPECT_EQ(quoted_value(pin("sg13g2_dfrbpq_1", "Q"), "function"), "IQ");
    EXPECT_EQ(pin("sg13g2_dfrbpq_1", "CLK").simple_value("clock"), "true");
    EXPECT_EQ(pin("sg13g2_dfrbpq_1", "D").find_attribute("clock"), nullptr);
    EXPECT_EQ(cell("sg13g2_dfrbpq_1").find_group("latch", "IQ"), nullptr);
}

TEST_F(SequentialLibrary, ScanFlopSelectsScdWithSce) {
    const liberty::Group* ff = cell("sg13g2_sdfrbp_1").find_group("ff", "IQ");
    ASSERT_NE(ff, nullptr);
    EXPECT_EQ(quoted_value(*ff, "next_state"), "(SCE * SCD) + (!SCE * D)");
    EXPECT_EQ(quoted_value(*ff, "clear"), "!RESET_B");
    EXPECT_EQ(quoted_value(pin("sg13g2_sdfrbp_1", "Q"), "function"), "IQ");
    EXPECT_EQ(quoted_value(pin("sg13g2_sdfrbp_1", "Q_N"), "function"), "IQN");
}

TEST_F(SequentialLibrary, LatchState) {
    const liberty::Group* latch = cell("sg13g2_dlhq_1").find_group("latch", "IQ");
    ASSERT_NE(latch, nullptr);
    EXPECT_EQ(quoted_value(*latch, "enable"), "GATE");
    EXPECT_EQ(quoted_value(*latch, "data_in"), "D");
    EXPECT_EQ(pin("sg13g2_dlhq_1", "GATE").simple_value("clock"), "true");
    EXPECT_EQ(cell("sg13g2_dlhq_1").find_attribute("clock_gating_integrated_cell"), nullptr);
}

TEST_F(SequentialLibrary, ClockGateIsALatchOpenWhileClockIsLow) {
    const liberty::Group& gate = cell("sg13g2_lgcp_1");
    EXPECT_EQ(quoted_value(gate, "clock_gating_integrated_cell"), "latch_posedge");
    const liberty::Group* latch = gate.find_group("latch", "IQ");
    ASSERT_NE(latch, nullptr);
    EXPECT_EQ(quoted_value(*latch, "enable"), "!CLK");
    EXPECT_EQ(quoted_value(*latch, "data_in"), "GATE");
    EXPECT_EQ(quoted_value(pin("sg13g2_lgcp_1", "GCLK"), "function"), "CLK * IQ");
    EXPECT_EQ(pin("sg13g2_lgcp_1", "GCLK").simple_value("clock_gate_out_pin"), "true");
    EXPECT_EQ(pin("sg13g2_lgcp_1", "CLK").simple_value("clock_gate_clock_pin"), "true");
    EXPECT_EQ(pin("sg13g2_lgcp_1", "CLK").simple_value("clock"), "true");
    EXPECT_EQ(pin("sg13g2_lgcp_1", "GATE").simple_value("clock_gate_enable_pin"), "true");
    EXPECT_EQ(pin("sg13g2_lgcp_1", "GATE").find_attribute("clock"), nullptr);
    EXPECT_EQ(gate.find_group("statetable", ""), nullptr);

    const liberty::Group& arc = timing("sg13g2_lgcp_1", "GCLK", "CLK", "combinational");
    EXPECT_EQ(arc.simple_value("timing_sense"), "positive_unate");
    EXPECT_EQ(group_types(arc), (std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
}

TEST_F(SequentialLibrary, ClockedArcsHaveTheirTypeSenseAndTables) {
    const liberty::Group& edge = timing("sg13g2_dfrbpq_1", "Q", "CLK", "rising_edge");
    EXPECT_EQ(edge.simple_value("timing_sense"), "non_unate");
    EXPECT_EQ(group_types(edge), (std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));

    const liberty::Group& clear = timing("sg13g2_dfrbpq_1", "Q", "RESET_B", "clear");
    EXPECT_EQ(clear.simple_value("timing_sense"), "positive_unate");
    EXPECT_EQ(group_types(clear), (std::vector<std::string>{"cell_fall", "fall_transition"}));

    EXPECT_EQ(timing("sg13g2_sdfrbp_1", "Q", "RESET_B", "clear").simple_value("timing_sense"), "positive_unate");
    const liberty::Group& preset = timing("sg13g2_sdfrbp_1", "Q_N", "RESET_B", "preset");
    EXPECT_EQ(preset.simple_value("timing_sense"), "negative_unate");
    EXPECT_EQ(group_types(preset), (std::vector<std::string>{"cell_rise", "rise_transition"}));
    EXPECT_EQ(timing("sg13g2_sdfrbp_1", "Q_N", "CLK", "rising_edge").simple_value("timing_sense"), "non_unate");

    EXPECT_EQ(timing("sg13g2_dlhq_1", "Q", "GATE", "rising_edge").simple_value("timing_sense"), "non_unate");
    EXPECT_EQ(timing("sg13g2_dlhq_1", "Q", "D", "combinational").simple_value("timing_sense"), "positive_unate");

    // the clear arc's own first table, not another arc's
    const liberty::Group* fall = clear.find_group("cell_fall", "cibank_delay_2x3");
    ASSERT_NE(fall, nullptr);
    EXPECT_EQ(fall->find_attribute("values")->values.at(0).text, "0.2, 0.201, 0.202");
}

TEST_F(SequentialLibrary, EveryInputHasItsCapacitance) {
    for (const char* cell_name : {"sg13g2_dfrbpq_1", "sg13g2_sdfrbp_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"})
        for (const auto& input : find_cell_spec(cell_name).inputs)
            for (const char* name : {"capacitance", "rise_capacitance", "fall_capacitance"})
                EXPECT_NE(pin(cell_name, input).find_attribute(name), nullptr) << cell_name << "/" << input << " " << name;
    EXPECT_EQ(pin("sg13g2_sdfrbp_1", "SCE").simple_value("capacitance"), "0.0055");
    EXPECT_EQ(pin("sg13g2_sdfrbp_1", "Q_N").simple_value("max_capacitance"), "0.05");
}

TEST_F(SequentialLibrary, SetupTablesInTheirOwnTemplate) {
    const liberty::Group* layout = library.find_group("lu_table_template", "cibank_constraint_2x3");
    ASSERT_NE(layout, nullptr);
    EXPECT_EQ(layout->simple_value("variable_1"), "constrained_pin_transition");
    EXPECT_EQ(layout->simple_value("variable_2"), "related_pin_transition");

    const liberty::Group& setup_group = timing("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising");
    EXPECT_EQ(group_types(setup_group), (std::vector<std::string>{"rise_constraint", "fall_constraint"}));
    EXPECT_TRUE(setup_group.find_attribute("related_pin")->values.at(0).quoted);

    const liberty::Group* rise = setup_group.find_group("rise_constraint", "cibank_constraint_2x3");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->find_attribute("index_1")->values.at(0).text, "0.01, 0.5");
    EXPECT_EQ(rise->find_attribute("index_2")->values.at(0).text, "0.02, 0.3, 1.2");
    const liberty::Attribute* values = rise->find_attribute("values");
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0].text, "0.06, 0.063, 0.067");
    EXPECT_EQ(values->values[1].text, "0.049, 0.047, 0.077");

    const liberty::Group* fall = setup_group.find_group("fall_constraint", "cibank_constraint_2x3");
    ASSERT_NE(fall, nullptr);
    EXPECT_EQ(fall->find_attribute("values")->values[1].text, "0.079, 0.077, 0.107");

    const liberty::Group& hold = timing("sg13g2_dfrbpq_1", "D", "CLK", "hold_rising");
    EXPECT_EQ(hold.find_group("rise_constraint", "cibank_constraint_2x3")->find_attribute("values")->values[0].text,
              "-0.02, -0.017, -0.013");

    const liberty::Group& recovery = timing("sg13g2_dfrbpq_1", "RESET_B", "CLK", "recovery_rising");
    EXPECT_EQ(group_types(recovery), (std::vector<std::string>{"rise_constraint"}));
}

TEST_F(SequentialLibrary, PulseWidthIsOneDimensionalOnItsOwnPin) {
    const liberty::Group* layout = library.find_group("lu_table_template", "cibank_pulse_3");
    ASSERT_NE(layout, nullptr);
    EXPECT_EQ(layout->simple_value("variable_1"), "constrained_pin_transition");
    EXPECT_EQ(layout->find_attribute("variable_2"), nullptr);
    EXPECT_EQ(layout->find_attribute("index_2"), nullptr);

    const liberty::Group& pulse = timing("sg13g2_dfrbpq_1", "CLK", "CLK", "min_pulse_width");
    const liberty::Group* high = pulse.find_group("rise_constraint", "cibank_pulse_3");
    ASSERT_NE(high, nullptr);
    EXPECT_EQ(high->find_attribute("index_1")->values.at(0).text, "0.01, 0.5, 2.5");
    EXPECT_EQ(high->find_attribute("index_2"), nullptr);
    ASSERT_EQ(high->find_attribute("values")->values.size(), 1u);
    EXPECT_EQ(high->find_attribute("values")->values[0].text, "0.11, 0.115, 0.133");
    EXPECT_EQ(pulse.find_group("fall_constraint", "cibank_pulse_3")->find_attribute("values")->values[0].text,
              "0.13, 0.135, 0.153");
}

TEST_F(SequentialLibrary, WriteParseWriteIsStable) {
    const std::string text = liberty::write(library);
    EXPECT_EQ(liberty::write(liberty::parse(text, "sg13g2_cibank_typ")), text);
}

TEST_F(SequentialLibrary, MalformedConstraintsThrow) {
    auto with = [&](const std::function<void(ConstraintResult&)>& change) {
        std::vector<CellResult> cells = sequential_results();
        change(cells[0].constraints.at(0));
        return cells;
    };
    auto pulse = [&](const std::function<void(ConstraintResult&)>& change) {
        std::vector<CellResult> cells = sequential_results();
        change(cells[0].constraints.at(3));
        return cells;
    };
    const std::vector<std::pair<std::vector<CellResult>, std::string>> cases = {
        {with([](ConstraintResult& c) { c.timing_type = "setup_both"; }), "unknown constraint type"},
        {with([](ConstraintResult& c) { c.pin = "Q"; }), "Q is not an input"},
        {with([](ConstraintResult& c) { c.related_pin = "CK"; }), "CK is not an input"},
        {with([](ConstraintResult& c) { c.cell = "sg13g2_dlhq_1"; }), "names cell sg13g2_dlhq_1"},
        {with([](ConstraintResult& c) { c.tables.clear(); }), "no table"},
        {with([](ConstraintResult& c) { c.tables[1].name = "rise_constraint"; }), "repeated"},
        {with([](ConstraintResult& c) { c.tables[0].name = "cell_rise"; }), "neither"},
        {with([](ConstraintResult& c) { c.tables[0].table.values.pop_back(); }), "5 values for 6 points"},
        {with([](ConstraintResult& c) { c.tables[0].one_dimensional = true; }), "1-dimensional"},
        {pulse([](ConstraintResult& c) { c.related_pin = "D"; }), "related to its own pin"},
        {pulse([](ConstraintResult& c) { c.tables[0].one_dimensional = false; }), "2-dimensional"},
        {pulse([](ConstraintResult& c) { c.tables[0].pulse.values.push_back(1e-12); }), "4 values for 3 points"},
    };
    for (const auto& [cells, text] : cases)
        expect_error_containing([&] { library_group(setup, cells, command); }, text);
}

}  // namespace
}  // namespace cibank::charlib
