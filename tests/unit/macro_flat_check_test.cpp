// Second simulations of composed figures that signoff does not simulate as they stand: one bit's
// D setup and the clock tree's pulse width of CI's committed sample of rb4x2, each run on the flat
// netlist of the whole block at the composed value and either side of it. The sample keeps arcs
// that the macro leaves out; a check of such an arc is a listed miss, which must still miss.
#include "temp_folder.h"
#include "charlib/characterise.h"
#include "kit/kit.h"
#include "liberty/ast.h"
#include "reference/flat.h"
#include "spice/deck.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace cibank::macro {
namespace {

namespace fs = std::filesystem;
using cibank::test::TempFolder;
using spice::spice_number;

const fs::path source(CIBANK_SOURCE_DIR);
const double ps = 1e-12;

struct Table {
    std::vector<double> index_1, index_2, values;
    double at(std::size_t i, std::size_t j) const { return values.at(i * (index_2.empty() ? 1 : index_2.size()) + j); }
};

// a constraint table of the committed macro, from the bit's own pin group or else the bus's
Table macro_table(const std::string& bus, const std::string& pin, const std::string& timing_type,
                  const std::string& table_name, double time_unit)
{
    const liberty::Group library = liberty::parse_file((source / "lib/sample/rb4x2_typ.lib").string());
    const liberty::Group* cell = library.find_group("cell", "rb4x2");
    if (!cell)
        throw std::runtime_error("lib/sample/rb4x2_typ.lib has no cell rb4x2");
    const liberty::Group* holder = nullptr;
    if (bus.empty()) {
        holder = cell->find_group("pin", pin);
    } else {
        const liberty::Group* group = cell->find_group("bus", bus);
        holder = group ? group->find_group("pin", pin) : nullptr;
        if (!holder)
            holder = group;
    }
    if (!holder)
        throw std::runtime_error("lib/sample/rb4x2_typ.lib has no pin " + pin);
    for (const liberty::Group* timing : holder->find_groups("timing")) {
        if (timing->simple_value("timing_type") != timing_type)
            continue;
        for (const liberty::Group* found : timing->find_groups(table_name)) {
            Table table;
            auto numbers = [&](const std::string& name) {
                std::vector<double> values;
                const liberty::Attribute* attribute = found->find_attribute(name);
                if (!attribute)
                    return values;
                for (const liberty::Value& row : attribute->values)
                    for (double value : liberty::number_list(row.text))
                        values.push_back(value * time_unit);
                return values;
            };
            table.index_1 = numbers("index_1");
            table.index_2 = numbers("index_2");
            table.values = numbers("values");
            return table;
        }
    }
    throw std::runtime_error(fmt::format("lib/sample/rb4x2_typ.lib has no {} {} on {}", timing_type, table_name, pin));
}

// True when signoff/pending leaves the arc out of the macro, so that its check is a listed miss
bool listed_miss(const std::string& key)
{
    std::ifstream file(source / "signoff/pending");
    if (!file)
        throw std::runtime_error("signoff/pending is missing");
    for (std::string line; std::getline(file, line);) {
        std::istringstream words(line);
        std::string first;
        if ((words >> first) && (first == key || key.rfind(first + "/", 0) == 0))
            return true;
    }
    return false;
}

// A check that holds passes; a listed miss must still miss, so that its row comes off the list
// once the arc passes
void expect_holds_unless_listed(bool holds, const std::string& key, const std::string& what)
{
    if (listed_miss(key)) {
        std::cout << "listed miss " << key << ": " << what << "\n";
        EXPECT_FALSE(holds) << key << " stands in signoff/pending but its check holds: " << what;
    } else {
        EXPECT_TRUE(holds) << what;
    }
}

// The flat netlist of rb4x2 with every port on a source of its own. Inputs rest at 0 but for WE,
// which is held high, and RESET_B, which is released after 100 ps so that every flop starts at 0.
class FlatBlock {
public:
    FlatBlock() : kit_(kit::Kit::open("ihp-sg13g2")), setup_(charlib::corner_setup(kit_, kit::find_corner("typ")))
    {
        netlist_ = folder_.path() / "rb4x2.sp";
        reference::write_flat_netlist(source / "tests/cases/rb4x2", kit_, "typ", netlist_);
        std::ifstream file(netlist_);
        for (std::string line; std::getline(file, line);)
            if (line.rfind(".subckt rb4x2 ", 0) == 0) {
                std::istringstream fields(line.substr(14));
                for (std::string port; fields >> port;)
                    ports_.push_back(port);
            }
        if (ports_.empty())
            throw std::runtime_error("the flat netlist has no .subckt rb4x2 line");
        runner_ = std::make_unique<spice::Runner>(kit_, folder_.path() / "runs", folder_.path() / "cache", 3);
    }

