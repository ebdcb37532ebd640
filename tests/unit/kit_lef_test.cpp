#include "kit/kit.h"
#include "kit/lef.h"
#include "kit/text.h"

#include <string>

#include <gtest/gtest.h>

#include "expect_error.h"

namespace cibank::kit {
namespace {

using test::expect_error_containing;

std::string tech_lef_text() {
    return detail::read_text(Kit::open("ihp-sg13g2").tech_lef());
}

// The kit's file with one text inside the Metal2 group replaced
std::string with_metal2_edit(const std::string& from, const std::string& to) {
    std::string text = tech_lef_text();
    const std::size_t begin = text.find("LAYER Metal2");
    const std::size_t end = text.find("END Metal2", begin);
    const std::size_t at = text.find(from, begin);
    if (begin == std::string::npos || end == std::string::npos || at == std::string::npos ||
        at > end)
        throw std::runtime_error("'" + from + "' is not in the Metal2 group of the kit's file");
    return text.replace(at, from.size(), to);
}

void expect_relative(double actual, double expected) {
    EXPECT_NEAR(actual, expected, 1e-9 * expected);
}

TEST(Lef, KitMetal2PerMicron) {
    const std::vector<LayerRc> layers = read_layer_rc(Kit::open("ihp-sg13g2").tech_lef());
    const LayerRc& metal2 = find_layer(layers, "Metal2");

    // WIDTH 0.20, RPERSQ 0.103, CPERSQDIST 1.81E-05, EDGECAPACITANCE 4.47E-05
    expect_relative(metal2.width, 0.20);
    expect_relative(metal2.sheet_resistance, 0.103);
    expect_relative(metal2.area_capacitance, 1.81e-17);
    expect_relative(metal2.edge_capacitance, 4.47e-17);
    expect_relative(metal2.resistance_per_um, 0.515);
    expect_relative(metal2.capacitance_per_um, 9.302e-17);

    // 10 um of wire
    expect_relative(10 * metal2.resistance_per_um, 5.15);
    expect_relative(10 * metal2.capacitance_per_um, 0.9302e-15);
}

TEST(Lef, KitMetal1AndMetal3DifferFromMetal2) {
    const std::vector<LayerRc> layers = read_layer_rc(Kit::open("ihp-sg13g2").tech_lef());
    const LayerRc& metal1 = find_layer(layers, "Metal1");
    const LayerRc& metal2 = find_layer(layers, "Metal2");
    const LayerRc& metal3 = find_layer(layers, "Metal3");

    // Metal1: WIDTH 0.16, RPERSQ 0.135, CPERSQDIST 3.49E-05, EDGECAPACITANCE 3.16E-05
    expect_relative(metal1.resistance_per_um, 0.135 / 0.16);
    expect_relative(metal1.capacitance_per_um, (3.49e-5 * 0.16 + 2 * 3.16e-5) * 1e-12);
    EXPECT_GT(metal1.resistance_per_um, metal2.resistance_per_um * 1.5);
    EXPECT_LT(metal1.capacitance_per_um, metal2.capacitance_per_um * 0.8);

    // Metal3: WIDTH 0.20, RPERSQ 0.103, CPERSQDIST 1.20E-05, EDGECAPACITANCE 4.48E-05; its
    // width and sheet resistance equal Metal2's, so only the capacitance differs
    expect_relative(metal3.resistance_per_um, 0.103 / 0.20);
    expect_relative(metal3.capacitance_per_um, (1.20e-5 * 0.20 + 2 * 4.48e-5) * 1e-12);
    EXPECT_DOUBLE_EQ(metal3.resistance_per_um, metal2.resistance_per_um);
    EXPECT_LT(metal3.capacitance_per_um, metal2.capacitance_per_um - 1e-18);
}

TEST(Lef, KitRoutingLayersInFileOrder) {
    const std::vector<LayerRc> layers = read_layer_rc(Kit::open("ihp-sg13g2").tech_lef());
    std::vector<std::string> names;
    for (const LayerRc& layer : layers)
        names.push_back(layer.layer);
    EXPECT_EQ(names, (std::vector<std::string>{"Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                               "TopMetal1", "TopMetal2"}));
}

TEST(Lef, MissingKeywordNamesIt) {
    const std::pair<std::string, std::string> removals[] = {
        {"WIDTH\t\t0.20 ;", "WIDTH"},
        {"RESISTANCE RPERSQ 0.103 ;", "RESISTANCE RPERSQ"},
        {"CAPACITANCE  CPERSQDIST 1.81E-05 ;", "CAPACITANCE CPERSQDIST"},
        {"EDGECAPACITANCE  4.47E-05 ;", "EDGECAPACITANCE"},
    };
    for (const auto& [line, keyword] : removals) {
        const std::string text = with_metal2_edit(line, "");
        expect_error_containing<Error>([&] { layer_rc_from_text(text, "edited.lef"); },
                                       "edited.lef: ROUTING layer Metal2: " + keyword +
                                           " is missing");
    }
}

TEST(Lef, BadValueNamesLayerAndKeyword) {
    expect_error_containing<Error>(
        [] { layer_rc_from_text(with_metal2_edit("RPERSQ 0.103", "RPERSQ low"), "edited.lef"); },
        "layer Metal2: RESISTANCE RPERSQ value 'low' is not a number");
    expect_error_containing<Error>(
        [] {
            layer_rc_from_text(with_metal2_edit("EDGECAPACITANCE  4.47E-05",
                                                "EDGECAPACITANCE  4.47E-05x"),
                               "edited.lef");
        },
        "layer Metal2: EDGECAPACITANCE value '4.47E-05x' is not a number");
    expect_error_containing<Error>(
        [] { layer_rc_from_text(with_metal2_edit("RPERSQ 0.103", "RPERSQ 0"), "edited.lef"); },
        "layer Metal2: RESISTANCE RPERSQ value 0 must be positive");
    expect_error_containing<Error>(
        [] {
            layer_rc_from_text(with_metal2_edit("WIDTH\t\t0.20 ;", "WIDTH\t\t-0.20 ;"),
                               "edited.lef");
        },
        "layer Metal2: WIDTH value -0.20 must be positive");
    expect_error_containing<Error>(
        [] {
            layer_rc_from_text(with_metal2_edit("CPERSQDIST 1.81E-05", "CPERSQDIST 1.81E-05 2"),
                               "edited.lef");
        },
        "layer Metal2: CAPACITANCE CPERSQDIST must have exactly one value");

    // a tiny positive value is accepted
    const std::vector<LayerRc> layers =
        layer_rc_from_text(with_metal2_edit("RPERSQ 0.103", "RPERSQ 1e-300"), "edited.lef");
    EXPECT_GT(find_layer(layers, "Metal2").sheet_resistance, 0);
}

TEST(Lef, MissingFileIsNamed) {
    expect_error_containing<Error>([] { read_layer_rc("/nonexistent/cibank/sg13g2_tech.lef"); },
                                   "/nonexistent/cibank/sg13g2_tech.lef");
}

TEST(Lef, UnknownLayerNamesTheKnownOnes) {
    const std::vector<LayerRc> layers = read_layer_rc(Kit::open("ihp-sg13g2").tech_lef());
    expect_error_containing<Error>(
        [&] { find_layer(layers, "Metal6"); },
        "no routing layer Metal6; the routing layers are Metal1, Metal2, Metal3, Metal4, Metal5, "
        "TopMetal1, TopMetal2");
    expect_error_containing<Error>([&] { find_layer(layers, "Via1"); }, "no routing layer Via1");
}

const char* const spacing_table_first = R"(VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Wide
  TYPE ROUTING ;  # the table comes first
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00
  WIDTH 0.00        0.21    0.21
  WIDTH 0.39        0.21    0.24 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  WIDTH 0.50 ;
  RESISTANCE RPERSQ 0.10 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Wide

END LIBRARY
)";

TEST(Lef, SpacingTableWidthRowIsNotTheWidth) {
    const std::vector<LayerRc> layers = layer_rc_from_text(spacing_table_first, "wide.lef");
    ASSERT_EQ(layers.size(), 1u);
    expect_relative(layers[0].width, 0.50);
    expect_relative(layers[0].resistance_per_um, 0.10 / 0.50);
    expect_relative(layers[0].capacitance_per_um, (2.0e-5 * 0.50 + 2 * 4.0e-5) * 1e-12);
}

TEST(Lef, CapacitanceUnitsFactorDoesNotScale) {
    std::string text = spacing_table_first;
    text.replace(text.find("END UNITS"), 0, "  CAPACITANCE PICOFARADS 1000 ;\n");
    const std::vector<LayerRc> layers = layer_rc_from_text(text, "wide.lef");
    expect_relative(layers[0].edge_capacitance, 4.0e-17);

    std::string femtofarads = spacing_table_first;
    femtofarads.replace(femtofarads.find("END UNITS"), 0, "  CAPACITANCE FEMTOFARADS 1 ;\n");
    expect_error_containing<Error>([&] { layer_rc_from_text(femtofarads, "wide.lef"); },
                                   "wide.lef:4: UNITS CAPACITANCE must read PICOFARADS");
}

TEST(Lef, NoRoutingLayerThrows) {
    expect_error_containing<Error>(
        [] {
            layer_rc_from_text("LAYER Via1\n  TYPE CUT ;\n  RESISTANCE 20 ;\nEND Via1\n",
                               "cut.lef");
        },
        "cut.lef: no ROUTING layer");
}

TEST(Lef, UnclosedLayerThrows) {
    expect_error_containing<Error>(
        [] { layer_rc_from_text("LAYER Metal9\n  TYPE ROUTING ;\n  WIDTH 0.2 ;\n", "open.lef"); },
        "layer Metal9 at line 1, which has no END Metal9");
}

}  // namespace
}  // namespace cibank::kit
