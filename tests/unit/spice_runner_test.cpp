// Runner end to end with the kit's inverter and ngspice
#include <gtest/gtest.h>

#include <atomic>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <optional>
#include <string>
#include <thread>

#include <csignal>

#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "expect_error.h"
#include "temp_folder.h"
#include "kit/kit.h"
#include "spice/runner.h"

using namespace cibank;
using namespace cibank::spice;

namespace {

using cibank::test::TempFolder;


// Sets an environment variable for one scope and puts the old value back
class ScopedVariable {
public:
    ScopedVariable(const char* name, const char* value) : name_(name) {
        if (const char* old = std::getenv(name))
            old_ = old;
        if (value)
            ::setenv(name, value, 1);
        else
            ::unsetenv(name);
    }
    ~ScopedVariable() {
        if (old_)
            ::setenv(name_.c_str(), old_->c_str(), 1);
        else
            ::unsetenv(name_.c_str());
    }

private:
    std::string name_;
    std::optional<std::string> old_;
};

void expect_error_containing(const std::function<void()>& action, const std::string& text) {
    cibank::test::expect_error_containing<Error>(action, text);
}

std::size_t count_files(const fs::path& folder) {
    std::size_t count = 0;
    for ([[maybe_unused]] const auto& entry : fs::directory_iterator(folder))
        ++count;
    return count;
}

// Two input slews into sg13g2_inv_1, the delay of a rising input measured each time
std::string inverter_deck(const std::string& cload, const std::string& measure,
                          const std::string& thread_line = "set num_threads=1") {
    return "* sg13g2_inv_1 delay at two input slews\n"
           ".lib cornerMOSlv.lib mos_tt\n"
           ".include sg13g2_stdcell.spice\n"
           ".param slew=100p cload=" + cload + "\n"
           "X1 y a vdd vss sg13g2_inv_1\n"
           "Vdd vdd 0 1.2\n"
           "Vss vss 0 0\n"
           "Va a 0 PWL(0 0 1n 0 '1n+slew' 1.2)\n"
           "C1 y 0 {cload}\n"
           ".control\n" +
           thread_line +
           "\n"
           "let slews = vector(2)\n"
           "compose slews values 18.6p 96.6p\n"
           "let i = 0\n"
           "while i < 2\n"
           "  let s = slews[i]\n"
           "  alterparam slew = $&s\n"
           "  reset\n"
           "  echo cibank_point $&i\n"
           "  tran 1p 4n\n"
           "  " + measure + "\n"
           "  let i = i + 1\n"
           "end\n"
           "echo cibank_done\n"
           ".endc\n"
           ".end\n";
}

const std::string rising_delay =
    "meas tran tpd_r trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1";
const std::string never_triggers =
    "meas tran tpd_r trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1";

RunRequest request(const std::string& name, const std::string& deck) {
    return {name, deck, {"tpd_r"}, 2};
}

}  // namespace

TEST(Runner, RunsInverterAndFindsItInCache) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);
    EXPECT_EQ(runner.jobs(), 2u);
    EXPECT_NE(runner.ngspice_version().find("ngspice"), std::string::npos);

    const std::string deck = inverter_deck("50f", rising_delay);
    const auto first = runner.run({request("inv", deck)});
    ASSERT_EQ(first.size(), 1u);
    EXPECT_EQ(first[0].name, "inv");
    EXPECT_FALSE(first[0].from_cache);
    EXPECT_GT(first[0].seconds, 0.0);
    ASSERT_EQ(first[0].points.size(), 2u);
    const double fast = first[0].points[0].at("tpd_r");
    const double slow = first[0].points[1].at("tpd_r");
    EXPECT_GT(fast, 1e-12);
    EXPECT_LT(fast, 1e-9);
    EXPECT_GT(slow, fast);   // a slower input gives a later output

    const fs::path run_folder = folder.path() / "runs" / "inv";
    EXPECT_TRUE(fs::is_regular_file(run_folder / "deck.sp"));
    EXPECT_TRUE(fs::is_regular_file(run_folder / ".spiceinit"));
    EXPECT_TRUE(fs::is_regular_file(run_folder / "output.txt"));
    EXPECT_EQ(runner.simulated_runs(), 1u);
    EXPECT_EQ(runner.cached_runs(), 0u);
    EXPECT_DOUBLE_EQ(runner.simulated_seconds(), first[0].seconds);
    EXPECT_EQ(count_files(folder.path() / "cache"), 1u);

    const auto second = runner.run({request("inv", deck)});
    ASSERT_EQ(second.size(), 1u);
    EXPECT_TRUE(second[0].from_cache);
    EXPECT_EQ(second[0].seconds, 0.0);
    EXPECT_EQ(second[0].points, first[0].points);
    EXPECT_EQ(runner.simulated_runs(), 1u);
    EXPECT_EQ(runner.cached_runs(), 1u);
}

