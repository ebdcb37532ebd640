// One setup value of the kit's sg13g2_dfrbpq_1 and one CLK high pulse width of its sg13g2_lgcp_1,
// each held to a plain transient deck whose edge times the test writes in as numbers
#include "temp_folder.h"
#include "charlib/constraint_cases.h"
#include "charlib/constraint_deck.h"
#include "kit/kit.h"
#include "liberty/ast.h"
#include "spice/transient.h"
#include "spice/runner.h"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace cibank::charlib {
namespace {

using cibank::test::TempFolder;
using spice::spice_number;

const double ps = 1e-12;

// The check deck puts CLK's 50 percent crossing at 2 ns with a 100 ps ramp (a 60 ps slew between
// 20 and 80 percent) and D's crossing `separation` earlier with a ramp of the same length. Q is
// read at the push-out limit, 2 ns plus 1.1 reference delays, and at 2.9 ns.
spice::PointResult check(spice::Runner& runner, const CornerSetup& setup, double separation, double limit,
                         bool crossing, const std::string& name)
{
    const double clock = 2e-9, ramp = 100 * ps;
    std::map<std::string, std::string> fields;
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["vdd"] = spice_number(setup.vdd);
    fields["clock_start"] = spice_number(clock - ramp / 2);
    fields["clock_end"] = spice_number(clock + ramp / 2);
    fields["data_start"] = spice_number(clock - separation - ramp / 2);
    fields["data_end"] = spice_number(clock - separation + ramp / 2);
    fields["step"] = "5p";
    fields["stop"] = "3n";
    fields["limit"] = spice_number(limit);
    fields["end"] = "2.9n";
    fields["crossing_measure"] = crossing ? fmt::format("meas tran crossing when v(q)={} rise=1",
                                                        spice_number(0.5 * setup.vdd))
                                          : "* no crossing is measured";
    spice::RunRequest request;
    request.name = name;
    request.deck_text =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "tests/cases/dfrbpq_setup_check.sp.in").render(fields);
    request.measures = {"at_limit", "at_end"};
    if (crossing)
        request.measures.push_back("crossing");
    request.points = 1;
    return runner.run({request}).at(0).points.at(0);
}

TEST(KitConstraint, SetupOfTheFlopHoldsInAPlainDeck) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const kit::Thresholds& t = setup.header.thresholds;
    ASSERT_DOUBLE_EQ(t.slew_lower_rise, 0.2);
    ASSERT_DOUBLE_EQ(t.slew_upper_rise, 0.8);
    ASSERT_DOUBLE_EQ(t.slew_derate, 1.0);
    ASSERT_DOUBLE_EQ(t.input_rise, 0.5);
    ASSERT_DOUBLE_EQ(t.output_rise, 0.5);

    // bisection at D and CLK slews of 60 ps
    const liberty::Group library = liberty::parse_file(kit.cell_liberty(setup.corner).string());
    const KitCellTiming timing = read_kit_cell_timing(library, "sg13g2_dfrbpq_1", setup.header.time_unit,
                                                      setup.header.capacitance_unit);
    const ConstraintCase c = constraint_case("sg13g2_dfrbpq_1", "D", "CLK", "setup_rising", "rise_constraint");
    const ConstraintMethod method;
    DeckSetup deck;
    deck.setup = &setup;
    deck.method = &method;
    deck.sequence = &c;
    deck.subckt_pins = read_subckt_pins(kit.cell_spice(), c.cell);
    deck.loads = timing.first_loads;
    deck.prep_slew = 18.6 * ps;
    DeckPoint point;
    point.constrained_slew = 60 * ps;
    point.related_slew = 60 * ps;
    point.seed = 120 * ps;
    point.seed_given = true;
    point.step = method.transient.coarse_step;

    TempFolder runs, cache;
    spice::Runner runner(kit, runs.path(), cache.path(), 2);
    spice::RunRequest request;
    request.name = "bisection";
    request.deck_text =
        render_constraint_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", deck, DeckMode::bisection, {point}, {});
    request.measures = constraint_deck_measures(c, DeckMode::bisection);
    request.points = 1;
    EXPECT_NE(request.deck_text.find(spice::tran_lines("step", "stop")), std::string::npos);
    const BisectionPoint bisected = read_bisection_point(c, runner.run({request}).at(0).points.at(0));

    // reference with D 1.5 ns ahead
    const spice::PointResult reference = check(runner, setup, 1.5e-9, 2.5e-9, true, "reference");
    const double delay = reference.at("crossing") - 2e-9;
    EXPECT_NEAR(delay, bisected.references.at(0), 0.2 * ps);

    const double limit = 2e-9 + 1.1 * delay;
    const spice::PointResult plus = check(runner, setup, bisected.value + 1 * ps, limit, false, "plus");
    const spice::PointResult minus = check(runner, setup, bisected.value - 1 * ps, limit, false, "minus");
    EXPECT_GE(plus.at("at_limit"), 0.5 * setup.vdd) << "value " << bisected.value;
    EXPECT_GE(plus.at("at_end"), 0.9 * setup.vdd);
    EXPECT_LT(minus.at("at_limit"), 0.5 * setup.vdd) << "value " << bisected.value;
}

