// parse_measures on ngspice batch output
#include <gtest/gtest.h>

#include <functional>
#include <string>

#include "expect_error.h"
#include "spice/measure.h"

using namespace cibank::spice;

namespace {

// ngspice 45 output of a two-point inverter deck, with its carriage-return progress lines
const std::string point_0 =
    "\n"
    "Circuit: * inverter\n"
    "\n"
    "cibank_point 0\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "\n"
    " Reference value :  4.31280e-10\r\n"
    "No. of Data Rows : 4014\n"
    "tpd_r               =  1.237240e-10 targ=  1.133024e-09 trig=  1.009300e-09\n"
    "\n"
    "vmax                =  1.200000e+00\n"
    "Reset re-loads circuit * inverter\n";
const std::string point_1 =
    "cibank_point 1\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    " Reference value :  4.52800e-11\r Reference value :  3.41810e-09\r\n"
    "No. of Data Rows : 4014\n"
    "tpd_r               =  1.448029e-10 targ=  1.193103e-09 trig=  1.048300e-09\n"
    "vmax                =  1.100000e+00\n";
const std::string done =
    "cibank_done\n"
    "Note: Simulation executed from .control section \n";

const std::vector<std::string> names = {"tpd_r", "vmax"};

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
    const auto at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    return text.replace(at, from.size(), to);
}

}  // namespace

TEST(ParseMeasures, ReadsTwoPoints) {
    const auto points = parse_measures(point_0 + point_1 + done, names, 2);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].size(), 2u);
    EXPECT_DOUBLE_EQ(points[0].at("tpd_r"), 1.237240e-10);
    EXPECT_DOUBLE_EQ(points[0].at("vmax"), 1.2);
    EXPECT_DOUBLE_EQ(points[1].at("tpd_r"), 1.448029e-10);
    EXPECT_DOUBLE_EQ(points[1].at("vmax"), 1.1);
}

TEST(ParseMeasures, ReadsBareValueForm) {
    const std::string output = "cibank_point 0\nvmax = -3.5e-03\ncibank_done\n";
    const auto points = parse_measures(output, {"vmax"}, 1);
    EXPECT_DOUBLE_EQ(points.at(0).at("vmax"), -3.5e-3);
}

TEST(ParseMeasures, NameThatPrefixesAnotherIsKeptApart) {
    const std::string output =
        "cibank_point 0\ntpd_rise = 2e-10\ntpd = 1e-10 targ= 1 trig= 0\ncibank_done\n";
    const auto points = parse_measures(output, {"tpd", "tpd_rise"}, 1);
    EXPECT_DOUBLE_EQ(points[0].at("tpd"), 1e-10);
    EXPECT_DOUBLE_EQ(points[0].at("tpd_rise"), 2e-10);
}

TEST(ParseMeasures, MissingPointThrows) {
    expect_error_containing([] { parse_measures(point_0 + done, names, 2); }, "1 of 2 points");
}

TEST(ParseMeasures, ExtraPointThrows) {
    expect_error_containing([] { parse_measures(point_0 + point_1 + done, names, 1); },
                            "beyond the 1 points");
}

TEST(ParseMeasures, PointsOutOfOrderThrow) {
    const std::string swapped = replace(point_0, "cibank_point 0", "cibank_point 1");
    expect_error_containing([&] { parse_measures(swapped + point_1 + done, names, 2); },
                            "point 1 where point 0 was expected");
    expect_error_containing([&] { parse_measures(point_0 + point_0 + done, names, 2); },
                            "point 0 where point 1 was expected");
}

TEST(ParseMeasures, GarbledPointMarkerThrows) {
    const std::string garbled = replace(point_0, "cibank_point 0", "cibank_point x0");
    expect_error_containing([&] { parse_measures(garbled + point_1 + done, names, 2); },
                            "garbled point marker");
}

TEST(ParseMeasures, MissingDoneThrows) {
    expect_error_containing([] { parse_measures(point_0 + point_1, names, 2); }, "cibank_done");
}