TEST(Runner, RunsMoreDecksThanJobsInRequestOrder) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);

    const auto results = runner.run({request("heavy", inverter_deck("200f", rising_delay)),
                                     request("light", inverter_deck("10f", rising_delay)),
                                     request("middle", inverter_deck("50f", rising_delay))});
    ASSERT_EQ(results.size(), 3u);
    EXPECT_EQ(results[0].name, "heavy");
    EXPECT_EQ(results[1].name, "light");
    EXPECT_EQ(results[2].name, "middle");
    for (std::size_t point = 0; point < 2; ++point) {
        const double heavy = results[0].points.at(point).at("tpd_r");
        const double light = results[1].points.at(point).at("tpd_r");
        const double middle = results[2].points.at(point).at("tpd_r");
        EXPECT_GT(heavy, middle);
        EXPECT_GT(middle, light);
    }
    EXPECT_EQ(runner.simulated_runs(), 3u);
    EXPECT_DOUBLE_EQ(runner.simulated_seconds(),
                     results[0].seconds + results[1].seconds + results[2].seconds);
}

TEST(Runner, FailedMeasureThrowsNamingDeckAndCachesNothingForIt) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);

    const std::string good = inverter_deck("20f", rising_delay);
    const std::string bad = inverter_deck("20f", never_triggers);
    const fs::path bad_deck = folder.path() / "runs" / "bad" / "deck.sp";
    const fs::path good_deck = folder.path() / "runs" / "good" / "deck.sp";
    try {
        runner.run({request("bad", bad), request("good", good)});
        ADD_FAILURE() << "a deck whose measure cannot trigger did not throw";
    } catch (const Error& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find(bad_deck.string()), std::string::npos) << message;
        EXPECT_NE(message.find("tpd_r"), std::string::npos) << message;
        EXPECT_EQ(message.find(good_deck.string()), std::string::npos) << message;
    }

    // both ran, only the good one is stored
    EXPECT_EQ(runner.simulated_runs(), 2u);
    EXPECT_EQ(count_files(folder.path() / "cache"), 1u);
    const Cache cache(folder.path() / "cache");
    std::vector<PointResult> points;
    EXPECT_FALSE(cache.find(cache_key(bad, runner.ngspice_version(), loaded_files(bad, kit)), points));
    EXPECT_TRUE(cache.find(cache_key(good, runner.ngspice_version(), loaded_files(good, kit)), points));
}

TEST(Runner, NgspiceErrorFailsRun) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);

    std::string deck = inverter_deck("50f", rising_delay);
    deck.replace(deck.find("X1 y a vdd vss sg13g2_inv_1"), 27, "X1 y a vdd vss sg13g2_nosuch");
    expect_error_containing([&] { runner.run({request("unknown", deck)}); },
                            (folder.path() / "runs" / "unknown" / "deck.sp").string());
    EXPECT_EQ(count_files(folder.path() / "cache"), 0u);
}

TEST(Runner, GarbledCacheEntryThrowsNamingIt) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);

    const std::string deck = inverter_deck("50f", rising_delay);
    const Cache cache(folder.path() / "cache");
    const fs::path entry =
        cache.path(cache_key(deck, runner.ngspice_version(), loaded_files(deck, kit)));
    std::ofstream(entry) << "{\"points\": [";
    expect_error_containing([&] { runner.run({request("inv", deck)}); }, entry.string());
    EXPECT_EQ(runner.simulated_runs(), 0u);

    // a whole entry with the wrong point count
    std::ofstream(entry, std::ios::trunc) << "{\"points\": [{\"tpd_r\": 1e-11}]}";
    expect_error_containing([&] { runner.run({request("inv", deck)}); }, "1 points instead of 2");
}

