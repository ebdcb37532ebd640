// The three-state disable measurement run on an ideal driver with known delays
#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <string>
#include <vector>

#include <unistd.h>

#include "temp_folder.h"
#include "charlib/characterise.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;


// Same pins as sg13g2_ebufn_2. Each side is switched by its own copy of TE_B, delayed by a
// matched ideal line, so the output is let go 30 ps (Z low) or 60 ps (Z high) after TE_B
// crosses vdd/2.
const std::string ideal_driver = R"(.subckt cibank_ideal_ebufn Z A TE_B VDD VSS
RM1 VDD mid 1k
RM2 mid VSS 1k
T0 TE_B VSS ted0 VSS Z0=50 TD=30p
RT0 ted0 VSS 50
T1 TE_B VSS ted1 VSS Z0=50 TD=60p
RT1 ted1 VSS 50
SA0 Z n0 mid A ideal_switch
ST0 n0 VSS mid ted0 ideal_switch
SA1 Z n1 A mid ideal_switch
ST1 n1 VDD mid ted1 ideal_switch
.model ideal_switch SW(VT=0 VH=0 RON=5 ROFF=1e12)
.ends
)";

// instance lines of the kit cell moved over to the ideal driver, its definition after the includes
std::string with_ideal_driver(const std::string& deck) {
    const std::string cell = " sg13g2_ebufn_2";
    std::string result;
    std::size_t start = 0;
    while (start < deck.size()) {
        std::size_t end = deck.find('\n', start);
        if (end == std::string::npos)
            end = deck.size();
        std::string line = deck.substr(start, end - start);
        if (line.rfind("X", 0) == 0 && line.size() > cell.size() &&
            line.compare(line.size() - cell.size(), cell.size(), cell) == 0)
            line = line.substr(0, line.size() - cell.size()) + " cibank_ideal_ebufn";
        result += line + "\n";
        if (line.rfind(".include", 0) == 0)
            result += ideal_driver;
        start = end + 1;
    }
    return result;
}

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

// The disable tables measured on an ideal driver against the hand values of 30 ps and 60 ps,
// within 1 ps, so that a factor of 2 or a swapped edge in the definition fails. Once let go, the
// output follows the pull alone, so its 20 to 80 percent transition is R C ln 4.
TEST(DisableMeasure, IdealDriverGivesItsOwnDelays) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const CellSpec& spec = find_cell_spec("sg13g2_ebufn_2");
    const ArcSpec* arc = nullptr;
    for (const auto& candidate : spec.arcs)
        if (candidate.kind == ArcKind::three_state_disable)
            arc = &candidate;
    ASSERT_NE(arc, nullptr);

    const std::vector<Point> points = {{20e-12, 10e-15}, {100e-12, 50e-15}};
    const std::vector<double> settle = {3e-9, 4e-9};
    // Run at the least internal step. The ideal switches open within one step, and at the
    // calibrated steps of several picoseconds that alone would exceed the tolerance.
    const Method method;
    const std::vector<double> steps = {method.time_step, method.time_step};
    const std::string rendered =
        render_arc_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, spec.name,
                        read_subckt_pins(kit.cell_spice(), spec.name), *arc, points, settle, steps);
    const std::string deck = with_ideal_driver(rendered);
    ASSERT_EQ(count(deck, ".subckt cibank_ideal_ebufn "), 1u) << deck;
    ASSERT_EQ(count(deck, " cibank_ideal_ebufn\n"), 4u) << deck;
    ASSERT_EQ(count(deck, "sg13g2_ebufn_2\n"), 0u) << deck;

    TempFolder runs, cache;
    spice::Runner runner(kit, runs.path(), cache.path(), 2);
    spice::RunRequest request;
    request.name = "typ.ideal_ebufn.three_state_disable";
    request.deck_text = deck;
    request.measures = arc_measures(*arc);
    request.points = points.size();
    const std::vector<spice::RunResult> results = runner.run({request});
    ASSERT_EQ(results.size(), 1u);
    ASSERT_EQ(results[0].points.size(), points.size());

    for (std::size_t k = 0; k < points.size(); ++k) {
        const Sample sample = arc_sample(*arc, results[0].points[k], setup.header.thresholds);
        EXPECT_NEAR(sample.at("cell_rise"), 30e-12, 1e-12) << "point " << k;
        EXPECT_NEAR(sample.at("cell_fall"), 60e-12, 1e-12) << "point " << k;

        const double transition = method.pull_resistance * points[k].second * std::log(4.0);
        EXPECT_NEAR(sample.at("rise_transition"), transition, 0.01 * transition) << "point " << k;
        EXPECT_NEAR(sample.at("fall_transition"), transition, 0.01 * transition) << "point " << k;
    }
}

