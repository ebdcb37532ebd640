// SPEF reader and writer for the grounded RC trees of internal nets
#include "rc/spef.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace cibank::rc {

namespace {

bool is_space(char c) { return std::isspace(static_cast<unsigned char>(c)) != 0; }
bool is_digit(char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; }

bool is_quoted(const std::string& word) {
    return word.size() >= 2 && word.front() == '"' && word.back() == '"';
}

// Whole word as one finite number
bool to_finite_number(const std::string& word, double& value) {
    const char* first = word.data();
    const char* last = first + word.size();
    double parsed = 0;
    const auto result = std::from_chars(first, last, parsed, std::chars_format::general);
    if (word.empty() || result.ec != std::errc() || result.ptr != last || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

bool is_index(const std::string& word) {
    if (word.empty())
        return false;
    for (char c : word)
        if (!is_digit(c))
            return false;
    return true;
}

struct Unit {
    const char* name;
    double scale;
};

const std::vector<Unit> time_units = {{"PS", 1e-12}, {"NS", 1e-9}};
// the standard's units only; MOHM could mean milli- or megaohm, so it is refused
const std::vector<Unit> capacitance_units = {{"FF", 1e-15}, {"PF", 1e-12}};
const std::vector<Unit> resistance_units = {{"OHM", 1}, {"KOHM", 1e3}};
const std::vector<Unit> inductance_units = {{"HENRY", 1}, {"MH", 1e-3}, {"UH", 1e-6}};

const std::vector<std::string> header_keywords = {
    "*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
    "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"};

// the informative lines *DATE, *VENDOR, *PROGRAM, *VERSION, *DESIGN_FLOW and *L_UNIT may be left out
const std::vector<std::string> required_header_keywords = {
    "*SPEF", "*DESIGN", "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT"};

bool is_header_keyword(const std::string& word) {
    for (const std::string& keyword : header_keywords)
        if (word == keyword)
            return true;
    return false;
}

class Parser {
public:
    explicit Parser(const std::string& source_name) : source_(source_name) {}

    SpefFile run(const std::string& text) {
        std::istringstream in(text);
        std::string line;
        while (std::getline(in, line)) {
            ++line_number_;
            line_ = line;
            const std::vector<std::string> words = split(line);
            if (!words.empty())
                statement(words);
        }
        if (section_ == Section::header)
            check_header();
        if (section_ == Section::net)
            fail(fmt::format("net {} has no *END at the end of the file", file_.nets.back().name));
        return std::move(file_);
    }

private:
    enum class Section { header, name_map, ports, nets, net };
    enum class NetPart { start, conn, cap, res };

    [[noreturn]] void fail(const std::string& message) const {
        throw Error(fmt::format("{}:{}: {}", source_, line_number_, message));
    }

    [[noreturn]] void unparsable() const {
        std::size_t begin = 0, end = line_.size();
        while (begin < end && is_space(line_[begin]))
            ++begin;
        while (end > begin && is_space(line_[end - 1]))
            --end;
        fail(fmt::format("cannot parse '{}'", line_.substr(begin, end - begin)));
    }

    // words and double-quoted strings, quotes kept, up to a // comment
    std::vector<std::string> split(const std::string& line) const {
        std::vector<std::string> words;
        std::size_t i = 0;
        while (i < line.size()) {
            if (is_space(line[i])) {
                ++i;
                continue;
            }
            if (line.compare(i, 2, "//") == 0)
                break;
            std::size_t end = i;
            if (line[i] == '"') {
                end = line.find('"', i + 1);
                if (end == std::string::npos)
                    fail("unterminated string");
                ++end;
            } else {
                while (end < line.size() && !is_space(line[end]) && line.compare(end, 2, "//") != 0)
                    ++end;
            }
            words.push_back(line.substr(i, end - i));
            i = end;
        }
        return words;
    }

    void statement(const std::vector<std::string>& words) {
        const std::string& keyword = words[0];
        if (keyword == "*R_NET" || keyword == "*D_PNET" || keyword == "*R_PNET")
            fail(fmt::format("{} is not supported, only *D_NET sections are read", keyword));

        if (is_header_keyword(keyword)) {
            if (section_ != Section::header)
                fail(fmt::format("header line {} after the header", keyword));
            header_line(words);
            return;
        }
        if (section_ == Section::header) {
            check_header();
            section_ = Section::nets;
        }

        if (keyword == "*NAME_MAP" || keyword == "*PORTS") {
            const bool in_order = !sections_begun_ || (keyword == "*PORTS" && section_ == Section::name_map);
            if (words.size() != 1 || section_ == Section::net || !in_order)
                unparsable();
            section_ = keyword == "*NAME_MAP" ? Section::name_map : Section::ports;
            sections_begun_ = true;
            return;
        }
        if (keyword == "*D_NET") {
            if (section_ == Section::net)
                fail(fmt::format("net {} has no *END before the next *D_NET", file_.nets.back().name));
            begin_net(words);
            return;
        }

        switch (section_) {
        case Section::name_map:
            name_map_entry(words);
            break;
        case Section::ports:
            port_entry(words);
            break;
        case Section::net:
            net_line(words);
            break;
        default:
            unparsable();
        }
    }

    // header

    void header_line(const std::vector<std::string>& words) {
        const std::string& keyword = words[0];
        if (!seen_header_.insert(keyword).second)
            fail(fmt::format("repeated header line {}", keyword));

        if (keyword == "*DESIGN_FLOW") {
            if (words.size() < 2)
                unparsable();
            for (std::size_t k = 1; k < words.size(); ++k)
                if (!is_quoted(words[k]))
                    unparsable();
        } else if (keyword == "*DIVIDER" || keyword == "*DELIMITER") {
            if (words.size() != 2 || words[1].size() != 1 || std::string("./:|").find(words[1][0]) == std::string::npos)
                unparsable();
            (keyword == "*DIVIDER" ? divider_ : delimiter_) = words[1][0];
        } else if (keyword == "*BUS_DELIMITER") {
            if (words.size() < 2 || words.size() > 3 || words[1].size() != 1 ||
                std::string("[{(<:.").find(words[1][0]) == std::string::npos)
                unparsable();
            if (words.size() == 3 && (words[2].size() != 1 || std::string("]})>").find(words[2][0]) == std::string::npos))
                unparsable();
        } else if (keyword == "*T_UNIT") {
            unit(words, time_units);
        } else if (keyword == "*C_UNIT") {
            capacitance_scale_ = unit(words, capacitance_units);
        } else if (keyword == "*R_UNIT") {
            resistance_scale_ = unit(words, resistance_units);
        } else if (keyword == "*L_UNIT") {
            unit(words, inductance_units);
        } else {
            if (words.size() != 2 || !is_quoted(words[1]))
                unparsable();
            if (keyword == "*DESIGN")
                file_.design = words[1].substr(1, words[1].size() - 2);
        }
    }

    // the multiplier times the unit's scale
    double unit(const std::vector<std::string>& words, const std::vector<Unit>& units) const {
        if (words.size() != 3)
            unparsable();
        double multiplier = 0;
        if (!to_finite_number(words[1], multiplier) || multiplier <= 0)
            fail(fmt::format("{} multiplier '{}' is not a positive number", words[0], words[1]));
        for (const Unit& candidate : units)
            if (words[2] == candidate.name)
                return multiplier * candidate.scale;
        std::string known;
        for (const Unit& candidate : units)
            known += (known.empty() ? "" : ", ") + std::string(candidate.name);
        fail(fmt::format("unknown {} unit '{}' (known: {})", words[0], words[2], known));
    }

    void check_header() const {
        for (const std::string& keyword : required_header_keywords)
            if (seen_header_.count(keyword) == 0)
                fail(fmt::format("the header has no {} line", keyword));
    }

    // names

    void name_map_entry(const std::vector<std::string>& words) {
        if (words.size() != 2 || words[0].size() < 2 || words[0][0] != '*' || !is_index(words[0].substr(1)))
            unparsable();
        if (!plain_name(words[1]))
            fail(fmt::format("'{}' is not a name", words[1]));
        if (!name_map_.emplace(words[0], words[1]).second)
            fail(fmt::format("repeated *NAME_MAP entry {}", words[0]));
    }

    static bool plain_name(const std::string& word) {
        return !word.empty() && word[0] != '*' && word[0] != '"';
    }

    // the word with a leading *12 replaced through the name map
    std::string name(const std::string& word) const {
        if (word.size() >= 2 && word[0] == '*' && is_digit(word[1])) {
            std::size_t end = 1;
            while (end < word.size() && is_digit(word[end]))
                ++end;
            const std::string rest = word.substr(end);
            if (!rest.empty() && rest[0] != delimiter_ && rest[0] != divider_)
                fail(fmt::format("'{}' is not a name", word));
            const auto entry = name_map_.find(word.substr(0, end));
            if (entry == name_map_.end())
                fail(fmt::format("{} is not in the *NAME_MAP", word.substr(0, end)));
            return entry->second + rest;
        }
        if (!plain_name(word))
            fail(fmt::format("'{}' is not a name", word));
        return word;
    }

    double value(const std::string& word, double scale) const {
        double parsed = 0;
        if (!to_finite_number(word, parsed))
            fail(fmt::format("'{}' is not a finite number", word));
        return parsed * scale;
    }

    static bool is_direction(const std::string& word) {
        return word == "I" || word == "O" || word == "B";
    }

    // *C x y, *L load and *D cell after a port or pin, read and dropped
    void connection_attributes(const std::vector<std::string>& words, std::size_t first) const {
        std::size_t k = first;
        double ignored = 0;
        while (k < words.size()) {
            if (words[k] == "*C" && k + 2 < words.size() && to_finite_number(words[k + 1], ignored) &&
                to_finite_number(words[k + 2], ignored))
                k += 3;
            else if (words[k] == "*L" && k + 1 < words.size() && to_finite_number(words[k + 1], ignored))
                k += 2;
            else if (words[k] == "*D" && k + 1 < words.size() && plain_name(words[k + 1]))
                k += 2;
            else
                unparsable();
        }
    }

    void port_entry(const std::vector<std::string>& words) {
        if (words.size() < 2 || !is_direction(words[1]))
            unparsable();
        name(words[0]);
        connection_attributes(words, 2);
    }

    // nets

    void begin_net(const std::vector<std::string>& words) {
        if (words.size() != 3)
            unparsable();
        SpefNet net;
        net.name = name(words[1]);
        if (!net_names_.insert(net.name).second)
            fail(fmt::format("repeated net {}", net.name));
        net.total_capacitance = value(words[2], capacitance_scale_);
        file_.nets.push_back(std::move(net));
        section_ = Section::net;
        sections_begun_ = true;
        part_ = NetPart::start;
    }

    void net_line(const std::vector<std::string>& words) {
        SpefNet& net = file_.nets.back();
        const std::string& keyword = words[0];

        if (keyword == "*CONN" || keyword == "*CAP" || keyword == "*RES") {
            const NetPart part = keyword == "*CONN" ? NetPart::conn : keyword == "*CAP" ? NetPart::cap : NetPart::res;
            if (words.size() != 1 || part <= part_)
                unparsable();
            part_ = part;
            return;
        }
        if (keyword == "*END") {
            if (words.size() != 1)
                unparsable();
            if (net.connections.empty())
                fail(fmt::format("net {} has no connection", net.name));
            if (net.resistors.empty())
                fail(fmt::format("net {} has no resistor", net.name));
            section_ = Section::nets;
            return;
        }

        if (part_ == NetPart::conn && (keyword == "*P" || keyword == "*I")) {
            if (words.size() < 3 || !is_direction(words[2]))
                unparsable();
            Connection connection;
            connection.node = name(words[1]);
            connection.port = keyword == "*P";
            connection.direction = words[2][0];
            if (!connection.port && connection.node.find(delimiter_) == std::string::npos)
                fail(fmt::format("instance pin '{}' has no delimiter '{}'", connection.node, delimiter_));
            connection_attributes(words, 3);
            net.connections.push_back(connection);
        } else if (part_ == NetPart::cap && is_index(keyword)) {
            if (words.size() == 4)
                fail(fmt::format("coupling capacitor {} between {} and {} in net {}, only grounded capacitors are read",
                                 keyword, words[1], words[2], net.name));
            if (words.size() != 3)
                unparsable();
            Capacitor capacitor;
            capacitor.node = name(words[1]);
            capacitor.farads = value(words[2], capacitance_scale_);
            net.capacitors.push_back(capacitor);
        } else if (part_ == NetPart::res && is_index(keyword)) {
            if (words.size() != 4)
                unparsable();
            Resistor resistor;
            resistor.node_a = name(words[1]);
            resistor.node_b = name(words[2]);
            resistor.ohms = value(words[3], resistance_scale_);
            net.resistors.push_back(resistor);
        } else {
            unparsable();
        }
    }

    std::string source_;
    std::size_t line_number_ = 0;
    std::string line_;
    SpefFile file_;

    Section section_ = Section::header;
    bool sections_begun_ = false;      // a *NAME_MAP, *PORTS or *D_NET has been read
    NetPart part_ = NetPart::start;
    std::set<std::string> seen_header_;
    std::set<std::string> net_names_;
    std::map<std::string, std::string> name_map_;

    char divider_ = '/';
    char delimiter_ = ':';
    double capacitance_scale_ = 1;
    double resistance_scale_ = 1;
};

// writer

bool writable_name(const std::string& name) {
    if (name.empty() || name[0] == '*' || name[0] == '"' || name.find("//") != std::string::npos)
        return false;
    for (char c : name)
        if (is_space(c) || c == '"')
            return false;
    return true;
}

std::string number(double value, const std::string& where) {
    if (!std::isfinite(value))
        throw Error(fmt::format("cannot write SPEF: {} is {}", where, value));
    return fmt::format("{:.12g}", value);
}

std::string node_name(const std::string& name, const std::string& net) {
    if (!writable_name(name))
        throw Error(fmt::format("cannot write SPEF: node '{}' of net {} is not one SPEF word", name, net));
    return name;
}

}  // namespace

const SpefNet& SpefFile::net(const std::string& name) const {
    for (const SpefNet& net : nets)
        if (net.name == name)
            return net;
    throw Error(fmt::format("net {} is not in the SPEF of {}", name, design));
}

SpefFile parse_spef(const std::string& text, const std::string& source_name) {
    return Parser(source_name).run(text);
}

SpefFile read_spef(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("cannot open SPEF file {}", path.string()));
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw Error(fmt::format("cannot read SPEF file {}", path.string()));
    return parse_spef(text.str(), path.string());
}

std::string write_spef(const SpefFile& file, const std::vector<std::string>& comment_lines) {
    std::string out;
    for (const std::string& line : comment_lines) {
        if (line.find_first_of("\r\n") != std::string::npos)
            throw Error(fmt::format("cannot write SPEF: the comment line '{}' holds a line end", line));
        out += line.empty() ? "//\n" : "// " + line + "\n";
    }

    if (file.design.find_first_of("\"\r\n") != std::string::npos)
        throw Error(fmt::format("cannot write SPEF: the design name '{}' holds a quote or a line end", file.design));
    out += "*SPEF \"IEEE 1481-1998\"\n";
    out += fmt::format("*DESIGN \"{}\"\n", file.design);
    out += "*DATE \"\"\n"
           "*VENDOR \"cibank\"\n"
           "*PROGRAM \"cibank\"\n"
           "*VERSION \"1\"\n"
           "*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
           "*DIVIDER /\n"
           "*DELIMITER :\n"
           "*BUS_DELIMITER [ ]\n"
           "*T_UNIT 1 PS\n"
           "*C_UNIT 1 FF\n"
           "*R_UNIT 1 KOHM\n"
           "*L_UNIT 1 HENRY\n\n";

    std::set<std::string> written;
    for (const SpefNet& net : file.nets) {
        if (!writable_name(net.name))
            throw Error(fmt::format("cannot write SPEF: net name '{}' is not one SPEF word", net.name));
        if (!written.insert(net.name).second)
            throw Error(fmt::format("cannot write SPEF: net {} appears twice", net.name));
        if (net.connections.empty() || net.resistors.empty())
            throw Error(fmt::format("cannot write SPEF: net {} needs a connection and a resistor", net.name));

        out += fmt::format("*D_NET {} {}\n", net.name, number(net.total_capacitance * 1e15, "the total capacitance of " + net.name));
        out += "*CONN\n";
        for (const Connection& connection : net.connections) {
            if (connection.direction != 'I' && connection.direction != 'O' && connection.direction != 'B')
                throw Error(fmt::format("cannot write SPEF: connection {} of net {} has direction '{}', not I, O or B",
                                        connection.node, net.name, connection.direction));
            out += fmt::format("{} {} {}\n", connection.port ? "*P" : "*I", node_name(connection.node, net.name),
                               connection.direction);
        }
        if (!net.capacitors.empty()) {
            out += "*CAP\n";
            for (std::size_t k = 0; k < net.capacitors.size(); ++k) {
                const Capacitor& capacitor = net.capacitors[k];
                out += fmt::format("{} {} {}\n", k + 1, node_name(capacitor.node, net.name),
                                   number(capacitor.farads * 1e15, "a capacitor of " + net.name));
            }
        }
        out += "*RES\n";
        for (std::size_t k = 0; k < net.resistors.size(); ++k) {
            const Resistor& resistor = net.resistors[k];
            out += fmt::format("{} {} {} {}\n", k + 1, node_name(resistor.node_a, net.name),
                               node_name(resistor.node_b, net.name),
                               number(resistor.ohms * 1e-3, "a resistor of " + net.name));
        }
        out += "*END\n\n";
    }
    return out;
}

}  // namespace cibank::rc
