// A request starts as a table of the cell library does: an anchor along one axis at the coarse
// step from a seed of 0, the step decision at its first point, and the anchor again at the fine
// step when the decision asks for it. Later points are seeded by interpolation of the points
// known so far, else by extrapolation along their deck.
#include "macro/constraints.h"

#include "charlib/constraint_characteriser.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <condition_variable>
#include <exception>
#include <limits>
#include <mutex>
#include <set>
#include <thread>

#include <fmt/format.h>

namespace cibank::macro {

using charlib::BisectionPoint;
using charlib::ConstraintCase;
using charlib::DeckMode;
using charlib::DeckPoint;
using charlib::DeckSetup;
using charlib::Point;

namespace {

double in_ps(double seconds) { return seconds * 1e12; }

// A bisected value sits on its resolution grid, so a difference of exactly the limit must not
// become a miss by rounding; the comparisons allow a part in 1e9 of the limit for that
constexpr double rounding_slack = 1e-9;

void check_slews(const std::vector<double>& axis, const std::string& what)
{
    if (axis.size() < 2)
        throw Error(fmt::format("{} has {} points, it needs at least two", what, axis.size()));
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]) || !(axis[k] > 0))
            throw Error(fmt::format("{} holds {} s, every slew must be finite and positive", what, axis[k]));
        if (k > 0 && !(axis[k - 1] < axis[k]))
            throw Error(fmt::format("{} is not strictly increasing at point {} ({:g} ps then {:g} ps)", what, k,
                                    in_ps(axis[k - 1]), in_ps(axis[k])));
    }
}

void check_slew(double slew, const std::string& what)
{
    if (!std::isfinite(slew) || !(slew > 0))
        throw Error(fmt::format("{} is {} s, it must be finite and positive", what, slew));
}

void check_clock_range(double clock_low, double clock_high, const std::string& where)
{
    check_slew(clock_low, where + "clock_low");
    check_slew(clock_high, where + "clock_high");
    if (clock_low > clock_high)
        throw Error(fmt::format("{}clock_low {:g} ps is above clock_high {:g} ps", where, in_ps(clock_low),
                                in_ps(clock_high)));
}

bool one_clock(double clock_low, double clock_high) { return !(clock_high - clock_low > one_clock_slew); }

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

std::string folder_name(const std::string& name)
{
    std::string result = name;
    std::replace(result.begin(), result.end(), '/', '.');
    return result;
}

}  // namespace

double AlongData::value(double data_slew, double clock_slew) const
{
    const std::size_t n = data_slews.size();
    if (n < 2 || low_values.size() != n || high_values.size() != n)
        throw Error(fmt::format("a table of {} data slews holds {} low and {} high values", n, low_values.size(),
                                high_values.size()));
    if (!(data_slew >= data_slews.front() && data_slew <= data_slews.back()))
        throw Error(fmt::format("data slew {:g} ps is outside the axis [{:g}, {:g}] ps", in_ps(data_slew),
                                in_ps(data_slews.front()), in_ps(data_slews.back())));
    const charlib::Table1D low{data_slews, low_values};
    const double at_low = low.interpolate(data_slew);
    if (one_clock(clock_low, clock_high)) {
        if (!(std::fabs(clock_slew - clock_low) <= one_clock_slew))
            throw Error(fmt::format("clock slew {:g} ps is not the table's one clock slew {:g} ps", in_ps(clock_slew),
                                    in_ps(clock_low)));
        return at_low;
    }
    if (!(clock_slew >= clock_low && clock_slew <= clock_high))
        throw Error(fmt::format("clock slew {:g} ps is outside the range [{:g}, {:g}] ps", in_ps(clock_slew),
                                in_ps(clock_low), in_ps(clock_high)));
    const charlib::Table1D high{data_slews, high_values};
    // t is exactly 0 or 1 at the ends, which makes them exact
    const double t = (clock_slew - clock_low) / (clock_high - clock_low);
    return (1 - t) * at_low + t * high.interpolate(data_slew);
}

