// The clocked decks run on an ideal flop with known delays
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

#include "temp_folder.h"
#include "charlib/characterise.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;

// Same pins as sg13g2_dfrbpq_1. The master follows D while CLK is low and the slave follows the
// master while CLK is high, each switched by a copy of CLK delayed 40 ps by a matched ideal line.
// Q follows the slave through a 10 ps RC. RESET_B clears the master 70 ps after it falls, which
// reaches Q through the open slave when CLK is high, and clears the slave 30 ps after it falls
// while CLK is low. Q's delays are the line delays plus RC ln 2, and its transitions RC ln 4.
const std::string ideal_flop = R"(.subckt cibank_ideal_flop Q CLK D RESET_B VDD VSS
RM1 VDD mid 1k
RM2 mid VSS 1k
TC CLK VSS clk40 VSS Z0=50 TD=40p
RC clk40 VSS 50
TM RESET_B VSS rst70 VSS Z0=50 TD=70p
RTM rst70 VSS 50
TS RESET_B VSS rst30 VSS Z0=50 TD=30p
RTS rst30 VSS 50
SM D m mid clk40 ideal_switch
CM m VSS 10f
EB mb VSS m VSS 1
SS mb s clk40 mid ideal_switch
CS s VSS 1f
SRM m VSS mid rst70 ideal_switch
SRS s low mid rst30 ideal_switch
SRC low VSS mid clk40 ideal_switch
RF s f 10k
CF f VSS 1f
EQ Q VSS f VSS 1
.model ideal_switch SW(VT=0 VH=0 RON=5 ROFF=1e12)
.ends
)";

// instance lines of the kit cell moved over to the ideal flop, its definition after the includes
std::string with_ideal_flop(const std::string& deck) {
    const std::string cell = " sg13g2_dfrbpq_1";
    std::string result;
    std::size_t start = 0;
    while (start < deck.size()) {
        std::size_t end = deck.find('\n', start);
        if (end == std::string::npos)
            end = deck.size();
        std::string line = deck.substr(start, end - start);
        if (line.rfind("X", 0) == 0 && line.size() > cell.size() &&
            line.compare(line.size() - cell.size(), cell.size(), cell) == 0)
            line = line.substr(0, line.size() - cell.size()) + " cibank_ideal_flop";
        result += line + "\n";
        if (line.rfind(".include", 0) == 0)
            result += ideal_flop;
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

struct IdealFlop : ::testing::Test {
    const ArcSpec& arc(ArcKind kind) const {
        for (const auto& candidate : find_cell_spec("sg13g2_dfrbpq_1").arcs)
            if (candidate.kind == kind)
                return candidate;
        throw Error("no such arc");
    }

    std::vector<spice::PointResult> run(const ArcSpec& spec, std::size_t instances) const {
        // Least internal step: the ideal switches close within one step, and at the calibrated
        // steps of several picoseconds that alone would exceed the tolerance.
        const std::string rendered =
            render_arc_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, "sg13g2_dfrbpq_1",
                            read_subckt_pins(kit.cell_spice(), "sg13g2_dfrbpq_1"), spec, points, {2e-9, 3e-9},
                            {method.time_step, method.time_step});
        const std::string deck = with_ideal_flop(rendered);
        EXPECT_EQ(count(deck, ".subckt cibank_ideal_flop "), 1u) << deck;
        EXPECT_EQ(count(deck, " cibank_ideal_flop\n"), instances) << deck;
        EXPECT_EQ(count(deck, "sg13g2_dfrbpq_1\n"), 0u) << deck;

        TempFolder runs, cache;
        spice::Runner runner(kit, runs.path(), cache.path(), 2);
        spice::RunRequest request;
        request.name = "typ.ideal_flop." + kind_name(spec.kind);
        request.deck_text = deck;
        request.measures = arc_measures(spec);
        request.points = points.size();
        return runner.run({request}).at(0).points;
    }

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const Method method;
    const std::vector<Point> points = {{20e-12, 10e-15}, {300e-12, 50e-15}};
    const double rc = 10e3 * 1e-15;
};

TEST_F(IdealFlop, ClockToQIsTheClockLineAndTheOutputRc) {
    const ArcSpec& edge = arc(ArcKind::rising_edge);
    const std::vector<spice::PointResult> raw = run(edge, 1);
    ASSERT_EQ(raw.size(), points.size());
    for (std::size_t k = 0; k < points.size(); ++k) {
        const Sample sample = arc_sample(edge, raw[k], setup.header.thresholds);
        EXPECT_NEAR(sample.at("cell_rise"), 40e-12 + rc * std::log(2.0), 1e-12) << "point " << k;
        EXPECT_NEAR(sample.at("cell_fall"), 40e-12 + rc * std::log(2.0), 1e-12) << "point " << k;
        EXPECT_NEAR(sample.at("rise_transition"), rc * std::log(4.0), 0.01 * rc * std::log(4.0)) << "point " << k;
        EXPECT_NEAR(sample.at("fall_transition"), rc * std::log(4.0), 0.01 * rc * std::log(4.0)) << "point " << k;
    }
}

// CLK low clears through the slave after 30 ps, CLK high through the master after 70 ps, and the
// arc's table is the slower of the two
TEST_F(IdealFlop, ClearTakesTheSlowerClockLevel) {
    const ArcSpec& clear = arc(ArcKind::clear);
    ASSERT_EQ(clear.side_states.size(), 2u);
    const std::vector<spice::PointResult> raw = run(clear, 2);
    ASSERT_EQ(raw.size(), points.size());
    for (std::size_t k = 0; k < points.size(); ++k) {
        for (std::size_t state = 0; state < 2; ++state) {
            const double line = clear.side_states[state].clock_level ? 70e-12 : 30e-12;
            EXPECT_NEAR(raw[k].at("cell_fall_" + std::to_string(state)), line + rc * std::log(2.0), 1e-12)
                << "point " << k << " state " << state;
        }
        const Sample sample = arc_sample(clear, raw[k], setup.header.thresholds);
        EXPECT_NEAR(sample.at("cell_fall"), 70e-12 + rc * std::log(2.0), 1e-12) << "point " << k;
        EXPECT_NEAR(sample.at("fall_transition"), rc * std::log(4.0), 0.01 * rc * std::log(4.0)) << "point " << k;
    }
}

}  // namespace
}  // namespace cibank::charlib
