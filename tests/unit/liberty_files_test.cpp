// Liberty files on disk: the kit's typical corner and the Yosys fixtures
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include "liberty/ast.h"

namespace lib = cibank::liberty;
namespace fs = std::filesystem;

namespace {

fs::path fixture(const std::string& name)
{
    return fs::path(CIBANK_SOURCE_DIR) / "tests" / "fixtures" / "yosys" / name;
}

std::string read_text(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

// kit typical corner

TEST(LibertyKit, TypicalCornerParsesAndRoundTrips)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    const fs::path path = fs::path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" /
                          "sg13g2_stdcell_typ_1p20V_25C.lib";
    ASSERT_TRUE(fs::is_regular_file(path)) << path;

    const lib::Group top = lib::parse_file(path.string());

    EXPECT_EQ(top.type, "library");
    EXPECT_EQ(top.name(), "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(top.number("nom_voltage"), 1.2);
    EXPECT_EQ(top.find_groups("cell").size(), 84u);

    const lib::Group* inverter = top.find_group("cell", "sg13g2_inv_1");
    ASSERT_NE(inverter, nullptr);
    EXPECT_DOUBLE_EQ(inverter->number("area"), 5.4432);
    const lib::Group* rise = inverter->find_group("pin", "Y")->find_groups("timing").at(0)->find_groups("cell_rise").at(0);
    const lib::Attribute* values = rise->find_attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), 7u);
    const std::vector<double> first_row = lib::number_list(values->values[0].text);
    ASSERT_EQ(first_row.size(), 7u);
    EXPECT_DOUBLE_EQ(first_row[0], 0.0205647);
    EXPECT_DOUBLE_EQ(first_row[6], 0.849492);

    // the statetable string continues over three lines with backslashes
    bool found_statetable = false;
    for (const lib::Group* cell : top.find_groups("cell")) {
        for (const lib::Group* statetable : cell->find_groups("statetable")) {
            const std::string table = statetable->simple_value("table");
            EXPECT_EQ(table.find('\\'), std::string::npos) << table;
            EXPECT_NE(table.find("L L : - : L"), std::string::npos) << table;
            found_statetable = true;
        }
    }
    EXPECT_TRUE(found_statetable);

    const std::string once = lib::write(top);
    EXPECT_EQ(lib::write(lib::parse(once, "written typical corner")), once);
}

// Yosys fixtures

TEST(LibertyYosys, BundleDefinitions)
{
    const lib::Group top = lib::parse_file(fixture("bundledef.lib").string());
    EXPECT_EQ(top.type, "library");
    EXPECT_EQ(top.name(), "bundle_example");

    const lib::Group* cell = top.find_group("cell", "inv");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(cell->number("area"), 16);

    const lib::Group* z = cell->find_group("bundle", "Z");
    ASSERT_NE(z, nullptr);
    const lib::Attribute* members = z->find_attribute("members");
    ASSERT_NE(members, nullptr);
    EXPECT_TRUE(members->complex);
    ASSERT_EQ(members->values.size(), 4u);
    for (std::size_t i = 0; i < 4; ++i) {
        EXPECT_EQ(members->values[i].text, "Z" + std::to_string(i));
        EXPECT_FALSE(members->values[i].quoted);
    }
    EXPECT_EQ(z->simple_value("direction"), "output");
    EXPECT_EQ(z->find_groups("pin").size(), 2u);
    EXPECT_EQ(z->find_group("pin", "Z1")->find_groups("timing").at(0)->simple_value("related_pin"), "D1");

    const lib::Group* d = cell->find_group("bundle", "D");
    ASSERT_NE(d, nullptr);
    EXPECT_EQ(d->find_attribute("members")->values.at(3).text, "D3");

    const std::string once = lib::write(top);
    EXPECT_EQ(lib::write(lib::parse(once, "written bundledef.lib")), once);
}

TEST(LibertyYosys, BusDefinitionsFromTheTwoHunks)
{
    const lib::Group top = lib::parse_file(fixture("busdef2.lib").string());
    EXPECT_EQ(top.name(), "liberty_define");

    const lib::Attribute* define = top.find_attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    ASSERT_EQ(define->values.size(), 3u);
    EXPECT_EQ(define->values[0].text, "original_pin");
    EXPECT_EQ(define->values[1].text, "pin");
    EXPECT_EQ(define->values[2].text, "string");

    const lib::Group* bus = top.find_group("cell", "not_cell")->find_group("bus", "A");
    ASSERT_NE(bus, nullptr);
    const lib::Attribute& first = std::get<lib::Attribute>(bus->items.at(0));
    EXPECT_EQ(first.name, "bus_type");
    EXPECT_EQ(bus->simple_value("bus_type"), "bus8");
    EXPECT_TRUE(first.values.at(0).quoted);
    EXPECT_EQ(bus->simple_value("direction"), "input");

    // the change removes the capacitance line
    EXPECT_EQ(bus->find_attribute("capacitance"), nullptr);

    const std::string once = lib::write(top);
    EXPECT_EQ(lib::write(lib::parse(once, "written busdef2.lib")), once);
}

TEST(LibertyYosys, FixturesNameTheirSource)
{
    for (const char* name : {"bundledef.lib", "busdef2.lib"}) {
        const std::string text = read_text(fixture(name));
        ASSERT_FALSE(text.empty()) << fixture(name);
        EXPECT_EQ(text.rfind("/*", 0), 0u) << name;
        EXPECT_NE(text.find("Yosys Liberty front-end tests, bundle and bus definitions"), std::string::npos) << name;
        EXPECT_NE(text.find(std::string("tests/liberty/") + name), std::string::npos) << name;
        EXPECT_NE(text.find("tests/fixtures/yosys/extract.py"), std::string::npos) << name;
    }
}