AlongData along_data_rule(std::vector<double> seed_data_slews, double clock_low, double clock_high,
                          const AlongSimulator& simulate, const charlib::Target& target, std::size_t cap,
                          const MiddleCheck& check)
{
    check_slews(seed_data_slews, "the seed data slew axis");
    check_clock_range(clock_low, clock_high, "");
    if (!(check.limit > 0) || !std::isfinite(check.limit))
        throw Error(fmt::format("the middle check's limit {} s is not positive", check.limit));
    if (!simulate)
        throw Error("the data slew rule needs a simulator");

    AlongData result;
    result.clock_low = clock_low;
    result.clock_high = clock_high;
    std::map<Point, double> known;
    std::vector<std::string> misses;

    auto run = [&](const std::vector<Point>& points, bool middle) {
        const std::vector<double> values = simulate(points, middle);
        if (values.size() != points.size())
            throw Error(fmt::format("the simulator returned {} values for {} points", values.size(), points.size()));
        for (std::size_t k = 0; k < points.size(); ++k) {
            if (!std::isfinite(values[k]))
                throw Error(fmt::format("the value at {:g} ps, {:g} ps is not finite", in_ps(points[k].first),
                                        in_ps(points[k].second)));
            if (!middle)
                known[points[k]] = values[k];
        }
        result.simulated_points += points.size();
        return values;
    };
    // Both ends share one data slew axis. Each round simulates the midpoint of every interval not
    // yet judged at each end, and splits every interval whose midpoint is over target at either,
    // so the axis refines in a few rounds and the high end's values cover the low end's axis.
    std::vector<double> clocks = {clock_low};
    if (!one_clock(clock_low, clock_high))
        clocks.push_back(clock_high);
    std::vector<double> axis = seed_data_slews;
    std::sort(axis.begin(), axis.end());
    {
        std::vector<Point> points;
        for (double clock : clocks)
            for (double slew : axis)
                points.push_back({slew, clock});
        run(points, false);
    }
    std::set<std::pair<double, double>> judged;
    double worst_ratio = 0;
    for (;;) {
        std::vector<std::pair<double, double>> open;
        for (std::size_t i = 0; i + 1 < axis.size(); ++i)
            if (!judged.count({axis[i], axis[i + 1]}))
                open.push_back({axis[i], axis[i + 1]});
        if (open.empty())
            break;
        ++result.rounds;
        std::vector<Point> points;
        for (double clock : clocks)
            for (const auto& [a, b] : open)
                points.push_back({(a + b) / 2, clock});
        run(points, false);

        std::vector<double> next = axis;
        worst_ratio = 0;
        for (const auto& [a, b] : open) {
            const double middle = (a + b) / 2;
            double ratio = 0;
            double at_clock = clocks.front();
            for (double clock : clocks) {
                const double simulated = known.at({middle, clock});
                const double interpolated = (known.at({a, clock}) + known.at({b, clock})) / 2;
                const double allowed = std::max(target.relative * std::fabs(simulated), target.absolute);
                const double r = std::fabs(simulated - interpolated) / allowed;
                if (r > ratio) {
                    ratio = r;
                    at_clock = clock;
                }
            }
            judged.insert({a, b});
            worst_ratio = std::max(worst_ratio, ratio);
            if (ratio > 1 && next.size() < cap)
                next.push_back(middle);
            else if (ratio > 1)
                misses.push_back(fmt::format("the data slew axis at a clock slew of {:.3f} ps ends at {} points with "
                                             "its midpoint at {:.3f} ps {:.3f} times the target",
                                             in_ps(at_clock), next.size(), in_ps(middle), ratio));
        }
        std::sort(next.begin(), next.end());
        axis = next;
        result.worst_midpoint_error = worst_ratio;
    }

    result.data_slews = axis;
    result.clock_middle = clock_low;
    for (double slew : axis)
        result.low_values.push_back(known.at({slew, clock_low}));
    if (clocks.size() == 1) {
        result.high_values = result.low_values;
    } else {
        for (double slew : axis)
            result.high_values.push_back(known.at({slew, clock_high}));

        // middle check
        result.clock_middle = (clock_low + clock_high) / 2;
        std::vector<Point> middle;
        for (double slew : result.data_slews)
            middle.push_back({slew, result.clock_middle});
        result.middle_values = run(middle, true);
        double worst = -1;
        for (std::size_t k = 0; k < middle.size(); ++k) {
            const double error =
                std::fabs(result.middle_values[k] - result.value(result.data_slews[k], result.clock_middle));
            if (error > worst) {
                worst = error;
                result.worst_middle_data_slew = result.data_slews[k];
            }
        }
        result.worst_middle_error = worst;
        if (worst > check.limit * (1 + rounding_slack))
            misses.push_back(fmt::format("at the middle clock slew of {:.3f} ps the bisection differs from the "
                                         "interpolation of the ends by {:.3f} ps at a data slew of {:.3f} ps, over "
                                         "the limit of {:g} ps",
                                         in_ps(result.clock_middle), in_ps(worst),
                                         in_ps(result.worst_middle_data_slew), in_ps(check.limit)));
    }

    result.miss = !misses.empty();
    for (const std::string& text : misses)
        result.miss_text += (result.miss_text.empty() ? "" : "; ") + text;
    return result;
}

namespace {

// lockstep

struct Stopped {};

class Lockstep {
public:
    explicit Lockstep(std::size_t tasks) : slots_(tasks) {}

    class Handle : public Exchange {
    public:
        Handle(Lockstep& owner, std::size_t slot) : owner_(owner), slot_(slot) {}
        std::vector<spice::RunResult> run(std::vector<spice::RunRequest> requests) override
        {
            return owner_.exchange(slot_, std::move(requests));
        }

