// The macro Liberty of a made-up register bank: bit names, checks, bus grouping and round trip
#include "views/macro_liberty.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <gtest/gtest.h>

#include "charlib/library.h"
#include "expect_error.h"
#include "temp_folder.h"

namespace cibank::views::test {
macro::Cell synthetic_cell(int data_from, int data_to, int address_from, int address_to);
}

namespace cibank::views {
namespace {

namespace fs = std::filesystem;

const std::string command = "cibank macro --case rb4x2 --corner typ";

// D[3:0] and Q[3:0] descending, A[0:1] and AQ[0:1] ascending, as rb4x2 has them
macro::Cell rb4x2_cell()
{
    return test::synthetic_cell(3, 0, 0, 1);
}

macro::Bus& find_bus(macro::Cell& cell, const std::string& name)
{
    for (auto& bus : cell.buses)
        if (bus.name == name)
            return bus;
    throw Error("no bus " + name);
}

macro::Pin& find_pin(macro::Cell& cell, const std::string& name)
{
    for (auto& pin : cell.pins)
        if (pin.name == name)
            return pin;
    throw Error("no pin " + name);
}

std::vector<std::string> names_of(const std::vector<const liberty::Group*>& groups)
{
    std::vector<std::string> names;
    for (const liberty::Group* group : groups)
        names.push_back(group->name());
    return names;
}

std::vector<std::string> group_types(const liberty::Group& group)
{
    std::vector<std::string> types;
    for (const liberty::Item& item : group.items)
        if (const auto* child = std::get_if<liberty::Group>(&item))
            types.push_back(child->type);
    return types;
}

std::vector<std::string> files_in(const fs::path& folder)
{
    std::vector<std::string> files;
    if (fs::exists(folder))
        for (const auto& entry : fs::recursive_directory_iterator(folder))
            files.push_back(entry.path().string());
    return files;
}

struct MacroLiberty : ::testing::Test {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));

    liberty::Group cell_group(const macro::Cell& cell) const
    {
        const liberty::Group library = macro_library(setup, cell, command);
        const liberty::Group* found = library.find_group("cell", cell.name);
        if (!found)
            throw Error("no cell " + cell.name);
        return *found;
    }

    // The check refuses the cell with `text` in its message, and no file is written
    void expect_refused(const macro::Cell& cell, const std::string& text) const
    {
        cibank::test::TempFolder folder;
        const fs::path out = folder.path() / "lib";
        cibank::test::expect_error_containing<Error>([&] { write_macro_library(setup, cell, command, out); }, text);
        EXPECT_TRUE(files_in(out).empty());
    }
};

const liberty::Group& child(const liberty::Group& group, const std::string& type, const std::string& name)
{
    const liberty::Group* found = group.find_group(type, name);
    if (!found)
        throw Error("no " + type + " " + name + " in " + group.type + " " + group.name());
    return *found;
}

const liberty::Group& timing(const liberty::Group& pin, const std::string& type)
{
    for (const liberty::Group* group : pin.find_groups("timing"))
        if (group->simple_value("timing_type") == type)
            return *group;
    throw Error("no timing " + type + " in " + pin.name());
}

std::string first_row(const liberty::Group& timing, const std::string& table)
{
    return timing.find_groups(table).at(0)->find_attribute("values")->values.at(0).text;
}

// bit name mapping

TEST(BitPinName, DescendingAndAscendingBusesNameTheBlockBit)
{
    const macro::Cell cell = rb4x2_cell();
    const macro::Bus& data = cell.buses.at(0);
    const macro::Bus& address = cell.buses.at(2);
    ASSERT_EQ(data.name, "D");
    ASSERT_EQ(address.name, "A");
    EXPECT_EQ(bit_pin_name(data, 0), "D[0]");
    EXPECT_EQ(bit_pin_name(data, 2), "D[2]");
    EXPECT_EQ(bit_pin_name(data, 3), "D[3]");
    EXPECT_EQ(bit_pin_name(address, 0), "A[0]");
    EXPECT_EQ(bit_pin_name(address, 1), "A[1]");
}

