// Kit Liberty header, table indices and LEF cell area
#include "kit/header.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <utility>

#include <fmt/format.h>

#include "kit/kit.h"
#include "kit/text.h"

namespace cibank::kit {

namespace {

using detail::is_space;
using detail::parse_number;
using detail::read_text;
using detail::trim;

// Leading number of a unit string such as 10ps, and the rest
std::pair<double, std::string> split_unit(const std::string& text) {
    const std::string word = trim(text);
    errno = 0;
    char* end = nullptr;
    const double multiplier = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || errno != 0)
        return {NAN, ""};
    return {multiplier, trim(std::string(end))};
}

// Library header text: everything before the first cell group, with the library closed
std::string header_text(const std::string& text, const std::string& source_name) {
    int depth = 0;
    bool opened = false;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];
        if (c == '/' && i + 1 < text.size() && text[i + 1] == '*') {
            const std::size_t close = text.find("*/", i + 2);
            if (close == std::string::npos)
                throw Error(fmt::format("{}: unterminated comment", source_name));
            i = close + 2;
            continue;
        }
        if (c == '"') {
            std::size_t j = i + 1;
            while (j < text.size() && text[j] != '"')
                j += text[j] == '\\' ? 2 : 1;
            if (j >= text.size())
                throw Error(fmt::format("{}: unterminated string", source_name));
            i = j + 1;
            continue;
        }
        if (c == '{') {
            ++depth;
            opened = true;
        } else if (c == '}') {
            if (--depth <= 0)
                break;
        } else if (depth == 1 && c == 'c' && text.compare(i, 4, "cell") == 0) {
            const char before = i == 0 ? ' ' : text[i - 1];
            const bool starts_word = is_space(before) || before == ';' || before == '{' ||
                                     before == '}' || before == '/';
            std::size_t j = i + 4;
            while (j < text.size() && is_space(text[j]))
                ++j;
            if (starts_word && j < text.size() && text[j] == '(')
                return text.substr(0, i) + "}\n";
        }
        ++i;
    }
    if (!opened)
        throw Error(fmt::format("{}: no library group", source_name));
    throw Error(fmt::format("{}: the library holds no cell group", source_name));
}

class HeaderReader {
public:
    HeaderReader(const liberty::Group& group, std::string source_name)
        : group_(group), source_(std::move(source_name)) {}

    const liberty::Attribute& attribute(const liberty::Group& group, const std::string& name) const {
        const liberty::Attribute* found = group.find_attribute(name);
        if (found == nullptr)
            throw Error(fmt::format("{}: {} is missing{}", source_, name, where(group)));
        return *found;
    }

    std::string simple(const liberty::Group& group, const std::string& name) const {
        const liberty::Attribute& found = attribute(group, name);
        if (found.complex || found.values.size() != 1 || trim(found.values[0].text).empty())
            throw Error(fmt::format("{}: {} must be a simple attribute with one value{}", source_,
                                    name, where(group)));
        return trim(found.values[0].text);
    }

    double number(const liberty::Group& group, const std::string& name) const {
        const std::string text = simple(group, name);
        double value = 0;
        if (!parse_number(text, value))
            throw Error(fmt::format("{}: {} value '{}' is not a number{}", source_, name, text,
                                    where(group)));
        return value;
    }

    // Unit string such as 1ns; scales maps each accepted suffix to its SI factor
    double unit(const std::string& name,
                const std::vector<std::pair<std::string, double>>& scales) const {
        const std::string text = simple(group_, name);
        return scaled(name, text, split_unit(text), scales);
    }

    double capacitance_unit() const {
        const std::string name = "capacitive_load_unit";
        const liberty::Attribute& found = attribute(group_, name);
        if (!found.complex || found.values.size() != 2)
            throw Error(fmt::format("{}: {} must be a complex attribute (multiplier, unit)",
                                    source_, name));
        double multiplier = 0;
        const std::string text = trim(found.values[0].text) + "," + trim(found.values[1].text);
        if (!parse_number(found.values[0].text, multiplier))
            throw Error(fmt::format("{}: {} multiplier '{}' is not a number", source_, name,
                                    found.values[0].text));
        std::string suffix = trim(found.values[1].text);
        for (char& c : suffix)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        return scaled(name, text, {multiplier, suffix},
                      {{"ff", 1e-15}, {"pf", 1e-12}, {"nf", 1e-9}});
    }

    // Percentage attribute as a fraction strictly between 0 and 1
    double fraction(const std::string& name) const {
        const double percent = number(group_, name);
        if (!(percent > 0 && percent < 100))
            throw Error(fmt::format("{}: {} is {}, it must lie strictly between 0 and 100", source_,
                                    name, percent));
        return percent / 100;
    }

