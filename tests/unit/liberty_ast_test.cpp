// Liberty tree look-ups, simple values, numbers and number lists
#include <gtest/gtest.h>

#include <functional>
#include <string>
#include <vector>

#include "liberty/ast.h"

namespace lib = cibank::liberty;

namespace {

const char* const cell_text =
    "library (demo) {\n"
    "  cell (sg13g2_inv_1) {\n"
    "    area : 5.4432 ;\n"
    "    cell_footprint : \"inv\" ;\n"
    "    leakage_power () {\n"
    "      value : 2 ;\n"
    "    }\n"
    "    leakage_power () {\n"
    "      value : 1 ;\n"
    "    }\n"
    "    pin (A) {\n"
    "      capacitance : 0.003 ;\n"
    "    }\n"
    "    pin (Y) {\n"
    "      capacitance : 0.001 ;\n"
    "    }\n"
    "    fanout_length (1, 0.01) ;\n"
    "    fanout_length (5, 0.05) ;\n"
    "    max_transition : 2.5074 ;\n"
    "    max_transition : 1.5 ;\n"
    "    slope : -2.5e-3 ;\n"
    "    offset : +0.5 ;\n"
    "    label : abc ;\n"
    "    infinite : inf ;\n"
    "    not_a_number : nan ;\n"
    "    too_large : 1e999 ;\n"
    "    hex : 0x10 ;\n"
    "    trailing : 1.5ns ;\n"
    "    signs : +-1 ;\n"
    "    quoted : \"0.25\" ;\n"
    "  }\n"
    "}\n";

const lib::Group& inverter()
{
    static const lib::Group top = lib::parse(cell_text, "ast.lib");
    return *top.find_group("cell", "sg13g2_inv_1");
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const lib::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error";
    return {};
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace

// look-ups

TEST(LibertyTree, NameIsTheFirstNameOrEmpty)
{
    lib::Group group;
    group.type = "timing";
    EXPECT_EQ(group.name(), "");
    group.names = {{"IQ", false}, {"IQN", false}};
    EXPECT_EQ(group.name(), "IQ");
    group.names = {{"0_1k", true}};
    EXPECT_EQ(group.name(), "0_1k");
}

TEST(LibertyTree, FindAttributeGivesTheFirstInFileOrder)
{
    const lib::Attribute* fanout = inverter().find_attribute("fanout_length");
    ASSERT_NE(fanout, nullptr);
    EXPECT_EQ(fanout->values.at(0).text, "1");
    EXPECT_EQ(inverter().find_attribute("max_transition")->values.at(0).text, "2.5074");
    EXPECT_EQ(inverter().find_attribute("missing"), nullptr);

    // attributes only; a group of that type does not count
    EXPECT_EQ(inverter().find_attribute("pin"), nullptr);
}

TEST(LibertyTree, FindGroupsKeepsFileOrderWhateverTheValues)
{
    const std::vector<const lib::Group*> leakage = inverter().find_groups("leakage_power");
    ASSERT_EQ(leakage.size(), 2u);
    EXPECT_DOUBLE_EQ(leakage[0]->number("value"), 2);
    EXPECT_DOUBLE_EQ(leakage[1]->number("value"), 1);

    const lib::Group swapped = lib::parse(
        "cell (c) {\n  leakage_power () {\n    value : 1 ;\n  }\n  leakage_power () {\n    value : 2 ;\n  }\n}\n",
        "swapped.lib");
    const std::vector<const lib::Group*> ordered = swapped.find_groups("leakage_power");
    ASSERT_EQ(ordered.size(), 2u);
    EXPECT_DOUBLE_EQ(ordered[0]->number("value"), 1);
    EXPECT_DOUBLE_EQ(ordered[1]->number("value"), 2);

    EXPECT_TRUE(inverter().find_groups("bus").empty());
}

TEST(LibertyTree, FindGroupMatchesTypeAndName)
{
    const lib::Group* a = inverter().find_group("pin", "A");
    const lib::Group* y = inverter().find_group("pin", "Y");
    ASSERT_NE(a, nullptr);
    ASSERT_NE(y, nullptr);
    EXPECT_DOUBLE_EQ(a->number("capacitance"), 0.003);
    EXPECT_DOUBLE_EQ(y->number("capacitance"), 0.001);
    EXPECT_EQ(inverter().find_group("pin", "B"), nullptr);
    EXPECT_EQ(inverter().find_group("bus", "A"), nullptr);
    EXPECT_NE(inverter().find_group("leakage_power", ""), nullptr);
}

TEST(LibertyTree, AddFunctionsAppendInOrder)
{
    lib::Group top;
    top.type = "library";
    lib::Attribute& simple = top.add_simple("time_unit", "1ns", true);
    EXPECT_FALSE(simple.complex);
    EXPECT_TRUE(simple.values.at(0).quoted);
    lib::Attribute& complex = top.add_complex("capacitive_load_unit", {{"1", false}, {"pf", false}});
    EXPECT_TRUE(complex.complex);
    EXPECT_EQ(complex.values.size(), 2u);
    lib::Group& cell = top.add_group("cell", {{"sg13g2_buf_1", false}});
    cell.add_simple("area", "7.2576");

    ASSERT_EQ(top.items.size(), 3u);
    EXPECT_EQ(std::get<lib::Attribute>(top.items[0]).name, "time_unit");
    EXPECT_EQ(std::get<lib::Attribute>(top.items[1]).name, "capacitive_load_unit");
    EXPECT_DOUBLE_EQ(top.find_group("cell", "sg13g2_buf_1")->number("area"), 7.2576);
}

// simple values and numbers

TEST(LibertyTree, SimpleValueAndNumber)
{
    EXPECT_EQ(inverter().simple_value("cell_footprint"), "inv");
    EXPECT_EQ(inverter().simple_value("label"), "abc");
    EXPECT_DOUBLE_EQ(inverter().number("area"), 5.4432);
    EXPECT_DOUBLE_EQ(inverter().number("slope"), -2.5e-3);
    EXPECT_DOUBLE_EQ(inverter().number("offset"), 0.5);
    EXPECT_DOUBLE_EQ(inverter().number("quoted"), 0.25);
}

TEST(LibertyTreeError, SimpleValueOnMissingAttribute)
{
    const std::string message = error_of([] { inverter().simple_value("missing"); });
    EXPECT_TRUE(contains(message, "'missing'")) << message;
    EXPECT_TRUE(contains(message, "cell (sg13g2_inv_1)")) << message;

    const std::string number = error_of([] { inverter().number("missing"); });
    EXPECT_TRUE(contains(number, "'missing'")) << number;
    EXPECT_TRUE(contains(number, "cell (sg13g2_inv_1)")) << number;
}

TEST(LibertyTreeError, SimpleValueOnComplexAttribute)
{
    const std::string message = error_of([] { inverter().simple_value("fanout_length"); });
    EXPECT_TRUE(contains(message, "'fanout_length'")) << message;
    EXPECT_TRUE(contains(message, "complex")) << message;
    EXPECT_TRUE(contains(message, "cell (sg13g2_inv_1)")) << message;

    const std::string number = error_of([] { inverter().number("fanout_length"); });
    EXPECT_TRUE(contains(number, "complex")) << number;
}

TEST(LibertyTreeError, SimpleValueOnRepeatedAttribute)
{
    const std::string message = error_of([] { inverter().number("max_transition"); });
    EXPECT_TRUE(contains(message, "'max_transition'")) << message;
    EXPECT_TRUE(contains(message, "2 times")) << message;
}

TEST(LibertyTreeError, SimpleAttributeBuiltWithTwoValues)
{
    lib::Group group;
    group.type = "pin";
    group.names = {{"A", false}};
    group.items.emplace_back(lib::Attribute{"capacitance", {{"1", false}, {"2", false}}, false});
    const std::string message = error_of([&] { group.simple_value("capacitance"); });
    EXPECT_TRUE(contains(message, "pin (A)")) << message;
}

TEST(LibertyTreeError, NumberOnNonNumbers)
{
    for (const char* name : {"label", "infinite", "not_a_number", "too_large", "hex", "trailing", "signs",
                             "cell_footprint"}) {
        const std::string message = error_of([&] { inverter().number(name); });
        EXPECT_TRUE(contains(message, std::string("'") + name + "'")) << name << ": " << message;
        EXPECT_TRUE(contains(message, "cell (sg13g2_inv_1)")) << name << ": " << message;
    }
}

// number lists

TEST(LibertyNumberList, SplitsOnCommas)
{
    EXPECT_EQ(lib::number_list("0.1, 0.2, 0.3"), (std::vector<double>{0.1, 0.2, 0.3}));
    EXPECT_EQ(lib::number_list("  1.27008e+06,-2,+3 "), (std::vector<double>{1.27008e+06, -2, 3}));
    EXPECT_EQ(lib::number_list("5"), (std::vector<double>{5}));
    EXPECT_EQ(lib::number_list(".5, 5."), (std::vector<double>{0.5, 5}));
}

TEST(LibertyNumberListError, EmptyEntries)
{
    for (const char* text : {"", "   ", "0.1,, 0.2", "0.1, 0.2,", ", 0.1", ","}) {
        const std::string message = error_of([&] { lib::number_list(text); });
        EXPECT_TRUE(contains(message, std::string("\"") + text + "\"")) << "\"" << text << "\": " << message;
    }
    EXPECT_TRUE(contains(error_of([] { lib::number_list("0.1, 0.2,"); }), "entry 3"));
    EXPECT_TRUE(contains(error_of([] { lib::number_list("0.1,, 0.2"); }), "entry 2"));
}

TEST(LibertyNumberListError, BadEntries)
{
    for (const char* text : {"0.1, inf", "nan, 0.1", "0.1, -inf", "1e999, 1", "0.1 0.2", "0.1, x", "0x1F",
                             "1.5ns", "+-1", "0.1; 0.2"}) {
        const std::string message = error_of([&] { lib::number_list(text); });
        EXPECT_TRUE(contains(message, "not a finite number")) << "\"" << text << "\": " << message;
    }
    EXPECT_TRUE(contains(error_of([] { lib::number_list("0.1, 0.2, abc"); }), "entry 3 'abc'"));
}
