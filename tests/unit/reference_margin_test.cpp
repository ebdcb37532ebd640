#include "gencase/cell_library.h"
#include "gencase/generate.h"
#include "gencase/wires.h"
#include "kit/kit.h"
#include "kit/lef.h"
#include "spice/deck.h"
#include "spice/runner.h"
#include "spice/transient.h"

#include <filesystem>
#include <sstream>

#include <fmt/format.h>

#include <gtest/gtest.h>

#include "temp_folder.h"

namespace cibank::reference {
namespace {

namespace fs = std::filesystem;
using spice::spice_number;

// The least downto margin of rb4x2 (bits 1 and 2) from a second simulation: ngspice drives the
// word clock from wires.sp at the clock gate's slew that gen-case looked up, and the D wires of
// both bits at the point's data slew, each sink with its pin capacitance; the margin is then
// rebuilt from the simulated delays and held to gen-case's within 1 ps
TEST(FaultMargin, Rb4x2PairMarginHoldsToNgspice)
{
    test::TempFolder folder;
    gencase::GenerateOptions options;
    options.kit_name = "ihp-sg13g2";
    options.case_name = "rb4x2";
    options.seed = 1;
    options.cell_library = fs::path(CIBANK_SOURCE_DIR) / "lib" / "sg13g2_cibank_typ.lib";
    options.out = folder.path() / "case";
    std::ostringstream log;
    const gencase::GeneratedCase made = gencase::generate_case(options, "test", log);
    const gencase::PairMargin& pair = made.margins.downto.at(1);
    ASSERT_EQ(pair.bit, 1);
    ASSERT_EQ(pair.swapped, 2);

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const kit::LayerRc layer = kit::find_layer(kit::read_layer_rc(kit.tech_lef()), "Metal2");
    const gencase::CellLibrary library = gencase::read_cell_library(options.cell_library);
    const rc::SpefFile wires = gencase::wires_spef("rb4x2", made.floorplan.routes, layer);
    const gencase::UnseenPoint& point = made.unseen.constraint.at(pair.point);
    const gencase::PointDelays delays =
        gencase::margin_delays(made.floorplan, wires, library, {point}).at(0);

    // one deck a net; the sink nodes follow the subcircuit's port order in wires.sp
    const spice::DeckTemplate deck =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "decks" / "wire_tree.sp.in");
    const double clock_pin = gencase::pin_capacitance(library, "sg13g2_dfrbpq_1", "CLK");
    const double data_pin = gencase::pin_capacitance(library, "sg13g2_dfrbpq_1", "D");
    auto request = [&](const std::string& net, int sinks, double slew, const std::string& loads) {
        std::string nodes = "driver";
        std::string measures;
        for (int k = 0; k < sinks; ++k) {
            nodes += fmt::format(" s{}", k);
            measures += fmt::format("  meas tran delay{0} trig v(driver) val=0.6 rise=1 targ v(s{0}) val=0.6 rise=1\n", k);
        }
        spice::RunRequest r;
        r.name = gencase::spice_name(net);
        r.deck_text = deck.render({{"net", net},
                                   {"wires", (options.out / "wires.sp").string()},
                                   {"vdd", "1.2"},
                                   {"t0", "20p"},
                                   {"tree_nodes", nodes},
                                   {"subcircuit", gencase::wire_subcircuit(net)},
                                   {"pin_loads", loads},
                                   {"saves", ""},
                                   {"ramps", spice_number(slew / 0.6)},
                                   {"stops", "4n"},
                                   {"steps", "0.25p"},
                                   {"count", "1"},
                                   {"tran", spice::tran_lines("step", "stop")},
                                   {"measures", measures}});
        for (int k = 0; k < sinks; ++k)
            r.measures.push_back(fmt::format("delay{}", k));
        r.points = 1;
        return r;
    };
    std::string clock_loads;
    for (int k = 0; k < 4; ++k)
        clock_loads += fmt::format("C{} s{} 0 {}\n", k, k, spice_number(clock_pin));
    const std::string data_load = fmt::format("C0 s0 0 {}\n", spice_number(data_pin));
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);
    const std::vector<spice::RunResult> results =
        runner.run({request("word_clock", 4, delays.word_clock_slew, clock_loads),
                    request("D[1]", 1, point.first, data_load), request("D[2]", 1, point.first, data_load)});

    const double clock_1 = results[0].points[0].at("delay1");
    const double clock_2 = results[0].points[0].at("delay2");
    const double data_1 = results[1].points[0].at("delay0");
    const double data_2 = results[2].points[0].at("delay0");
    const double simulated = std::abs((data_1 - clock_1) - (data_2 - clock_2));
    EXPECT_NEAR(simulated, pair.least, 1e-12) << "simulated " << simulated * 1e12 << " ps";
    RecordProperty("simulated_margin_ps", std::to_string(simulated * 1e12));
}

}  // namespace
}  // namespace cibank::reference