// The check deck drives CLK with a pulse whose 50 percent crossings are 1 ns and 1 ns + width
// apart, with ramps of `ramp` seconds. A pulse narrower than its ramps is the triangle that the
// two ramps make, as in the constraint deck.
spice::PointResult pulse_check(spice::Runner& runner, const CornerSetup& setup, double load, double ramp,
                               double width, double limit, bool crossing, const std::string& name)
{
    const double lead = 1e-9, trail = lead + width, vdd = setup.vdd;
    std::vector<std::string> corners = {"0 0", fmt::format("{} 0", spice_number(lead - ramp / 2))};
    if (width >= ramp) {
        corners.push_back(fmt::format("{} {}", spice_number(lead + ramp / 2), spice_number(vdd)));
        corners.push_back(fmt::format("{} {}", spice_number(trail - ramp / 2), spice_number(vdd)));
    } else {
        const double peak = vdd * (0.5 + width / (2 * ramp));
        corners.push_back(fmt::format("{} {}", spice_number(lead + width / 2), spice_number(peak)));
    }
    corners.push_back(fmt::format("{} 0", spice_number(trail + ramp / 2)));
    std::string clock_corners;
    for (const std::string& corner : corners)
        clock_corners += (clock_corners.empty() ? "" : " ") + corner;

    std::map<std::string, std::string> fields;
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["vdd"] = spice_number(vdd);
    fields["clock_corners"] = clock_corners;
    fields["load"] = spice_number(load);
    fields["step"] = "1p";
    fields["stop"] = "3n";
    fields["lead"] = spice_number(lead);
    fields["limit"] = spice_number(limit);
    fields["end"] = "2.9n";
    fields["crossing_measure"] = crossing ? fmt::format("meas tran crossing when v(gclk)={} rise=1",
                                                        spice_number(0.5 * vdd))
                                          : "* no crossing is measured";
    spice::RunRequest request;
    request.name = name;
    request.deck_text =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "tests/cases/lgcp_pulse_check.sp.in").render(fields);
    request.measures = {"early", "top"};
    if (crossing)
        request.measures.push_back("crossing");
    request.points = 1;
    return runner.run({request}).at(0).points.at(0);
}

