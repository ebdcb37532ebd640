// Each table starts with an anchor: the column of its seed grid at the least constrained slew,
// bisected in one deck from a seed of 0 with widening brackets, each later point seeded by
// extrapolation from the two before it. The step decision runs at the anchor's first point. The
// grid is then refined by refine() (or refine_1d()), and every new point is seeded by interpolation
// of the points known so far, or by extrapolation along its deck. The anchors and the step
// decisions of a cell's tables run as one batch each, so that the runner has work for every job.
#include "charlib/constraint_characteriser.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include <fmt/format.h>

#include "charlib/constraint_cases.h"
#include "charlib/constraint_deck.h"

namespace cibank::charlib {

namespace {

std::vector<double> with_midpoints(const std::vector<double>& axis)
{
    std::vector<double> result;
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (k > 0)
            result.push_back((axis[k - 1] + axis[k]) / 2);
        result.push_back(axis[k]);
    }
    return result;
}

struct TableJob {
    ConstraintCase sequence;
    KitConstraintTable kit;
    DeckSetup deck;
    bool one_dimensional = false;
    std::map<Point, BisectionPoint> coarse;   // the anchor at the coarse step
    std::map<Point, BisectionPoint> store;    // every point at the chosen step
    double step = 0;
    ConstraintTable result;
    std::size_t serial = 0;
    std::string base;                          // run folder prefix
};

// A one-dimensional table keeps its points as (slew, 0)
DeckPoint deck_point(const TableJob& job, const Point& point, double step)
{
    DeckPoint result;
    result.constrained_slew = point.first;
    result.related_slew = job.one_dimensional ? point.first : point.second;
    result.step = step;
    return result;
}

// Points of one deck share the reference key where they can; the deck's axis is the other coordinate
double key_of(const TableJob& job, const Point& point)
{
    if (job.one_dimensional)
        return 0;
    return job.sequence.trigger_constrained ? point.first : point.second;
}

double axis_of(const TableJob& job, const Point& point)
{
    if (job.one_dimensional)
        return point.first;
    return job.sequence.trigger_constrained ? point.second : point.first;
}


struct PendingDeck {
    TableJob* job = nullptr;
    DeckMode mode = DeckMode::bisection;
    std::vector<Point> points;
    std::vector<DeckPoint> deck_points;
    std::vector<std::pair<double, double>> history;
    std::string tag;
};

std::size_t reference_trials(const ConstraintCase& c, const std::vector<DeckPoint>& points)
{
    std::size_t count = 0;
    for (std::size_t k = 0; k < points.size(); ++k)
        if (k == 0 || reference_key(c, points[k]) != reference_key(c, points[k - 1]))
            ++count;
    return count;
}

}  // namespace

namespace {

class Session {
public:
    Session(const std::filesystem::path& decks_folder, spice::Runner& runner, const std::string& corner,
            std::size_t decks_per_round)
        : decks_folder_(decks_folder), runner_(runner), corner_(corner), decks_per_round_(decks_per_round) {}

    // Renders and runs the decks in one batch; returns the raw points of each
    std::vector<std::vector<spice::PointResult>> run(std::vector<PendingDeck>& decks)
    {
        std::vector<spice::RunRequest> requests;
        for (PendingDeck& deck : decks) {
            spice::RunRequest request;
            request.name = fmt::format("{}.{}.{}.{}", corner_, deck.job->base, deck.tag, deck.job->serial++);
            request.deck_text = render_constraint_deck(decks_folder_, deck.job->deck, deck.mode, deck.deck_points,
                                                       deck.history);
            request.measures = constraint_deck_measures(deck.job->sequence, deck.mode);
            request.points = deck.deck_points.size();
            requests.push_back(std::move(request));
        }
        const std::vector<spice::RunResult> results = runner_.run(requests);

        std::vector<std::vector<spice::PointResult>> points;
        for (std::size_t d = 0; d < decks.size(); ++d) {
            ConstraintTable& table = decks[d].job->result;
            table.runs += 1;
            table.core_seconds += results[d].seconds;
            table.trials += reference_trials(decks[d].job->sequence, decks[d].deck_points);
            points.push_back(results[d].points);
        }
        return points;
    }

