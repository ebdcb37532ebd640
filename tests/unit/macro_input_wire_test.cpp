// A stage's input pin behind the reduced model of the wire from its port
#include "expect_error.h"
#include "temp_folder.h"
#include "kit/kit.h"
#include "macro/compose.h"
#include "macro/stage.h"
#include "charlib/characterise.h"
#include "gencase/cell_library.h"
#include "rc/reduced.h"
#include "rc/spef.h"
#include "spice/runner.h"
#include <gtest/gtest.h>
#include <filesystem>
#include <map>
#include <string>
#include <fmt/format.h>

namespace cibank::macro {
namespace {

namespace fs = std::filesystem;
using test::TempFolder;

constexpr double ps = 1e-12;
const fs::path source = CIBANK_SOURCE_DIR;

// rb4x2's OE_N tree with sg13g2_ebufn_2's TE_B at each read port, and its reduced model
struct OeN {
    rc::RcTree tree;
    rc::ReducedTree reduced;

    OeN() : tree(read()), reduced(rc::reduce(tree)) {}

    static rc::RcTree read()
    {
        for (const rc::SpefNet& net : rc::read_spef(source / "tests/cases/rb4x2/wires.spef").nets)
            if (net.name == "OE_N") {
                std::map<std::string, double> pins;
                for (int k = 0; k < 4; ++k)
                    pins[fmt::format("read_port_{}:TE_B", k)] = 6.15353e-15;
                return rc::RcTree::from_net(net, "OE_N", pins);
            }
        throw rc::Error("rb4x2 has no net OE_N");
    }

    InputWire at(const std::string& sink) const
    {
        return {reduced.rates, reduced.residues.at(tree.index(sink))};
    }
};

// a deck whose one cell measure starts at node en, driven by a ramp of full-swing time `ramp`
std::string enable_deck(const std::string& extra_measures)
{
    return "* test deck\n"
           ".param vdd=1.2 ramp=50p t0=100p\n"
           "VEN en 0 PWL(0 0 't0' 0 't0+ramp' 'vdd')\n"
           "Rload en out 1k\n"
           "Cload out 0 1f\n"
           ".control\n"
           "set num_threads=1\n"
           "tran 0.05p 1.5n\n"
           "  meas tran cell_rise trig v(en) val=0.6 rise=1 targ v(out) val=0.6 rise=1\n" +
           extra_measures + ".endc\n.end\n";
}

TEST(AttachInput, PortSourceDrivesThePinThroughOneLowPassAPole)
{
    const OeN oe_n;
    const std::string deck = attach_input(enable_deck(""), oe_n.at("read_port_1:TE_B"));
    EXPECT_NE(deck.find("VEN en_port 0 PWL(0 0 't0' 0 't0+ramp' 'vdd')"), std::string::npos) << deck;
    for (int j = 0; j < 3; ++j) {
        EXPECT_NE(deck.find(fmt::format("RVEN_w{} en_port en_w{} 1k", j, j)), std::string::npos) << deck;
        EXPECT_NE(deck.find(fmt::format("CVEN_w{} en_w{} 0 ", j, j)), std::string::npos) << deck;
    }
    EXPECT_NE(deck.find("BVEN_pin en 0 V="), std::string::npos) << deck;
    // the measures and the rest stay as they were
    EXPECT_NE(deck.find("meas tran cell_rise trig v(en) val=0.6"), std::string::npos);
    EXPECT_NE(deck.find("Rload en out 1k"), std::string::npos);
}

TEST(AttachInput, RefusesADeckWithoutOneStartOrOneSourceAndABrokenWire)
{
    const OeN oe_n;
    const InputWire wire = oe_n.at("read_port_1:TE_B");
    const std::string deck = enable_deck("");

    test::expect_error_containing<charlib::Error>(
        [&] { attach_input("VEN en 0 PWL(0 0 1n 1.2)\n.end\n", wire); }, "0 driven nodes");
    // a measure from the output alone starts at no driven node
    std::string unsourced = deck;
    unsourced.replace(unsourced.find("VEN en 0"), 8, "VEN xx 0");
    test::expect_error_containing<charlib::Error>([&] { attach_input(unsourced, wire); }, "0 driven nodes");
    std::string two_starts = enable_deck("  meas tran skew trig v(side) val=0.6 fall=1 targ v(out) val=0.6 fall=1\n");
    two_starts.replace(two_starts.find("Rload"), 0, "VSIDE side 0 1.2\n");
    test::expect_error_containing<charlib::Error>([&] { attach_input(two_starts, wire); }, "2 driven nodes");
    std::string twice = deck;
    twice.replace(twice.find("Rload"), 0, "VTWO en 0 0\n");
    test::expect_error_containing<charlib::Error>([&] { attach_input(twice, wire); }, "2 sources drive node en");
    // a measure that starts at the output beside the input's still finds the input alone
    EXPECT_NO_THROW(attach_input(enable_deck("  meas tran edge trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1\n"), wire));

    InputWire short_wire = wire;
    short_wire.residues.pop_back();
    test::expect_error_containing<charlib::Error>([&] { attach_input(deck, short_wire); }, "rates and");
    InputWire dead = wire;
    dead.rates[0] = 0;
    test::expect_error_containing<charlib::Error>([&] { attach_input(deck, dead); }, "rate 0");
    test::expect_error_containing<charlib::Error>([&] { attach_input(deck, InputWire{}); }, "0 rates");
}

// The network in ngspice against the closed form of the reduced model, at read_port_1 (a middle
// sink) for a 30 ps port slew: a factor of two in a time constant or a residue's sign moves the
// pin's delay or slew by far more than the tolerance
TEST(AttachInput, NetworkInNgspiceGivesTheReducedModelsResponse)
{
    const OeN oe_n;
    const std::string sink = "read_port_1:TE_B";
    const double slew = 30 * ps, ramp = slew / 0.6;
    const std::string measures = "  meas tran pin_delay trig v(en_port) val=0.6 rise=1 targ v(en) val=0.6 rise=1\n"
                                 "  meas tran pin_slew trig v(en) val=0.24 rise=1 targ v(en) val=0.96 rise=1\n";
    std::string deck = attach_input(enable_deck(measures), oe_n.at(sink));
    deck.replace(deck.find("ramp=50p"), 8, "ramp=" + spice::spice_number(ramp));

    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    TempFolder folder("cibank-input-wire");
    spice::Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);
    spice::RunRequest request;
    request.name = "input_wire";
    request.deck_text = deck;
    request.measures = {"pin_delay", "pin_slew"};
    request.points = 1;
    // the deck runs one point and prints no point marker, so it is read as the runner reads a
    // single-point deck
    request.deck_text.replace(request.deck_text.find("tran 0.05p"), 0, "echo cibank_point 0\n");
    request.deck_text.replace(request.deck_text.find(".endc"), 0, "echo cibank_done\n");
    const spice::PointResult simulated = runner.run({request}).at(0).points.at(0);

