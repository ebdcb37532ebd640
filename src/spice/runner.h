// Runs decks in batch ngspice, one thread and one folder a run, many runs at once
#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "spice/deck.h"
#include "spice/measure.h"

namespace cibank::spice {

namespace fs = std::filesystem;

struct RunRequest {
    std::string name;                    // folder name under the runs folder, unique in a batch
    std::string deck_text;               // rendered deck
    std::vector<std::string> measures;   // names every point must print
    std::size_t points = 0;
};

struct RunResult {
    std::string name;
    std::vector<PointResult> points;
    bool from_cache = false;
    double seconds = 0;                  // wall time of the ngspice process, 0 from the cache
};

// Files a deck loads, found by following .lib and .include lines from the deck through the
// kit's source path (the deck's folder, the kit's model folder and cell spice folder), plus the
// .spiceinit and the OSDI modules it names. A file that is named and missing throws Error.
//
// A relative name in a loaded file is looked up first beside that file, as ngspice does. The
// deck's own folder is a fresh run folder holding only deck.sp and .spiceinit, so a relative
// name in the deck is looked up in the model folder and then the cell spice folder.
// `.lib FILE SECTION` follows the loads between `.lib SECTION` and `.endl` of FILE only, and
// `.include FILE` follows the loads of FILE outside its sections. Loads under `.if` are all
// followed. The result is sorted and holds each file once.
std::vector<fs::path> loaded_files(const std::string& deck_text, const kit::Kit& kit);

// SHA-256 over the deck text, the full `ngspice -v` text and the bytes of every loaded file
std::string cache_key(const std::string& deck_text, const std::string& ngspice_version,
                      const std::vector<fs::path>& files);

class Cache {
public:
    explicit Cache(fs::path folder);
    // true and fills points when an entry exists for the key. An entry that does not parse or
    // holds a value that is not a finite number throws Error naming its file.
    bool find(const std::string& key, std::vector<PointResult>& points) const;
    // writes a temporary file and renames it, so concurrent stores never leave a partial entry
    void store(const std::string& key, const std::vector<PointResult>& points) const;

    fs::path path(const std::string& key) const;

private:
    fs::path folder_;
};

// Progress of one batch of runs: the points of the runs that have ended, out of the batch's total
struct Progress {
    std::string batch;                   // the first run's name without its last '.' part
    std::size_t points_done = 0;
    std::size_t points_total = 0;
    std::size_t points_cached = 0;       // of points_done, those that came from the cache
};

// True when points_done has reached the next of `steps` equal shares of the total since
// `before`, and always at the end of the batch
bool progress_due(std::size_t before, std::size_t done, std::size_t total, std::size_t steps = 4);

// The batch name of a run: its name without the last '.' part ("typ.buf.round2.0" gives "typ.buf.round2")
std::string batch_name(const std::string& run_name);

class Runner {
public:
    // jobs 0 takes CIBANK_JOBS, else the number of cores
    Runner(const kit::Kit& kit, fs::path runs_folder, fs::path cache_folder, std::size_t jobs = 0);

    // Runs every request, at most jobs at a time. A failed run, an aborted analysis (such as
    // "Timestep too small"), a failed measure or a bad line throws Error naming the deck's path
    // after the other runs have ended; nothing is cached for it.
    // A deck must set num_threads=1 in its one .control block. Results are in request order.
    // One Runner must not be used by two threads at once.
    std::vector<RunResult> run(const std::vector<RunRequest>& requests);

    // Called from run() when progress_due, under the runner's lock, never from two threads at once
    void set_progress(std::function<void(const Progress&)> report) { progress_ = std::move(report); }

    std::size_t jobs() const { return jobs_; }
    const std::string& ngspice_version() const { return ngspice_version_; }

    // totals since construction, counting failed ngspice processes too
    double simulated_seconds() const { return simulated_seconds_; }
    std::size_t simulated_runs() const { return simulated_runs_; }
    std::size_t simulated_points() const { return simulated_points_; }   // points of the successful runs
    std::size_t cached_runs() const { return cached_runs_; }

private:
    RunResult run_one(const RunRequest& request);

    const kit::Kit& kit_;
    fs::path runs_folder_;
    Cache cache_;
    std::size_t jobs_;
    std::string ngspice_version_;
    fs::path ngspice_path_;
    std::vector<std::string> environment_;   // of every ngspice run, with PDK and PDK_ROOT of the kit
    std::function<void(const Progress&)> progress_;
    double simulated_seconds_ = 0;
    std::size_t simulated_runs_ = 0;
    std::size_t simulated_points_ = 0;
    std::size_t cached_runs_ = 0;
};

}  // namespace cibank::spice