TEST(KitConstraint, HighPulseOfTheClockGateHoldsInAPlainDeck) {
    const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
    const CornerSetup setup = corner_setup(kit, kit::find_corner("typ"));
    const kit::Thresholds& t = setup.header.thresholds;
    ASSERT_DOUBLE_EQ(t.slew_lower_rise, 0.2);
    ASSERT_DOUBLE_EQ(t.slew_upper_rise, 0.8);
    ASSERT_DOUBLE_EQ(t.slew_lower_fall, 0.2);
    ASSERT_DOUBLE_EQ(t.slew_upper_fall, 0.8);
    ASSERT_DOUBLE_EQ(t.slew_derate, 1.0);
    ASSERT_DOUBLE_EQ(t.input_rise, 0.5);
    ASSERT_DOUBLE_EQ(t.input_fall, 0.5);
    ASSERT_DOUBLE_EQ(t.output_rise, 0.5);

    // bisection at a CLK slew of 60 ps, a 100 ps ramp on both edges
    const liberty::Group library = liberty::parse_file(kit.cell_liberty(setup.corner).string());
    const KitCellTiming timing = read_kit_cell_timing(library, "sg13g2_lgcp_1", setup.header.time_unit,
                                                      setup.header.capacitance_unit);
    const ConstraintCase c = constraint_case("sg13g2_lgcp_1", "CLK", "CLK", "min_pulse_width", "rise_constraint");
    ASSERT_EQ(c.rule, Rule::pulse_height);
    const ConstraintMethod method;
    DeckSetup deck;
    deck.setup = &setup;
    deck.method = &method;
    deck.sequence = &c;
    deck.subckt_pins = read_subckt_pins(kit.cell_spice(), c.cell);
    deck.loads = timing.first_loads;
    deck.prep_slew = 18.6 * ps;
    DeckPoint point;
    point.constrained_slew = 60 * ps;
    point.related_slew = 60 * ps;
    point.seed = 100 * ps;
    point.seed_given = true;
    point.step = method.transient.fine_step;

    TempFolder runs, cache;
    spice::Runner runner(kit, runs.path(), cache.path(), 2);
    spice::RunRequest request;
    request.name = "bisection";
    request.deck_text =
        render_constraint_deck(fs::path(CIBANK_SOURCE_DIR) / "decks", deck, DeckMode::bisection, {point}, {});
    request.measures = constraint_deck_measures(c, DeckMode::bisection);
    request.points = 1;
    const BisectionPoint bisected = read_bisection_point(c, runner.run({request}).at(0).points.at(0));

    // reference with the trailing edge at 2.5 ns
    const double ramp = 100 * ps, load = timing.first_loads.at("GCLK");
    const spice::PointResult reference = pulse_check(runner, setup, load, ramp, 1.5e-9, 2.5e-9, true, "reference");
    const double delay = reference.at("crossing") - 1e-9;
    EXPECT_NEAR(delay, bisected.references.at(0), 0.2 * ps);

    const double limit = 1e-9 + 1.1 * delay;
    const spice::PointResult plus = pulse_check(runner, setup, load, ramp, bisected.value + 1 * ps, limit, false, "plus");
    const spice::PointResult minus = pulse_check(runner, setup, load, ramp, bisected.value - 1 * ps, limit, false, "minus");
    EXPECT_GE(plus.at("early"), 0.5 * setup.vdd) << "value " << bisected.value;
    EXPECT_GE(plus.at("top"), 0.9 * setup.vdd) << "value " << bisected.value;
    EXPECT_TRUE(minus.at("early") < 0.5 * setup.vdd || minus.at("top") < 0.9 * setup.vdd)
        << "value " << bisected.value << ", early " << minus.at("early") << " V, top " << minus.at("top") << " V";
}

// One GATE hold point of sg13g2_lgcp_1 in a plain deck: CLK's 50 percent crossing at 3 ns with the
// ramp of `clock_slew`, GATE's `separation` after it with the ramp of `gate_slew` (a negative
// separation puts GATE's crossing before CLK's), GCLK into the first load of the kit's index and
// read to 5 ns after CLK's edge. `rises` is GATE's direction.
struct HoldCheck {
    double peak = 0, at_limit = 0, least = 0, at_end = 0;
    double crossing = 0;                   // GCLK's first rising 50 percent crossing, when asked
};