// The transition of each side against its own thresholds and load. The pull-down side carries twice
// the load, and the rise and fall thresholds differ and are not symmetric about half the swing, so a
// measure that takes the other side's thresholds or node is off by 29 percent or more.
TEST(DisableMeasure, EachSideKeepsItsOwnThresholdsAndLoad) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    kit::Thresholds& thresholds = setup.header.thresholds;
    thresholds.slew_lower_rise = 0.1;
    thresholds.slew_upper_rise = 0.7;
    thresholds.slew_lower_fall = 0.2;
    thresholds.slew_upper_fall = 0.9;
    const CellSpec& spec = find_cell_spec("sg13g2_ebufn_2");
    const ArcSpec* arc = nullptr;
    for (const auto& candidate : spec.arcs)
        if (candidate.kind == ArcKind::three_state_disable)
            arc = &candidate;
    ASSERT_NE(arc, nullptr);

    const std::vector<Point> points = {{20e-12, 10e-15}, {100e-12, 30e-15}};
    const std::vector<double> settle = {3e-9, 4e-9};
    const Method method;
    const std::vector<double> steps = {method.time_step, method.time_step};
    std::string deck = with_ideal_driver(
        render_arc_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, spec.name,
                        read_subckt_pins(kit.cell_spice(), spec.name), *arc, points, settle, steps));
    for (const std::string capacitor : {"CH1 z1 0 ", "CP1 p1 0 "}) {
        ASSERT_EQ(count(deck, capacitor + "'cload'\n"), 1u) << deck;
        deck.replace(deck.find(capacitor + "'cload'\n"), capacitor.size() + 8, capacitor + "'2*cload'\n");
    }
    ASSERT_EQ(count(deck, "'2*cload'"), 2u) << deck;

    TempFolder runs, cache;
    spice::Runner runner(kit, runs.path(), cache.path(), 1);
    spice::RunRequest request;
    request.name = "typ.ideal_ebufn.unequal_sides";
    request.deck_text = deck;
    request.measures = arc_measures(*arc);
    request.points = points.size();
    const std::vector<spice::RunResult> results = runner.run({request});
    ASSERT_EQ(results.size(), 1u);
    ASSERT_EQ(results[0].points.size(), points.size());

    for (std::size_t k = 0; k < points.size(); ++k) {
        const Sample sample = arc_sample(*arc, results[0].points[k], thresholds);
        EXPECT_NEAR(sample.at("cell_rise"), 30e-12, 1e-12) << "point " << k;
        EXPECT_NEAR(sample.at("cell_fall"), 60e-12, 1e-12) << "point " << k;

        // Z rises from near 0 V through the pull-up, and falls from near vdd with twice the load
        const double rc = method.pull_resistance * points[k].second;
        const double rise = rc * std::log((1 - 0.1) / (1 - 0.7));
        const double fall = 2 * rc * std::log(0.9 / 0.2);
        EXPECT_NEAR(sample.at("rise_transition"), rise, 0.01 * rise) << "point " << k;
        EXPECT_NEAR(sample.at("fall_transition"), fall, 0.01 * fall) << "point " << k;
    }
}

}  // namespace
}  // namespace cibank::charlib
