// wires.sp and the totals of wires.spef as the flat netlist reads them
#include "reference/wire_files.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <limits>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace cibank::reference {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

bool is_digit(char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; }
bool is_letter(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }

std::string joined(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

std::vector<std::string> read_lines(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw FlatError(fmt::format("cannot read {}", path.string()));
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    if (in.bad())
        throw FlatError(fmt::format("cannot read {}", path.string()));
    return lines;
}

// Both writers print every value with 12 significant digits ({:.12g}), so a printed value lies
// within half a unit of its twelfth digit of the value written. Taking the digit from the printed
// value is safe, because rounding up into the next decade only widens the bound.
double half_unit_of_twelfth_digit(double printed)
{
    if (printed == 0)
        return 0;
    return 0.5 * std::pow(10.0, std::floor(std::log10(std::fabs(printed))) - 11);
}

// whole word as one finite number, SPEF style
std::optional<double> plain_number(const std::string& word)
{
    double value = 0;
    const char* last = word.data() + word.size();
    const auto result = std::from_chars(word.data(), last, value, std::chars_format::general);
    if (word.empty() || result.ec != std::errc() || result.ptr != last || !std::isfinite(value))
        return std::nullopt;
    return value;
}

struct SpiceNumber {
    double printed = 0;          // the digits and exponent as written
    double scale = 1;            // of the suffix
};

std::optional<SpiceNumber> parse_spice_number(const std::string& word)
{
    std::size_t k = 0;
    const bool negative = !word.empty() && word[0] == '-';
    if (!word.empty() && (word[0] == '+' || word[0] == '-'))
        ++k;
    const std::size_t begin = k;

    // mantissa and exponent
    int digits = 0;
    for (; k < word.size() && is_digit(word[k]); ++k)
        ++digits;
    if (k < word.size() && word[k] == '.')
        for (++k; k < word.size() && is_digit(word[k]); ++k)
            ++digits;
    if (digits == 0)
        return std::nullopt;
    if (k < word.size() && (word[k] == 'e' || word[k] == 'E')) {
        std::size_t e = k + 1;
        if (e < word.size() && (word[e] == '+' || word[e] == '-'))
            ++e;
        if (e == word.size() || !is_digit(word[e]))
            return std::nullopt;
        while (e < word.size() && is_digit(word[e]))
            ++e;
        k = e;
    }
    const std::optional<double> magnitude = plain_number(word.substr(begin, k - begin));
    if (!magnitude)
        return std::nullopt;

    // scale suffix, then unit letters that ngspice ignores
    const std::string rest = lower(word.substr(k));
    SpiceNumber number{negative ? -*magnitude : *magnitude, 1};
    std::size_t used = 0;
    if (rest.rfind("meg", 0) == 0) {
        number.scale = 1e6;
        used = 3;
    } else if (rest.rfind("mil", 0) == 0) {
        number.scale = 25.4e-6;
        used = 3;
    } else if (!rest.empty()) {
        const std::string letters = "tgkmunpfa";
        const double scales[] = {1e12, 1e9, 1e3, 1e-3, 1e-6, 1e-9, 1e-12, 1e-15, 1e-18};
        const std::size_t at = letters.find(rest[0]);
        if (at != std::string::npos) {
            number.scale = scales[at];
            used = 1;
        }
    }
    if (!std::all_of(rest.begin() + used, rest.end(), is_letter))
        return std::nullopt;
    return number;
}

// One statement of a SPICE file: a line with its + continuations, comments taken out
struct Card {
    std::vector<std::string> words;
    std::size_t first = 0, last = 0;             // physical lines, from 0
};

// the line without its end-of-line comment, which ngspice starts at ';', at '//', or at '$'
// after a blank or a comma
std::string without_comment(const std::string& line)
{
    for (std::size_t k = 0; k < line.size(); ++k) {
        const char c = line[k];
        if (c == ';' || (c == '/' && k + 1 < line.size() && line[k + 1] == '/'))
            return line.substr(0, k);
        if (c == '$' && k > 0 && (line[k - 1] == ' ' || line[k - 1] == '\t' || line[k - 1] == ','))
            return line.substr(0, k);
    }
    return line;
}

// ngspice drops comment lines before it joins continuations, so a + line may follow one
std::vector<Card> spice_cards(const std::vector<std::string>& lines, const fs::path& file)
{
    std::vector<Card> cards;
    for (std::size_t i = 0; i < lines.size(); ++i) {
        const std::size_t start = lines[i].find_first_not_of(" \t\r");
        if (start == std::string::npos || lines[i][start] == '*')
            continue;
        const std::string text = without_comment(lines[i].substr(start));
        if (words_of(text).empty())
            continue;
        if (text[0] == '+') {
            if (cards.empty())
                throw FlatError(fmt::format("{} line {}: a + continuation with no line before it", file.string(), i + 1));
            for (const std::string& word : words_of(text.substr(1)))
                cards.back().words.push_back(word);
            cards.back().last = i;
            continue;
        }
        cards.push_back(Card{words_of(text), i, i});
    }
    return cards;
}

struct SplitSubcircuit {
    WireSubcircuit wire;
    std::vector<Card> elements;
};

std::vector<SplitSubcircuit> split_subcircuits(const std::vector<std::string>& lines, const fs::path& file)
{
    const std::vector<Card> cards = spice_cards(lines, file);
    std::vector<SplitSubcircuit> subcircuits;
    std::set<std::string> names;
    for (std::size_t i = 0; i < cards.size(); ++i) {
        const Card& card = cards[i];
        const std::string keyword = lower(card.words.at(0));
        if (keyword == ".ends")
            throw FlatError(fmt::format("{} line {}: .ends with no .subckt", file.string(), card.first + 1));
        if (keyword != ".subckt")
            throw FlatError(fmt::format("{} line {}: '{}' stands outside any subcircuit", file.string(),
                                        card.first + 1, joined(card.words)));
        if (card.words.size() < 2)
            throw FlatError(fmt::format("{} line {}: .subckt with no name", file.string(), card.first + 1));
        const std::string& name = card.words[1];
        if (!names.insert(lower(name)).second)
            throw FlatError(fmt::format("{} line {}: subcircuit {} is defined twice", file.string(), card.first + 1, name));

        SplitSubcircuit subcircuit;
        subcircuit.wire.name = name;
        subcircuit.wire.pins.assign(card.words.begin() + 2, card.words.end());
        subcircuit.wire.line = card.first + 1;
        std::size_t k = i + 1;
        for (; k < cards.size(); ++k) {
            const std::string first = lower(cards[k].words.at(0));
            if (first == ".subckt" || first == ".ends")
                break;
            subcircuit.elements.push_back(cards[k]);
        }
        if (k == cards.size() || lower(cards[k].words.at(0)) != ".ends")
            throw FlatError(fmt::format("{} line {}: subcircuit {} has no .ends", file.string(), card.first + 1, name));
        const Card& ends = cards[k];
        if (ends.words.size() > 2 || (ends.words.size() == 2 && lower(ends.words[1]) != lower(name)))
            throw FlatError(fmt::format("{} line {}: subcircuit {} ends with '{}'", file.string(), ends.first + 1, name,
                                        joined(ends.words)));
        for (std::size_t line = card.first; line <= ends.last; ++line)
            subcircuit.wire.text += lines[line] + "\n";
        subcircuits.push_back(std::move(subcircuit));
        i = k;
    }
    return subcircuits;
}

// nodes of one tree, joined by its resistors
class Forest {
public:
    std::size_t node(const std::string& name)
    {
        const auto [found, fresh] = index_.emplace(lower(name), parent_.size());
        if (fresh)
            parent_.push_back(parent_.size());
        return found->second;
    }
    std::size_t root(std::size_t k)
    {
        while (parent_[k] != k)
            k = parent_[k] = parent_[parent_[k]];
        return k;
    }
    // false when the two are joined already
    bool join(std::size_t a, std::size_t b)
    {
        a = root(a);
        b = root(b);
        if (a == b)
            return false;
        parent_[a] = b;
        return true;
    }

private:
    std::map<std::string, std::size_t> index_;
    std::vector<std::size_t> parent_;
};

void read_elements(SplitSubcircuit& subcircuit, const fs::path& file)
{
    WireSubcircuit& wire = subcircuit.wire;
    auto fail = [&](std::size_t line, const std::string& message) {
        throw FlatError(fmt::format("{} line {}: subcircuit {}: {}", file.string(), line, wire.name, message));
    };

    std::set<std::string> element_names;
    for (const Card& card : subcircuit.elements) {
        const std::size_t line = card.first + 1;
        const std::string& name = card.words[0];
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
        if (kind != 'r' && kind != 'c')
            fail(line, fmt::format("'{}' is no resistor or capacitor, the only elements a wire may hold", joined(card.words)));
        const std::string what = kind == 'r' ? "resistor" : "capacitor";
        if (!element_names.insert(lower(name)).second)
            fail(line, fmt::format("{} {} is defined twice", what, name));
        if (card.words.size() != 4)
            fail(line, fmt::format("{} {} needs two nodes and a value, not '{}'", what, name, joined(card.words)));
        const std::optional<SpiceNumber> value = parse_spice_number(card.words[3]);
        if (!value)
            fail(line, fmt::format("the value '{}' of {} {} is not a SPICE number", card.words[3], what, name));

        const WireElement element{name, kind, card.words[1], card.words[2], value->printed * value->scale, line};
        const bool grounded_a = element.node_a == "0";
        const bool grounded_b = element.node_b == "0";
        if (kind == 'r') {
            if (grounded_a || grounded_b)
                fail(line, fmt::format("resistor {} runs to ground", name));
            if (!(element.value > 0))
                fail(line, fmt::format("resistor {} is {} ohm, not a positive resistance", name, element.value));
            wire.totals.resistance.add(value->printed, value->scale);
        } else {
            if (grounded_a == grounded_b)
                fail(line, fmt::format("capacitor {} from {} to {} has not one node at ground (0)", name, element.node_a,
                                       element.node_b));
            if (element.value < 0)
                fail(line, fmt::format("capacitor {} is {} F, a negative capacitance", name, element.value));
            wire.totals.capacitance.add(value->printed, value->scale);
        }
        wire.elements.push_back(element);
    }
}

// SPEF units the check reads; the standard's only
struct Unit {
    const char* name;
    double scale;
};
const std::vector<Unit> resistance_units = {{"OHM", 1}, {"KOHM", 1e3}};
const std::vector<Unit> capacitance_units = {{"FF", 1e-15}, {"PF", 1e-12}};

}  // namespace