TEST(ParseMeasures, MissingMeasureThrows) {
    const std::string without =
        replace(point_1, "vmax                =  1.100000e+00\n", "");
    expect_error_containing([&] { parse_measures(point_0 + without + done, names, 2); },
                            "measure vmax missing at point 1");
}

TEST(ParseMeasures, RepeatedMeasureThrows) {
    const std::string twice = point_1 + "vmax = 1.0\n";
    expect_error_containing([&] { parse_measures(point_0 + twice + done, names, 2); },
                            "measure vmax repeated at point 1");
}

TEST(ParseMeasures, FailedMeasureThrows) {
    // ngspice's own text for a trigger that never crosses
    const std::string failed =
        replace(point_1, "tpd_r               =  1.448029e-10 targ=  1.193103e-09 trig=  1.048300e-09\n",
                "\nError: measure  tpd_r  trig(TRIG) : out of interval\n"
                " meas tran tpd_r trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n");
    expect_error_containing([&] { parse_measures(point_0 + failed + done, names, 2); },
                            "Error: measure  tpd_r");
}

TEST(ParseMeasures, FailedEchoAloneThrows) {
    const std::string failed =
        replace(point_1, "tpd_r               =  1.448029e-10 targ=  1.193103e-09 trig=  1.048300e-09\n",
                " meas tran tpd_r trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!\n");
    expect_error_containing([&] { parse_measures(point_0 + failed + done, names, 2); },
                            "measure tpd_r failed at point 1");
}

TEST(ParseMeasures, NotANumberThrows) {
    for (const std::string value : {"nan", "-nan", "inf", "-inf"}) {
        const std::string output = replace(point_0, "1.200000e+00", value);
        expect_error_containing([&] { parse_measures(output + point_1 + done, names, 2); },
                                "not finite");
    }
}

TEST(ParseMeasures, GarbledValueThrows) {
    const std::string garbled = replace(point_0, "vmax                =  1.200000e+00",
                                        "tpd_r = 1.0e-1x0");
    expect_error_containing([&] { parse_measures(garbled + point_1 + done, names, 2); },
                            "tpd_r has no number");

    const std::string no_equals = replace(point_0, "vmax                =  1.200000e+00",
                                          "vmax 1.2");
    expect_error_containing([&] { parse_measures(no_equals + point_1 + done, names, 2); },
                            "vmax has no '='");

    const std::string empty = replace(point_0, "vmax                =  1.200000e+00", "vmax =");
    expect_error_containing([&] { parse_measures(empty + point_1 + done, names, 2); },
                            "vmax has no number");
}

TEST(ParseMeasures, ErrorLineAnywhereThrows) {
    const std::string error = "Error: no such vector y\n";
    expect_error_containing([&] { parse_measures(error + point_0 + point_1 + done, names, 2); },
                            "no such vector");
    expect_error_containing([&] { parse_measures(point_0 + error + point_1 + done, names, 2); },
                            "no such vector");
    expect_error_containing([&] { parse_measures(point_0 + point_1 + done + error, names, 2); },
                            "no such vector");
}

TEST(ParseMeasures, MeasureOutsidePointThrows) {
    const std::string early = "vmax = 1.0\n";
    expect_error_containing([&] { parse_measures(early + point_0 + point_1 + done, names, 2); },
                            "outside a point");
    expect_error_containing([&] { parse_measures(point_0 + point_1 + done + early, names, 2); },
                            "outside a point");
}

TEST(ParseMeasures, BadNamesThrow) {
    expect_error_containing([] { parse_measures(point_0 + point_1 + done, {"Tpd_r"}, 2); },
                            "lower-case");
    expect_error_containing([] { parse_measures(point_0 + point_1 + done, {"vmax", "vmax"}, 2); },
                            "repeat");
    expect_error_containing([] { parse_measures(point_0 + point_1 + done, {}, 2); },
                            "no measure names");
}
