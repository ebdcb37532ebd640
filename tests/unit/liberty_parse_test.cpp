// Liberty reader: accepted syntax and garbled input
#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <random>
#include <string>

#include "liberty/ast.h"

namespace lib = cibank::liberty;

namespace {

// The message of the Error that parsing throws, or "" after a test failure when nothing is thrown
std::string parse_error(const std::string& text)
{
    try {
        lib::parse(text, "garbled.lib");
    } catch (const lib::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error for:\n" << text;
    return {};
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

const lib::Attribute& attribute_at(const lib::Group& group, std::size_t index)
{
    return std::get<lib::Attribute>(group.items.at(index));
}

}  // namespace

// accepted syntax

TEST(LibertyParse, GroupsSimpleAndComplexAttributes)
{
    const lib::Group top = lib::parse(
        "library (demo) {\n"
        "  delay_model : table_lookup;\n"
        "  time_unit : \"1ns\" ;\n"
        "  capacitive_load_unit (1,pf);\n"
        "  cell (sg13g2_inv_1) {\n"
        "    area : 5.4432;\n"
        "  }\n"
        "}\n",
        "demo.lib");

    EXPECT_EQ(top.type, "library");
    EXPECT_EQ(top.name(), "demo");
    ASSERT_EQ(top.items.size(), 4u);

    const lib::Attribute& model = attribute_at(top, 0);
    EXPECT_EQ(model.name, "delay_model");
    EXPECT_FALSE(model.complex);
    ASSERT_EQ(model.values.size(), 1u);
    EXPECT_EQ(model.values[0].text, "table_lookup");
    EXPECT_FALSE(model.values[0].quoted);

    const lib::Attribute& unit = attribute_at(top, 1);
    EXPECT_EQ(unit.values[0].text, "1ns");
    EXPECT_TRUE(unit.values[0].quoted);

    const lib::Attribute& load = attribute_at(top, 2);
    EXPECT_TRUE(load.complex);
    ASSERT_EQ(load.values.size(), 2u);
    EXPECT_EQ(load.values[0].text, "1");
    EXPECT_EQ(load.values[1].text, "pf");

    const lib::Group& cell = std::get<lib::Group>(top.items[3]);
    EXPECT_EQ(cell.type, "cell");
    EXPECT_EQ(cell.name(), "sg13g2_inv_1");
    EXPECT_EQ(cell.simple_value("area"), "5.4432");
}

TEST(LibertyParse, SemicolonIsOptionalAtLineEnd)
{
    const lib::Group top = lib::parse(
        "library (demo) {\n"
        "  area : 1\n"
        "  index_1 (\"1, 2\")\n"
        "  pin (A) { direction : input }\n"
        "  capacitance : 2 ;\n"
        "}\n",
        "demo.lib");

    ASSERT_EQ(top.items.size(), 4u);
    EXPECT_EQ(top.simple_value("area"), "1");
    EXPECT_TRUE(attribute_at(top, 1).complex);
    EXPECT_EQ(top.find_group("pin", "A")->simple_value("direction"), "input");
    EXPECT_EQ(top.simple_value("capacitance"), "2");
}

TEST(LibertyParse, GenerousBareValues)
{
    const lib::Group top = lib::parse(
        "library (demo) {\n"
        "  cell (c) {\n"
        "    bus (A[3:0]) { bus_type : bus4; }\n"
        "    pin (Y) {\n"
        "      function : A&B|!C^D';\n"
        "      related_pin : A[0];\n"
        "      value : -1.27008e+06;\n"
        "      next_state:D*E;\n"
        "    }\n"
        "  }\n"
        "}\n",
        "demo.lib");

    const lib::Group* cell = top.find_group("cell", "c");
    ASSERT_NE(cell, nullptr);
    ASSERT_NE(cell->find_group("bus", "A[3:0]"), nullptr);
    const lib::Group* pin = cell->find_group("pin", "Y");
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(pin->simple_value("function"), "A&B|!C^D'");
    EXPECT_EQ(pin->simple_value("related_pin"), "A[0]");
    EXPECT_DOUBLE_EQ(pin->number("value"), -1.27008e+06);
    EXPECT_EQ(pin->simple_value("next_state"), "D*E");
}

TEST(LibertyParse, BackslashContinuationBetweenAndInsideValues)
{
    const std::string text =
        "library (demo) {\n"
        "  cell_rise (delay_2x2) {\n"
        "    values ( \\\n"
        "      \"0.1, 0.2\", \\\n"
        "      \"0.3, 0.4\" \\\n"
        "    );\n"
        "  }\n"
        "  statetable (\"CLK GATE\", \"int_GATE\") {\n"
        "    table : \"L L : - : L ,\\\n"
        "             H - : - : N \";\n"
        "  }\n"
        "  area : 1 \\\n"
        "    ;\n"
        "}\n";
    const lib::Group top = lib::parse(text, "demo.lib");

    const lib::Attribute* values = top.find_groups("cell_rise").at(0)->find_attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(values->values[0].text, "0.1, 0.2");
    EXPECT_EQ(values->values[1].text, "0.3, 0.4");

    // the backslash and the line end go, the next line's leading blanks stay
    EXPECT_EQ(top.find_groups("statetable").at(0)->simple_value("table"),
              "L L : - : L ,             H - : - : N ");

    EXPECT_EQ(top.simple_value("area"), "1");
}

TEST(LibertyParse, ListsMaySpanLinesWithoutBackslash)
{
    const lib::Group top = lib::parse(
        "library (demo)\n"
        "{\n"
        "  values (\"1, 2\",\n"
        "          \"3, 4\");\n"
        "  ff (IQ,\n"
        "      IQN)\n"
        "  {\n"
        "    clocked_on : CLK;\n"
        "  }\n"
        "}\n",
        "demo.lib");

    EXPECT_EQ(top.find_attribute("values")->values.size(), 2u);
    const lib::Group& ff = *top.find_groups("ff").at(0);
    ASSERT_EQ(ff.names.size(), 2u);
    EXPECT_EQ(ff.names[1].text, "IQN");
}

TEST(LibertyParse, CarriageReturnLineEnds)
{
    const lib::Group top = lib::parse(
        "library (demo) {\r\n"
        "  values ( \\\r\n"
        "    \"1, 2\" \\\r\n"
        "  );\r\n"
        "  area : 3\r\n"
        "  slope : 4\r\n"
        "}\r\n",
        "demo.lib");

    EXPECT_EQ(top.find_attribute("values")->values.at(0).text, "1, 2");
    EXPECT_EQ(top.simple_value("area"), "3");
    EXPECT_EQ(top.simple_value("slope"), "4");
}

TEST(LibertyParse, CommentsBetweenItemsAreKept)
{
    const lib::Group top = lib::parse(
        "/* before the top group */\n"
        "library (demo) { /* first */\n"
        "  area : 1 ; /* after area */\n"
        "  capacitance : 2 /* no semicolon */\n"
        "  index_1 (\"1\", /* inside a list */ \"2\") ;\n"
        "  /* spans\n"
        "     two lines */\n"
        "}\n"
        "/* after the top group */\n",
        "demo.lib");

    ASSERT_EQ(top.items.size(), 7u);
    EXPECT_EQ(std::get<lib::Comment>(top.items[0]).text, "first");
    EXPECT_EQ(attribute_at(top, 1).name, "area");
    EXPECT_EQ(std::get<lib::Comment>(top.items[2]).text, "after area");
    EXPECT_EQ(attribute_at(top, 3).name, "capacitance");
    EXPECT_EQ(std::get<lib::Comment>(top.items[4]).text, "no semicolon");
    EXPECT_EQ(attribute_at(top, 5).values.size(), 2u);
    EXPECT_EQ(std::get<lib::Comment>(top.items[6]).text, "spans\n     two lines");
}

TEST(LibertyParse, EmptyGroupNamesAndEmptyLists)
{
    const lib::Group top = lib::parse("library () {\n  timing () {\n  }\n  empty () ;\n}\n", "demo.lib");
    EXPECT_EQ(top.name(), "");
    EXPECT_TRUE(top.names.empty());
    EXPECT_EQ(top.find_groups("timing").size(), 1u);
    EXPECT_TRUE(top.find_attribute("empty")->complex);
    EXPECT_TRUE(top.find_attribute("empty")->values.empty());
}

TEST(LibertyParse, EscapesInsideStringsAreKept)
{
    const lib::Group top = lib::parse("library (demo) {\n  comment : \"a \\\"b\\\" c\\\\\" ;\n}\n", "demo.lib");
    EXPECT_EQ(top.simple_value("comment"), "a \\\"b\\\" c\\\\");
}

// garbled input

TEST(LibertyParseError, UnclosedGroupNamesItsOpeningLine)
{
    const std::string inner = parse_error("library (demo) {\n  cell (c) {\n    area : 1 ;\n");
    EXPECT_TRUE(starts_with(inner, "garbled.lib:2:")) << inner;
    EXPECT_NE(inner.find("cell (c)"), std::string::npos) << inner;

    const std::string outer = parse_error("library (demo) {\n  cell (c) {\n    area : 1 ;\n  }\n");
    EXPECT_TRUE(starts_with(outer, "garbled.lib:1:")) << outer;
    EXPECT_NE(outer.find("library (demo)"), std::string::npos) << outer;
}

TEST(LibertyParseError, UnclosedString)
{
    const std::string same_line = parse_error("library (demo) {\n  comment : \"abc ;\n  area : 1 ;\n}\n");
    EXPECT_TRUE(starts_with(same_line, "garbled.lib:2:")) << same_line;

    const std::string at_end = parse_error("library (demo) {\n\n  comment : \"abc \\\n");
    EXPECT_TRUE(starts_with(at_end, "garbled.lib:3:")) << at_end;

    // a lone carriage return, escaped or not, would not survive writing
    const std::string carriage_return = parse_error("library (demo) {\n  comment : \"a\rb\" ;\n}\n");
    EXPECT_TRUE(starts_with(carriage_return, "garbled.lib:2:")) << carriage_return;
    const std::string escaped_return = parse_error("library (demo) {\n  comment : \"a\\\rb\" ;\n}\n");
    EXPECT_TRUE(starts_with(escaped_return, "garbled.lib:2:")) << escaped_return;
}

TEST(LibertyParseError, StrayBrace)
{
    const std::string after_top = parse_error("library (demo) {\n  area : 1 ;\n}\n}\n");
    EXPECT_TRUE(starts_with(after_top, "garbled.lib:4:")) << after_top;

    const std::string before_top = parse_error("\n}\nlibrary (demo) {\n}\n");
    EXPECT_TRUE(starts_with(before_top, "garbled.lib:2:")) << before_top;

    const std::string open_brace = parse_error("library (demo) {\n  area : 1 ;\n  {\n}\n");
    EXPECT_TRUE(starts_with(open_brace, "garbled.lib:3:")) << open_brace;
}

TEST(LibertyParseError, TextAfterTopGroup)
{
    const std::string error = parse_error("library (demo) {\n}\n/* fine */\ncell (c) {\n}\n");
    EXPECT_TRUE(starts_with(error, "garbled.lib:4:")) << error;
}

TEST(LibertyParseError, MissingSemicolonBetweenAttributesOnOneLine)
{
    const std::string simple = parse_error("library (demo) {\n  area : 1 capacitance : 2 ;\n}\n");
    EXPECT_TRUE(starts_with(simple, "garbled.lib:2:")) << simple;

    const std::string complex = parse_error("library (demo) {\n  index_1 (\"1\") index_2 (\"2\") ;\n}\n");
    EXPECT_TRUE(starts_with(complex, "garbled.lib:2:")) << complex;

    // a backslash joins the lines, so the line end no longer stands for the semicolon
    const std::string joined = parse_error("library (demo) {\n  area : 1 \\\n  capacitance : 2 ;\n}\n");
    EXPECT_TRUE(starts_with(joined, "garbled.lib:3:")) << joined;
}

TEST(LibertyParseError, ComplexAttributeWithoutClosingParenthesis)
{
    const std::string semicolon = parse_error("library (demo) {\n  index_1 (\"1, 2\" ;\n}\n");
    EXPECT_TRUE(starts_with(semicolon, "garbled.lib:2:")) << semicolon;

    const std::string next_line = parse_error(
        "library (demo) {\n  area : 1 ;\n  index_1 (\"1, 2\"\n  index_2 (\"3\") ;\n}\n");
    EXPECT_TRUE(starts_with(next_line, "garbled.lib:3:")) << next_line;
    EXPECT_NE(next_line.find("line 4"), std::string::npos) << next_line;

    const std::string at_end = parse_error("library (demo) {\n  values ( \\\n    \"1, 2\", \\\n");
    EXPECT_TRUE(starts_with(at_end, "garbled.lib:2:")) << at_end;
}

TEST(LibertyParseError, MissingColonOrParenthesis)
{
    const std::string error = parse_error("library (demo) {\n  area : 1 ;\n  capacitance 2 ;\n}\n");
    EXPECT_TRUE(starts_with(error, "garbled.lib:3:")) << error;

    const std::string top = parse_error("library demo {\n}\n");
    EXPECT_TRUE(starts_with(top, "garbled.lib:1:")) << top;
}

TEST(LibertyParseError, MissingValueOrEmptyListEntry)
{
    const std::string no_value = parse_error("library (demo) {\n  area : ;\n}\n");
    EXPECT_TRUE(starts_with(no_value, "garbled.lib:2:")) << no_value;

    const std::string empty_entry = parse_error("library (demo) {\n  fanout_length (1, , 2) ;\n}\n");
    EXPECT_TRUE(starts_with(empty_entry, "garbled.lib:2:")) << empty_entry;

    const std::string trailing_comma = parse_error("library (demo) {\n\n  fanout_length (1, 2,) ;\n}\n");
    EXPECT_TRUE(starts_with(trailing_comma, "garbled.lib:3:")) << trailing_comma;

    const std::string stray_semicolon = parse_error("library (demo) {\n  area : 1 ;;\n}\n");
    EXPECT_TRUE(starts_with(stray_semicolon, "garbled.lib:2:")) << stray_semicolon;
}

TEST(LibertyParseError, LineCommentBackslashAndOddCharacters)
{
    const std::string line_comment = parse_error("library (demo) {\n  // not Liberty\n}\n");
    EXPECT_TRUE(starts_with(line_comment, "garbled.lib:2:")) << line_comment;

    const std::string backslash = parse_error("library (demo) {\n  area : 1 \\ ;\n}\n");
    EXPECT_TRUE(starts_with(backslash, "garbled.lib:2:")) << backslash;

    const std::string comment = parse_error("library (demo) {\n  area : 1 ;\n  /* open\n}\n");
    EXPECT_TRUE(starts_with(comment, "garbled.lib:3:")) << comment;

    const std::string bracket = parse_error("library (demo) {\n  related_pin : A[0 ;\n}\n");
    EXPECT_TRUE(starts_with(bracket, "garbled.lib:2:")) << bracket;

    const std::string byte = parse_error("library (demo) {\n  area : \x01 ;\n}\n");
    EXPECT_TRUE(starts_with(byte, "garbled.lib:2:")) << byte;
}

TEST(LibertyParseError, LineNumbersCountContinuationLines)
{
    const std::string error = parse_error(
        "library (demo) {\n"
        "  values ( \\\n"
        "    \"1, 2\", \\\n"
        "    \"3, 4\" \\\n"
        "  ) ;\n"
        "  area 1 ;\n"
        "}\n");
    EXPECT_TRUE(starts_with(error, "garbled.lib:6:")) << error;
}

TEST(LibertyParseError, EmptyTextHasNoTopGroup)
{
    const std::string empty = parse_error("");
    EXPECT_TRUE(starts_with(empty, "garbled.lib:1:")) << empty;

    const std::string only_comment = parse_error("/* nothing */\n\n");
    EXPECT_TRUE(starts_with(only_comment, "garbled.lib:3:")) << only_comment;
}

TEST(LibertyParseError, MissingFileIsNamed)
{
    const std::filesystem::path missing =
        std::filesystem::temp_directory_path() / "cibank-liberty-missing-file-that-is-not-there.lib";
    try {
        lib::parse_file(missing.string());
        FAIL() << "no error for a missing file";
    } catch (const lib::Error& error) {
        EXPECT_NE(std::string(error.what()).find(missing.string()), std::string::npos) << error.what();
    }
}

TEST(LibertyParseError, GarbledFileNamesTheFile)
{
    const std::filesystem::path path = std::filesystem::temp_directory_path() /
        ("cibank-liberty-garbled-" + std::to_string(std::random_device{}()) + ".lib");
    {
        std::ofstream out(path);
        out << "library (demo) {\n  area : 1 capacitance : 2 ;\n}\n";
    }
    std::string message;
    try {
        lib::parse_file(path.string());
    } catch (const lib::Error& error) {
        message = error.what();
    }
    std::filesystem::remove(path);
    EXPECT_TRUE(starts_with(message, path.string() + ":2:")) << message;
}