// each bit's pin group holds that block bit's tables, written from bit_from to bit_to
TEST_F(MacroLiberty, PinGroupsHoldTheirOwnBitInTheDeclaredOrder)
{
    const macro::Cell cell = rb4x2_cell();
    const liberty::Group group = cell_group(cell);

    const liberty::Group& q = child(group, "bus", "Q");
    EXPECT_EQ(names_of(q.find_groups("pin")), (std::vector<std::string>{"Q[3]", "Q[2]", "Q[1]", "Q[0]"}));
    // rising_edge of Q bit k starts at 200 ps + k * 2 ps
    for (int k = 0; k < 4; ++k) {
        const liberty::Group& pin = child(q, "pin", "Q[" + std::to_string(k) + "]");
        EXPECT_EQ(first_row(timing(pin, "rising_edge"), "cell_rise"),
                  fmt::format("{}, {}, {}", charlib::liberty_number(0.2 + k * 0.002),
                              charlib::liberty_number(0.203 + k * 0.002), charlib::liberty_number(0.206 + k * 0.002)))
            << k;
        EXPECT_EQ(pin.simple_value("function"), "IQ[" + std::to_string(k) + "]");
    }

    const liberty::Group& a = child(group, "bus", "A");
    EXPECT_EQ(names_of(a.find_groups("pin")), (std::vector<std::string>{"A[0]", "A[1]"}));
    EXPECT_EQ(first_row(timing(child(a, "pin", "A[1]"), "setup_falling"), "rise_constraint"),
              "0.071, 0.074, 0.078");

    // the latch's D-to-Q arc of AQ bit k comes from A bit k
    const liberty::Group& aq = child(group, "bus", "AQ");
    EXPECT_EQ(names_of(aq.find_groups("pin")), (std::vector<std::string>{"AQ[0]", "AQ[1]"}));
    EXPECT_EQ(timing(child(aq, "pin", "AQ[0]"), "combinational").simple_value("related_pin"), "A[0]");
    EXPECT_EQ(timing(child(aq, "pin", "AQ[1]"), "combinational").simple_value("related_pin"), "A[1]");
}

// library and cell

TEST_F(MacroLiberty, HeaderIsTheCellLibrarysAndTheNameIsBlockAndCorner)
{
    const liberty::Group library = macro_library(setup, rb4x2_cell(), command);
    EXPECT_EQ(library.name(), "rbtest_typ");
    const auto* comment = std::get_if<liberty::Comment>(&library.items.at(0));
    ASSERT_NE(comment, nullptr);
    EXPECT_NE(comment->text.find(command), std::string::npos) << comment->text;

    // the same items as the cell library's, up to its first table template
    const liberty::Group cells = charlib::library_group(setup, {}, command);
    ASSERT_GT(cells.items.size(), 2u);
    const auto end = library.items.begin() + static_cast<std::ptrdiff_t>(cells.items.size());
    const liberty::Group macro_header{"library", {}, std::vector<liberty::Item>(library.items.begin() + 1, end)};
    const liberty::Group cell_header{"library", {}, std::vector<liberty::Item>(cells.items.begin() + 1, cells.items.end())};
    EXPECT_EQ(liberty::write(macro_header), liberty::write(cell_header));
    EXPECT_EQ(std::get<liberty::Group>(library.items.at(cells.items.size())).type, "lu_table_template");
}

TEST_F(MacroLiberty, BusTypesAndStorage)
{
    const liberty::Group library = macro_library(setup, rb4x2_cell(), command);
    const liberty::Group group = cell_group(rb4x2_cell());
    EXPECT_EQ(group.simple_value("area"), "123.5");

    const liberty::Group& data_type = child(library, "type", "bus_D");
    EXPECT_EQ(data_type.simple_value("base_type"), "array");
    EXPECT_EQ(data_type.simple_value("data_type"), "bit");
    EXPECT_EQ(data_type.simple_value("bit_width"), "4");
    EXPECT_EQ(data_type.simple_value("bit_from"), "3");
    EXPECT_EQ(data_type.simple_value("bit_to"), "0");
    EXPECT_EQ(data_type.simple_value("downto"), "true");
    const liberty::Group& address_type = child(library, "type", "bus_A");
    EXPECT_EQ(address_type.simple_value("bit_width"), "2");
    EXPECT_EQ(address_type.simple_value("bit_from"), "0");
    EXPECT_EQ(address_type.simple_value("bit_to"), "1");
    EXPECT_EQ(address_type.simple_value("downto"), "false");

    for (const char* name : {"D", "Q", "A", "AQ"}) {
        const liberty::Group& bus = child(group, "bus", name);
        const auto& first = std::get<liberty::Attribute>(bus.items.at(0));
        EXPECT_EQ(first.name, "bus_type") << name;
        EXPECT_EQ(first.values.at(0).text, std::string("bus_") + name);
    }

    const liberty::Group* bank = group.find_groups("ff_bank").at(0);
    EXPECT_EQ(names_of({bank}), (std::vector<std::string>{"IQ"}));
    ASSERT_EQ(bank->names.size(), 3u);
    EXPECT_EQ(bank->names[1].text, "IQN");
    EXPECT_EQ(bank->names[2].text, "4");
    EXPECT_EQ(bank->simple_value("next_state"), "D");
    EXPECT_EQ(bank->simple_value("clear"), "!RESET_B");
    const liberty::Group* latch = group.find_groups("latch_bank").at(0);
    EXPECT_EQ(latch->names.at(2).text, "2");
    EXPECT_EQ(latch->simple_value("data_in"), "A");
    EXPECT_EQ(group.find_groups("ff").at(0)->simple_value("next_state"), "SI");
}