    private:
        Lockstep& owner_;
        std::size_t slot_;
    };

    void run(const std::vector<std::function<void(Exchange&)>>& tasks, const Serve& serve)
    {
        std::vector<Handle> handles;
        for (std::size_t k = 0; k < tasks.size(); ++k)
            handles.emplace_back(*this, k);
        std::vector<std::thread> threads;
        std::exception_ptr failure;
        try {
            for (std::size_t k = 0; k < tasks.size(); ++k)
                threads.emplace_back([&, k] { work(k, tasks[k], handles[k]); });
            failure = serve_rounds(serve);
        } catch (...) {
            failure = std::current_exception();
            stop();
        }
        for (std::thread& thread : threads)
            thread.join();
        if (failure)
            std::rethrow_exception(failure);
    }

private:
    struct Slot {
        std::vector<spice::RunRequest> posted;
        std::vector<spice::RunResult> results;
        bool waiting = false;
        bool finished = false;
        std::exception_ptr error;
    };

    void work(std::size_t k, const std::function<void(Exchange&)>& task, Exchange& handle)
    {
        std::exception_ptr error;
        try {
            task(handle);
        } catch (const Stopped&) {
        } catch (...) {
            error = std::current_exception();
        }
        std::lock_guard<std::mutex> lock(mutex_);
        slots_[k].error = error;
        slots_[k].finished = true;
        changed_.notify_all();
    }

    std::vector<spice::RunResult> exchange(std::size_t k, std::vector<spice::RunRequest> requests)
    {
        std::unique_lock<std::mutex> lock(mutex_);
        Slot& slot = slots_[k];
        if (stopped_)
            throw Stopped{};
        slot.posted = std::move(requests);
        slot.waiting = true;
        changed_.notify_all();
        changed_.wait(lock, [&] { return !slot.waiting || stopped_; });
        if (slot.waiting)
            throw Stopped{};
        return std::move(slot.results);
    }

    void stop()
    {
        std::lock_guard<std::mutex> lock(mutex_);
        stopped_ = true;
        changed_.notify_all();
    }

    std::exception_ptr serve_rounds(const Serve& serve)
    {
        for (;;) {
            std::vector<std::size_t> served, counts;
            std::vector<spice::RunRequest> requests;
            {
                std::unique_lock<std::mutex> lock(mutex_);
                changed_.wait(lock, [&] {
                    return std::all_of(slots_.begin(), slots_.end(),
                                       [](const Slot& slot) { return slot.finished || slot.waiting; });
                });
                for (const Slot& slot : slots_) {
                    if (slot.finished && slot.error) {
                        stopped_ = true;
                        changed_.notify_all();
                        return slot.error;
                    }
                }
                for (std::size_t k = 0; k < slots_.size(); ++k) {
                    if (!slots_[k].waiting)
                        continue;
                    served.push_back(k);
                    counts.push_back(slots_[k].posted.size());
                    for (spice::RunRequest& request : slots_[k].posted)
                        requests.push_back(std::move(request));
                    slots_[k].posted.clear();
                }
                if (served.empty())
                    return nullptr;
            }

            std::vector<spice::RunResult> results;
            if (!requests.empty()) {
                results = serve(requests);
                if (results.size() != requests.size())
                    throw Error(fmt::format("{} results for {} runs", results.size(), requests.size()));
            }

            std::lock_guard<std::mutex> lock(mutex_);
            std::size_t next = 0;
            for (std::size_t s = 0; s < served.size(); ++s) {
                Slot& slot = slots_[served[s]];
                slot.results.assign(std::make_move_iterator(results.begin() + static_cast<std::ptrdiff_t>(next)),
                                    std::make_move_iterator(results.begin() +
                                                            static_cast<std::ptrdiff_t>(next + counts[s])));
                next += counts[s];
                slot.waiting = false;
            }
            changed_.notify_all();
        }
    }

    std::vector<Slot> slots_;
    std::mutex mutex_;
    std::condition_variable changed_;
    bool stopped_ = false;
};

}  // namespace

void run_in_lockstep(const std::vector<std::function<void(Exchange&)>>& tasks, const Serve& serve)
{
    if (!serve)
        throw Error("the lockstep needs a way to serve its runs");
    Lockstep(tasks.size()).run(tasks, serve);
}