void PrintedSum::add(double printed, double scale)
{
    total += printed * scale;
    rounding += half_unit_of_twelfth_digit(printed) * std::fabs(scale);
    magnitude += std::fabs(printed * scale);
    ++count;
}

// The double arithmetic of the writers and of these sums adds a few epsilon of the magnitude a
// value, far below the printed digits' share.
double PrintedSum::tolerance() const
{
    return rounding + (count + 4) * std::numeric_limits<double>::epsilon() * magnitude;
}

bool sums_agree(const PrintedSum& a, const PrintedSum& b)
{
    return std::fabs(a.total - b.total) <= a.tolerance() + b.tolerance();
}

std::optional<double> spice_number(const std::string& word)
{
    const std::optional<SpiceNumber> number = parse_spice_number(word);
    if (!number)
        return std::nullopt;
    return number->printed * number->scale;
}

std::vector<WireSubcircuit> read_wire_subcircuits(const fs::path& wires_file)
{
    std::vector<SplitSubcircuit> split = split_subcircuits(read_lines(wires_file), wires_file);
    std::vector<WireSubcircuit> subcircuits;
    for (SplitSubcircuit& subcircuit : split) {
        read_elements(subcircuit, wires_file);
        subcircuits.push_back(std::move(subcircuit.wire));
    }
    return subcircuits;
}