// Faults of a library's bus types: a type group inside a cell, and a bus_type that names no
// library-level type group, or none that stands between the table templates and the cell
std::vector<std::string> bus_type_faults(const liberty::Group& library)
{
    std::vector<std::string> faults;
    std::vector<std::string> types;
    bool after_cell = false;
    bool template_after_type = false;
    for (const liberty::Item& item : library.items) {
        const auto* group = std::get_if<liberty::Group>(&item);
        if (!group)
            continue;
        if (group->type == "cell")
            after_cell = true;
        if (group->type == "lu_table_template" && !types.empty())
            template_after_type = true;
        if (group->type == "type") {
            types.push_back(group->name());
            if (after_cell)
                faults.push_back("type " + group->name() + " follows a cell");
        }
    }
    if (template_after_type)
        faults.push_back("an lu_table_template follows a type");

    const std::vector<const liberty::Group*> cells = library.find_groups("cell");
    if (cells.empty())
        faults.push_back("no cell");
    for (const liberty::Group* cell : cells) {
        for (const liberty::Group* type : cell->find_groups("type"))
            faults.push_back("type " + type->name() + " inside cell " + cell->name());
        const std::vector<const liberty::Group*> buses = cell->find_groups("bus");
        if (buses.empty())
            faults.push_back("no bus in cell " + cell->name());
        for (const liberty::Group* bus : buses) {
            const liberty::Attribute* attribute = bus->find_attribute("bus_type");
            if (!attribute || attribute->complex || attribute->values.size() != 1) {
                faults.push_back("bus " + bus->name() + " has no simple bus_type");
                continue;
            }
            const std::string type = attribute->values.front().text;
            if (std::find(types.begin(), types.end(), type) == types.end())
                faults.push_back("bus " + bus->name() + " names bus_type " + type + ", which is no library type");
        }
    }
    return faults;
}

// the written library with `from` replaced by `to` once, then parsed
liberty::Group edited(const std::string& text, const std::string& from, const std::string& to)
{
    std::string copy = text;
    const std::size_t found = copy.find(from);
    if (found == std::string::npos)
        throw Error("no '" + from + "' in the written library");
    copy.replace(found, from.size(), to);
    return liberty::parse(copy, "edited library");
}

TEST_F(MacroLiberty, BusTypesStandAtTheLibraryLevelAloneAndEveryBusNamesOne)
{
    for (const macro::Cell& cell : {rb4x2_cell(), test::synthetic_cell(0, 3, 1, 0)}) {
        const liberty::Group library = macro_library(setup, cell, command);
        EXPECT_TRUE(bus_type_faults(library).empty()) << fmt::format("{}", fmt::join(bus_type_faults(library), "; "));
        EXPECT_TRUE(library.find_group("cell", cell.name)->find_groups("type").empty());
        EXPECT_EQ(library.find_groups("type").size(), cell.buses.size());
    }

    // the check of this test finds a type written inside the cell and a bus_type of no type
    const std::string text = liberty::write(macro_library(setup, rb4x2_cell(), command));
    const std::size_t type_start = text.find("  type (bus_D) {");
    ASSERT_NE(type_start, std::string::npos);
    const std::size_t type_end = text.find("  }\n", type_start) + 4;
    const std::string type_text = text.substr(type_start, type_end - type_start);
    std::string inside = text;
    inside.erase(type_start, type_text.size());
    const std::size_t cell_body = inside.find("{\n", inside.find("  cell (rbtest)")) + 2;
    inside.insert(cell_body, type_text);
    const std::vector<std::string> moved = bus_type_faults(liberty::parse(inside, "type inside the cell"));
    EXPECT_NE(std::find(moved.begin(), moved.end(), "type bus_D inside cell rbtest"), moved.end())
        << fmt::format("{}", fmt::join(moved, "; "));
    EXPECT_NE(std::find(moved.begin(), moved.end(), "bus D names bus_type bus_D, which is no library type"),
              moved.end());

    const std::vector<std::string> renamed = bus_type_faults(edited(text, "bus_type : bus_A ;", "bus_type : bus_B ;"));
    EXPECT_EQ(renamed, (std::vector<std::string>{"bus A names bus_type bus_B, which is no library type"}));
    const std::vector<std::string> missing = bus_type_faults(edited(text, "bus_type : bus_Q ;", ""));
    EXPECT_EQ(missing, (std::vector<std::string>{"bus Q has no simple bus_type"}));
}

