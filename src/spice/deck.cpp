// Deck templates and SPICE numbers
#include "spice/deck.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include <fmt/format.h>

namespace cibank::spice {

namespace {

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

// Length of the field name starting at text[begin] when a '}' follows it, else 0
std::size_t field_length(const std::string& text, std::size_t begin) {
    std::size_t end = begin;
    while (end < text.size() && is_name_char(text[end]))
        ++end;
    if (end == begin || end >= text.size() || text[end] != '}')
        return 0;
    return end - begin;
}

}  // namespace

DeckTemplate DeckTemplate::load(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("deck template {} cannot be read", path.string()));
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw Error(fmt::format("deck template {} cannot be read", path.string()));
    return from_text(text.str(), path.string());
}

DeckTemplate DeckTemplate::from_text(const std::string& text, const std::string& source_name) {
    if (text.empty() || text[0] != '*')
        throw Error(fmt::format("deck template {} does not start with a SPICE title line ('*')",
                                source_name));
    DeckTemplate deck;
    deck.text_ = text;
    deck.source_name_ = source_name;
    return deck;
}

std::string DeckTemplate::render(const std::map<std::string, std::string>& fields) const {
    std::string out;
    out.reserve(text_.size());
    std::set<std::string> used;
    std::size_t line = 1;
    int depth = 0;   // open expression braces on this line

    for (std::size_t i = 0; i < text_.size(); ++i) {
        const char c = text_[i];

        if (c == '\n') {
            if (depth > 0)
                throw Error(fmt::format("deck template {} line {}: unclosed '{{'", source_name_,
                                        line));
            ++line;
            out += c;
            continue;
        }

        if (c == '}') {
            if (depth == 0)
                throw Error(fmt::format("deck template {} line {}: '}}' without '{{'",
                                        source_name_, line));
            --depth;
            out += c;
            continue;
        }

        if (c != '{') {
            out += c;
            continue;
        }

        // field
        const std::size_t length = field_length(text_, i + 1);
        if (length > 0) {
            const std::string name = text_.substr(i + 1, length);
            const auto value = fields.find(name);
            if (value == fields.end())
                throw Error(fmt::format("deck template {} line {}: no value for field {{{}}}",
                                        source_name_, line, name));
            out += value->second;
            used.insert(name);
            i += length + 1;
            continue;
        }

        // ngspice expression brace
        if (i + 1 < text_.size() && text_[i + 1] == '}')
            throw Error(fmt::format("deck template {} line {}: empty braces", source_name_, line));
        ++depth;
        out += c;
    }
    if (depth > 0)
        throw Error(fmt::format("deck template {} line {}: unclosed '{{'", source_name_, line));

    for (const auto& [name, value] : fields) {
        if (!used.count(name))
            throw Error(fmt::format("deck template {} has no field {{{}}} for the value given",
                                    source_name_, name));
    }
    return out;
}

std::string spice_number(double value) {
    if (!std::isfinite(value))
        throw Error(fmt::format("cannot write the non-finite value {} into a deck", value));
    // to_chars without a precision gives the shortest text that reads back to the same double
    char buffer[64];
    const auto result = std::to_chars(buffer, buffer + sizeof buffer, value);
    if (result.ec != std::errc())
        throw Error("cannot format a number for a deck");
    return std::string(buffer, result.ptr);
}

}  // namespace cibank::spice