void check_wire_tree(const WireSubcircuit& wire, const fs::path& wires_file)
{
    auto fail = [&](std::size_t line, const std::string& message) {
        throw FlatError(fmt::format("{} line {}: subcircuit {}: {}", wires_file.string(), line, wire.name, message));
    };
    if (wire.pins.empty())
        fail(wire.line, "it has no pins");

    // node names fold case as in ngspice
    Forest forest;
    std::vector<std::pair<std::string, std::size_t>> nodes;      // with the line that names them first
    auto tree_node = [&](const std::string& name, std::size_t line) {
        const std::size_t before = nodes.size();
        const std::size_t k = forest.node(name);
        if (k == before)
            nodes.emplace_back(name, line);
        return k;
    };
    for (const std::string& pin : wire.pins)
        tree_node(pin, wire.line);
    for (const WireElement& element : wire.elements) {
        if (element.kind == 'c') {
            tree_node(element.node_a == "0" ? element.node_b : element.node_a, element.line);
            continue;
        }
        if (!forest.join(tree_node(element.node_a, element.line), tree_node(element.node_b, element.line)))
            fail(element.line, fmt::format("resistor {} from {} to {} closes a loop in the tree", element.name,
                                           element.node_a, element.node_b));
    }

    const std::size_t driver = forest.root(0);
    for (std::size_t k = 1; k < nodes.size(); ++k)
        if (forest.root(k) != driver)
            fail(nodes[k].second, fmt::format("node {} is joined to the driver pin {} by no resistor", nodes[k].first,
                                              wire.pins.front()));
}

