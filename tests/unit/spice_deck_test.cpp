// DeckTemplate and spice_number
#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <string>

#include <unistd.h>

#include "expect_error.h"
#include "temp_folder.h"
#include "spice/deck.h"

using namespace cibank::spice;
namespace fs = std::filesystem;

namespace {

using cibank::test::TempFolder;


void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

const std::string inverter_template =
    "* inverter {cell}\n"
    ".param slew={slew} cload={cload}\n"
    "Va a 0 PWL(0 0 1n 0 '1n+slew' {vdd})\n"
    "C1 y 0 {cload}\n";

}  // namespace

// render

TEST(DeckTemplate, RendersEveryField) {
    const auto deck = DeckTemplate::from_text(inverter_template, "inverter.sp.in");
    const std::string text =
        deck.render({{"cell", "sg13g2_inv_1"}, {"slew", "1e-10"}, {"cload", "5e-14"}, {"vdd", "1.2"}});
    EXPECT_EQ(text,
              "* inverter sg13g2_inv_1\n"
              ".param slew=1e-10 cload=5e-14\n"
              "Va a 0 PWL(0 0 1n 0 '1n+slew' 1.2)\n"
              "C1 y 0 5e-14\n");
    EXPECT_EQ(deck.source_name(), "inverter.sp.in");
}

TEST(DeckTemplate, MissingValueThrowsNamingTemplate) {
    const auto deck = DeckTemplate::from_text(inverter_template, "inverter.sp.in");
    expect_error_containing(
        [&] { deck.render({{"cell", "sg13g2_inv_1"}, {"slew", "1e-10"}, {"cload", "5e-14"}}); },
        "inverter.sp.in");
    expect_error_containing(
        [&] { deck.render({{"cell", "sg13g2_inv_1"}, {"slew", "1e-10"}, {"cload", "5e-14"}}); },
        "{vdd}");
}

TEST(DeckTemplate, UnusedValueThrowsNamingTemplate) {
    const auto deck = DeckTemplate::from_text(inverter_template, "inverter.sp.in");
    expect_error_containing(
        [&] {
            deck.render({{"cell", "sg13g2_inv_1"}, {"slew", "1e-10"}, {"cload", "5e-14"},
                         {"vdd", "1.2"}, {"temperature", "25"}});
        },
        "{temperature}");
    expect_error_containing(
        [&] {
            deck.render({{"cell", "sg13g2_inv_1"}, {"slew", "1e-10"}, {"cload", "5e-14"},
                         {"vdd", "1.2"}, {"temperature", "25"}});
        },
        "inverter.sp.in");
}

TEST(DeckTemplate, UnclosedBraceThrows) {
    const auto field = DeckTemplate::from_text("* title\nC1 y 0 {cload\n", "open.sp.in");
    expect_error_containing([&] { field.render({{"cload", "5e-14"}}); }, "open.sp.in line 2");

    // the closing brace on the next line does not close it
    const auto expression = DeckTemplate::from_text("* title\nC1 y 0 {cload*2\n}\n", "expr.sp.in");
    expect_error_containing([&] { expression.render({}); }, "unclosed");

    const auto at_end = DeckTemplate::from_text("* title\nC1 y 0 {", "end.sp.in");
    expect_error_containing([&] { at_end.render({}); }, "end.sp.in");
}

TEST(DeckTemplate, EmptyBracesAndStrayCloseThrow) {
    const auto empty = DeckTemplate::from_text("* title\nC1 y 0 {}\n", "empty.sp.in");
    expect_error_containing([&] { empty.render({}); }, "empty.sp.in line 2");

    const auto stray = DeckTemplate::from_text("* title\nC1 y 0 cload}\n", "stray.sp.in");
    expect_error_containing([&] { stray.render({}); }, "stray.sp.in line 2");
}

TEST(DeckTemplate, BraceExpressionIsLeftAlone) {
    const std::string text =
        "* title\n"
        "Va a 0 PULSE(0 1.2 1n {slew/0.6} {slew/0.6} 2n 4n)\n"
        "C1 y 0 { cload }\n";
    const auto deck = DeckTemplate::from_text(text, "expr.sp.in");
    EXPECT_EQ(deck.render({}), text);
}

TEST(DeckTemplate, FieldInsideExpressionIsReplaced) {
    const auto deck = DeckTemplate::from_text("* title\nR1 a b {rvalue*{scale}}\n", "nested.sp.in");
    EXPECT_EQ(deck.render({{"scale", "2"}}), "* title\nR1 a b {rvalue*2}\n");
}

TEST(DeckTemplate, TitleLineMissingThrows) {
    expect_error_containing([] { DeckTemplate::from_text("C1 y 0 {cload}\n", "untitled.sp.in"); },
                            "untitled.sp.in");
    expect_error_containing([] { DeckTemplate::from_text("", "blank.sp.in"); }, "blank.sp.in");
    expect_error_containing([] { DeckTemplate::from_text("\n* late title\n", "late.sp.in"); },
                            "late.sp.in");
}

TEST(DeckTemplate, LoadsFileAndChecksTitle) {
    const TempFolder folder;
    const fs::path good = folder.path() / "good.sp.in";
    std::ofstream(good) << "* good\nC1 y 0 {cload}\n";
    const auto deck = DeckTemplate::load(good);
    EXPECT_EQ(deck.source_name(), good.string());
    EXPECT_EQ(deck.render({{"cload", "1e-15"}}), "* good\nC1 y 0 1e-15\n");

    const fs::path bad = folder.path() / "bad.sp.in";
    std::ofstream(bad) << "C1 y 0 {cload}\n";
    expect_error_containing([&] { DeckTemplate::load(bad); }, bad.string());
}

TEST(DeckTemplate, MissingFileThrowsNamingIt) {
    const TempFolder folder;
    const fs::path missing = folder.path() / "absent.sp.in";
    expect_error_containing([&] { DeckTemplate::load(missing); }, missing.string());
}

// spice_number

TEST(SpiceNumber, RoundTripsDoubles) {
    const double values[] = {1.5e-11,
                             1.0 / 3.0,
                             18.6e-12,
                             96.6e-12,
                             0.1 + 0.2,
                             -2.5e-3,
                             0.0,
                             std::numeric_limits<double>::denorm_min(),
                             std::numeric_limits<double>::max(),
                             std::nextafter(1.2, 2.0)};
    for (const double value : values) {
        const std::string text = spice_number(value);
        EXPECT_EQ(std::strtod(text.c_str(), nullptr), value) << text;
        EXPECT_EQ(text.find(','), std::string::npos) << text;
    }
}

TEST(SpiceNumber, PrintsShortForm) {
    EXPECT_EQ(spice_number(1.5e-11), "1.5e-11");
    EXPECT_EQ(spice_number(1.2), "1.2");
    EXPECT_EQ(spice_number(-4e-15), "-4e-15");
}

TEST(SpiceNumber, NonFiniteThrows) {
    EXPECT_THROW(spice_number(std::numeric_limits<double>::quiet_NaN()), Error);
    EXPECT_THROW(spice_number(std::numeric_limits<double>::infinity()), Error);
    EXPECT_THROW(spice_number(-std::numeric_limits<double>::infinity()), Error);
}
