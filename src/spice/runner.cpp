// Batch ngspice runs with a result cache keyed by every input byte.
// Each run writes its deck and a copy of the kit's .spiceinit into its own folder and starts
// ngspice there without a shell. Before a run, the files the deck loads are found and hashed
// with the deck and the ngspice version, and a hit returns the stored points without a run.
#include "spice/runner.h"
#include "spice/lines.h"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <csignal>

#include <fcntl.h>
#include <sys/prctl.h>
#include <sys/types.h>
#include <sys/wait.h>
#include <unistd.h>

#include <fmt/format.h>
#include <nlohmann/json.hpp>
#include <openssl/evp.h>

extern char** environ;

namespace cibank::spice {

namespace {

// helpers on text

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\v\f");
    if (first == std::string::npos)
        return {};
    const auto last = text.find_last_not_of(" \t\r\v\f");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> split_words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string unquote(const std::string& word) {
    if (word.size() >= 2 && (word.front() == '\'' || word.front() == '"') &&
        word.back() == word.front())
        return word.substr(1, word.size() - 2);
    return word;
}

std::string read_bytes(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("cannot read {}", path.string()));
    std::ostringstream bytes;
    bytes << in.rdbuf();
    if (in.bad())
        throw Error(fmt::format("cannot read {}", path.string()));
    return bytes.str();
}

void write_bytes(const fs::path& path, const std::string& bytes) {
    std::ofstream out(path, std::ios::binary | std::ios::trunc);
    out << bytes;
    out.close();
    if (!out)
        throw Error(fmt::format("cannot write {}", path.string()));
}

// deck checks

// The lines of every .control block, one vector a block
std::vector<std::vector<std::string>> control_blocks(const std::string& deck_text) {
    std::vector<std::vector<std::string>> blocks;
    bool inside = false;
    for (const std::string& raw : split_lines(deck_text)) {
        const std::string line = lower(trim(raw));
        if (line == ".control") {
            if (inside)
                throw Error("deck has a .control inside a .control block");
            inside = true;
            blocks.emplace_back();
        } else if (line == ".endc") {
            if (!inside)
                throw Error("deck has .endc without .control");
            inside = false;
        } else if (inside) {
            blocks.back().push_back(line);
        }
    }
    if (inside)
        throw Error("deck has a .control block without .endc");
    return blocks;
}

// "set num_threads=1", with or without blanks around '='
bool sets_one_thread(const std::string& line) {
    const auto words = split_words(line);
    if (words.size() < 2 || words[0] != "set")
        return false;
    std::string setting;
    for (std::size_t i = 1; i < words.size(); ++i)
        setting += words[i];
    return setting == "num_threads=1";
}

void require_one_thread(const std::string& deck_text) {
    const auto blocks = control_blocks(deck_text);
    if (blocks.size() != 1)
        throw Error(fmt::format("deck has {} .control blocks instead of one", blocks.size()));
    if (std::none_of(blocks[0].begin(), blocks[0].end(), sets_one_thread))
        throw Error("deck's .control block lacks 'set num_threads=1'");
}

// loaded files

struct LoadWalker {
    const kit::Kit& kit;
    std::set<fs::path> files;
    std::set<std::pair<fs::path, std::string>> visited;   // file and section, "" for all

    fs::path normal(const fs::path& path) const { return fs::absolute(path).lexically_normal(); }

    fs::path resolve(const std::string& name, const fs::path* including_folder,
                     const std::string& where) const {
        const fs::path named(name);
        std::vector<fs::path> candidates;
        if (named.is_absolute()) {
            candidates.push_back(named);
        } else {
            if (including_folder)
                candidates.push_back(*including_folder / named);
            candidates.push_back(kit.model_dir() / named);
            candidates.push_back(kit.cell_spice().parent_path() / named);
        }
        for (const fs::path& candidate : candidates) {
            std::error_code error;
            if (fs::is_regular_file(candidate, error))
                return normal(candidate);
        }
        std::string tried;
        for (const fs::path& candidate : candidates)
            tried += (tried.empty() ? "" : ", ") + candidate.string();
        throw Error(fmt::format("{} names the file {}, which does not exist (tried {})", where,
                                name, tried));
    }

