// Measure results from ngspice batch output
#include "spice/measure.h"
#include "spice/lines.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <set>

#include <fmt/format.h>


namespace cibank::spice {

namespace {

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\v' || c == '\f';
}

std::string trim_left(const std::string& text) {
    std::size_t begin = 0;
    while (begin < text.size() && is_space(text[begin]))
        ++begin;
    return text.substr(begin);
}

std::vector<std::string> words(const std::string& text) {
    std::vector<std::string> result;
    std::size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && is_space(text[i]))
            ++i;
        const std::size_t begin = i;
        while (i < text.size() && !is_space(text[i]))
            ++i;
        if (i > begin)
            result.push_back(text.substr(begin, i - begin));
    }
    return result;
}

// First word of a measure line, which ends at a blank or at '='
std::string leading_name(const std::string& trimmed) {
    std::size_t end = 0;
    while (end < trimmed.size() && !is_space(trimmed[end]) && trimmed[end] != '=')
        ++end;
    return trimmed.substr(0, end);
}

// "name = value ..." with the value ending at a blank or at the end of the line
double parse_value_line(const std::string& trimmed, const std::string& name, std::size_t line) {
    std::size_t i = name.size();
    while (i < trimmed.size() && is_space(trimmed[i]))
        ++i;
    if (i >= trimmed.size() || trimmed[i] != '=')
        throw Error(fmt::format("output line {}: measure {} has no '=': '{}'", line, name, trimmed));
    ++i;
    while (i < trimmed.size() && is_space(trimmed[i]))
        ++i;

    double value = 0;
    const char* begin = trimmed.data() + i;
    const char* end = trimmed.data() + trimmed.size();
    const auto result = std::from_chars(begin, end, value);
    if (result.ec != std::errc() || result.ptr == begin || (result.ptr != end && !is_space(*result.ptr)))
        throw Error(fmt::format("output line {}: measure {} has no number: '{}'", line, name, trimmed));
    if (!std::isfinite(value))
        throw Error(fmt::format("output line {}: measure {} is not finite: '{}'", line, name, trimmed));
    return value;
}

// ngspice's "meas tran NAME ... failed!" echo of a measure that did not trigger
bool is_failure_of(const std::vector<std::string>& tokens, const std::string& name) {
    if (tokens.size() < 3 || tokens.back().find("failed") == std::string::npos)
        return false;
    return std::find(tokens.begin(), tokens.end(), name) != tokens.end();
}

}  // namespace

std::vector<PointResult> parse_measures(const std::string& output,
                                        const std::vector<std::string>& names,
                                        std::size_t points) {
    const std::set<std::string> known(names.begin(), names.end());
    if (known.size() != names.size())
        throw Error("measure names repeat in the request");
    if (names.empty())
        throw Error("no measure names given");
    for (const std::string& name : names) {
        if (name.empty() || std::any_of(name.begin(), name.end(), [](char c) {
                return std::isupper(static_cast<unsigned char>(c)) || is_space(c) || c == '=';
            }))
            throw Error(fmt::format("measure name '{}' must be one lower-case word", name));
    }

    std::vector<PointResult> results(points);
    std::size_t next_point = 0;   // points seen so far
    bool done = false;

    const std::vector<std::string> lines = split_lines(output);
    for (std::size_t index = 0; index < lines.size(); ++index) {
        const std::size_t line = index + 1;
        const std::string trimmed = trim_left(lines[index]);

        if (trimmed.rfind("Error", 0) == 0)
            throw Error(fmt::format("output line {}: {}", line, trimmed));

        const std::vector<std::string> tokens = words(trimmed);
        if (tokens.empty())
            continue;

        // markers
        if (tokens[0] == "cibank_point") {
            if (done)
                throw Error(fmt::format("output line {}: point after cibank_done", line));
            std::size_t k = 0;
            const std::string& number = tokens.size() == 2 ? tokens[1] : std::string();
            const auto parsed = std::from_chars(number.data(), number.data() + number.size(), k);
            if (number.empty() || parsed.ec != std::errc() || parsed.ptr != number.data() + number.size())
                throw Error(fmt::format("output line {}: garbled point marker '{}'", line, trimmed));
            if (k != next_point)
                throw Error(fmt::format("output line {}: point {} where point {} was expected",
                                        line, k, next_point));
            if (k >= points)
                throw Error(fmt::format("output line {}: point {} beyond the {} points expected",
                                        line, k, points));
            ++next_point;
            continue;
        }
        if (tokens[0] == "cibank_done") {
            if (tokens.size() != 1 || done)
                throw Error(fmt::format("output line {}: unexpected '{}'", line, trimmed));
            done = true;
            continue;
        }

        // failed measures
        for (const std::string& name : names) {
            if (is_failure_of(tokens, name))
                throw Error(fmt::format("output line {}: measure {} failed{}", line, name,
                                        next_point > 0 && !done
                                            ? fmt::format(" at point {}", next_point - 1)
                                            : std::string()));
        }

        // values
        const std::string name = leading_name(trimmed);
        if (!known.count(name))
            continue;
        if (next_point == 0 || done)
            throw Error(fmt::format("output line {}: measure {} outside a point", line, name));
        const double value = parse_value_line(trimmed, name, line);
        PointResult& point = results[next_point - 1];
        if (!point.emplace(name, value).second)
            throw Error(fmt::format("output line {}: measure {} repeated at point {}", line, name,
                                    next_point - 1));
    }

    if (next_point < points)
        throw Error(fmt::format("output has {} of {} points", next_point, points));
    if (!done)
        throw Error("output has no cibank_done line");
    for (std::size_t k = 0; k < points; ++k) {
        for (const std::string& name : names) {
            if (!results[k].count(name))
                throw Error(fmt::format("measure {} missing at point {}", name, k));
        }
    }
    return results;
}

}  // namespace cibank::spice