namespace {

// one request on its way through the batch

struct Job {
    ConstraintCase sequence;
    DeckSetup deck;                        // at the method's resolution
    DeckSetup middle_deck;                 // at the middle check's
    std::string base;                      // run-name prefix
    std::string where;                     // for messages: tag and table
    std::string judged_output;
    double judged_load = 0;                // F, near and far of the judged output
    std::size_t serial = 0;
    std::map<Point, BisectionPoint> coarse, store, middle;
    double step = 0;
    charlib::StepDecision decision;
    std::size_t runs = 0, bisections = 0, trials = 0, aborted_trials = 0;
    double core_seconds = 0;
};

struct PendingDeck {
    const DeckSetup* deck = nullptr;
    DeckMode mode = DeckMode::bisection;
    std::vector<Point> points;
    std::vector<DeckPoint> deck_points;
    std::vector<std::pair<double, double>> history;
    std::string phase;
};

// Points of one deck share the reference key where they can; the deck's axis is the other slew
double key_of(const ConstraintCase& c, const Point& point)
{
    return c.trigger_constrained ? point.first : point.second;
}

double axis_of(const ConstraintCase& c, const Point& point)
{
    return c.trigger_constrained ? point.second : point.first;
}


std::size_t reference_trials(const ConstraintCase& c, const std::vector<DeckPoint>& points)
{
    std::size_t count = 0;
    for (std::size_t k = 0; k < points.size(); ++k)
        if (k == 0 || charlib::reference_key(c, points[k]) != charlib::reference_key(c, points[k - 1]))
            ++count;
    return count;
}

class Bisector {
public:
    Bisector(Job& job, Exchange& exchange, const std::filesystem::path& decks_folder,
             const charlib::CornerSetup& setup, const charlib::ConstraintMethod& method)
        : job_(job), exchange_(exchange), decks_folder_(decks_folder), setup_(setup), method_(method)
    {
    }

    // The points at the coarse step in one deck, the first from a seed of 0 and each later one
    // extrapolated from the two before it, then the step decision at the first point
    void anchor(const std::vector<Point>& points)
    {
        const charlib::TransientSettings& transient = method_.transient;
        PendingDeck deck;
        deck.deck = &job_.deck;
        deck.phase = "anchor";
        deck.points = points;
        for (const Point& point : points) {
            DeckPoint deck_point = point_at(point, transient.coarse_step);
            deck_point.axis = axis_of(job_.sequence, point);
            deck.deck_points.push_back(deck_point);
        }
        deck.deck_points.front().seed = 0;
        deck.deck_points.front().seed_given = true;
        std::vector<PendingDeck> decks{deck};
        const auto raw = run(decks);
        for (std::size_t k = 0; k < points.size(); ++k)
            job_.coarse[points[k]] = read(raw[0].at(k));

        decide(points.front());
        if (job_.step == transient.coarse_step)
            job_.store = job_.coarse;
        else
            bisect(points, false, "anchor_fine");
    }

    // Bisects every point not known yet, at the chosen step
    void bisect(std::vector<Point> points, bool middle, const std::string& phase)
    {
        std::map<Point, BisectionPoint>& store = middle ? job_.middle : job_.store;
        std::sort(points.begin(), points.end());
        points.erase(std::unique(points.begin(), points.end()), points.end());
        points.erase(std::remove_if(points.begin(), points.end(), [&](const Point& p) { return store.count(p) != 0; }),
                     points.end());
        if (points.empty())
            return;

        // The split follows from the job's own points alone, because seeds run along a deck and
        // the deck text is part of the cache key. Each reference key takes the fewest decks of at
        // most points_per_deck points, so that few reference trials run.
        const charlib::ConstraintCase& c = job_.sequence;
        std::map<double, std::vector<Point>> groups;
        for (const Point& point : points)
            groups[key_of(c, point)].push_back(point);
        const std::size_t most = std::max<std::size_t>(1, method_.points_per_deck);
        std::vector<PendingDeck> decks;
        for (auto& [key, group] : groups) {
            std::sort(group.begin(), group.end(),
                      [&](const Point& a, const Point& b) { return axis_of(c, a) < axis_of(c, b); });
            const std::size_t count = (group.size() + most - 1) / most;
            const std::size_t chunk = (group.size() + count - 1) / count;
            for (std::size_t first = 0; first < group.size(); first += chunk) {
                PendingDeck deck;
                deck.deck = middle ? &job_.middle_deck : &job_.deck;
                deck.phase = phase;
                deck.points.assign(group.begin() + static_cast<std::ptrdiff_t>(first),
                                   group.begin() + static_cast<std::ptrdiff_t>(std::min(group.size(), first + chunk)));
                seed(deck, middle);
                decks.push_back(std::move(deck));
            }
        }
        const auto raw = run(decks);
        for (std::size_t d = 0; d < decks.size(); ++d)
            for (std::size_t k = 0; k < decks[d].points.size(); ++k)
                store[decks[d].points[k]] = read(raw[d].at(k));
    }

private:
    DeckPoint point_at(const Point& point, double step) const
    {
        DeckPoint result;
        result.constrained_slew = point.first;
        result.related_slew = point.second;
        result.step = step;
        return result;
    }

    BisectionPoint read(const spice::PointResult& raw)
    {
        const BisectionPoint point = charlib::read_bisection_point(job_.sequence, raw);
        job_.bisections += 1;
        job_.trials += point.trials;
        job_.aborted_trials += point.aborts;
        return point;
    }

