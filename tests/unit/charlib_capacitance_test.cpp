// Pin capacitance by charge over swing, against linear capacitors of known value
#include <gtest/gtest.h>

#include <atomic>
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