TEST_F(MacroLiberty, ThreeStateQWithDisableTransitionsAndPulseWidths)
{
    const liberty::Group group = cell_group(rb4x2_cell());
    const liberty::Group& q0 = child(child(group, "bus", "Q"), "pin", "Q[0]");
    EXPECT_EQ(q0.simple_value("three_state"), "OE_N");
    EXPECT_EQ(q0.simple_value("capacitance"), "0.0055");
    EXPECT_EQ(q0.simple_value("max_capacitance"), "0.05");
    EXPECT_EQ(group_types(timing(q0, "three_state_disable")),
              (std::vector<std::string>{"cell_rise", "cell_fall", "rise_transition", "fall_transition"}));
    EXPECT_EQ(group_types(timing(q0, "clear")), (std::vector<std::string>{"cell_fall", "fall_transition"}));
    EXPECT_EQ(timing(q0, "three_state_enable").simple_value("timing_sense"), "negative_unate");

    const liberty::Group& clock = child(group, "pin", "CLK");
    EXPECT_EQ(clock.simple_value("clock"), "true");
    const liberty::Group& width = timing(clock, "min_pulse_width");
    EXPECT_EQ(group_types(width), (std::vector<std::string>{"rise_constraint", "fall_constraint"}));
    const liberty::Group* high = width.find_groups("rise_constraint").at(0);
    EXPECT_EQ(high->name(), "cibank_pulse_3");
    EXPECT_EQ(high->find_attribute("index_2"), nullptr);
    EXPECT_EQ(high->find_attribute("values")->values.at(0).text, "0.11, 0.115, 0.133");
    EXPECT_EQ(timing(child(group, "pin", "RESET_B"), "recovery_rising").find_groups("rise_constraint").at(0)->name(),
              "cibank_constraint_2x3");
}

TEST_F(MacroLiberty, WriteParseWriteIsStable)
{
    cibank::test::TempFolder folder;
    const fs::path path = write_macro_library(setup, rb4x2_cell(), command, folder.path());
    EXPECT_EQ(path, folder.path() / "rbtest_typ.lib");
    std::ifstream stream(path);
    std::stringstream text;
    text << stream.rdbuf();
    EXPECT_EQ(text.str(), liberty::write(macro_library(setup, rb4x2_cell(), command)));
    EXPECT_EQ(liberty::write(liberty::parse(text.str(), path.string())), text.str());
    EXPECT_EQ(files_in(folder.path()), (std::vector<std::string>{path.string()}));
}

// order check, just past each limit

TEST_F(MacroLiberty, BitWidthOneOffIsRefused)
{
    for (const char* name : {"D", "A"}) {
        macro::Cell more = rb4x2_cell();
        macro::Bus& wide = find_bus(more, name);
        wide.bits.push_back(wide.bits.back());
        expect_refused(more, fmt::format("bus {}: bit_width {}", name, wide.bits.size() - 1));

        macro::Cell fewer = rb4x2_cell();
        macro::Bus& narrow = find_bus(fewer, name);
        narrow.bits.pop_back();
        expect_refused(fewer, fmt::format("bus {}: bit_width {}", name, narrow.bits.size() + 1));
    }
}

TEST_F(MacroLiberty, DowntoAgainstTheWrittenOrderIsRefused)
{
    macro::Cell descending = rb4x2_cell();
    find_bus(descending, "D").downto = false;
    expect_refused(descending, "bus D: downto is false but its bits are written descending from 3 to 0");

    macro::Cell ascending = rb4x2_cell();
    find_bus(ascending, "A").downto = true;
    expect_refused(ascending, "bus A: downto is true but its bits are written ascending from 0 to 1");

    // a range that is not the block's bits 0 to n - 1
    macro::Cell shifted = rb4x2_cell();
    find_bus(shifted, "D").bit_from = 4;
    find_bus(shifted, "D").bit_to = 1;
    expect_refused(shifted, "do not cover bit_from 4 to bit_to 1");
}