    void follow(const fs::path& path, const std::string& section) {
        files.insert(path);
        if (!visited.emplace(path, section).second)
            return;
        const fs::path folder = path.parent_path();
        walk(read_bytes(path), &folder, path.string(), section);
    }

    // Follows the loads of a text, outside every section when section is ""
    void walk(const std::string& text, const fs::path* folder, const std::string& where,
              const std::string& section) {
        std::string open_section;
        bool in_section = false, found = section.empty(), in_control = false;
        std::size_t number = 0;

        for (const std::string& raw : split_lines(text)) {
            ++number;
            const std::string line = trim(raw);
            if (line.empty() || line[0] != '.')
                continue;
            const std::vector<std::string> words = split_words(line);
            const std::string command = lower(words[0]);
            const std::string place = fmt::format("{} line {}", where, number);

            if (command == ".control") {
                in_control = true;
                continue;
            }
            if (command == ".endc") {
                in_control = false;
                continue;
            }
            if (in_control)
                continue;

            // section bounds
            if (command == ".lib" && words.size() == 2) {
                if (in_section)
                    throw Error(fmt::format("{}: section {} opens inside section {}", place,
                                            words[1], open_section));
                in_section = true;
                open_section = lower(words[1]);
                if (open_section == section)
                    found = true;
                continue;
            }
            if (command == ".endl") {
                if (!in_section)
                    throw Error(fmt::format("{}: .endl outside a section", place));
                in_section = false;
                continue;
            }

            const bool wanted = section.empty() ? !in_section
                                                : in_section && open_section == section;
            if (!wanted)
                continue;

            // loads
            if (command == ".include" || command == ".inc") {
                if (words.size() != 2)
                    throw Error(fmt::format("{}: cannot read '{}'", place, line));
                follow(resolve(unquote(words[1]), folder, place), "");
            } else if (command == ".lib") {
                if (words.size() != 3)
                    throw Error(fmt::format("{}: cannot read '{}'", place, line));
                follow(resolve(unquote(words[1]), folder, place), lower(words[2]));
            }
        }
        if (in_section)
            throw Error(fmt::format("{}: section {} has no .endl", where, open_section));
        if (!found)
            throw Error(fmt::format("{} has no section {}", where, section));
    }
};

std::string expand_kit_variables(const std::string& text, const kit::Kit& kit,
                                 const std::string& where) {
    const std::map<std::string, std::string> values = {
        {"PDK_ROOT", fs::absolute(kit.pdk_root()).lexically_normal().string()},
        {"PDK", kit.name()}};
    std::string out;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] != '$') {
            out += text[i];
            continue;
        }
        std::string name;
        std::size_t end = i + 1;
        if (end < text.size() && text[end] == '{') {
            const auto close = text.find('}', end);
            if (close == std::string::npos)
                throw Error(fmt::format("{}: unclosed '${{' in '{}'", where, text));
            name = text.substr(end + 1, close - end - 1);
            end = close + 1;
        } else {
            while (end < text.size() &&
                   (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
                ++end;
            name = text.substr(i + 1, end - i - 1);
        }
        const auto value = values.find(name);
        if (value == values.end())
            throw Error(fmt::format("{}: unknown variable '${}' in '{}'", where, name, text));
        out += value->second;
        i = end - 1;
    }
    return out;
}

std::vector<fs::path> osdi_modules(const kit::Kit& kit) {
    const fs::path spiceinit = kit.spiceinit();
    std::vector<fs::path> modules;
    std::size_t number = 0;
    for (const std::string& raw : split_lines(read_bytes(spiceinit))) {
        ++number;
        const std::string line = trim(raw);
        if (line.empty() || line[0] == '*')
            continue;
        const std::vector<std::string> words = split_words(line);
        if (lower(words[0]) != "osdi")
            continue;
        const std::string place = fmt::format("{} line {}", spiceinit.string(), number);
        if (words.size() != 2)
            throw Error(fmt::format("{}: cannot read '{}'", place, line));
        const fs::path module(expand_kit_variables(unquote(words[1]), kit, place));
        if (!module.is_absolute())
            throw Error(fmt::format("{}: OSDI module {} is not an absolute path", place,
                                    module.string()));
        std::error_code error;
        if (!fs::is_regular_file(module, error))
            throw Error(fmt::format("{}: OSDI module {} does not exist", place, module.string()));
        modules.push_back(fs::absolute(module).lexically_normal());
    }
    return modules;
}