std::map<std::string, WireTotals> read_spef_totals(const fs::path& spef_file)
{
    const std::vector<std::string> lines = read_lines(spef_file);
    std::size_t line_number = 0;
    auto fail = [&](const std::string& message) {
        throw FlatError(fmt::format("{} line {}: {}", spef_file.string(), line_number, message));
    };
    auto number = [&](const std::string& word) {
        const std::optional<double> value = plain_number(word);
        if (!value)
            fail(fmt::format("'{}' is not a number", word));
        return *value;
    };
    auto unit = [&](const std::vector<std::string>& words, const std::vector<Unit>& units, std::optional<double>& scale) {
        if (scale)
            fail(fmt::format("a second {} line", words[0]));
        if (words.size() != 3)
            fail(fmt::format("'{}' is not a multiplier and a unit", joined(words)));
        const double multiplier = number(words[1]);
        if (!(multiplier > 0))
            fail(fmt::format("the {} multiplier {} is not positive", words[0], words[1]));
        for (const Unit& candidate : units)
            if (words[2] == candidate.name) {
                scale = multiplier * candidate.scale;
                return;
            }
        fail(fmt::format("unknown {} unit '{}'", words[0], words[2]));
    };

    std::optional<double> resistance_scale, capacitance_scale;
    std::map<std::string, WireTotals> totals;
    enum class Section { header, between, net_start, connections, capacitors, resistors };
    Section section = Section::header;
    std::string net;
    for (const std::string& raw : lines) {
        ++line_number;
        const std::vector<std::string> words = words_of(raw.substr(0, raw.find("//")));
        if (words.empty())
            continue;
        const std::string& keyword = words[0];

        // header, up to the first *D_NET
        if (section == Section::header && keyword != "*D_NET") {
            if (keyword == "*R_UNIT")
                unit(words, resistance_units, resistance_scale);
            else if (keyword == "*C_UNIT")
                unit(words, capacitance_units, capacitance_scale);
            else if (keyword == "*NAME_MAP")
                fail("names through a *NAME_MAP are not read");
            else if (keyword[0] != '*')
                fail(fmt::format("'{}' is not a header line", joined(words)));
            continue;
        }

        if (keyword == "*D_NET") {
            if (section != Section::header && section != Section::between)
                fail(fmt::format("*D_NET {} before the *END of net {}", words.size() > 1 ? words[1] : "", net));
            if (!resistance_scale || !capacitance_scale)
                fail(fmt::format("the header has no {} line", resistance_scale ? "*C_UNIT" : "*R_UNIT"));
            if (words.size() != 3)
                fail(fmt::format("'{}' is not a net name and its total capacitance", joined(words)));
            net = words[1];
            number(words[2]);
            if (!totals.emplace(net, WireTotals{}).second)
                fail(fmt::format("net {} appears twice", net));
            section = Section::net_start;
            continue;
        }
        if (section == Section::between)
            fail(fmt::format("'{}' stands outside any *D_NET", joined(words)));

        if (keyword == "*CONN")
            section = Section::connections;
        else if (keyword == "*CAP")
            section = Section::capacitors;
        else if (keyword == "*RES")
            section = Section::resistors;
        else if (keyword == "*END")
            section = Section::between;
        else if (section == Section::connections && (keyword == "*P" || keyword == "*I"))
            continue;
        else if (section == Section::capacitors) {
            if (words.size() == 4)
                fail(fmt::format("coupling capacitor {} of net {}, only grounded capacitors are read", words[0], net));
            if (words.size() != 3 || !std::all_of(keyword.begin(), keyword.end(), is_digit))
                fail(fmt::format("'{}' is not a capacitor of net {}", joined(words), net));
            totals[net].capacitance.add(number(words[2]), *capacitance_scale);
        } else if (section == Section::resistors) {
            if (words.size() != 4 || !std::all_of(keyword.begin(), keyword.end(), is_digit))
                fail(fmt::format("'{}' is not a resistor of net {}", joined(words), net));
            totals[net].resistance.add(number(words[3]), *resistance_scale);
        } else
            fail(fmt::format("'{}' is not read in net {}", joined(words), net));
    }
    if (section != Section::header && section != Section::between)
        fail(fmt::format("net {} has no *END", net));
    if (!resistance_scale || !capacitance_scale)
        fail(fmt::format("the file has no {} line", resistance_scale ? "*C_UNIT" : "*R_UNIT"));
    return totals;
}

}  // namespace cibank::reference