    void require_below(const std::string& lower_name, double lower, const std::string& upper_name,
                       double upper) const {
        if (!(lower < upper))
            throw Error(fmt::format("{}: {} ({}) must be below {} ({})", source_, lower_name,
                                    lower * 100, upper_name, upper * 100));
    }

private:
    static std::string where(const liberty::Group& group) {
        if (group.type == "library")
            return "";
        return fmt::format(" in {} ({})", group.type, group.name());
    }

    double scaled(const std::string& name, const std::string& text,
                  const std::pair<double, std::string>& parts,
                  const std::vector<std::pair<std::string, double>>& scales) const {
        if (!std::isfinite(parts.first) || parts.first <= 0)
            throw Error(fmt::format("{}: {} '{}' has no positive leading number", source_, name,
                                    text));
        for (const auto& [suffix, factor] : scales) {
            if (parts.second == suffix)
                return parts.first * factor;
        }
        std::string known;
        for (const auto& scale : scales)
            known += known.empty() ? scale.first : ", " + scale.first;
        throw Error(fmt::format("{}: {} '{}' has an unknown unit; the known units are {}", source_,
                                name, text, known));
    }

    const liberty::Group& group_;
    std::string source_;
};

std::vector<double> index_values(const liberty::Attribute& attribute, const std::string& where) {
    std::vector<double> values;
    try {
        for (const liberty::Value& value : attribute.values) {
            const std::vector<double> part = liberty::number_list(value.text);
            values.insert(values.end(), part.begin(), part.end());
        }
    } catch (const liberty::Error& error) {
        throw Error(fmt::format("{}: {} does not parse: {}", where, attribute.name, error.what()));
    }
    if (values.empty())
        throw Error(fmt::format("{}: {} is empty", where, attribute.name));
    return values;
}

std::string value_of(const liberty::Group& group, const std::string& name, bool& present) {
    const liberty::Attribute* found = group.find_attribute(name);
    present = found != nullptr && !found->values.empty();
    return present ? trim(found->values[0].text) : std::string();
}

}  // namespace

LibertyHeader liberty_header_from_text(const std::string& text, const std::string& source_name) {
    LibertyHeader header;
    try {
        header.group = liberty::parse(header_text(text, source_name), source_name);
    } catch (const liberty::Error& error) {
        throw Error(fmt::format("{}: the library header does not parse: {}", source_name,
                                error.what()));
    }
    if (header.group.type != "library")
        throw Error(fmt::format("{}: the top group is {}, not library", source_name,
                                header.group.type));
    header.library_name = header.group.name();
    if (header.library_name.empty())
        throw Error(fmt::format("{}: the library group has no name", source_name));

    const HeaderReader read(header.group, source_name);
    const liberty::Group& library = header.group;

    // units
    header.time_unit = read.unit("time_unit", {{"s", 1}, {"ms", 1e-3}, {"us", 1e-6},
                                               {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}});
    header.capacitance_unit = read.capacitance_unit();
    header.voltage_unit = read.unit("voltage_unit", {{"mV", 1e-3}, {"V", 1}});
    header.current_unit = read.unit("current_unit", {{"nA", 1e-9}, {"uA", 1e-6}, {"mA", 1e-3},
                                                     {"A", 1}});
    header.resistance_unit = read.unit("pulling_resistance_unit", {{"ohm", 1}, {"kohm", 1e3},
                                                                   {"Mohm", 1e6}});
    header.leakage_power_unit = read.unit("leakage_power_unit", {{"pW", 1e-12}, {"nW", 1e-9},
                                                                 {"uW", 1e-6}, {"mW", 1e-3},
                                                                 {"W", 1}});

    header.nom_process = read.number(library, "nom_process");
    header.nom_temperature = read.number(library, "nom_temperature");
    header.nom_voltage = read.number(library, "nom_voltage");

    // thresholds
    Thresholds& t = header.thresholds;
    t.input_rise = read.fraction("input_threshold_pct_rise");
    t.input_fall = read.fraction("input_threshold_pct_fall");
    t.output_rise = read.fraction("output_threshold_pct_rise");
    t.output_fall = read.fraction("output_threshold_pct_fall");
    t.slew_lower_rise = read.fraction("slew_lower_threshold_pct_rise");
    t.slew_lower_fall = read.fraction("slew_lower_threshold_pct_fall");
    t.slew_upper_rise = read.fraction("slew_upper_threshold_pct_rise");
    t.slew_upper_fall = read.fraction("slew_upper_threshold_pct_fall");
    read.require_below("slew_lower_threshold_pct_rise", t.slew_lower_rise,
                       "slew_upper_threshold_pct_rise", t.slew_upper_rise);
    read.require_below("slew_lower_threshold_pct_fall", t.slew_lower_fall,
                       "slew_upper_threshold_pct_fall", t.slew_upper_fall);
    t.slew_derate = read.number(library, "slew_derate_from_library");
    if (!(t.slew_derate > 0 && t.slew_derate <= 1))
        throw Error(fmt::format("{}: slew_derate_from_library is {}, it must lie in (0, 1]",
                                source_name, t.slew_derate));

    // operating conditions
    header.default_operating_conditions = read.simple(library, "default_operating_conditions");
    const liberty::Group* conditions =
        library.find_group("operating_conditions", header.default_operating_conditions);
    if (conditions == nullptr)
        throw Error(fmt::format("{}: default_operating_conditions names {}, but no "
                                "operating_conditions group of that name exists",
                                source_name, header.default_operating_conditions));
    header.operating.name = header.default_operating_conditions;
    header.operating.process = read.number(*conditions, "process");
    header.operating.temperature = read.number(*conditions, "temperature");
    header.operating.voltage = read.number(*conditions, "voltage");
    return header;
}