    std::vector<std::vector<spice::PointResult>> run(std::vector<PendingDeck>& decks)
    {
        std::vector<spice::RunRequest> requests;
        for (const PendingDeck& deck : decks) {
            spice::RunRequest request;
            request.name = fmt::format("{}.{}.{}", job_.base, deck.phase, job_.serial++);
            request.deck_text =
                charlib::render_constraint_deck(decks_folder_, *deck.deck, deck.mode, deck.deck_points, deck.history);
            request.measures = charlib::constraint_deck_measures(job_.sequence, deck.mode);
            request.points = deck.deck_points.size();
            requests.push_back(std::move(request));
        }
        const std::vector<spice::RunResult> results = exchange_.run(std::move(requests));
        if (results.size() != decks.size())
            throw Error(fmt::format("{} results for {} decks", results.size(), decks.size()));
        std::vector<std::vector<spice::PointResult>> points;
        for (std::size_t d = 0; d < decks.size(); ++d) {
            job_.runs += 1;
            job_.core_seconds += results[d].seconds;
            job_.trials += reference_trials(job_.sequence, decks[d].deck_points);
            if (results[d].points.size() != decks[d].deck_points.size())
                throw Error(fmt::format("run {} gave {} points for {}", results[d].name,
                                        results[d].points.size(), decks[d].deck_points.size()));
            points.push_back(results[d].points);
        }
        return points;
    }

    // crossings at three fixed separations around the coarse value, at the coarse and the fine step
    void decide(const Point& first)
    {
        const charlib::TransientSettings& transient = method_.transient;
        charlib::StepDecision& decision = job_.decision;
        const bool edge = charlib::judged_by_crossing(job_.sequence.rule);
        const bool rises = job_.sequence.instances.front().output_start == 0;
        const kit::Thresholds& t = setup_.header.thresholds;
        const double level = method_.level_fraction * setup_.vdd;
        decision.instances = job_.sequence.instances.size();
        decision.coarse_step = transient.coarse_step;
        decision.fine_step = transient.fine_step;
        decision.bisected_value = job_.coarse.at(first).value;
        decision.crossing_volts = edge ? (rises ? t.output_rise : t.output_fall) * setup_.vdd
                                       : (rises ? level : setup_.vdd - level);
        for (double offset : edge ? method_.push_out_offsets : method_.level_offsets)
            decision.separations.push_back(decision.bisected_value + offset);

        PendingDeck deck;
        deck.deck = &job_.deck;
        deck.mode = DeckMode::fixed;
        deck.phase = "step";
        for (double step : {transient.coarse_step, transient.fine_step}) {
            for (double separation : decision.separations) {
                DeckPoint deck_point = point_at(first, step);
                deck_point.fixed_separation = separation;
                deck.points.push_back(first);
                deck.deck_points.push_back(deck_point);
            }
        }
        std::vector<PendingDeck> decks{deck};
        const auto raw = run(decks);
        const std::size_t count = decision.separations.size();
        for (std::size_t k = 0; k < decks[0].points.size(); ++k) {
            const charlib::FixedPoint point = charlib::read_fixed_point(job_.sequence, raw[0].at(k));
            job_.trials += 1;
            job_.aborted_trials += point.aborts;
            for (double v : point.values)
                (k < count ? decision.coarse_crossings : decision.fine_crossings).push_back(v);
        }
        charlib::decide_step(decision, method_.step_move_limit);
        job_.step = decision.chosen_step;
    }