    // Bisects every point of the job that is not known yet
    void bisect(std::vector<std::pair<TableJob*, std::vector<Point>>> wanted, const std::string& tag,
                std::size_t points_per_deck)
    {
        std::size_t total = 0;
        for (auto& [job, points] : wanted) {
            std::sort(points.begin(), points.end());
            points.erase(std::unique(points.begin(), points.end()), points.end());
            points.erase(std::remove_if(points.begin(), points.end(),
                                        [&, job = job](const Point& p) { return job->store.count(p) != 0; }),
                         points.end());
            total += points.size();
        }
        if (total == 0)
            return;
        // the deck size follows from the method alone, because seeds run along a deck and the
        // deck text is part of the cache key
        const std::size_t spread = std::max<std::size_t>(1, decks_per_round_);
        const std::size_t chunk = std::clamp<std::size_t>((total + spread - 1) / spread, 1, points_per_deck);

        std::vector<PendingDeck> decks;
        for (auto& [job, points] : wanted) {
            std::map<double, std::vector<Point>> groups;
            for (const Point& point : points)
                groups[key_of(*job, point)].push_back(point);
            for (auto& [key, group] : groups) {
                std::sort(group.begin(), group.end(), [&, job = job](const Point& a, const Point& b) {
                    return axis_of(*job, a) < axis_of(*job, b);
                });
                for (std::size_t first = 0; first < group.size(); first += chunk) {
                    PendingDeck deck;
                    deck.job = job;
                    deck.mode = DeckMode::bisection;
                    deck.tag = tag;
                    deck.points.assign(group.begin() + static_cast<std::ptrdiff_t>(first),
                                       group.begin() + static_cast<std::ptrdiff_t>(std::min(group.size(), first + chunk)));
                    seed(*job, deck);
                    decks.push_back(std::move(deck));
                }
            }
        }

        const auto raw = run(decks);
        for (std::size_t d = 0; d < decks.size(); ++d) {
            TableJob& job = *decks[d].job;
            for (std::size_t k = 0; k < decks[d].points.size(); ++k) {
                const BisectionPoint point = read_bisection_point(job.sequence, raw[d].at(k));
                job.result.trials += point.trials;
                job.result.aborted_trials += point.aborts;
                job.store[decks[d].points[k]] = point;
            }
        }
    }

private:
    // Seeds from the coarse anchor at the same point, else by interpolation of the known points;
    // the first point without one takes its history along the deck's axis, or the nearest known point
    void seed(const TableJob& job, PendingDeck& deck)
    {
        for (const Point& point : deck.points) {
            DeckPoint deck_point_value = deck_point(job, point, job.step);
            deck_point_value.axis = axis_of(job, point);
            double value = 0;
            const auto coarse = job.coarse.find(point);
            if (job.step != job.deck.method->transient.coarse_step && coarse != job.coarse.end()) {
                deck_point_value.seed = coarse->second.value;
                deck_point_value.seed_given = true;
            } else if (interpolated_seed(job.store, point, value)) {
                deck_point_value.seed = value;
                deck_point_value.seed_given = true;
            }
            deck.deck_points.push_back(deck_point_value);
        }
        if (deck.deck_points.front().seed_given)
            return;

        const Point& first = deck.points.front();
        std::vector<std::pair<double, double>> line;
        for (const auto& [point, result] : job.store)
            if (key_of(job, point) == key_of(job, first) && axis_of(job, point) < axis_of(job, first))
                line.emplace_back(axis_of(job, point), result.value);
        std::sort(line.begin(), line.end());
        if (!line.empty()) {
            deck.history.assign(line.end() - static_cast<std::ptrdiff_t>(std::min<std::size_t>(2, line.size())),
                                line.end());
            return;
        }

        double best = std::numeric_limits<double>::infinity();
        for (const auto* known : {&job.store, &job.coarse}) {
            for (const auto& [point, result] : *known) {
                const double distance = std::hypot(point.first - first.first, point.second - first.second);
                if (distance < best) {
                    best = distance;
                    deck.deck_points.front().seed = result.value;
                    deck.deck_points.front().seed_given = true;
                }
            }
        }
        if (!deck.deck_points.front().seed_given)
            throw Error(fmt::format("{}: no seed for the point at {} s, {} s", job.sequence.name(), first.first,
                                    first.second));
    }

