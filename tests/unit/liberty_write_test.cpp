// Liberty writer: canonical text, round trip and refusals
#include <gtest/gtest.h>

#include <string>

#include "liberty/ast.h"

namespace lib = cibank::liberty;

namespace {

// A small library in canonical form: a bus type, a bus with bus_type first, and a pin with 2x3 tables
const char* const canonical_library =
    "library (cibank_demo) {\n"
    "  /* written by the test */\n"
    "  delay_model : table_lookup ;\n"
    "  time_unit : \"1ns\" ;\n"
    "  capacitive_load_unit (1, pf) ;\n"
    "  type (bus4) {\n"
    "    base_type : array ;\n"
    "    data_type : bit ;\n"
    "    bit_width : 4 ;\n"
    "    bit_from : 3 ;\n"
    "    bit_to : 0 ;\n"
    "    downto : true ;\n"
    "  }\n"
    "  lu_table_template (delay_2x3) {\n"
    "    variable_1 : input_net_transition ;\n"
    "    variable_2 : total_output_net_capacitance ;\n"
    "    index_1 (\"0.0186, 0.5\") ;\n"
    "    index_2 (\"0.001, 0.01, 0.3\") ;\n"
    "  }\n"
    "  cell (demo_buf) {\n"
    "    area : 7.2576 ;\n"
    "    bus (A) {\n"
    "      bus_type : bus4 ;\n"
    "      direction : input ;\n"
    "      capacitance : 0.0021 ;\n"
    "    }\n"
    "    pin (X) {\n"
    "      direction : output ;\n"
    "      function : \"A[0]\" ;\n"
    "      timing () {\n"
    "        related_pin : \"A[0]\" ;\n"
    "        timing_sense : positive_unate ;\n"
    "        cell_rise (delay_2x3) {\n"
    "          index_1 (\"0.0186, 0.5\") ;\n"
    "          index_2 (\"0.001, 0.01, 0.3\") ;\n"
    "          values ( \\\n"
    "            \"0.05, 0.08, 0.9\", \\\n"
    "            \"0.11, 0.15, 1.02\" \\\n"
    "          ) ;\n"
    "        }\n"
    "        rise_transition (delay_2x3) {\n"
    "          index_1 (\"0.0186, 0.5\") ;\n"
    "          index_2 (\"0.001, 0.01, 0.3\") ;\n"
    "          values ( \\\n"
    "            \"0.02, 0.06, 1.2\", \\\n"
    "            \"0.07, 0.1, 1.25\" \\\n"
    "          ) ;\n"
    "        }\n"
    "      }\n"
    "    }\n"
    "  }\n"
    "}\n";

lib::Group build_library()
{
    lib::Group top;
    top.type = "library";
    top.names = {{"cibank_demo", false}};
    top.items.emplace_back(lib::Comment{"written by the test"});
    top.add_simple("delay_model", "table_lookup");
    top.add_simple("time_unit", "1ns", true);
    top.add_complex("capacitive_load_unit", {{"1", false}, {"pf", false}});

    lib::Group& type = top.add_group("type", {{"bus4", false}});
    type.add_simple("base_type", "array");
    type.add_simple("data_type", "bit");
    type.add_simple("bit_width", "4");
    type.add_simple("bit_from", "3");
    type.add_simple("bit_to", "0");
    type.add_simple("downto", "true");

    lib::Group& tmpl = top.add_group("lu_table_template", {{"delay_2x3", false}});
    tmpl.add_simple("variable_1", "input_net_transition");
    tmpl.add_simple("variable_2", "total_output_net_capacitance");
    tmpl.add_complex("index_1", {{"0.0186, 0.5", true}});
    tmpl.add_complex("index_2", {{"0.001, 0.01, 0.3", true}});

    lib::Group& cell = top.add_group("cell", {{"demo_buf", false}});
    cell.add_simple("area", "7.2576");
    lib::Group& bus = cell.add_group("bus", {{"A", false}});
    bus.add_simple("bus_type", "bus4");
    bus.add_simple("direction", "input");
    bus.add_simple("capacitance", "0.0021");

    lib::Group& pin = cell.add_group("pin", {{"X", false}});
    pin.add_simple("direction", "output");
    pin.add_simple("function", "A[0]", true);
    lib::Group& timing = pin.add_group("timing", {});
    timing.add_simple("related_pin", "A[0]", true);
    timing.add_simple("timing_sense", "positive_unate");

    lib::Group& rise = timing.add_group("cell_rise", {{"delay_2x3", false}});
    rise.add_complex("index_1", {{"0.0186, 0.5", true}});
    rise.add_complex("index_2", {{"0.001, 0.01, 0.3", true}});
    rise.add_complex("values", {{"0.05, 0.08, 0.9", true}, {"0.11, 0.15, 1.02", true}});

    lib::Group& transition = timing.add_group("rise_transition", {{"delay_2x3", false}});
    transition.add_complex("index_1", {{"0.0186, 0.5", true}});
    transition.add_complex("index_2", {{"0.001, 0.01, 0.3", true}});
    transition.add_complex("values", {{"0.02, 0.06, 1.2", true}, {"0.07, 0.1, 1.25", true}});
    return top;
}

std::string write_error(const lib::Group& group)
{
    try {
        lib::write(group);
    } catch (const lib::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error from write";
    return {};
}

lib::Group one_attribute(lib::Attribute attribute)
{
    lib::Group top;
    top.type = "library";
    top.names = {{"demo", false}};
    top.items.emplace_back(std::move(attribute));
    return top;
}

}  // namespace

TEST(LibertyWrite, BuiltLibraryGivesTheCanonicalText)
{
    EXPECT_EQ(lib::write(build_library()), canonical_library);
}

TEST(LibertyWrite, CanonicalTextReadsBackUnchanged)
{
    const lib::Group parsed = lib::parse(canonical_library, "canonical.lib");
    EXPECT_EQ(lib::write(parsed), canonical_library);

    const lib::Group* bus = parsed.find_group("cell", "demo_buf")->find_group("bus", "A");
    ASSERT_NE(bus, nullptr);
    EXPECT_EQ(std::get<lib::Attribute>(bus->items.front()).name, "bus_type");

    const lib::Group* rise = parsed.find_group("cell", "demo_buf")
                                 ->find_group("pin", "X")
                                 ->find_groups("timing")
                                 .at(0)
                                 ->find_group("cell_rise", "delay_2x3");
    ASSERT_NE(rise, nullptr);
    const lib::Attribute* values = rise->find_attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 2u);
    EXPECT_EQ(lib::number_list(values->values[1].text), (std::vector<double>{0.11, 0.15, 1.02}));
}

