// Pin capacitance by charge over swing, against linear capacitors of known value
#include <gtest/gtest.h>

#include <atomic>
#include <regex>
#include <string>

#include <unistd.h>

#include "temp_folder.h"
#include "charlib/characterise.h"
#include "kit/kit.h"
#include "spice/runner.h"

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;


TEST(CapacitanceFromCharges, SignsAndEdgesInBothOrders) {
    const CapacitanceResult first = capacitance_from_charges("cell", "A", {{"charge_rise", -6e-15}, {"charge_fall", 4.8e-15}}, 1.2);
    EXPECT_NEAR(first.rise, 5e-15, 1e-27);
    EXPECT_NEAR(first.fall, 4e-15, 1e-27);
    const CapacitanceResult second = capacitance_from_charges("cell", "A", {{"charge_rise", -4.8e-15}, {"charge_fall", 6e-15}}, 1.2);
    EXPECT_NEAR(second.rise, 4e-15, 1e-27);
    EXPECT_NEAR(second.fall, 5e-15, 1e-27);
}

TEST(CapacitanceFromCharges, MissingOrWrongSignedChargeThrows) {
    EXPECT_THROW(capacitance_from_charges("cell", "A", {{"charge_rise", -6e-15}}, 1.2), Error);
    EXPECT_THROW(capacitance_from_charges("cell", "A", {{"charge_rise", 6e-15}, {"charge_fall", 6e-15}}, 1.2), Error);
    EXPECT_THROW(capacitance_from_charges("cell", "A", {{"charge_rise", -6e-15}, {"charge_fall", 0}}, 1.2), Error);
}

// rendered decks of the sequential cells

void expect_window(const std::string& deck, const std::string& measure, double from, double to) {
    const std::regex line("meas tran " + measure + " integ i\\(vpin\\) from=(\\S+) to=(\\S+)\\n");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(deck, match, line)) << deck;
    EXPECT_NEAR(std::stod(match[1].str()), from, 1e-18) << measure;
    EXPECT_NEAR(std::stod(match[2].str()), to, 1e-18) << measure;
}

struct SequentialCapacitanceDeck : ::testing::Test {
    const CapacitanceSpec& pin(const std::string& cell, const std::string& name) const {
        for (const auto& spec : find_cell_spec(cell).capacitances)
            if (spec.pin == name)
                return spec;
        throw Error("no capacitance spec for " + name);
    }
    std::string render(const std::string& cell, const CapacitanceSpec& spec) const {
        return render_capacitance_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, find_cell_spec(cell),
                                       read_subckt_pins(kit.cell_spice(), cell), spec, 60e-12, 1e-9);
    }

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const Method method;
};

// The reset is released with the side ramp at start_time, and the pin waits a settle time after it;
// the charge is counted from the pin's first edge on
TEST_F(SequentialCapacitanceDeck, FlopDataPinWaitsForTheReleasedReset) {
    const std::string deck = render("sg13g2_dfrbpq_1", pin("sg13g2_dfrbpq_1", "D"));
    const std::regex release("VSIDE_RESET_B side_reset_b 0 PWL\\(0 0 (\\S+) 0 (\\S+) 1.2\\)\\n");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(deck, match, release)) << deck;
    EXPECT_NEAR(std::stod(match[1].str()), method.start_time, 1e-18);
    EXPECT_NEAR(std::stod(match[2].str()), method.start_time + method.side_ramp, 1e-18);
    EXPECT_NE(deck.find("VSIDE_CLK side_clk 0 0\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("X1 open_Q side_clk pin side_reset_b vdd vss sg13g2_dfrbpq_1"), std::string::npos) << deck;
    // t0 = 20 ps + 30 ps + 1 ns; the pin rises first
    const std::regex t0(" t0=(\\S+)\\n");
    ASSERT_TRUE(std::regex_search(deck, match, t0)) << deck;
    EXPECT_NEAR(std::stod(match[1].str()), 1050e-12, 1e-18);
    EXPECT_NE(deck.find("VPIN pin 0 PWL(0 0 't0' 0 't0+ramp' 1.2 't0+ramp+gap' 1.2 't0+2*ramp+gap' 0)"), std::string::npos)
        << deck;
    expect_window(deck, "charge_rise", 1050e-12, 2150e-12);
    expect_window(deck, "charge_fall", 2150e-12, 3250e-12);
}

TEST_F(SequentialCapacitanceDeck, LatchGateFallsFirstSoThatTheLatchStartsOpen) {
    const std::string deck = render("sg13g2_dlhq_1", pin("sg13g2_dlhq_1", "GATE"));
    EXPECT_NE(deck.find("VPIN pin 0 PWL(0 1.2 't0' 1.2 't0+ramp' 0 't0+ramp+gap' 0 't0+2*ramp+gap' 1.2)"), std::string::npos)
        << deck;
    // no released pin, so the edges start at start_time; the falling window comes first
    EXPECT_NE(deck.find(" t0=2e-11\n"), std::string::npos) << deck;
    expect_window(deck, "charge_fall", 20e-12, 1120e-12);
    expect_window(deck, "charge_rise", 1120e-12, 2220e-12);
}

TEST_F(SequentialCapacitanceDeck, MalformedStartLevelsThrow) {
    CapacitanceSpec spec = pin("sg13g2_dfrbpq_1", "D");
    spec.start_levels["RESET_B"] = 1;
    EXPECT_THROW(render("sg13g2_dfrbpq_1", spec), Error);

    spec = pin("sg13g2_dfrbpq_1", "D");
    spec.start_levels["SCE"] = 0;
    EXPECT_THROW(render("sg13g2_dfrbpq_1", spec), Error);

    spec = pin("sg13g2_dlhq_1", "GATE");
    spec.pin_start = 2;
    EXPECT_THROW(render("sg13g2_dlhq_1", spec), Error);
}

// The capacitance deck run on a cell made of 5 fF to VSS and 3 fF to VDD on its input must give
// 8 fF on both edges, within half a percent, so that a factor of 2 or a lost edge fails.
TEST(CapacitanceDeck, LinearCapacitorsGiveTheirSum) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const CellSpec& spec = find_cell_spec("sg13g2_buf_8");
    const Method method;
    const std::string rendered =
        render_capacitance_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", setup, method, spec,
                                read_subckt_pins(kit.cell_spice(), spec.name), spec.capacitances.at(0), 100e-12, 1e-9);

    const std::string cell = " sg13g2_buf_8\n";
    const std::size_t at = rendered.find(cell);
    ASSERT_NE(at, std::string::npos) << rendered;
    std::string deck = rendered.substr(0, at) + " cibank_linear_load\n" + rendered.substr(at + cell.size());
    const std::size_t control = deck.find(".control");
    ASSERT_NE(control, std::string::npos);
    deck.insert(control, ".subckt cibank_linear_load X A VDD VSS\nC1 A VSS 5f\nC2 A VDD 3f\nR1 X VSS 1k\n.ends\n");

    TempFolder runs, cache;
    spice::Runner runner(kit, runs.path(), cache.path(), 2);
    spice::RunRequest request;
    request.name = "typ.linear_load.capacitance";
    request.deck_text = deck;
    request.measures = {"charge_rise", "charge_fall"};
    request.points = 1;
    const CapacitanceResult result =
        capacitance_from_charges("cibank_linear_load", "A", runner.run({request}).at(0).points.at(0), setup.vdd);
    EXPECT_NEAR(result.rise, 8e-15, 0.04e-15);
    EXPECT_NEAR(result.fall, 8e-15, 0.04e-15);
}

}  // namespace
}  // namespace cibank::charlib