// hashing

class Sha256 {
public:
    Sha256() : context_(EVP_MD_CTX_new()) {
        if (context_ && EVP_DigestInit_ex(context_, EVP_sha256(), nullptr) == 1)
            return;
        EVP_MD_CTX_free(context_);
        throw Error("cannot start a SHA-256 digest");
    }
    ~Sha256() { EVP_MD_CTX_free(context_); }
    Sha256(const Sha256&) = delete;
    Sha256& operator=(const Sha256&) = delete;

    void raw(const void* data, std::size_t size) {
        if (EVP_DigestUpdate(context_, data, size) != 1)
            throw Error("SHA-256 digest update failed");
    }

    void count(std::uint64_t value) {
        unsigned char bytes[8];
        for (int i = 0; i < 8; ++i)
            bytes[i] = static_cast<unsigned char>(value >> (8 * i));
        raw(bytes, sizeof bytes);
    }

    // length prefix, so that no two inputs give the same byte stream
    void field(const std::string& text) {
        count(text.size());
        raw(text.data(), text.size());
    }

    std::string hex() {
        unsigned char digest[EVP_MAX_MD_SIZE];
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context_, digest, &size) != 1)
            throw Error("SHA-256 digest failed");
        std::string text;
        for (unsigned int i = 0; i < size; ++i)
            text += fmt::format("{:02x}", digest[i]);
        return text;
    }

private:
    EVP_MD_CTX* context_;
};

// processes

fs::path find_on_path(const std::string& program) {
    const char* path = std::getenv("PATH");
    if (!path)
        throw Error(fmt::format("cannot find {}: PATH is not set", program));
    std::istringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        const fs::path candidate = fs::path(folder.empty() ? "." : folder) / program;
        if (::access(candidate.c_str(), X_OK) == 0 && fs::is_regular_file(candidate))
            return fs::absolute(candidate);
    }
    throw Error(fmt::format("cannot find {} on PATH", program));
}

struct ProcessEnd {
    int status = 0;
    double seconds = 0;
};

std::string describe(int status) {
    if (WIFEXITED(status))
        return fmt::format("exited with status {}", WEXITSTATUS(status));
    if (WIFSIGNALED(status))
        return fmt::format("was killed by signal {}", WTERMSIG(status));
    return fmt::format("ended with wait status {}", status);
}

// Starts program in folder with stdout and stderr on the given descriptors, and waits for it.
// Only async-signal-safe calls run between fork and exec because other threads may hold locks.
// The program gets SIGTERM when the thread that started it ends, so that a killed cibank leaves
// no ngspice running.
ProcessEnd run_process(const fs::path& program, const std::vector<std::string>& arguments,
                       const std::vector<std::string>& environment, const fs::path& folder,
                       int output, int errors) {
    std::vector<char*> argv;
    for (const std::string& argument : arguments)
        argv.push_back(const_cast<char*>(argument.c_str()));
    argv.push_back(nullptr);
    std::vector<char*> envp;
    for (const std::string& entry : environment)
        envp.push_back(const_cast<char*>(entry.c_str()));
    envp.push_back(nullptr);
    const std::string program_text = program.string();
    const std::string folder_text = folder.string();

    // the child reports a failed exec through this pipe, which closes on a good exec
    int report[2];
    if (::pipe2(report, O_CLOEXEC) != 0)
        throw Error(fmt::format("cannot start {}: {}", program_text, std::strerror(errno)));

    const auto start = std::chrono::steady_clock::now();
    const pid_t parent = ::getpid();
    const pid_t pid = ::fork();
    if (pid < 0) {
        const int error = errno;
        ::close(report[0]);
        ::close(report[1]);
        throw Error(fmt::format("cannot start {}: {}", program_text, std::strerror(error)));
    }
    if (pid == 0) {
        int failure = 0;
        const int null_input = ::open("/dev/null", O_RDONLY);
        if (::prctl(PR_SET_PDEATHSIG, SIGTERM) != 0 || ::getppid() != parent ||
            ::chdir(folder_text.c_str()) != 0 || null_input < 0 || ::dup2(null_input, 0) < 0 ||
            ::dup2(output, 1) < 0 || ::dup2(errors, 2) < 0 || ::dup2(report[1], 3) < 0 ||
            ::fcntl(3, F_SETFD, FD_CLOEXEC) < 0) {
            failure = errno;
            const ssize_t written = ::write(report[1], &failure, sizeof failure);
            (void)written;
            ::_exit(127);
        }
        ::close_range(4, ~0U, 0);
        ::execve(program_text.c_str(), argv.data(), envp.data());
        failure = errno;
        const ssize_t written = ::write(3, &failure, sizeof failure);
        (void)written;
        ::_exit(127);
    }

    ::close(report[1]);
    int child_error = 0;
    ssize_t got;
    do {
        got = ::read(report[0], &child_error, sizeof child_error);
    } while (got < 0 && errno == EINTR);
    ::close(report[0]);

    int status = 0;
    pid_t waited;
    do {
        waited = ::waitpid(pid, &status, 0);
    } while (waited < 0 && errno == EINTR);
    const auto end = std::chrono::steady_clock::now();
    if (waited < 0)
        throw Error(fmt::format("cannot wait for {}: {}", program_text, std::strerror(errno)));
    if (got > 0)
        throw Error(fmt::format("cannot start {}: {}", program_text, std::strerror(child_error)));

    return {status, std::chrono::duration<double>(end - start).count()};
}