TEST_F(MacroLiberty, RelatedPinNamingNothingIsRefused)
{
    // one past A's last bit
    macro::Cell past = rb4x2_cell();
    find_bus(past, "AQ").bits.at(1).timings.at(0).related_pin = "A[2]";
    expect_refused(past, "A[2] names bit 2 of bus A, which has 2 bits");

    macro::Cell unknown = rb4x2_cell();
    find_pin(unknown, "SO").timings.at(0).related_pin = "CLKX";
    expect_refused(unknown, "CLKX names no scalar pin or bus bit of cell rbtest");

    // a whole bus is no bit
    macro::Cell whole = rb4x2_cell();
    find_bus(whole, "AQ").bits.at(0).timings.at(0).related_pin = "A";
    expect_refused(whole, "A names no scalar pin or bus bit");

    macro::Cell function = rb4x2_cell();
    find_pin(function, "SO").function = "IS & D[4]";
    expect_refused(function, "D[4] names bit 4 of bus D, which has 4 bits");
}

TEST_F(MacroLiberty, BadTablesAreRefused)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double infinity = std::numeric_limits<double>::infinity();
    using Change = std::function<void(macro::Timing&)>;
    const std::vector<std::pair<Change, std::string>> cases = {
        {[&](macro::Timing& t) { t.tables["cell_rise"].values.at(4) = nan; }, "cell_rise: value 4 is not finite"},
        {[&](macro::Timing& t) { t.tables["cell_fall"].values.at(8) = infinity; }, "cell_fall: value 8 is not finite"},
        {[&](macro::Timing& t) { t.tables["cell_rise"].index_1.at(2) = infinity; },
         "cell_rise index_1: axis point 2 is not finite"},
        {[&](macro::Timing& t) { t.tables["cell_rise"].index_2.at(1) = t.tables["cell_rise"].index_2.at(0); },
         "cell_rise index_2: axis point 1"},
        {[&](macro::Timing& t) { t.tables["rise_transition"].index_1 = {100e-12, 20e-12, 400e-12}; },
         "rise_transition index_1: axis point 1"},
        {[&](macro::Timing& t) { t.tables["cell_rise"].index_1.clear(); }, "cell_rise index_1: an axis is empty"},
        {[&](macro::Timing& t) { t.tables["cell_rise"].values.pop_back(); }, "cell_rise: 8 values for 9 points"},
        {[&](macro::Timing& t) { t.tables.erase("rise_transition"); }, "cell_rise has no rise_transition"},
        {[&](macro::Timing& t) { t.tables["rise_constraint"] = t.tables["cell_rise"]; }, "has no table rise_constraint"},
        {[&](macro::Timing& t) { t.timing_type = "skew_rising"; }, "unknown timing_type"},
    };
    for (const auto& [change, text] : cases) {
        macro::Cell cell = rb4x2_cell();
        // the disable arc of Q bit 3
        macro::Timing& disable = find_bus(cell, "Q").bits.at(3).timings.at(3);
        ASSERT_EQ(disable.timing_type, "three_state_disable");
        change(disable);
        expect_refused(cell, text);
    }

    macro::Cell pulse = rb4x2_cell();
    find_pin(pulse, "CLK").timings.at(0).pulses["rise_constraint"].index_1.at(1) = 10e-12;
    expect_refused(pulse, "min_pulse_width related to CLK rise_constraint index_1: axis point 1");
}

// bus grouping at 0.1 percent

struct Grouping : MacroLiberty {
    // true when bus D is written bit by bit
    bool split(const macro::Cell& cell) const
    {
        const liberty::Group& data = child(cell_group(cell), "bus", "D");
        const bool bits = !data.find_groups("pin").empty();
        EXPECT_NE(bits, !data.find_groups("timing").empty());
        EXPECT_NE(bits, data.find_attribute("capacitance") != nullptr);
        return bits;
    }
};