HoldCheck hold_check(spice::Runner& runner, const CornerSetup& setup, double load, bool rises, double gate_slew,
                     double clock_slew, double separation, double limit, bool crossing, const std::string& name)
{
    const kit::Thresholds& t = setup.header.thresholds;
    const double clock = 3e-9, vdd = setup.vdd;
    const double clock_ramp = clock_slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    const double gate_ramp = gate_slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    const double gate = clock + separation;
    std::map<std::string, std::string> fields;
    fields["mos_section"] = setup.corner.mos_section;
    fields["temperature"] = spice_number(setup.temperature);
    fields["vdd"] = spice_number(vdd);
    fields["gate_from"] = spice_number(rises ? 0 : vdd);
    fields["gate_to"] = spice_number(rises ? vdd : 0);
    fields["gate_start"] = spice_number(gate - gate_ramp / 2);
    fields["gate_end"] = spice_number(gate + gate_ramp / 2);
    fields["clock_start"] = spice_number(clock - clock_ramp / 2);
    fields["clock_end"] = spice_number(clock + clock_ramp / 2);
    fields["load"] = spice_number(load);
    fields["step"] = "1p";
    fields["stop"] = spice_number(clock + 5e-9);
    fields["limit"] = spice_number(limit);
    fields["crossing_measure"] =
        crossing ? fmt::format("meas tran crossing when v(gclk)={} rise=1", spice_number(0.5 * vdd))
                 : "* no crossing is measured";
    spice::RunRequest request;
    request.name = name;
    request.deck_text =
        spice::DeckTemplate::load(fs::path(CIBANK_SOURCE_DIR) / "tests/cases/lgcp_hold_check.sp.in").render(fields);
    request.measures = {"peak", "at_limit", "least", "at_end"};
    if (crossing)
        request.measures.push_back("crossing");
    request.points = 1;
    const spice::PointResult result = runner.run({request}).at(0).points.at(0);
    HoldCheck check{result.at("peak"), result.at("at_limit"), result.at("least"), result.at("at_end")};
    if (crossing)
        check.crossing = result.at("crossing") - clock;
    return check;
}

// A constraint table of our committed library at one point, in seconds
double library_constraint(const CornerSetup& setup, const fs::path& liberty, const std::string& cell,
                          const std::string& pin, const std::string& timing_type, const std::string& table,
                          double constrained_slew, double related_slew)
{
    const liberty::Group library = liberty::parse_file(liberty.string());
    const liberty::Group* group = library.find_group("cell", cell);
    group = group ? group->find_group("pin", pin) : nullptr;
    if (!group)
        throw std::runtime_error(fmt::format("{} has no pin {} of {}", liberty.string(), pin, cell));
    for (const liberty::Group* timing : group->find_groups("timing")) {
        if (timing->simple_value("timing_type") != timing_type)
            continue;
        for (const liberty::Group* values : timing->find_groups(table)) {
            auto numbers = [&](const std::string& name, double unit) {
                std::vector<double> list;
                for (const liberty::Value& row : values->find_attribute(name)->values)
                    for (double value : liberty::number_list(row.text))
                        list.push_back(value * unit);
                return list;
            };
            Table2D t;
            t.index_1 = numbers("index_1", setup.header.time_unit);
            t.index_2 = numbers("index_2", setup.header.time_unit);
            t.values = numbers("values", setup.header.time_unit);
            return t.interpolate(constrained_slew, related_slew);
        }
    }
    throw std::runtime_error(fmt::format("{} has no {} {} on {}/{}", liberty.string(), timing_type, table, cell, pin));
}