std::string read_version(const fs::path& ngspice) {
    int channel[2];
    if (::pipe2(channel, O_CLOEXEC) != 0)
        throw Error(fmt::format("cannot start {} -v: {}", ngspice.string(), std::strerror(errno)));

    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry)
        environment.emplace_back(*entry);

    // drain the pipe while ngspice runs, so that a long text never blocks it
    std::string text;
    std::thread reader([&text, descriptor = channel[0]] {
        char buffer[4096];
        for (;;) {
            const ssize_t got = ::read(descriptor, buffer, sizeof buffer);
            if (got < 0 && errno == EINTR)
                continue;
            if (got <= 0)
                break;
            text.append(buffer, static_cast<std::size_t>(got));
        }
    });

    const int null_output = ::open("/dev/null", O_WRONLY | O_CLOEXEC);
    ProcessEnd end;
    try {
        if (null_output < 0)
            throw Error(fmt::format("cannot open /dev/null: {}", std::strerror(errno)));
        end = run_process(ngspice, {"ngspice", "-v"}, environment, fs::current_path(), channel[1],
                          null_output);
    } catch (...) {
        if (null_output >= 0)
            ::close(null_output);
        ::close(channel[1]);
        reader.join();
        ::close(channel[0]);
        throw;
    }
    ::close(null_output);
    ::close(channel[1]);
    reader.join();
    ::close(channel[0]);

    if (!WIFEXITED(end.status) || WEXITSTATUS(end.status) != 0)
        throw Error(fmt::format("{} -v {}", ngspice.string(), describe(end.status)));
    if (text.find("ngspice") == std::string::npos)
        throw Error(fmt::format("{} -v printed no version: '{}'", ngspice.string(), text));
    return text;
}

std::size_t jobs_from_environment() {
    if (const char* text = std::getenv("CIBANK_JOBS")) {
        const std::string value(text);
        const bool digits = !value.empty() && std::all_of(value.begin(), value.end(), [](char c) {
            return std::isdigit(static_cast<unsigned char>(c));
        });
        unsigned long jobs = 0;
        if (digits) {
            try {
                jobs = std::stoul(value);
            } catch (const std::out_of_range&) {
                jobs = 0;
            }
        }
        if (jobs == 0)
            throw Error(fmt::format("CIBANK_JOBS='{}' is not a positive integer", value));
        return static_cast<std::size_t>(jobs);
    }
    const unsigned cores = std::thread::hardware_concurrency();
    if (cores == 0)
        throw Error("the number of cores is unknown; set CIBANK_JOBS");
    return cores;
}

