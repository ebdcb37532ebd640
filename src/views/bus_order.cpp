#include "views/bus_order.h"

#include <cstdio>
#include <map>
#include <set>
#include <sstream>

#include <sys/wait.h>

#include <fmt/format.h>
#include <fmt/ranges.h>

namespace cibank::views {

namespace {

namespace fs = std::filesystem;

// the shell's status of a command it cannot find
constexpr int not_found_status = 127;

// lines of a failed run quoted in the message
constexpr std::size_t quoted_lines = 6;

std::string shell_quoted(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text)
        quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

ReaderRun run_reader(const std::string& tool, const std::string& command, const fs::path& root,
                     const fs::path& liberty, const std::string& cell)
{
    const std::string line =
        fmt::format("cd {} && CIBANK_LIBERTY={} CIBANK_BLOCK={} {} 2>&1", shell_quoted(root.string()),
                    shell_quoted(fs::absolute(liberty).string()), shell_quoted(cell), command);
    ReaderRun run;
    run.tool = tool;
    FILE* pipe = popen(line.c_str(), "r");
    if (!pipe)
        throw Error(fmt::format("{}: cannot start a shell for: {}", tool, line));
    std::string output;
    char buffer[4096];
    while (std::size_t count = std::fread(buffer, 1, sizeof buffer, pipe))
        output.append(buffer, count);
    const int status = pclose(pipe);
    run.status = status != -1 && WIFEXITED(status) ? WEXITSTATUS(status) : -1;

    std::istringstream stream(output);
    std::string text;
    while (std::getline(stream, text))
        run.lines.push_back(text);
    return run;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// bus D D[3] D[2]: a name and at least one bit of that name; empty when the line is not one
std::vector<std::string> parsed_bus_line(const std::string& line)
{
    std::vector<std::string> words = words_of(line);
    if (words.size() < 3 || words[0] != "bus" || line != fmt::format("{}", fmt::join(words, " ")))
        return {};
    const std::string& name = words[1];
    for (std::size_t k = 2; k < words.size(); ++k) {
        const std::string& bit = words[k];
        const std::size_t first_digit = name.size() + 1;
        if (bit.size() < first_digit + 2 || bit.compare(0, name.size(), name) != 0 || bit[name.size()] != '[' ||
            bit.back() != ']' || bit.find_first_not_of("0123456789", first_digit) != bit.size() - 1)
            return {};
    }
    words.erase(words.begin());
    return words;
}

std::string quoted_output(const ReaderRun& run)
{
    std::string text;
    const std::size_t first = run.lines.size() > quoted_lines ? run.lines.size() - quoted_lines : 0;
    for (std::size_t k = first; k < run.lines.size(); ++k)
        text += "\n    " + run.lines[k];
    return text;
}

// faults of one run against the block's buses, each a line naming the tool
std::vector<std::string> run_faults(const ReaderRun& run, const std::map<std::string, const block::Port*>& ports)
{
    std::vector<std::string> faults;
    if (run.status == not_found_status)
        return {fmt::format("{}: not found on the PATH (status {}){}", run.tool, run.status, quoted_output(run))};
    if (run.status != 0)
        return {fmt::format("{}: exits with status {}{}", run.tool, run.status, quoted_output(run))};
    if (run.lines.empty())
        return {fmt::format("{}: prints nothing", run.tool)};

    // every line a bus line, each bus once
    std::map<std::string, std::vector<std::string>> printed;
    for (const std::string& line : run.lines) {
        if (line.rfind("bus ", 0) != 0) {
            faults.push_back(fmt::format("{}: prints a line that is not a bus line: {}", run.tool, line));
            continue;
        }
        std::vector<std::string> words = parsed_bus_line(line);
        if (words.empty()) {
            faults.push_back(fmt::format("{}: prints a bus line that does not parse: {}", run.tool, line));
            continue;
        }
        const std::string name = words.front();
        words.erase(words.begin());
        if (!printed.emplace(name, words).second)
            faults.push_back(fmt::format("{}: prints bus {} twice", run.tool, name));
    }

    // the block's bus ports against the printed buses
    for (const auto& [name, port] : ports) {
        std::vector<std::string> expected;
        for (int bit : port->bits())
            expected.push_back(port->bit_name(bit));
        const auto found = printed.find(name);
        if (found == printed.end())
            faults.push_back(fmt::format("{}: prints no line for bus {} of the block", run.tool, name));
        else if (found->second != expected)
            faults.push_back(fmt::format("{}: holds bus {} as {} but the block declares {}[{}:{}], which is {}",
                                         run.tool, name, fmt::join(found->second, " "), name, port->bit_from,
                                         port->bit_to, fmt::join(expected, " ")));
    }
    for (const auto& [name, bits] : printed)
        if (!ports.count(name))
            faults.push_back(fmt::format("{}: prints bus {} ({}), which is not a bus of the block", run.tool, name,
                                         fmt::join(bits, " ")));
    return faults;
}

}  // namespace

ReaderRun run_sta_bus_order(const fs::path& root, const fs::path& liberty, const std::string& cell)
{
    return run_reader("OpenSTA", "sta -no_init -no_splash -exit sta/bus_order.tcl", root, liberty, cell);
}

ReaderRun run_yosys_bus_order(const fs::path& root, const fs::path& liberty, const std::string& cell)
{
    return run_reader("Yosys", "yosys -q -s yosys/bus_order.ys", root, liberty, cell);
}

BusOrderReport check_bus_order(const fs::path& root, const fs::path& liberty, const std::string& cell,
                               const block::BlockDescription& block)
{
    const std::string subject = fmt::format("bus order of {} in {} against block {}", cell, liberty.string(), block.name);
    for (const char* script : {"sta/bus_order.tcl", "yosys/bus_order.ys", "yosys/bus_order.tcl"})
        if (!fs::is_regular_file(root / script))
            throw Error(fmt::format("{}: no script {} under {}", subject, script, root.string()));
    if (!fs::is_regular_file(liberty))
        throw Error(fmt::format("{}: no Liberty file {}", subject, liberty.string()));

    std::map<std::string, const block::Port*> ports;
    for (const block::Port& port : block.ports)
        if (port.bus)
            ports[port.name] = &port;
    if (ports.empty())
        throw Error(fmt::format("{}: the block has no bus port to check", subject));

    const ReaderRun sta = run_sta_bus_order(root, liberty, cell);
    const ReaderRun yosys = run_yosys_bus_order(root, liberty, cell);
    std::vector<std::string> faults = run_faults(sta, ports);
    for (std::string& fault : run_faults(yosys, ports))
        faults.push_back(std::move(fault));
    if (!faults.empty())
        throw Error(fmt::format("{}:\n  {}", subject, fmt::join(faults, "\n  ")));
    return {sta.lines, yosys.lines};
}

}  // namespace cibank::views