TEST(LibertyWrite, LooseTextBecomesCanonicalAndStaysSo)
{
    const std::string loose =
        "/* dropped */\n"
        "library(demo){ /* kept */\n"
        "area:1\n"
        "capacitive_load_unit(1,\"ff\")\n"
        "ff(IQ,IQN){next_state:\"D\";}\n"
        "values(\"1, 2\",\n\"3, 4\");\n"
        "timing(){}\n"
        "}\n";
    const std::string once = lib::write(lib::parse(loose, "loose.lib"));
    EXPECT_EQ(once,
              "library (demo) {\n"
              "  /* kept */\n"
              "  area : 1 ;\n"
              "  capacitive_load_unit (1, \"ff\") ;\n"
              "  ff (IQ, IQN) {\n"
              "    next_state : \"D\" ;\n"
              "  }\n"
              "  values ( \\\n"
              "    \"1, 2\", \\\n"
              "    \"3, 4\" \\\n"
              "  ) ;\n"
              "  timing () {\n"
              "  }\n"
              "}\n");
    EXPECT_EQ(lib::write(lib::parse(once, "once.lib")), once);
}

TEST(LibertyWrite, ValuesEdgeCases)
{
    lib::Group top = one_attribute(lib::Attribute{"values", {{"0.5", true}}, true});
    top.add_complex("values", {});
    top.add_simple("values", "0.25", true);
    const std::string text = lib::write(top);
    EXPECT_EQ(text,
              "library (demo) {\n"
              "  values ( \\\n"
              "    \"0.5\" \\\n"
              "  ) ;\n"
              "  values () ;\n"
              "  values : \"0.25\" ;\n"
              "}\n");
    EXPECT_EQ(lib::write(lib::parse(text, "values.lib")), text);
}