    // Seeds from the coarse anchor at the same point, else by interpolation of the points known at
    // the chosen step; the first point without one takes its history along the deck's axis, or the
    // nearest known point
    void seed(PendingDeck& deck, bool middle)
    {
        const ConstraintCase& c = job_.sequence;
        for (const Point& point : deck.points) {
            DeckPoint deck_point = point_at(point, job_.step);
            deck_point.axis = axis_of(c, point);
            double value = 0;
            const auto coarse = job_.coarse.find(point);
            if (!middle && job_.step != method_.transient.coarse_step && coarse != job_.coarse.end()) {
                deck_point.seed = coarse->second.value;
                deck_point.seed_given = true;
            } else if (charlib::interpolated_seed(job_.store, point, value)) {
                deck_point.seed = value;
                deck_point.seed_given = true;
            }
            deck.deck_points.push_back(deck_point);
        }
        if (deck.deck_points.front().seed_given)
            return;

        const Point& first = deck.points.front();
        const std::map<Point, BisectionPoint>& line_store = middle ? job_.middle : job_.store;
        std::vector<std::pair<double, double>> line;
        for (const auto& [point, result] : line_store)
            if (key_of(c, point) == key_of(c, first) && axis_of(c, point) < axis_of(c, first))
                line.emplace_back(axis_of(c, point), result.value);
        std::sort(line.begin(), line.end());
        if (!line.empty()) {
            deck.history.assign(line.end() - static_cast<std::ptrdiff_t>(std::min<std::size_t>(2, line.size())),
                                line.end());
            return;
        }

        double best = std::numeric_limits<double>::infinity();
        for (const auto* known : {&job_.store, &job_.coarse}) {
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
            throw Error(fmt::format("no seed for the point at {:g} ps, {:g} ps", in_ps(first.first), in_ps(first.second)));
    }

    Job& job_;
    Exchange& exchange_;
    const std::filesystem::path& decks_folder_;
    const charlib::CornerSetup& setup_;
    const charlib::ConstraintMethod& method_;
};

struct TableName {
    std::string cell, pin, related_pin, timing_type, table;
};

TableName split_table_name(const std::string& name, const std::string& where)
{
    std::vector<std::string> parts;
    std::size_t start = 0;
    for (;;) {
        const std::size_t slash = name.find('/', start);
        parts.push_back(name.substr(start, slash == std::string::npos ? std::string::npos : slash - start));
        if (slash == std::string::npos)
            break;
        start = slash + 1;
    }
    const std::size_t dash = parts.size() == 4 ? parts[1].find('-') : std::string::npos;
    if (parts.size() != 4 || dash == std::string::npos ||
        std::any_of(parts.begin(), parts.end(), [](const std::string& part) { return part.empty(); }))
        throw Error(fmt::format("{}table name '{}' is not cell/pin-related_pin/timing_type/table", where, name));
    return {parts[0], parts[1].substr(0, dash), parts[1].substr(dash + 1), parts[2], parts[3]};
}

void check_tag(const std::string& tag)
{
    const bool plain = !tag.empty() && std::all_of(tag.begin(), tag.end(), [](unsigned char c) {
        return std::isalnum(c) || c == '_' || c == '.' || c == '-';
    });
    if (!plain || tag.front() == '.')
        throw Error(fmt::format("tag '{}' is no run-name prefix: it needs letters, digits, '_', '.' or '-' and must "
                                "not start with '.'", tag));
}

}  // namespace

MacroConstraints::MacroConstraints(const kit::Kit& kit, charlib::CornerSetup setup, spice::Runner& runner,
                                   std::filesystem::path decks_folder, charlib::ConstraintMethod method,
                                   MiddleCheck check)
    : kit_(kit), setup_(std::move(setup)), runner_(runner), decks_folder_(std::move(decks_folder)),
      method_(std::move(method)), check_(check)
{
    const charlib::TransientSettings& transient = method_.transient;
    if (!(transient.fine_step > 0 && transient.fine_step < transient.coarse_step))
        throw Error(fmt::format("constraint steps {} s and {} s need 0 < fine < coarse", transient.coarse_step,
                                transient.fine_step));
    if (!(check_.resolution > 0) || !(check_.bracket >= check_.resolution) || !(check_.limit > 0) ||
        !std::isfinite(check_.bracket) || !std::isfinite(check_.limit))
        throw Error(fmt::format("middle check of resolution {} s, bracket {} s and limit {} s; each must be positive "
                                "and the bracket at least the resolution", check_.resolution, check_.bracket,
                                check_.limit));
    middle_method_ = method_;
    middle_method_.resolution = check_.resolution;
    middle_method_.bracket = check_.bracket;
}

const MacroConstraints::CellData& MacroConstraints::cell_data(const std::string& cell, const std::string& where)
{
    const auto found = cells_.find(cell);
    if (found != cells_.end())
        return found->second;
    if (!library_)
        library_ = std::make_unique<liberty::Group>(liberty::parse_file(kit_.cell_liberty(setup_.corner).string()));
    CellData data;
    try {
        data.timing = charlib::read_kit_cell_timing(*library_, cell, setup_.header.time_unit,
                                                    setup_.header.capacitance_unit);
        data.subckt_pins = charlib::read_subckt_pins(kit_.cell_spice(), cell);
    } catch (const std::exception& error) {
        throw Error(fmt::format("{}{}", where, error.what()));
    }
    return cells_.emplace(cell, std::move(data)).first->second;
}

AlongData MacroConstraints::along_data(const ConstraintRequest& request, std::vector<double> seed_data_slews,
                                       double clock_low, double clock_high)
{
    Batch batch;
    batch.along_data.push_back({request, std::move(seed_data_slews), clock_low, clock_high});
    return run(batch).along_data.at(0);
}

charlib::ConstraintTable MacroConstraints::table_2d(const ConstraintRequest& request, std::vector<double> index_1,
                                                    std::vector<double> index_2)
{
    Batch batch;
    batch.tables.push_back({request, std::move(index_1), std::move(index_2)});
    return run(batch).tables.at(0);
}

PointValue MacroConstraints::point(const ConstraintRequest& request, double constrained_slew, double related_slew)
{
    Batch batch;
    batch.points.push_back({request, constrained_slew, related_slew});
    return run(batch).points.at(0);
}

BatchResult MacroConstraints::run(const Batch& batch)
{
    // every request checked and its job made before the first run
    std::vector<std::unique_ptr<Job>> jobs;
    std::set<std::string> bases;
    auto make_job = [&](const ConstraintRequest& request) -> Job& {
        check_tag(request.tag);
        const std::string where = fmt::format("{} {}: ", request.tag, request.table);
        const TableName name = split_table_name(request.table, where);
        if (name.cell != request.cell)
            throw Error(fmt::format("{}the table belongs to {} and not to {}", where, name.cell, request.cell));
        if (name.timing_type == "min_pulse_width")
            throw Error(fmt::format("{}a pulse width is no per-bit constraint of the macro", where));
        const CellData& cell = cell_data(request.cell, where);

        bool listed = false;
        for (const charlib::KitConstraintGroup& group : cell.timing.groups)
            if (group.pin == name.pin && group.related_pin == name.related_pin && group.timing_type == name.timing_type)
                for (const charlib::KitConstraintTable& table : group.tables)
                    listed = listed || (table.name == name.table && !table.index_2.empty());
        if (!listed)
            throw Error(fmt::format("{}the kit lists no such two-dimensional constraint table for {}", where,
                                    request.cell));

        auto job = std::make_unique<Job>();
        job->where = where.substr(0, where.size() - 2);
        job->base = request.tag + "." + folder_name(request.table);
        if (!bases.insert(job->base).second)
            throw Error(fmt::format("{}the batch holds this tag and table twice", where));
        job->sequence = charlib::constraint_case(name.cell, name.pin, name.related_pin, name.timing_type, name.table);
        charlib::check_case(job->sequence, cell.timing.inputs);

        for (const std::string& output : cell.timing.outputs)
            if (!request.loads.count(output))
                throw Error(fmt::format("{}output {} of {} has no load", where, output, request.cell));
        for (const auto& [pin, pi] : request.loads) {
            if (std::find(cell.timing.outputs.begin(), cell.timing.outputs.end(), pin) == cell.timing.outputs.end())
                throw Error(fmt::format("{}{} is no output of {}", where, pin, request.cell));
            for (double value : {pi.near, pi.resistance, pi.far})
                if (!std::isfinite(value) || value < 0)
                    throw Error(fmt::format("{}the pi load of {} holds {}, every part must be finite and not negative",
                                            where, pin, value));
            if (!(pi.near + pi.far > 0))
                throw Error(fmt::format("{}the pi load of {} has no capacitance", where, pin));
        }
        job->judged_output = job->sequence.instances.front().output;
        const PiLoad& judged = request.loads.at(job->judged_output);
        job->judged_load = judged.near + judged.far;

        // power-up edges at the kit's fastest constrained slew, as the cell library's decks
        double prep_slew = 0;
        for (const charlib::KitConstraintGroup& group : cell.timing.groups)
            if (group.pin == name.pin && group.related_pin == name.related_pin && group.timing_type == name.timing_type)
                for (const charlib::KitConstraintTable& table : group.tables)
                    if (table.name == name.table)
                        prep_slew = table.index_1.front();

        jobs.push_back(std::move(job));
        Job& made = *jobs.back();
        made.deck.setup = &setup_;
        made.deck.method = &method_;
        made.deck.sequence = &made.sequence;
        made.deck.subckt_pins = cell.subckt_pins;
        made.deck.pi_loads = request.loads;
        made.deck.prep_slew = prep_slew;
        made.middle_deck = made.deck;
        made.middle_deck.method = &middle_method_;
        return made;
    };

    std::vector<Job*> along_jobs, table_jobs, point_jobs;
    for (const AlongDataJob& along : batch.along_data) {
        Job& job = make_job(along.request);
        const std::string where = job.where + ": ";
        check_slews(along.seed_data_slews, where + "the seed data slew axis");
        check_clock_range(along.clock_low, along.clock_high, where);
        if (along.seed_data_slews.size() > method_.axis_cap)
            throw Error(fmt::format("{}the seed of {} data slews is above the cap of {}", where,
                                    along.seed_data_slews.size(), method_.axis_cap));
        along_jobs.push_back(&job);
    }
    for (const Table2DJob& table : batch.tables) {
        Job& job = make_job(table.request);
        const std::string where = job.where + ": ";
        check_slews(table.index_1, where + "index_1");
        check_slews(table.index_2, where + "index_2");
        if (std::max(table.index_1.size(), table.index_2.size()) > method_.axis_cap)
            throw Error(fmt::format("{}a seed axis is above the cap of {}", where, method_.axis_cap));
        table_jobs.push_back(&job);
    }
    for (const PointJob& point : batch.points) {
        Job& job = make_job(point.request);
        const std::string where = job.where + ": ";
        check_slew(point.constrained_slew, where + "the constrained slew");
        check_slew(point.related_slew, where + "the related slew");
        point_jobs.push_back(&job);
    }

    // The comparisons of the refinement allow a part in 1e9 of the target, because a bisected
    // value sits on the resolution grid and a midpoint error of exactly the target must stay
    charlib::Target target = method_.target;
    target.absolute *= 1 + rounding_slack;

    BatchResult result;
    result.along_data.resize(along_jobs.size());
    result.tables.resize(table_jobs.size());
    result.points.resize(point_jobs.size());
    std::vector<std::function<void(Exchange&)>> tasks;
    auto guarded = [](Job& job, std::function<void(Exchange&)> body) {
        return [&job, body](Exchange& exchange) {
            try {
                body(exchange);
            } catch (const std::exception& error) {
                throw Error(fmt::format("{}: {}", job.where, error.what()));
            }
        };
    };

    for (std::size_t k = 0; k < along_jobs.size(); ++k) {
        Job& job = *along_jobs[k];
        const AlongDataJob& along = batch.along_data[k];
        AlongData& out = result.along_data[k];
        tasks.push_back(guarded(job, [&, target](Exchange& exchange) {
            Bisector bisector(job, exchange, decks_folder_, setup_, method_);
            std::vector<Point> anchor;
            for (double slew : with_midpoints(along.seed_data_slews))
                anchor.push_back({slew, along.clock_low});
            bisector.anchor(anchor);
            std::size_t round = 0;
            const AlongSimulator simulate = [&](const std::vector<Point>& points, bool middle) {
                bisector.bisect(points, middle, middle ? "middle" : fmt::format("round{}", round++));
                std::vector<double> values;
                for (const Point& point : points)
                    values.push_back((middle ? job.middle : job.store).at(point).value);
                return values;
            };
            out = along_data_rule(along.seed_data_slews, along.clock_low, along.clock_high, simulate, target,
                                  method_.axis_cap, check_);
            out.rule = charlib::rule_name(job.sequence.rule);
            out.step = job.decision;
            out.runs = job.runs;
            out.bisections = job.bisections;
            out.trials = job.trials;
            out.aborted_trials = job.aborted_trials;
            out.core_seconds = job.core_seconds;
        }));
    }

    for (std::size_t k = 0; k < table_jobs.size(); ++k) {
        Job& job = *table_jobs[k];
        const Table2DJob& request = batch.tables[k];
        charlib::ConstraintTable& out = result.tables[k];
        tasks.push_back(guarded(job, [&, target](Exchange& exchange) {
            Bisector bisector(job, exchange, decks_folder_, setup_, method_);
            std::vector<Point> anchor;
            for (double slew : with_midpoints(request.index_2))
                anchor.push_back({request.index_1.front(), slew});
            bisector.anchor(anchor);
            std::size_t round = 0;
            const std::string name = job.sequence.table;
            const charlib::Simulator simulate = [&](const std::vector<Point>& points) {
                bisector.bisect(points, false, fmt::format("round{}", round++));
                std::vector<charlib::Sample> samples;
                for (const Point& point : points)
                    samples.push_back({{name, job.store.at(point).value}});
                return samples;
            };
            const charlib::RefinedGrid refined =
                charlib::refine(request.index_1, request.index_2, simulate, {{name, target}}, method_.axis_cap);
            out.name = name;
            out.table = refined.tables.at(name);
            out.misses = refined.misses;
            out.worst_midpoint_error = refined.worst_midpoint_error;
            out.worst_midpoint = refined.worst_midpoint;
            out.rounds = refined.rounds;
            out.simulated_points = refined.simulated_points;
            out.step = job.decision;
            out.rule = charlib::rule_name(job.sequence.rule);
            out.load = job.judged_load;
            out.runs = job.runs;
            out.trials = job.trials;
            out.aborted_trials = job.aborted_trials;
            out.core_seconds = job.core_seconds;
        }));
    }

    for (std::size_t k = 0; k < point_jobs.size(); ++k) {
        Job& job = *point_jobs[k];
        const PointJob& request = batch.points[k];
        PointValue& out = result.points[k];
        tasks.push_back(guarded(job, [&](Exchange& exchange) {
            Bisector bisector(job, exchange, decks_folder_, setup_, method_);
            const Point point{request.constrained_slew, request.related_slew};
            bisector.anchor({point});
            const BisectionPoint& bisected = job.store.at(point);
            out.value = bisected.value;
            out.references = bisected.references;
            out.rule = charlib::rule_name(job.sequence.rule);
            out.step = job.decision;
            out.runs = job.runs;
            out.bisections = job.bisections;
            out.trials = job.trials;
            out.aborted_trials = job.aborted_trials;
            out.core_seconds = job.core_seconds;
        }));
    }

    run_in_lockstep(tasks, [&](const std::vector<spice::RunRequest>& requests) { return runner_.run(requests); });
    return result;
}

}  // namespace cibank::macro