// Lines of ngspice output that fail a run, the first one returned.
// ngspice goes on with the .control loop after an aborted analysis and exits with status 0
// unless the last one aborted, so an abort line fails the run by itself. It is named before
// any Error line, because a batch whose last analysis aborted ends in a generic netlist error.
std::string first_error_line(const std::string& output) {
    std::string first_error;
    std::size_t number = 0;
    for (const std::string& raw : split_lines(output)) {
        ++number;
        const std::string line = trim(raw);
        const std::string lowered = lower(line);
        if (lowered.find("timestep too small") != std::string::npos ||
            lowered.find("simulation(s) aborted") != std::string::npos)
            return fmt::format("output line {}: {}", number, line);
        if (first_error.empty() &&
            (line.rfind("Error", 0) == 0 || lowered.find("fatal") != std::string::npos))
            first_error = fmt::format("output line {}: {}", number, line);
    }
    return first_error;
}

// A failure after ngspice ran, which still counts as a run
struct RunFailure : Error {
    RunFailure(const std::string& message, double seconds_)
        : Error(message), seconds(seconds_) {}
    double seconds;
};

bool valid_folder_name(const std::string& name) {
    return !name.empty() && name != "." && name != ".." &&
           name.find_first_of("/\\") == std::string::npos && name.find('\0') == std::string::npos;
}

}  // namespace

// loaded_files

std::vector<fs::path> loaded_files(const std::string& deck_text, const kit::Kit& kit) {
    LoadWalker walker{kit, {}, {}};

    const fs::path spiceinit = kit.spiceinit();
    std::error_code error;
    if (!fs::is_regular_file(spiceinit, error))
        throw Error(fmt::format("the kit's .spiceinit {} does not exist", spiceinit.string()));
    walker.files.insert(fs::absolute(spiceinit).lexically_normal());
    for (const fs::path& module : osdi_modules(kit))
        walker.files.insert(module);

    walker.walk(deck_text, nullptr, "deck", "");
    return {walker.files.begin(), walker.files.end()};
}

std::string cache_key(const std::string& deck_text, const std::string& ngspice_version,
                      const std::vector<fs::path>& files) {
    Sha256 hash;
    hash.field("cibank spice cache 1");
    hash.field(deck_text);
    hash.field(ngspice_version);
    hash.count(files.size());
    for (const fs::path& file : files) {
        hash.field(file.string());
        hash.field(read_bytes(file));
    }
    return hash.hex();
}

// Cache

Cache::Cache(fs::path folder) : folder_(std::move(folder)) {
    std::error_code error;
    fs::create_directories(folder_, error);
    if (error || !fs::is_directory(folder_))
        throw Error(fmt::format("cannot make the cache folder {}: {}", folder_.string(),
                                error.message()));
}