TEST(LibertyWrite, CommentsAreTrimmedAndMayBeEmpty)
{
    lib::Group top;
    top.type = "library";
    top.items.emplace_back(lib::Comment{"  padded  "});
    top.items.emplace_back(lib::Comment{""});
    top.items.emplace_back(lib::Comment{"first line\n   second line *"});
    const std::string text = lib::write(top);
    EXPECT_EQ(text,
              "library () {\n"
              "  /* padded */\n"
              "  /* */\n"
              "  /* first line\n   second line * */\n"
              "}\n");
    EXPECT_EQ(lib::write(lib::parse(text, "comments.lib")), text);
}

TEST(LibertyWrite, EscapedStringsSurviveTheRoundTrip)
{
    const lib::Group top = one_attribute(lib::Attribute{"comment", {{"say \\\"hi\\\" \\\\", true}}, false});
    const std::string text = lib::write(top);
    EXPECT_EQ(text, "library (demo) {\n  comment : \"say \\\"hi\\\" \\\\\" ;\n}\n");
    EXPECT_EQ(lib::write(lib::parse(text, "escape.lib")), text);
}

TEST(LibertyWriteError, RefusesWhatWouldNotReadBack)
{
    const std::string two_values =
        write_error(one_attribute(lib::Attribute{"area", {{"1", false}, {"2", false}}, false}));
    EXPECT_NE(two_values.find("'area'"), std::string::npos) << two_values;

    const std::string no_value = write_error(one_attribute(lib::Attribute{"area", {}, false}));
    EXPECT_NE(no_value.find("'area'"), std::string::npos) << no_value;

    const std::string bare_space = write_error(one_attribute(lib::Attribute{"function", {{"A B", false}}, false}));
    EXPECT_NE(bare_space.find("'function'"), std::string::npos) << bare_space;

    const std::string bare_empty = write_error(one_attribute(lib::Attribute{"function", {{"", false}}, false}));
    EXPECT_NE(bare_empty.find("'function'"), std::string::npos) << bare_empty;

    const std::string raw_quote = write_error(one_attribute(lib::Attribute{"when", {{"A\"B", true}}, false}));
    EXPECT_NE(raw_quote.find("'when'"), std::string::npos) << raw_quote;

    const std::string line_end = write_error(one_attribute(lib::Attribute{"when", {{"A\nB", true}}, false}));
    EXPECT_NE(line_end.find("'when'"), std::string::npos) << line_end;

    const std::string backslash = write_error(one_attribute(lib::Attribute{"when", {{"A\\", true}}, false}));
    EXPECT_NE(backslash.find("'when'"), std::string::npos) << backslash;

    const std::string bad_name = write_error(one_attribute(lib::Attribute{"bad name", {{"1", false}}, false}));
    EXPECT_NE(bad_name.find("'bad name'"), std::string::npos) << bad_name;

    lib::Group comment;
    comment.type = "library";
    comment.items.emplace_back(lib::Comment{"ends */ early"});
    EXPECT_NE(write_error(comment).find("*/"), std::string::npos);

    lib::Group no_type;
    EXPECT_FALSE(write_error(no_type).empty());

    lib::Group nested;
    nested.type = "library";
    nested.add_group("cell", {{"a b", false}});
    const std::string group_name = write_error(nested);
    EXPECT_NE(group_name.find("'a b'"), std::string::npos) << group_name;
}