TEST(Runner, RefusesDeckWithoutOneThread) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);

    expect_error_containing(
        [&] { runner.run({request("threads", inverter_deck("50f", rising_delay, "set num_threads=4"))}); },
        "num_threads=1");
    expect_error_containing(
        [&] { runner.run({request("threads", inverter_deck("50f", rising_delay, "* one thread"))}); },
        "num_threads=1");
    EXPECT_EQ(runner.simulated_runs(), 0u);
    EXPECT_FALSE(fs::exists(folder.path() / "runs" / "threads"));
}

TEST(Runner, RejectsBadRequests) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);
    const std::string deck = inverter_deck("50f", rising_delay);

    expect_error_containing([&] { runner.run({request("same", deck), request("same", deck)}); },
                            "twice");
    expect_error_containing([&] { runner.run({request("../up", deck)}); }, "plain folder name");
    expect_error_containing([&] { runner.run({request("", deck)}); }, "plain folder name");
    expect_error_containing([&] { runner.run({RunRequest{"none", deck, {"tpd_r"}, 0}}); },
                            "no points");
    EXPECT_EQ(runner.simulated_runs(), 0u);
}

TEST(Runner, JobsFromEnvironment) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path runs = folder.path() / "runs";
    const fs::path cache = folder.path() / "cache";
    {
        const ScopedVariable jobs("CIBANK_JOBS", "3");
        EXPECT_EQ(Runner(kit, runs, cache, 0).jobs(), 3u);
        EXPECT_EQ(Runner(kit, runs, cache, 2).jobs(), 2u);
    }
    for (const char* text : {"0", "-1", "abc", "2x", "", " 2"}) {
        const ScopedVariable jobs("CIBANK_JOBS", text);
        expect_error_containing([&] { Runner(kit, runs, cache, 0); }, "CIBANK_JOBS");
    }
    {
        const ScopedVariable jobs("CIBANK_JOBS", nullptr);
        EXPECT_EQ(Runner(kit, runs, cache, 0).jobs(), std::thread::hardware_concurrency());
    }
}

// True while the process runs; a zombie or a process that is gone counts as ended
bool process_runs(pid_t pid) {
    std::ifstream stat("/proc/" + std::to_string(pid) + "/stat");
    std::string text;
    if (!std::getline(stat, text))
        return false;
    const auto close = text.rfind(')');
    return close != std::string::npos && close + 2 < text.size() && text[close + 2] != 'Z';
}

TEST(Runner, KilledRunnerLeavesNoNgspiceRunning) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path pid_file = folder.path() / "ngspice.pid";
    // an ngspice that writes its process id and then sleeps far longer than the test waits
    const fs::path fake = folder.path() / "bin" / "ngspice";
    fs::create_directories(fake.parent_path());
    std::ofstream(fake) << "#!/bin/sh\n"
                           "if [ \"$1\" = -v ]; then echo 'ngspice stand-in that sleeps'; exit 0; fi\n"
                           "echo $$ > " << pid_file.string() << ".part\n"
                           "mv " << pid_file.string() << ".part " << pid_file.string() << "\n"
                           "exec sleep 300\n";
    fs::permissions(fake, fs::perms::owner_all);

    const pid_t child = ::fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        ::setenv("PATH", (fake.parent_path().string() + ":/usr/bin:/bin").c_str(), 1);
        try {
            Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 1);
            runner.run({request("sleeper", inverter_deck("10f", rising_delay))});
        } catch (const std::exception& error) {
            std::fprintf(stderr, "runner: %s\n", error.what());
        }
        ::_exit(0);
    }

    // wait for the stand-in by a count of 10 ms polls, then kill the runner's process
    std::size_t polls = 0;
    while (!fs::exists(pid_file) && polls < 1000) {
        ::usleep(10000);
        ++polls;
    }
    pid_t sleeper = 0;
    if (fs::exists(pid_file))
        std::ifstream(pid_file) >> sleeper;
    ::kill(child, SIGKILL);
    int status = 0;
    ::waitpid(child, &status, 0);
    ASSERT_GT(sleeper, 0) << "the stand-in never started";

    polls = 0;
    while (process_runs(sleeper) && polls < 500) {
        ::usleep(10000);
        ++polls;
    }
    const bool left_running = process_runs(sleeper);
    if (left_running)
        ::kill(sleeper, SIGKILL);
    EXPECT_FALSE(left_running) << "ngspice " << sleeper << " still ran after its runner was killed";
}