    const std::filesystem::path& decks_folder_;
    spice::Runner& runner_;
    std::string corner_;
    std::size_t decks_per_round_;
};

std::string folder_name(const std::string& name)
{
    std::string result = name;
    std::replace(result.begin(), result.end(), '/', '.');
    return result;
}

}  // namespace

ConstraintCharacteriser::ConstraintCharacteriser(const kit::Kit& kit, CornerSetup setup, spice::Runner& runner,
                                                 std::filesystem::path decks_folder, ConstraintMethod method)
    : kit_(kit), setup_(std::move(setup)), runner_(runner), decks_folder_(std::move(decks_folder)),
      method_(std::move(method))
{
}

const liberty::Group& ConstraintCharacteriser::kit_library()
{
    if (!library_)
        library_ = std::make_unique<liberty::Group>(liberty::parse_file(kit_.cell_liberty(setup_.corner).string()));
    return *library_;
}

std::vector<ConstraintResult> ConstraintCharacteriser::characterise(const std::string& cell)
{
    return characterise(cell, {});
}

std::vector<ConstraintResult> ConstraintCharacteriser::characterise(const std::string& cell,
                                                                    const std::set<std::string>& tables)
{
    const TransientSettings& transient = method_.transient;
    if (!(transient.fine_step > 0 && transient.fine_step < transient.coarse_step))
        throw Error(fmt::format("constraint steps {} s and {} s need 0 < fine < coarse", transient.coarse_step,
                                transient.fine_step));

    const KitCellTiming timing =
        read_kit_cell_timing(kit_library(), cell, setup_.header.time_unit, setup_.header.capacitance_unit);
    const std::vector<std::string> subckt_pins = read_subckt_pins(kit_.cell_spice(), cell);

    // one job a table, in the kit's order
    std::vector<TableJob> jobs;
    std::set<std::string> found;
    std::vector<ConstraintResult> results;
    for (const KitConstraintGroup& group : timing.groups) {
        ConstraintResult result;
        result.cell = cell;
        result.pin = group.pin;
        result.related_pin = group.related_pin;
        result.timing_type = group.timing_type;
        for (const KitConstraintTable& table : group.tables) {
            ConstraintCase sequence = constraint_case(cell, group.pin, group.related_pin, group.timing_type, table.name);
            check_case(sequence, timing.inputs);
            if (!tables.empty() && !tables.count(sequence.name()))
                continue;
            found.insert(sequence.name());
            TableJob job;
            job.sequence = std::move(sequence);
            job.kit = table;
            job.one_dimensional = table.index_2.empty();
            job.base = folder_name(job.sequence.name());
            job.result.name = table.name;
            job.result.one_dimensional = job.one_dimensional;
            job.result.rule = rule_name(job.sequence.rule);
            job.result.load = timing.first_loads.at(job.sequence.instances.front().output);
            jobs.push_back(std::move(job));
        }
        results.push_back(result);
    }
    for (const std::string& name : tables)
        if (!found.count(name))
            throw Error(fmt::format("{} is no constraint table of the kit's {}", name, cell));
    for (TableJob& job : jobs) {
        job.deck.setup = &setup_;
        job.deck.method = &method_;
        job.deck.sequence = &job.sequence;
        job.deck.subckt_pins = subckt_pins;
        job.deck.loads = timing.first_loads;
        job.deck.prep_slew = job.kit.index_1.front();
    }

    Session session(decks_folder_, runner_, setup_.corner.name, method_.decks_per_round);

    // anchors at the coarse step, one deck a table
    std::vector<PendingDeck> anchors;
    for (TableJob& job : jobs) {
        PendingDeck deck;
        deck.job = &job;
        deck.tag = "anchor";
        const double x0 = job.kit.index_1.front();
        const std::vector<double> along =
            with_midpoints(job.one_dimensional ? job.kit.index_1 : job.kit.index_2);
        for (double v : along) {
            const Point point = job.one_dimensional ? Point{v, 0.0} : Point{x0, v};
            deck.points.push_back(point);
            DeckPoint deck_point_value = deck_point(job, point, transient.coarse_step);
            deck_point_value.axis = v;
            deck.deck_points.push_back(deck_point_value);
        }
        deck.deck_points.front().seed = 0;
        deck.deck_points.front().seed_given = true;
        anchors.push_back(std::move(deck));
    }
    const auto anchor_raw = session.run(anchors);
    for (std::size_t d = 0; d < anchors.size(); ++d) {
        TableJob& job = *anchors[d].job;
        for (std::size_t k = 0; k < anchors[d].points.size(); ++k) {
            const BisectionPoint point = read_bisection_point(job.sequence, anchor_raw[d].at(k));
            job.result.trials += point.trials;
            job.result.aborted_trials += point.aborts;
            job.coarse[anchors[d].points[k]] = point;
        }
    }

    // step decision at the anchor's first point, coarse trials first
    std::vector<PendingDeck> decisions;
    for (std::size_t j = 0; j < jobs.size(); ++j) {
        TableJob& job = jobs[j];
        const Point first = anchors[j].points.front();
        const double value = job.coarse.at(first).value;
        StepDecision& decision = job.result.step;
        const bool edge = judged_by_crossing(job.sequence.rule);
        decision.instances = job.sequence.instances.size();
        decision.coarse_step = transient.coarse_step;
        decision.fine_step = transient.fine_step;
        decision.bisected_value = value;
        const bool rises = job.sequence.instances.front().output_start == 0;
        const kit::Thresholds& t = setup_.header.thresholds;
        const double level = method_.level_fraction * setup_.vdd;
        decision.crossing_volts = edge ? (rises ? t.output_rise : t.output_fall) * setup_.vdd
                                       : (rises ? level : setup_.vdd - level);
        for (double offset : edge ? method_.push_out_offsets : method_.level_offsets)
            decision.separations.push_back(value + offset);

        PendingDeck deck;
        deck.job = &job;
        deck.mode = DeckMode::fixed;
        deck.tag = "step";
        for (double step : {transient.coarse_step, transient.fine_step}) {
            for (double separation : decision.separations) {
                DeckPoint deck_point_value = deck_point(job, first, step);
                deck_point_value.fixed_separation = separation;
                deck.points.push_back(first);
                deck.deck_points.push_back(deck_point_value);
            }
        }
        decisions.push_back(std::move(deck));
    }
    const auto decision_raw = session.run(decisions);
    for (std::size_t d = 0; d < decisions.size(); ++d) {
        TableJob& job = *decisions[d].job;
        StepDecision& decision = job.result.step;
        const std::size_t count = decision.separations.size();
        for (std::size_t k = 0; k < decisions[d].points.size(); ++k) {
            const FixedPoint point = read_fixed_point(job.sequence, decision_raw[d].at(k));
            job.result.trials += 1;
            job.result.aborted_trials += point.aborts;
            for (double v : point.values)
                (k < count ? decision.coarse_crossings : decision.fine_crossings).push_back(v);
        }
        decide_step(decision, method_.step_move_limit);
        job.step = decision.chosen_step;
        if (job.step == transient.coarse_step)
            job.store = job.coarse;
    }

    // anchors again at the fine step, seeded by the coarse ones
    std::vector<std::pair<TableJob*, std::vector<Point>>> again;
    for (std::size_t d = 0; d < jobs.size(); ++d)
        if (jobs[d].step != transient.coarse_step)
            again.emplace_back(&jobs[d], anchors[d].points);
    session.bisect(again, "anchor_fine", method_.points_per_deck);

    // Bisected values sit on the resolution grid, so a midpoint misses interpolation by a multiple
    // of an eighth of it, and an error of exactly the target must not turn into a miss by
    // rounding. The comparison allows a part in 1e9 of the target for that.
    Target target = method_.target;
    target.absolute *= 1 + 1e-9;

    // refinement, one table at a time so that each round's decks run together
    for (TableJob& job : jobs) {
        std::size_t round = 0;
        ConstraintTable& table = job.result;
        if (job.one_dimensional) {
            Simulator1D simulate = [&](const std::vector<double>& slews) {
                std::vector<Point> points;
                for (double slew : slews)
                    points.push_back({slew, 0.0});
                session.bisect({{&job, points}}, fmt::format("round{}", round++), method_.points_per_deck);
                std::vector<double> values;
                for (const Point& point : points)
                    values.push_back(job.store.at(point).value);
                return values;
            };
            const RefinedTable1D refined = refine_1d(job.kit.index_1, simulate, target, method_.axis_cap);
            table.pulse = refined.table;
            if (refined.miss)
                table.misses.push_back(table.name);
            table.worst_midpoint_error = refined.worst_midpoint_error;
            table.worst_midpoint = {refined.worst_midpoint, 0.0};
            table.rounds = refined.rounds;
            table.simulated_points = refined.simulated_points;
        } else {
            Simulator simulate = [&](const std::vector<Point>& points) {
                session.bisect({{&job, points}}, fmt::format("round{}", round++), method_.points_per_deck);
                std::vector<Sample> samples;
                for (const Point& point : points)
                    samples.push_back({{table.name, job.store.at(point).value}});
                return samples;
            };
            const RefinedGrid refined = refine(job.kit.index_1, job.kit.index_2, simulate,
                                               {{table.name, target}}, method_.axis_cap);
            table.table = refined.tables.at(table.name);
            table.misses = refined.misses;
            table.worst_midpoint_error = refined.worst_midpoint_error;
            table.worst_midpoint = refined.worst_midpoint;
            table.rounds = refined.rounds;
            table.simulated_points = refined.simulated_points;
        }
    }

    // tables back into their timing groups
    std::vector<ConstraintResult> written;
    for (ConstraintResult& result : results) {
        for (const TableJob& job : jobs)
            if (job.sequence.pin == result.pin && job.sequence.related_pin == result.related_pin &&
                job.sequence.timing_type == result.timing_type)
                result.tables.push_back(job.result);
        if (!result.tables.empty())
            written.push_back(result);
    }
    return written;
}