LibertyHeader read_liberty_header(const std::filesystem::path& liberty_file) {
    return liberty_header_from_text(read_text(liberty_file), liberty_file.string());
}

KitIndex read_kit_index(const std::filesystem::path& liberty_file, const std::string& cell,
                        const std::string& pin, const std::string& related, const std::string& type) {
    const std::string source = liberty_file.string();
    liberty::Group library;
    try {
        library = liberty::parse(read_text(liberty_file), source);
    } catch (const liberty::Error& error) {
        throw Error(fmt::format("{} does not parse: {}", source, error.what()));
    }

    const liberty::Group* cell_group = library.find_group("cell", cell);
    if (cell_group == nullptr)
        throw Error(fmt::format("{}: no cell {}", source, cell));
    const liberty::Group* pin_group = cell_group->find_group("pin", pin);
    if (pin_group == nullptr)
        throw Error(fmt::format("{}: cell {} has no pin {}", source, cell, pin));

    const std::string what = type.empty() ? "without timing_type" : "of timing_type " + type;
    const liberty::Group* timing = nullptr;
    for (const liberty::Group* candidate : pin_group->find_groups("timing")) {
        bool has_related = false, has_type = false;
        const std::string related_pin = value_of(*candidate, "related_pin", has_related);
        const std::string timing_type = value_of(*candidate, "timing_type", has_type);
        if (!has_related || related_pin != related)
            continue;
        if (type.empty() ? !has_type : (has_type && timing_type == type)) {
            timing = candidate;
            break;
        }
    }
    if (timing == nullptr)
        throw Error(fmt::format("{}: cell {} pin {} has no timing group related to {} {}", source,
                                cell, pin, related, what));

    // the first table of the group
    const liberty::Group* table = nullptr;
    for (const char* preferred : {"cell_rise", "rise_constraint"}) {
        const std::vector<const liberty::Group*> found = timing->find_groups(preferred);
        if (!found.empty()) {
            table = found.front();
            break;
        }
    }
    if (table == nullptr) {
        for (const liberty::Item& item : timing->items) {
            const auto* group = std::get_if<liberty::Group>(&item);
            if (group != nullptr && group->find_attribute("index_1") != nullptr) {
                table = group;
                break;
            }
        }
    }
    const std::string where = fmt::format("{}: cell {} pin {} related to {} {}", source, cell, pin,
                                          related, what);
    if (table == nullptr)
        throw Error(where + " has no table");

    KitIndex index;
    const std::pair<const char*, std::vector<double>*> axes[] = {{"index_1", &index.index_1},
                                                                 {"index_2", &index.index_2}};
    for (const auto& [name, axis] : axes) {
        const liberty::Attribute* attribute = table->find_attribute(name);
        if (attribute == nullptr)
            throw Error(fmt::format("{}: table {} has no {}", where, table->type, name));
        *axis = index_values(*attribute, where + ", table " + table->type);
    }
    return index;
}

double read_lef_area(const std::filesystem::path& cell_lef, const std::string& cell) {
    const std::string source = cell_lef.string();
    std::istringstream lines(read_text(cell_lef));
    std::string line;
    bool inside = false;
    std::size_t line_number = 0;
    while (std::getline(lines, line)) {
        ++line_number;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        if (tokens.empty())
            continue;

        if (!inside) {
            inside = tokens.size() >= 2 && tokens[0] == "MACRO" && tokens[1] == cell;
            continue;
        }
        if (tokens[0] == "END" && tokens.size() >= 2 && tokens[1] == cell)
            break;
        if (tokens[0] != "SIZE")
            continue;

        double width = 0, height = 0;
        if (tokens.size() != 5 || tokens[2] != "BY" || tokens[4] != ";" ||
            !parse_number(tokens[1], width) || !parse_number(tokens[3], height) || width <= 0 ||
            height <= 0)
            throw Error(fmt::format("{}:{}: garbled SIZE of macro {}: '{}'", source, line_number,
                                    cell, trim(line)));
        return width * height;
    }
    if (!inside)
        throw Error(fmt::format("{}: no MACRO {}", source, cell));
    throw Error(fmt::format("{}: MACRO {} has no SIZE", source, cell));
}

}  // namespace cibank::kit
