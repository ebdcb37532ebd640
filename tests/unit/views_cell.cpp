// A made-up macro cell with every kind of timing group, for the tests of the views
#include <cstdlib>
#include <string>

#include "macro/model.h"

namespace cibank::views::test {

namespace {

using charlib::Table1D;
using charlib::Table2D;

// slews by loads; every entry differs, the four corners too
Table2D delay_table(double first)
{
    Table2D table;
    table.index_1 = {20e-12, 100e-12, 400e-12};
    table.index_2 = {1e-15, 10e-15, 50e-15};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            table.values.push_back(first + i * 7e-12 + j * 3e-12 + i * j * 1e-12);
    return table;
}

// constrained slews by related slews
Table2D constraint_table(double first)
{
    Table2D table;
    table.index_1 = {20e-12, 200e-12};
    table.index_2 = {20e-12, 100e-12, 400e-12};
    table.values = {first, first + 3e-12, first + 7e-12, first - 11e-12, first - 13e-12, first + 17e-12};
    return table;
}

Table1D pulse_table(double first)
{
    Table1D table;
    table.index_1 = {20e-12, 200e-12, 1000e-12};
    table.values = {first, first + 5e-12, first + 23e-12};
    return table;
}

macro::Timing delay(const std::string& related, const std::string& type, const std::string& sense, double first,
                    bool fall_only = false)
{
    macro::Timing timing;
    timing.related_pin = related;
    timing.timing_type = type;
    timing.timing_sense = sense;
    if (!fall_only) {
        timing.tables["cell_rise"] = delay_table(first);
        timing.tables["rise_transition"] = delay_table(first + 20e-12);
    }
    timing.tables["cell_fall"] = delay_table(first + 10e-12);
    timing.tables["fall_transition"] = delay_table(first + 30e-12);
    return timing;
}

macro::Timing constraint(const std::string& related, const std::string& type, double first, bool rise_only = false)
{
    macro::Timing timing;
    timing.related_pin = related;
    timing.timing_type = type;
    timing.tables["rise_constraint"] = constraint_table(first);
    if (!rise_only)
        timing.tables["fall_constraint"] = constraint_table(first + 5e-12);
    return timing;
}

macro::Timing pulse(const std::string& pin, bool high, bool low, double first)
{
    macro::Timing timing;
    timing.related_pin = pin;
    timing.timing_type = "min_pulse_width";
    if (high)
        timing.pulses["rise_constraint"] = pulse_table(first);
    if (low)
        timing.pulses["fall_constraint"] = pulse_table(first + 15e-12);
    return timing;
}

macro::Pin input(const std::string& name, double capacitance, bool clock = false)
{
    macro::Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.clock = clock;
    pin.capacitance_rise = capacitance;
    pin.capacitance_fall = capacitance + 0.2e-15;
    return pin;
}

macro::Bus bus(const std::string& name, const std::string& direction, int from, int to)
{
    macro::Bus result;
    result.name = name;
    result.direction = direction;
    result.bit_from = from;
    result.bit_to = to;
    result.downto = from > to;
    result.bits.resize(static_cast<std::size_t>(std::abs(from - to) + 1));
    for (auto& bit : result.bits)
        bit.direction = direction;
    return result;
}

// OpenSTA numbers a bank of n bits from n - 1 down to 0 and pairs bank bit n - 1 - j with the
// j-th bit, counted from bit_from, of a bus in data_in or next_state
int bank_bit(const macro::Bus& data, int k)
{
    return static_cast<int>(data.bits.size()) - 1 - std::abs(k - data.bit_from);
}

}  // namespace

// Register bank in the manner of rb4x2: a flop bank from D to the three-state Q, a latch bank
// from A to AQ, and one scan flop from SI to SO. The bits of D agree, so D is written once; the
// bits of A differ by 1 ps in their constraints.
macro::Cell synthetic_cell(int data_from, int data_to, int address_from, int address_to)
{
    macro::Cell cell;
    cell.name = "rbtest";
    cell.area = 123.5;

    macro::Pin clock = input("CLK", 3e-15, true);
    clock.timings = {pulse("CLK", true, true, 110e-12)};
    macro::Pin reset = input("RESET_B", 2.5e-15);
    reset.timings = {constraint("CLK", "recovery_rising", 40e-12, true), constraint("CLK", "removal_rising", 15e-12, true),
                     pulse("RESET_B", false, true, 130e-12)};
    macro::Pin enable = input("OE_N", 4e-15);
    macro::Pin latch_enable = input("ALE", 1.5e-15, true);
    latch_enable.timings = {pulse("ALE", true, false, 90e-12)};
    macro::Pin scan_in = input("SI", 1.2e-15);
    scan_in.timings = {constraint("CLK", "setup_rising", 50e-12), constraint("CLK", "hold_rising", -10e-12)};
    macro::Pin scan_out;
    scan_out.name = "SO";
    scan_out.direction = "output";
    scan_out.function = "IS";
    scan_out.timings = {delay("CLK", "rising_edge", "non_unate", 150e-12)};
    cell.pins = {clock, reset, enable, latch_enable, scan_in, scan_out};

    macro::Bus data = bus("D", "input", data_from, data_to);
    for (auto& bit : data.bits) {
        bit = input("", 2e-15);
        bit.timings = {constraint("CLK", "setup_rising", 60e-12), constraint("CLK", "hold_rising", -20e-12)};
    }
    macro::Bus out = bus("Q", "output", data_from, data_to);
    for (int k = 0; k < static_cast<int>(out.bits.size()); ++k) {
        macro::Pin& bit = out.bits[static_cast<std::size_t>(k)];
        bit.function = "IQ[" + std::to_string(bank_bit(data, k)) + "]";
        bit.three_state = "OE_N";
        bit.capacitance_rise = 5e-15;
        bit.capacitance_fall = 5.5e-15;
        bit.timings = {delay("CLK", "rising_edge", "non_unate", 200e-12 + k * 2e-12),
                       delay("RESET_B", "clear", "positive_unate", 250e-12 + k * 2e-12, true),
                       delay("OE_N", "three_state_enable", "negative_unate", 300e-12 + k * 2e-12),
                       delay("OE_N", "three_state_disable", "positive_unate", 350e-12 + k * 2e-12)};
    }
    macro::Bus address = bus("A", "input", address_from, address_to);
    for (int k = 0; k < static_cast<int>(address.bits.size()); ++k) {
        macro::Pin& bit = address.bits[static_cast<std::size_t>(k)];
        bit = input("", 1.8e-15);
        bit.timings = {constraint("ALE", "setup_falling", 70e-12 + k * 1e-12),
                       constraint("ALE", "hold_falling", -25e-12 + k * 1e-12)};
    }
    macro::Bus address_out = bus("AQ", "output", address_from, address_to);
    for (int k = 0; k < static_cast<int>(address_out.bits.size()); ++k) {
        macro::Pin& bit = address_out.bits[static_cast<std::size_t>(k)];
        bit.function = "IL[" + std::to_string(bank_bit(address, k)) + "]";
        bit.timings = {delay("A[" + std::to_string(k) + "]", "combinational", "positive_unate", 120e-12 + k * 2e-12),
                       delay("ALE", "rising_edge", "non_unate", 140e-12 + k * 2e-12)};
    }
    cell.buses = {data, out, address, address_out};

    cell.ff_banks = {{"IQ", "IQN", static_cast<int>(data.bits.size()), "CLK", "D", "!RESET_B"}};
    cell.ffs = {{"IS", "ISN", "CLK", "SI", "!RESET_B"}};
    cell.latch_banks = {{"IL", "ILN", static_cast<int>(address.bits.size()), "ALE", "A"}};
    return cell;
}

}  // namespace cibank::views::test
