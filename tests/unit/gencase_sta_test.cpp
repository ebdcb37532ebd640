#include "rc/spef.h"

#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "temp_folder.h"

namespace cibank::gencase {
namespace {

namespace fs = std::filesystem;

// OpenSTA reads the committed rb4x2 wires.spef with our typical library and block.v. Every net
// but the open Q_N of the scan bit must be annotated, and each net's wire capacitance as OpenSTA
// reports it must equal the total our SPEF reader finds, which catches a capacitance unit that
// the two readers take differently.
TEST(WireSpef, OpenStaReadsRb4x2WithTheSameWireCapacitance)
{
    const fs::path source(CIBANK_SOURCE_DIR);
    test::TempFolder folder;
    const fs::path output = folder.path() / "sta.txt";
    const std::string command = fmt::format(
        "CIBANK_LIBERTY='{}' CIBANK_CASE='{}' CIBANK_BLOCK=rb4x2 sta -no_init -no_splash -exit '{}' > '{}' 2>&1",
        (source / "lib" / "sg13g2_cibank_typ.lib").string(), (source / "tests" / "cases" / "rb4x2").string(),
        (source / "sta" / "wires_readback.tcl").string(), output.string());
    ASSERT_EQ(std::system(command.c_str()), 0) << "sta failed; see " << output;
    std::ifstream stream(output);
    std::stringstream text;
    text << stream.rdbuf();
    const std::string report = text.str();

    EXPECT_NE(report.find("Found 1 unannotated drivers.\n scan_bit/Q_N\n"), std::string::npos) << report;
    EXPECT_NE(report.find("Found 0 partially unannotated drivers."), std::string::npos) << report;
    EXPECT_EQ(report.find("Warning"), std::string::npos) << report;
    EXPECT_EQ(report.find("Error"), std::string::npos) << report;

    // net name to wire capacitance in pF, the first value of a min-max pair
    std::map<std::string, double> sta_wire;
    const std::regex net_line("^Net (\\S+)$"), wire_line("^ Wire capacitance: ([0-9.eE+-]+)");
    std::istringstream lines(report);
    std::string line, net;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_search(line, match, net_line))
            net = match[1];
        else if (std::regex_search(line, match, wire_line))
            sta_wire[net] = std::stod(match[1]);
    }

    const rc::SpefFile spef = rc::read_spef(source / "tests" / "cases" / "rb4x2" / "wires.spef");
    ASSERT_EQ(sta_wire.size(), spef.nets.size()) << report;
    for (const rc::SpefNet& spef_net : spef.nets) {
        ASSERT_TRUE(sta_wire.count(spef_net.name)) << spef_net.name;
        // six digits of pF
        EXPECT_NEAR(sta_wire.at(spef_net.name) * 1e-12, spef_net.total_capacitance, 1e-18) << spef_net.name;
    }
}

}  // namespace
}  // namespace cibank::gencase