// The clock gate's GATE hold at slow GATE edges, judged to 5 ns after CLK's edge, as a pair at the
// committed table value plus and minus the 5 ps bound: the safe side must pass and the unsafe side
// fail. Where GATE rises GCLK must stay under 10 percent of the supply (the glitch rule); where it
// falls GCLK must pass half the supply by its push-out limit, stay past it and end within 10
// percent of the supply (the push-out rule). Judged only through the window of two reference
// delays after the later edge, the slow corner's rise table let a whole GCLK pulse start after
// that window (at -453.3 ps, GCLK crossed half the supply 284 ps after CLK's edge).
TEST(KitConstraint, HoldOfTheClockGateHoldsToTheEndOfALongRun) {
    const double bound = 5 * ps;
    struct Case {
        const char* corner;
        const char* table;
        double gate_slew, clock_slew;
    };
    for (const Case& point : {Case{"slow", "rise_constraint", 1.7e-9, 60 * ps}, Case{"slow", "fall_constraint", 1.7e-9, 60 * ps},
                              Case{"typ", "rise_constraint", 1.7e-9, 60 * ps}}) {
        const kit::Kit kit = kit::Kit::open("ihp-sg13g2");
        const CornerSetup setup = corner_setup(kit, kit::find_corner(point.corner));
        const fs::path liberty = fs::path(CIBANK_SOURCE_DIR) / "lib" / fmt::format("sg13g2_cibank_{}.lib", point.corner);
        const double value = library_constraint(setup, liberty, "sg13g2_lgcp_1", "GATE", "hold_rising", point.table,
                                                point.gate_slew, point.clock_slew);
        const liberty::Group library = liberty::parse_file(kit.cell_liberty(setup.corner).string());
        const double load = read_kit_cell_timing(library, "sg13g2_lgcp_1", setup.header.time_unit,
                                                 setup.header.capacitance_unit)
                                .first_loads.at("GCLK");
        const bool rises = std::string(point.table) == "rise_constraint";
        TempFolder runs, cache;
        spice::Runner runner(kit, runs.path(), cache.path(), 2);
        const std::string where = fmt::format("{} {} at {:.2f} ps", point.corner, point.table, value / ps);
        // a later GATE edge is the safe side of a hold
        const double safe = value + bound, unsafe = value - bound;
        if (rises) {
            auto peak = [&](double separation, const char* name) {
                const HoldCheck check = hold_check(runner, setup, load, true, point.gate_slew, point.clock_slew,
                                                   separation, 3e-9, false, name);
                std::cout << fmt::format("sg13g2_lgcp_1 GATE hold {}, {} side {:.2f} ps: GCLK peaks at {:.4f} V to 5 "
                                         "ns after CLK\n",
                                         where, name, separation / ps, check.peak);
                return check.peak;
            };
            EXPECT_LT(peak(safe, "safe"), 0.1 * setup.vdd) << where;
            EXPECT_GE(peak(unsafe, "unsafe"), 0.1 * setup.vdd) << where;
            continue;
        }
        // the reference delay with GATE falling 3 ns after CLK's edge, when the latch is long closed
        const HoldCheck reference = hold_check(runner, setup, load, false, point.gate_slew, point.clock_slew, 3e-9,
                                               3e-9, true, "reference");
        const double limit = 3e-9 + 1.1 * reference.crossing;
        auto passes = [&](double separation, const char* name) {
            const HoldCheck check = hold_check(runner, setup, load, false, point.gate_slew, point.clock_slew, separation,
                                               limit, false, name);
            std::cout << fmt::format("sg13g2_lgcp_1 GATE hold {}, {} side {:.2f} ps: GCLK {:.4f} V at the push-out "
                                     "limit, least {:.4f} V after it, {:.4f} V at 5 ns after CLK\n",
                                     where, name, separation / ps, check.at_limit, check.least, check.at_end);
            return check.at_limit >= 0.5 * setup.vdd && check.least >= 0.5 * setup.vdd && check.at_end >= 0.9 * setup.vdd;
        };
        EXPECT_TRUE(passes(safe, "safe")) << where;
        EXPECT_FALSE(passes(unsafe, "unsafe")) << where;
    }
}

}  // namespace
}  // namespace cibank::charlib