    const rc::SinkTiming model = rc::ramp_response(oe_n.reduced, oe_n.tree.index(sink), ramp, {0.2, 0.8, 1});
    EXPECT_NEAR(simulated.at("pin_delay"), model.delay, 0.1 * ps);
    EXPECT_NEAR(simulated.at("pin_slew"), model.slew, 0.2 * ps);
    EXPECT_GT(model.delay, 15 * ps);
}

// The refined RESET_B pin slew of storage_1 at which a whole macro build of rb4x2 stopped: the
// pin's sink slew dips below a step's as the port slew rises from zero, and this slew lies in
// the dip, so only the rising branch gives it a port slew
TEST(PortSlewsGiving, RefinedPinSlewInTheDipOfStorage1ResetMapsBack)
{
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const charlib::CornerSetup setup = charlib::corner_setup(kit, kit::find_corner("typ"));
    const BlockModel model = read_block_model(source / "tests" / "cases" / "rb4x2",
                                              gencase::read_cell_library(source / "lib" / "sg13g2_cibank_typ.lib"),
                                              setup.header.thresholds);
    const double pin_slew = 7.362153241426542e-11;
    const double step = wire_delay(model, "RESET_B", "storage_1:RESET_B", 1e-18).slew;
    ASSERT_LT(pin_slew, step);
    const std::vector<double> port = port_slews_giving(model, "RESET_B", "storage_1:RESET_B", {pin_slew, step * 1.01});
    ASSERT_EQ(port.size(), 2u);
    EXPECT_NEAR(wire_delay(model, "RESET_B", "storage_1:RESET_B", port[0]).slew, pin_slew, 1e-6 * pin_slew);
    EXPECT_GT(port[1], port[0]);
}

}  // namespace
}  // namespace cibank::macro
