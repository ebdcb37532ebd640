// The kept Timestep too small deck, as kept and with the product decks' tran lines
#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <string>

#include "expect_error.h"
#include "temp_folder.h"
#include "kit/kit.h"
#include "spice/measure.h"
#include "spice/runner.h"
#include "spice/transient.h"

using namespace cibank;
using namespace cibank::spice;

namespace {

using cibank::test::TempFolder;

const fs::path kept_deck = fs::path(CIBANK_SOURCE_DIR) / "tests" / "cases" / "timestep_abort" / "deck.sp";
constexpr std::size_t points = 3;

std::string read_text(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The deck with its one tran line in the form the product decks will use
std::string with_tran_lines(const std::string& deck)
{
    const std::string line = "  tran $&step $&stop\n";
    const std::size_t at = deck.find(line);
    if (at == std::string::npos || deck.find(line, at + 1) != std::string::npos)
        throw Error("the kept deck does not hold exactly one '" + line + "' line");
    return deck.substr(0, at) + tran_lines("step", "stop") + deck.substr(at + line.size());
}

RunRequest request(const std::string& name, const std::string& deck)
{
    return {name, deck, {"q_cross"}, points};
}

}  // namespace

TEST(TimestepAbort, KeptDeckAbortsAndTranLinesKeepItsCrossings)
{
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);
    const std::string deck = read_text(kept_deck);

    // as kept, ngspice exits with status 0 after the last point
    try {
        runner.run({request("kept", deck)});
        ADD_FAILURE() << "the kept deck ran without an error";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find((folder.path() / "runs" / "kept" / "deck.sp").string()), std::string::npos)
            << message;
        EXPECT_NE(message.find("Timestep too small"), std::string::npos) << message;
    }
    EXPECT_TRUE(fs::is_empty(folder.path() / "cache"));
    const std::string kept_output = read_text(folder.path() / "runs" / "kept" / "output.txt");
    // the first point aborts at its stop, the second at D's falling edge
    std::size_t aborts = 0;
    for (std::size_t at = kept_output.find("Timestep too small"); at != std::string::npos;
         at = kept_output.find("Timestep too small", at + 1))
        ++aborts;
    EXPECT_EQ(aborts, 2u);
    EXPECT_NE(kept_output.find("time = 2.5e-09"), std::string::npos);
    EXPECT_NE(kept_output.find("time = 3e-09"), std::string::npos);

    // Q crosses before each abort, so the aborted points still measure it
    const auto kept = parse_measures(kept_output, {"q_cross"}, points);

    // with the tran lines
    const auto results = runner.run({request("tran_lines", with_tran_lines(deck))});
    ASSERT_EQ(results.size(), 1u);
    ASSERT_EQ(results[0].points.size(), points);
    const std::string lines_output = read_text(folder.path() / "runs" / "tran_lines" / "output.txt");
    EXPECT_EQ(lines_output.find("Timestep too small"), std::string::npos);
    for (std::size_t k = 0; k < points; ++k)
        EXPECT_NEAR(results[0].points[k].at("q_cross"), kept[k].at("q_cross"), 0.05e-12) << "point " << k;

    // Q is later the closer D comes to setup (separations of 93, 95 and 100 ps)
    const double closest = results[0].points[0].at("q_cross");
    const double middle = results[0].points[1].at("q_cross");
    const double widest = results[0].points[2].at("q_cross");
    EXPECT_GT(closest, middle);
    EXPECT_GT(middle, widest);
    EXPECT_GT(widest, 1.9005e-9);   // after CLK's ramp ends
}

TEST(TimestepAbort, AbortOfTheLastPointIsNamedBeforeTheNetlistError)
{
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);

    // only the first point, which aborts, so ngspice exits with status 1 after an Error line
    std::string deck = read_text(kept_deck);
    const std::string loop = "while i < 3\n";
    ASSERT_NE(deck.find(loop), std::string::npos);
    deck.replace(deck.find(loop), loop.size(), "while i < 1\n");

    try {
        runner.run({{"last", deck, {"q_cross"}, 1}});
        ADD_FAILURE() << "the first point of the kept deck ran without an error";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("Timestep too small"), std::string::npos) << message;
        EXPECT_EQ(message.find("netlist"), std::string::npos) << message;
    }
    const std::string output = read_text(folder.path() / "runs" / "last" / "output.txt");
    EXPECT_NE(output.find("Error: incomplete or empty netlist"), std::string::npos);
    EXPECT_TRUE(fs::is_empty(folder.path() / "cache"));
}

TEST(TimestepAbort, TranLinesText)
{
    EXPECT_EQ(tran_lines("steps_k", "stop2"),
              "  let tran_tmax = steps_k * 0.9999\n"
              "  tran $&steps_k $&stop2 0 $&tran_tmax\n");
}

TEST(TimestepAbort, TranLinesRefuseGarbledVectorNames)
{
    for (const char* name : {"", "1stop", "_stop", "stop vector", "stop;reset", "stop[0]", "$&stop"}) {
        cibank::test::expect_error_containing<Error>([&] { tran_lines(name, "stop"); },
                                                     "step vector name");
        cibank::test::expect_error_containing<Error>([&] { tran_lines("step", name); },
                                                     "stop vector name");
    }
}