TEST(Runner, NgspiceThatCannotStartThrows) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    const fs::path runs = folder.path() / "runs";
    const fs::path cache = folder.path() / "cache";
    {
        const ScopedVariable path("PATH", folder.path().c_str());
        expect_error_containing([&] { Runner(kit, runs, cache, 2); }, "ngspice");
    }

    // an ngspice that is no program
    const fs::path garbage = folder.path() / "garbage" / "ngspice";
    fs::create_directories(garbage.parent_path());
    std::ofstream(garbage) << "garbage\n";
    fs::permissions(garbage, fs::perms::owner_all);
    {
        const ScopedVariable path("PATH", garbage.parent_path().c_str());
        expect_error_containing([&] { Runner(kit, runs, cache, 2); }, "cannot start");
    }

    // an ngspice that fails its version query
    const fs::path fake = folder.path() / "bin" / "ngspice";
    fs::create_directories(fake.parent_path());
    std::ofstream(fake) << "#!/bin/sh\nexit 3\n";
    fs::permissions(fake, fs::perms::owner_all);
    {
        const ScopedVariable path("PATH", fake.parent_path().c_str());
        expect_error_containing([&] { Runner(kit, runs, cache, 2); }, "exited with status 3");
    }
}

// progress

TEST(Progress, DueAtEachQuarterAndAtTheEnd) {
    EXPECT_FALSE(progress_due(0, 24, 100));
    EXPECT_TRUE(progress_due(0, 25, 100));
    EXPECT_FALSE(progress_due(25, 49, 100));
    EXPECT_TRUE(progress_due(49, 50, 100));
    EXPECT_TRUE(progress_due(10, 80, 100));   // one call past two shares reports once
    EXPECT_FALSE(progress_due(75, 99, 100));
    EXPECT_TRUE(progress_due(99, 100, 100));
    EXPECT_TRUE(progress_due(0, 3, 3));
    EXPECT_FALSE(progress_due(3, 3, 3));
    EXPECT_FALSE(progress_due(0, 1, 3, 1));
    EXPECT_TRUE(progress_due(0, 3, 3, 1));
}

TEST(Progress, ImpossibleCountsThrow) {
    expect_error_containing([] { progress_due(0, 101, 100); }, "101");
    expect_error_containing([] { progress_due(60, 50, 100); }, "60");
    expect_error_containing([] { progress_due(0, 0, 0); }, "0 points");
    expect_error_containing([] { progress_due(0, 1, 4, 0); }, "0 steps");
}

TEST(Progress, BatchNameDropsTheLastPart) {
    EXPECT_EQ(batch_name("typ.sg13g2_buf_8.A-X.combinational.round2.0"),
              "typ.sg13g2_buf_8.A-X.combinational.round2");
    EXPECT_EQ(batch_name("typ.sg13g2_buf_8.A.capacitance"), "typ.sg13g2_buf_8.A");
    EXPECT_EQ(batch_name("inv"), "inv");
}

TEST(Runner, ReportsProgressWithCachedPoints) {
    const auto kit = kit::Kit::open("ihp-sg13g2");
    const TempFolder folder;
    Runner runner(kit, folder.path() / "runs", folder.path() / "cache", 2);
    std::vector<Progress> reports;
    runner.set_progress([&](const Progress& progress) { reports.push_back(progress); });

    runner.run({request("batch.0", inverter_deck("20f", rising_delay))});
    ASSERT_EQ(reports.size(), 1u);
    EXPECT_EQ(reports[0].batch, "batch");
    EXPECT_EQ(reports[0].points_done, 2u);
    EXPECT_EQ(reports[0].points_total, 2u);
    EXPECT_EQ(reports[0].points_cached, 0u);

    // one deck again from the cache and one new, so the cached share is half
    reports.clear();
    runner.run({request("again.0", inverter_deck("20f", rising_delay)),
                request("again.1", inverter_deck("30f", rising_delay))});
    ASSERT_FALSE(reports.empty());
    EXPECT_EQ(reports.back().batch, "again");
    EXPECT_EQ(reports.back().points_done, 4u);
    EXPECT_EQ(reports.back().points_total, 4u);
    EXPECT_EQ(reports.back().points_cached, 2u);
}