    const charlib::CornerSetup& setup() const { return setup_; }
    double vdd() const { return setup_.vdd; }

    // full-swing ramp of a port slew between the header's slew thresholds
    double ramp(double slew) const
    {
        const kit::Thresholds& t = setup_.header.thresholds;
        return charlib::ramp_time(slew, t.slew_lower_rise, t.slew_upper_rise, t.slew_derate);
    }

    // a rising edge whose 50 percent point is at `time`
    std::string rise(double time, double slew) const
    {
        return fmt::format("PWL(0 0 {} 0 {} {})", spice_number(time - ramp(slew) / 2), spice_number(time + ramp(slew) / 2),
                           spice_number(vdd()));
    }

    spice::PointResult run(const std::string& name, const std::map<std::string, std::string>& waves,
                           const std::vector<std::pair<std::string, std::string>>& measures, double stop,
                           const std::map<std::string, double>& output_loads = {})
    {
        std::string sources, nodes, loads;
        for (const std::string& port : ports_) {
            std::string node = "n_";
            for (char c : port)
                node += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
            if (port == "VDD" || port == "VSS") {
                nodes += " " + std::string(port == "VDD" ? "vdd" : "vss");
                continue;
            }
            nodes += " " + node;
            auto wave = waves.find(port);
            if (port.rfind("Q[", 0) == 0 || port.rfind("AQ[", 0) == 0 || port == "SO") {
                auto load = output_loads.find(port);
                loads += fmt::format("C{} {} 0 {}\n", node, node,
                                     load == output_loads.end() ? std::string("5f") : spice_number(load->second));
            }
            else if (wave != waves.end())
                sources += fmt::format("V{} {} 0 {}\n", node, node, wave->second);
            else if (port == "WE")
                sources += fmt::format("V{} {} 0 {}\n", node, node, spice_number(vdd()));
            else if (port == "RESET_B")
                sources += fmt::format("V{} {} 0 PWL(0 0 100p 0 131p {})\n", node, node, spice_number(vdd()));
            else
                sources += fmt::format("V{} {} 0 0\n", node, node);
        }
        std::string measure_lines;
        spice::RunRequest request;
        for (const auto& [measure, line] : measures) {
            measure_lines += "meas tran " + measure + " " + line + "\n";
            request.measures.push_back(measure);
        }
        std::map<std::string, std::string> fields = {
            {"mos_section", setup_.corner.mos_section}, {"netlist", netlist_.string()},
            {"temperature", spice_number(setup_.temperature)}, {"vdd", spice_number(vdd())},
            {"sources", sources}, {"ports", nodes.substr(1)}, {"loads", loads}, {"step", "2p"},
            {"stop", spice_number(stop)}, {"measures", measure_lines}};
        request.name = name;
        request.deck_text = spice::DeckTemplate::load(source / "tests/cases/rb4x2_check.sp.in").render(fields);
        request.points = 1;
        return runner_->run({request}).at(0).points.at(0);
    }

private:
    TempFolder folder_{"cibank-flat-check"};
    kit::Kit kit_;
    charlib::CornerSetup setup_;
    fs::path netlist_;
    std::vector<std::string> ports_;
    std::unique_ptr<spice::Runner> runner_;
};

// D[1] setup at the first data slew and the second CLK slew of the table. The flop's own push-out
// rule is applied at storage_1's own pins: Q must cross half the supply by 1.1 times its clock to
// Q with D far ahead, counted from its own CLK pin, and end at its new rail. 5 ps later than the
// composed setup passes and 5 ps earlier fails, which a swapped edge or a setup off by a factor of
// 2 would not give. A falling setup first stores 1 with a CLK pulse 1 ns before the measured edge.
void setup_check(bool rise)
{
    FlatBlock block;
    const double time_unit = block.setup().header.time_unit;
    const Table table = macro_table("D", "D[1]", "setup_rising", rise ? "rise_constraint" : "fall_constraint", time_unit);
    ASSERT_GE(table.index_1.size(), 2u);
    ASSERT_GE(table.index_2.size(), 2u);
    const double data_slew = table.index_1[0], clock_slew = table.index_2[1];
    const double setup = table.at(0, 1);
    const double clock = 2e-9, stop = 3.5e-9, half = 0.5 * block.vdd(), vdd = block.vdd();
    const std::string pin = "v(xdut.storage_1_clk)", q = "v(xdut.storage_1_q)";
    const std::string direction = rise ? "rise" : "fall";

    auto ramp = [&](double slew) { return block.ramp(slew); };
    auto clock_wave = [&]() {
        if (rise)
            return block.rise(clock, clock_slew);
        const double r = ramp(clock_slew);
        return fmt::format("PWL(0 0 {} 0 {} {} {} {} {} 0 {} 0 {} {})", spice_number(0.8e-9 - r / 2),
                           spice_number(0.8e-9 + r / 2), spice_number(vdd), spice_number(1.3e-9 - r / 2), spice_number(vdd),
                           spice_number(1.3e-9 + r / 2), spice_number(clock - r / 2), spice_number(clock + r / 2),
                           spice_number(vdd));
    };
    auto data_wave = [&](double at) {
        if (rise)
            return block.rise(at, data_slew);
        const double r = ramp(data_slew);
        return fmt::format("PWL(0 {2} {0} {2} {1} 0)", spice_number(at - r / 2), spice_number(at + r / 2), spice_number(vdd));
    };

    const spice::PointResult reference = block.run(
        std::string("reference_") + direction, {{"CLK", clock_wave()}, {"D[1]", data_wave(clock - 0.5e-9)}},
        {{"t_pin", fmt::format("when {}={} rise={}", pin, spice_number(half), rise ? 1 : 2)},
         {"t_q", fmt::format("when {}={} {}=1", q, spice_number(half), direction)}},
        stop);
    const double delay = reference.at("t_q") - reference.at("t_pin");
    const double limit = reference.at("t_pin") + 1.1 * delay;
    std::cout << fmt::format("D[1] setup {} {:.2f} ps at D slew {:.1f} ps, CLK slew {:.1f} ps; storage_1 clock to Q {:.2f} ps, "
                             "its CLK pin {:.2f} ps after the port\n",
                             direction, setup / ps, data_slew / ps, clock_slew / ps, delay / ps,
                             (reference.at("t_pin") - clock) / ps);

    auto trial = [&](double separation, const std::string& name) {
        return block.run(name + "_" + direction, {{"CLK", clock_wave()}, {"D[1]", data_wave(clock - separation)}},
                         {{"at_limit", fmt::format("find {} at={}", q, spice_number(limit))},
                          {"at_end", fmt::format("find {} at={}", q, spice_number(stop - 0.1e-9))}},
                         stop);
    };
    const spice::PointResult plus = trial(setup + 5 * ps, "plus");
    const spice::PointResult minus = trial(setup - 5 * ps, "minus");
    auto past = [&](double volts) { return rise ? volts >= half : volts <= half; };
    const bool holds = past(plus.at("at_limit")) &&
                       (rise ? plus.at("at_end") >= 0.9 * vdd : plus.at("at_end") <= 0.1 * vdd) &&
                       !past(minus.at("at_limit"));
    expect_holds_unless_listed(holds, "macro:typ/rb4x2/D[1]/CLK/setup_rising",
                               fmt::format("D[1] setup {} {:.2f} ps; Q {:.3f} V at the limit 5 ps later, {:.3f} V 5 ps "
                                           "earlier",
                                           direction, setup / ps, plus.at("at_limit"), minus.at("at_limit")));
}

TEST(FlatCheck, ComposedRisingSetupOfOneBitHoldsInTheWholeBlock)
{
    setup_check(true);
}

TEST(FlatCheck, ComposedFallingSetupOfOneBitHoldsInTheWholeBlock)
{
    setup_check(false);
}

// CLK to Q[1] falling, which signoff finds no input sequence for. A 1 is stored, D[1] falls well
// after that edge's hold, and the next CLK edge is timed at the ports against the table at its
// second slew and third load, within the arcs' bound of 5 percent or 2 ps.
TEST(FlatCheck, ClockToQFallOfOneBitHoldsInTheWholeBlock)
{
    FlatBlock block;
    const double time_unit = block.setup().header.time_unit;
    const liberty::Group library = liberty::parse_file((source / "lib/rb4x2_typ.lib").string());
    const liberty::Group* bus = library.find_group("cell", "rb4x2")->find_group("bus", "Q");
    ASSERT_NE(bus, nullptr);
    const liberty::Group* pin = bus->find_group("pin", "Q[1]");
    ASSERT_NE(pin, nullptr);
    const liberty::Group* table = nullptr;
    for (const liberty::Group* timing : pin->find_groups("timing"))
        if (timing->simple_value("timing_type") == "rising_edge")
            for (const liberty::Group* found : timing->find_groups("cell_fall"))
                table = found;
    ASSERT_NE(table, nullptr);
    auto numbers = [&](const std::string& name) {
        std::vector<double> values;
        for (const liberty::Value& row : table->find_attribute(name)->values)
            for (double value : liberty::number_list(row.text))
                values.push_back(value);
        return values;
    };
    const std::vector<double> slews = numbers("index_1"), loads = numbers("index_2"), values = numbers("values");
    const double slew = slews.at(1) * time_unit;
    const double load = loads.at(2) * block.setup().header.capacitance_unit;
    const double expected = values.at(1 * loads.size() + 2) * time_unit;

    const double vdd = block.vdd(), half = 0.5 * vdd, r = block.ramp(slew);
    const std::string clock = fmt::format("PWL(0 0 {} 0 {} {} {} {} {} 0 {} 0 {} {})", spice_number(1e-9 - r / 2),
                                          spice_number(1e-9 + r / 2), spice_number(vdd), spice_number(2e-9 - r / 2),
                                          spice_number(vdd), spice_number(2e-9 + r / 2), spice_number(3e-9 - r / 2),
                                          spice_number(3e-9 + r / 2), spice_number(vdd));
    const std::string data = fmt::format("PWL(0 {0} 2.2n {0} 2.23n 0)", spice_number(vdd));
    const spice::PointResult run = block.run(
        "clock_to_q_fall", {{"CLK", clock}, {"D[1]", data}},
        {{"t_clk", fmt::format("when v(n_clk)={} rise=2", spice_number(half))},
         {"t_q", fmt::format("when v(n_q_1_)={} fall=1", spice_number(half))}},
        5e-9, {{"Q[1]", load}});
    const double simulated = run.at("t_q") - run.at("t_clk");
    std::cout << fmt::format("CLK to Q[1] fall at {:.1f} ps and {:.2f} fF: table {:.2f} ps, flat block {:.2f} ps\n",
                             slew / ps, load * 1e15, expected / ps, simulated / ps);
    EXPECT_LE(std::abs(expected - simulated), std::max(0.05 * std::abs(simulated), 2 * ps));
}

// The CLK high pulse at its first slew: 5 percent wider than the composed width every storage
// flop stores D by its push-out limit, and 30 percent narrower, where signoff's own check is
// disturbed, one of them does not.
TEST(FlatCheck, ComposedClockPulseWidthHoldsInTheWholeBlock)
{
    FlatBlock block;
    const double time_unit = block.setup().header.time_unit;
    const Table table = macro_table("", "CLK", "min_pulse_width", "rise_constraint", time_unit);
    ASSERT_GE(table.index_1.size(), 2u);
    const double slew = table.index_1[0], width = table.values[0];
    const double lead = 2e-9, stop = 4e-9, half = 0.5 * block.vdd();

    auto pulse = [&](double pulse_width) {
        const double ramp = block.ramp(slew), vdd = block.vdd();
        return fmt::format("PWL(0 0 {} 0 {} {} {} {} {} 0)", spice_number(lead - ramp / 2), spice_number(lead + ramp / 2),
                           spice_number(vdd), spice_number(lead + pulse_width - ramp / 2), spice_number(vdd),
                           spice_number(lead + pulse_width + ramp / 2));
    };
    std::map<std::string, std::string> data;
    for (int k = 0; k < 4; ++k)
        data[fmt::format("D[{}]", k)] = block.rise(lead - 1e-9, slew);

    // reference: a long pulse
    std::vector<std::pair<std::string, std::string>> reference_measures;
    for (int k = 0; k < 4; ++k) {
        reference_measures.push_back({fmt::format("t_pin{}", k), fmt::format("when v(xdut.storage_{}_clk)={} rise=1", k, spice_number(half))});
        reference_measures.push_back({fmt::format("t_q{}", k), fmt::format("when v(xdut.storage_{}_q)={} rise=1", k, spice_number(half))});
    }
    auto waves = data;
    waves["CLK"] = pulse(1e-9);
    const spice::PointResult reference = block.run("pulse_reference", waves, reference_measures, stop);

    auto trial = [&](double pulse_width, const std::string& name) {
        std::vector<std::pair<std::string, std::string>> measures;
        for (int k = 0; k < 4; ++k) {
            const double pin = reference.at(fmt::format("t_pin{}", k));
            const double limit = pin + 1.1 * (reference.at(fmt::format("t_q{}", k)) - pin);
            measures.push_back({fmt::format("at_limit{}", k), fmt::format("find v(xdut.storage_{}_q) at={}", k, spice_number(limit))});
            measures.push_back({fmt::format("at_end{}", k), fmt::format("find v(xdut.storage_{}_q) at={}", k, spice_number(stop - 0.1e-9))});
        }
        auto trial_waves = data;
        trial_waves["CLK"] = pulse(pulse_width);
        return block.run(name, trial_waves, measures, stop);
    };
    std::cout << fmt::format("CLK high pulse {:.2f} ps at a CLK slew of {:.1f} ps\n", width / ps, slew / ps);
    const spice::PointResult wide = trial(1.05 * width, "pulse_wide");
    const spice::PointResult narrow = trial(0.7 * width, "pulse_narrow");
    bool narrow_fails = false, wide_holds = true;
    for (int k = 0; k < 4; ++k) {
        if (wide.at(fmt::format("at_limit{}", k)) < half || wide.at(fmt::format("at_end{}", k)) < 0.9 * block.vdd())
            wide_holds = false;
        if (narrow.at(fmt::format("at_limit{}", k)) < half || narrow.at(fmt::format("at_end{}", k)) < 0.9 * block.vdd())
            narrow_fails = true;
    }
    expect_holds_unless_listed(wide_holds && narrow_fails, "macro:typ/rb4x2/CLK/CLK/min_pulse_width/rise_constraint",
                               fmt::format("CLK high pulse {:.2f} ps: every flop stores D 5 percent wider {}, one fails "
                                           "30 percent narrower {}",
                                           width / ps, wide_holds ? "yes" : "no", narrow_fails ? "yes" : "no"));
}

}  // namespace
}  // namespace cibank::macro