bool interpolated_seed(const std::map<Point, BisectionPoint>& store, const Point& point, double& seed)
{
    std::set<double> xs, ys;
    for (const auto& entry : store) {
        xs.insert(entry.first.first);
        ys.insert(entry.first.second);
    }
    auto bracket = [](const std::set<double>& values, double v, double& low, double& high) {
        auto above = values.lower_bound(v);
        if (above == values.end())
            return false;
        high = *above;
        if (*above == v) {
            low = v;
            return true;
        }
        if (above == values.begin())
            return false;
        low = *std::prev(above);
        return true;
    };
    double x0, x1, y0, y1;
    if (!bracket(xs, point.first, x0, x1) || !bracket(ys, point.second, y0, y1))
        return false;
    for (const Point& corner : {Point{x0, y0}, Point{x1, y0}, Point{x0, y1}, Point{x1, y1}})
        if (!store.count(corner))
            return false;
    const double tx = x1 > x0 ? (point.first - x0) / (x1 - x0) : 0;
    const double ty = y1 > y0 ? (point.second - y0) / (y1 - y0) : 0;
    seed = (1 - tx) * (1 - ty) * store.at({x0, y0}).value + tx * (1 - ty) * store.at({x1, y0}).value +
           (1 - tx) * ty * store.at({x0, y1}).value + tx * ty * store.at({x1, y1}).value;
    return true;
}

}  // namespace cibank::charlib