fs::path Cache::path(const std::string& key) const {
    if (key.empty() || key.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw Error(fmt::format("cache key '{}' is not lower-case hexadecimal", key));
    return folder_ / (key + ".json");
}

bool Cache::find(const std::string& key, std::vector<PointResult>& points) const {
    const fs::path file = path(key);
    std::error_code error;
    const bool exists = fs::exists(file, error);
    if (error)
        throw Error(fmt::format("cannot look up cache file {}: {}", file.string(), error.message()));
    if (!exists)
        return false;

    nlohmann::json entry;
    try {
        entry = nlohmann::json::parse(read_bytes(file));
    } catch (const nlohmann::json::exception& problem) {
        throw Error(fmt::format("cache file {} does not parse: {}", file.string(), problem.what()));
    }
    if (!entry.is_object() || !entry.contains("points") || !entry["points"].is_array())
        throw Error(fmt::format("cache file {} has no points array", file.string()));

    std::vector<PointResult> found;
    for (const auto& point : entry["points"]) {
        if (!point.is_object() || point.empty())
            throw Error(fmt::format("cache file {} holds a point that is not a set of measures",
                                    file.string()));
        PointResult result;
        for (const auto& [name, value] : point.items()) {
            if (!value.is_number() || !std::isfinite(value.get<double>()))
                throw Error(fmt::format("cache file {} holds a value of {} that is not a finite "
                                        "number",
                                        file.string(), name));
            result[name] = value.get<double>();
        }
        found.push_back(std::move(result));
    }
    points = std::move(found);
    return true;
}

void Cache::store(const std::string& key, const std::vector<PointResult>& points) const {
    const fs::path file = path(key);
    nlohmann::json entry;
    entry["points"] = nlohmann::json::array();
    for (const PointResult& point : points) {
        nlohmann::json object = nlohmann::json::object();
        for (const auto& [name, value] : point) {
            if (!std::isfinite(value))
                throw Error(fmt::format("cannot cache the non-finite value of {} in {}", name,
                                        file.string()));
            object[name] = value;
        }
        entry["points"].push_back(std::move(object));
    }

    static std::atomic<unsigned long> serial{0};
    const fs::path temporary =
        folder_ / fmt::format("{}.json.tmp.{}.{}", key, ::getpid(), serial++);
    try {
        write_bytes(temporary, entry.dump(1) + "\n");
        fs::rename(temporary, file);
    } catch (const std::exception& problem) {
        std::error_code ignored;
        fs::remove(temporary, ignored);
        throw Error(fmt::format("cannot store cache file {}: {}", file.string(), problem.what()));
    }
}

// progress

bool progress_due(std::size_t before, std::size_t done, std::size_t total, std::size_t steps) {
    if (total == 0 || steps == 0)
        throw Error(fmt::format("progress of {} points in {} steps", total, steps));
    if (done > total || before > done)
        throw Error(fmt::format("progress went from {} to {} of {} points", before, done, total));
    if (done == total)
        return before < total;
    // the share index is the whole number of steps done, so one call can cross several shares
    return done * steps / total > before * steps / total;
}

std::string batch_name(const std::string& run_name) {
    const auto dot = run_name.rfind('.');
    return dot == std::string::npos || dot == 0 ? run_name : run_name.substr(0, dot);
}

// Runner

Runner::Runner(const kit::Kit& kit, fs::path runs_folder, fs::path cache_folder, std::size_t jobs)
    : kit_(kit),
      runs_folder_(std::move(runs_folder)),
      cache_(std::move(cache_folder)),
      jobs_(jobs == 0 ? jobs_from_environment() : jobs) {
    ngspice_path_ = find_on_path("ngspice");
    ngspice_version_ = read_version(ngspice_path_);

    for (char** entry = environ; *entry; ++entry) {
        const std::string text(*entry);
        if (text.rfind("PDK=", 0) != 0 && text.rfind("PDK_ROOT=", 0) != 0)
            environment_.push_back(text);
    }
    environment_.push_back("PDK=" + kit_.name());
    // ngspice runs in the run folder, so a relative root would point elsewhere
    environment_.push_back("PDK_ROOT=" + fs::absolute(kit_.pdk_root()).lexically_normal().string());

    std::error_code error;
    fs::create_directories(runs_folder_, error);
    if (error || !fs::is_directory(runs_folder_))
        throw Error(fmt::format("cannot make the runs folder {}: {}", runs_folder_.string(),
                                error.message()));
}

RunResult Runner::run_one(const RunRequest& request) {
    const fs::path folder = runs_folder_ / request.name;
    const fs::path deck = folder / "deck.sp";

    require_one_thread(request.deck_text);
    const std::string key =
        cache_key(request.deck_text, ngspice_version_, loaded_files(request.deck_text, kit_));

    // cache
    RunResult result;
    result.name = request.name;
    if (cache_.find(key, result.points)) {
        const fs::path entry = cache_.path(key);
        if (result.points.size() != request.points)
            throw Error(fmt::format("cache file {} holds {} points instead of {}", entry.string(),
                                    result.points.size(), request.points));
        for (const PointResult& point : result.points) {
            for (const std::string& name : request.measures) {
                if (!point.count(name))
                    throw Error(fmt::format("cache file {} lacks measure {}", entry.string(), name));
            }
        }
        result.from_cache = true;
        return result;
    }

    // folder
    std::error_code error;
    fs::remove_all(folder, error);
    if (error)
        throw Error(fmt::format("cannot empty {}: {}", folder.string(), error.message()));
    fs::create_directories(folder, error);
    if (error)
        throw Error(fmt::format("cannot make {}: {}", folder.string(), error.message()));
    write_bytes(deck, request.deck_text);
    fs::copy_file(kit_.spiceinit(), folder / ".spiceinit", error);
    if (error)
        throw Error(fmt::format("cannot copy {} to {}: {}", kit_.spiceinit().string(),
                                folder.string(), error.message()));

    // ngspice
    const fs::path output_file = folder / "output.txt";
    const int output = ::open(output_file.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (output < 0)
        throw Error(fmt::format("cannot write {}: {}", output_file.string(), std::strerror(errno)));
    ProcessEnd end;
    try {
        end = run_process(ngspice_path_, {"ngspice", "-b", "deck.sp"}, environment_, folder, output,
                          output);
    } catch (...) {
        ::close(output);
        throw;
    }
    ::close(output);
    result.seconds = end.seconds;

    // checks
    try {
        const std::string text = read_bytes(output_file);
        const std::string error_line = first_error_line(text);
        const bool exited_well = WIFEXITED(end.status) && WEXITSTATUS(end.status) == 0;
        if (!exited_well || !error_line.empty()) {
            std::string reason = exited_well ? std::string() : "ngspice " + describe(end.status);
            if (!error_line.empty())
                reason += (reason.empty() ? "" : ", ") + error_line;
            throw Error(reason);
        }
        result.points = parse_measures(text, request.measures, request.points);
        cache_.store(key, result.points);
    } catch (const std::exception& problem) {
        throw RunFailure(problem.what(), end.seconds);
    }
    return result;
}

std::vector<RunResult> Runner::run(const std::vector<RunRequest>& requests) {
    // requests
    std::set<std::string> names;
    for (const RunRequest& request : requests) {
        if (!valid_folder_name(request.name))
            throw Error(fmt::format("run name '{}' is not a plain folder name", request.name));
        if (!names.insert(request.name).second)
            throw Error(fmt::format("run name '{}' appears twice in one batch", request.name));
        if (request.points == 0 || request.measures.empty())
            throw Error(fmt::format("run {} asks for no points or no measures", request.name));
    }

    std::vector<RunResult> results(requests.size());
    std::vector<std::string> failures(requests.size());
    std::atomic<std::size_t> next{0};
    std::mutex tally;
    double seconds = 0;
    std::size_t runs = 0, hits = 0, points = 0;
    Progress progress;
    progress.batch = requests.empty() ? std::string() : batch_name(requests.front().name);
    for (const RunRequest& request : requests)
        progress.points_total += request.points;

    auto worker = [&] {
        for (;;) {
            const std::size_t index = next++;
            if (index >= requests.size())
                return;
            const RunRequest& request = requests[index];
            const std::string deck = (runs_folder_ / request.name / "deck.sp").string();
            try {
                RunResult result = run_one(request);
                std::lock_guard<std::mutex> lock(tally);
                if (result.from_cache) {
                    ++hits;
                    progress.points_cached += request.points;
                } else {
                    ++runs;
                    points += result.points.size();
                    seconds += result.seconds;
                }
                const std::size_t before = progress.points_done;
                progress.points_done += request.points;
                if (progress_ && progress_due(before, progress.points_done, progress.points_total))
                    progress_(progress);
                results[index] = std::move(result);
            } catch (const RunFailure& failure) {
                std::lock_guard<std::mutex> lock(tally);
                ++runs;
                seconds += failure.seconds;
                failures[index] = fmt::format("{}: {}", deck, failure.what());
            } catch (const std::exception& failure) {
                std::lock_guard<std::mutex> lock(tally);
                failures[index] = fmt::format("{}: {}", deck, failure.what());
            }
        }
    };

    // pool
    const std::size_t workers = std::min(jobs_, requests.size());
    std::vector<std::thread> threads;
    try {
        for (std::size_t i = 0; i < workers; ++i)
            threads.emplace_back(worker);
    } catch (...) {
        next = requests.size();
        for (std::thread& thread : threads)
            thread.join();
        throw;
    }
    for (std::thread& thread : threads)
        thread.join();

    simulated_seconds_ += seconds;
    simulated_runs_ += runs;
    simulated_points_ += points;
    cached_runs_ += hits;

    std::string report;
    std::size_t failed = 0;
    for (const std::string& failure : failures) {
        if (failure.empty())
            continue;
        ++failed;
        report += "\n  " + failure;
    }
    if (failed > 0)
        throw Error(fmt::format("{} of {} ngspice runs failed:{}", failed, requests.size(), report));
    return results;
}

}  // namespace cibank::spice