TEST_F(Grouping, AgreeingBitsAreWrittenOnce)
{
    const liberty::Group data = child(cell_group(rb4x2_cell()), "bus", "D");
    EXPECT_TRUE(data.find_groups("pin").empty());
    EXPECT_EQ(data.simple_value("capacitance"), "0.0022");
    EXPECT_EQ(data.find_groups("timing").size(), 2u);
    // inputs have no function, outputs have theirs on each bit
    EXPECT_EQ(child(cell_group(rb4x2_cell()), "bus", "Q").find_groups("pin").size(), 4u);
}

// the differing bit is written first (block bit 3) or last (block bit 0), larger or smaller
TEST_F(Grouping, TableValueJustUnderAndJustPastTheTolerance)
{
    for (int bit : {3, 0})
        for (double sign : {1.0, -1.0})
            for (const auto& [share, expected] : {std::pair<double, bool>{0.00099, false}, {0.00101, true}}) {
                macro::Cell cell = rb4x2_cell();
                double& value = find_bus(cell, "D").bits.at(bit).timings.at(0).tables["rise_constraint"].values.at(5);
                value *= 1 + sign * share;
                EXPECT_EQ(split(cell), expected) << "bit " << bit << ", share " << sign * share;
            }
}

TEST_F(Grouping, CapacitanceJustUnderAndJustPastTheTolerance)
{
    for (int bit : {3, 0})
        for (double sign : {1.0, -1.0})
            for (const auto& [share, expected] : {std::pair<double, bool>{0.00099, false}, {0.00101, true}}) {
                macro::Cell cell = rb4x2_cell();
                find_bus(cell, "D").bits.at(bit).capacitance_fall *= 1 + sign * share;
                EXPECT_EQ(split(cell), expected) << "bit " << bit << ", share " << sign * share;
            }
}

// near zero the floor of 1 fs decides
TEST_F(Grouping, ValuesNearZeroUseTheAbsoluteFloor)
{
    for (int bit : {3, 0})
        for (const auto& [value, expected] : {std::pair<double, bool>{0.9e-15, false}, {1.1e-15, true}}) {
            macro::Cell cell = rb4x2_cell();
            for (auto& each : find_bus(cell, "D").bits)
                each.timings.at(1).tables["fall_constraint"].values.at(0) = 0;
            find_bus(cell, "D").bits.at(bit).timings.at(1).tables["fall_constraint"].values.at(0) = value;
            EXPECT_EQ(split(cell), expected) << "bit " << bit << ", value " << value;
        }
}

// a bit between two others, each within the tolerance of it but not of each other
TEST_F(Grouping, EveryPairOfBitsIsCompared)
{
    macro::Cell cell = rb4x2_cell();
    std::vector<macro::Pin>& bits = find_bus(cell, "D").bits;
    bits.at(0).capacitance_rise = 2e-15 * (1 - 0.0007);
    bits.at(3).capacitance_rise = 2e-15 * (1 + 0.0007);
    EXPECT_TRUE(split(cell));
}

TEST_F(Grouping, TextDifferencesSplitTheBus)
{
    macro::Cell related = rb4x2_cell();
    find_bus(related, "D").bits.at(2).timings.at(0).related_pin = "ALE";
    EXPECT_TRUE(split(related));

    macro::Cell missing = rb4x2_cell();
    find_bus(missing, "D").bits.at(0).timings.at(0).tables.erase("fall_constraint");
    EXPECT_TRUE(split(missing));
}

}  // namespace
}  // namespace cibank::views

namespace cibank::views {
namespace {

// a bank read as a whole bus is written on the bus group, never beside a function of one bit

TEST(BusFunction, IsWrittenOnTheBusGroupAndRefusedBesideABitsOwnOrOnAnInput)
{
    macro::Cell cell = test::synthetic_cell(3, 0, 0, 1);
    for (auto& bus : cell.buses) {
        if (bus.direction != "output")
            continue;
        bus.function = "I" + bus.name;
        for (auto& bit : bus.bits)
            bit.function.clear();
    }
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const std::string text = liberty::write(macro_library(setup, cell, "test"));
    EXPECT_NE(text.find("bus_type : bus_AQ ;\n      direction : output ;\n      function : \"IAQ\" ;"), std::string::npos) << text;

    macro::Cell both = cell;
    for (auto& bus : both.buses)
        if (bus.name == "AQ")
            bus.bits.front().function = "IAQ[1]";
    EXPECT_THROW(check_macro_cell(both), Error);

    macro::Cell input = cell;
    for (auto& bus : input.buses)
        if (bus.direction == "input")
            bus.function = "X";
    EXPECT_THROW(check_macro_cell(input), Error);
}

}  // namespace
}  // namespace cibank::views
