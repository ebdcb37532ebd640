// The planted downto fault: bit_pin_name inverted in a copy of the views
#include "views/macro_liberty.h"

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "temp_folder.h"

namespace cibank::views::test {
macro::Cell synthetic_cell(int data_from, int data_to, int address_from, int address_to);
}

namespace cibank::views {
namespace {

namespace fs = std::filesystem;

const fs::path source(CIBANK_SOURCE_DIR);
const fs::path fault = source / "tests" / "faults" / "downto.patch";

std::string read_text(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

int run(const std::string& command, const fs::path& output)
{
    return std::system(fmt::format("{} > '{}' 2>&1", command, output.string()).c_str());
}

// a pin group's text without its own name, to compare the bodies of two bits
std::string body(const liberty::Group& bus, const std::string& pin)
{
    const liberty::Group* found = bus.find_group("pin", pin);
    if (!found)
        throw Error("no pin " + pin + " in bus " + bus.name());
    liberty::Group copy = *found;
    copy.names.clear();
    return liberty::write(copy);
}

const liberty::Group& bus(const liberty::Group& library, const std::string& name)
{
    const liberty::Group* found = library.find_groups("cell").at(0)->find_group("bus", name);
    if (!found)
        throw Error("no bus " + name);
    return *found;
}

TEST(DowntoFault, SaysItIsATestBugAndAppliesToTheSourceTree)
{
    const std::string text = read_text(fault);
    EXPECT_EQ(text.rfind("Deliberate test bug", 0), 0u) << text.substr(0, 80);

    cibank::test::TempFolder folder;
    const fs::path output = folder.path() / "patch.txt";
    const int status =
        run(fmt::format("patch --dry-run -p1 -d '{}' -i '{}'", source.string(), fault.string()), output);
    EXPECT_EQ(status, 0) << read_text(output);
    EXPECT_NE(read_text(output).find("src/views/macro_liberty.cpp"), std::string::npos) << read_text(output);
}

// The patched writer passes its own order check and writes block bit 0 on the top bit. The copy
// is compiled with a small program that writes the made-up cell, against this build's modules.
TEST(DowntoFault, PatchedCopyWritesBitZeroOnTheTopBitWithoutAnError)
{
    cibank::test::TempFolder folder;
    const fs::path root = folder.path() / "tree";
    fs::create_directories(root / "src");
    fs::copy(source / "src" / "views", root / "src" / "views", fs::copy_options::recursive);
    const fs::path patch_output = folder.path() / "patch.txt";
    ASSERT_EQ(run(fmt::format("patch -p1 -d '{}' -i '{}'", root.string(), fault.string()), patch_output), 0)
        << read_text(patch_output);
    ASSERT_NE(read_text(root / "src" / "views" / "macro_liberty.cpp"),
              read_text(source / "src" / "views" / "macro_liberty.cpp"));

    const fs::path program = folder.path() / "write_macro.cpp";
    std::ofstream(program) << R"(#include <exception>
#include <iostream>

#include "views/macro_liberty.h"

namespace cibank::views::test {
macro::Cell synthetic_cell(int data_from, int data_to, int address_from, int address_to);
}

int main(int argc, char** argv)
{
    if (argc != 2)
        return 2;
    try {
        const cibank::kit::Kit kit = cibank::kit::Kit::open("ihp-sg13g2");
        const cibank::charlib::CornerSetup setup = cibank::charlib::corner_setup(kit, cibank::kit::find_corner("typ"));
        cibank::views::write_macro_library(setup, cibank::views::test::synthetic_cell(3, 0, 0, 1), "views fault test",
                                           argv[1]);
    } catch (const std::exception& error) {
        std::cerr << error.what() << "\n";
        return 1;
    }
    return 0;
}
)";
    const fs::path executable = folder.path() / "write_macro";
    const fs::path build_output = folder.path() / "build.txt";
    const std::string compile = fmt::format(
        "'{}' -std=c++17 -O0 -I '{}' -I '{}' -o '{}' '{}' '{}' '{}' {} -pthread", CIBANK_CXX, (root / "src").string(),
        (source / "src").string(), executable.string(), program.string(),
        (root / "src" / "views" / "macro_liberty.cpp").string(),
        (source / "tests" / "unit" / "views_cell.cpp").string(), CIBANK_VIEWS_LINK);
    ASSERT_EQ(run(compile, build_output), 0) << compile << "\n" << read_text(build_output);

    const fs::path out = folder.path() / "lib";
    const fs::path write_output = folder.path() / "write.txt";
    ASSERT_EQ(run(fmt::format("'{}' '{}'", executable.string(), out.string()), write_output), 0)
        << read_text(write_output);
    const liberty::Group patched = liberty::parse_file((out / "rbtest_typ.lib").string());

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const liberty::Group correct = macro_library(setup, test::synthetic_cell(3, 0, 0, 1), "views fault test");

    // the same names in the same order, with the bits' contents swapped end for end
    for (const char* name : {"Q", "A"}) {
        std::vector<std::string> correct_names, patched_names;
        for (const liberty::Group* pin : bus(correct, name).find_groups("pin"))
            correct_names.push_back(pin->name());
        for (const liberty::Group* pin : bus(patched, name).find_groups("pin"))
            patched_names.push_back(pin->name());
        EXPECT_EQ(patched_names, correct_names) << name;
    }
    EXPECT_EQ(body(bus(patched, "Q"), "Q[3]"), body(bus(correct, "Q"), "Q[0]"));
    EXPECT_EQ(body(bus(patched, "Q"), "Q[0]"), body(bus(correct, "Q"), "Q[3]"));
    EXPECT_NE(body(bus(patched, "Q"), "Q[3]"), body(bus(correct, "Q"), "Q[3]"));
    EXPECT_EQ(body(bus(patched, "A"), "A[1]"), body(bus(correct, "A"), "A[0]"));
    EXPECT_EQ(body(bus(patched, "A"), "A[0]"), body(bus(correct, "A"), "A[1]"));
}

}  // namespace
}  // namespace cibank::views
