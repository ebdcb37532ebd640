// Routing layer RC from the technology LEF
#include "kit/lef.h"

#include <algorithm>
#include <cctype>
#include <cstddef>
#include <map>

#include <fmt/format.h>

#include "kit/kit.h"
#include "kit/text.h"

namespace cibank::kit {

namespace {

const double farads_per_picofarad = 1e-12;

struct Token {
    std::string text;
    std::size_t line = 0;
};

std::string upper(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
    return text;
}

// Words, quoted strings and semicolons; a # outside a string runs to the end of the line
std::vector<Token> tokenize(const std::string& text, const std::string& source) {
    std::vector<Token> tokens;
    std::size_t line = 1;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (detail::is_space(c)) {
            ++i;
        } else if (c == '#') {
            while (i < text.size() && text[i] != '\n')
                ++i;
        } else if (c == ';') {
            tokens.push_back({";", line});
            ++i;
        } else if (c == '"') {
            const std::size_t close = text.find('"', i + 1);
            if (close == std::string::npos)
                throw Error(fmt::format("{}:{}: unterminated string", source, line));
            const std::string quoted = text.substr(i, close + 1 - i);
            tokens.push_back({quoted, line});
            line += static_cast<std::size_t>(std::count(quoted.begin(), quoted.end(), '\n'));
            i = close + 1;
        } else {
            const std::size_t begin = i;
            while (i < text.size() && !detail::is_space(text[i]) && text[i] != ';' &&
                   text[i] != '#')
                ++i;
            tokens.push_back({text.substr(begin, i - begin), line});
        }
    }
    return tokens;
}

// One value of a layer, kept with its line until the layer's END shows its type
struct Field {
    std::string value;
    std::size_t line = 0;
};

class LefReader {
public:
    LefReader(std::vector<Token> tokens, std::string source)
        : tokens_(std::move(tokens)), source_(std::move(source)) {}

    std::vector<LayerRc> read() {
        std::vector<LayerRc> layers;
        while (position_ < tokens_.size()) {
            const Token keyword = take("a statement");
            const std::string word = upper(keyword.text);
            if (word == "LAYER") {
                read_layer(keyword, layers);
            } else if (word == "UNITS") {
                read_units(keyword);
            } else if (word == "END") {
                const Token name = take("END");
                if (upper(name.text) == "LIBRARY")
                    break;
                throw Error(fmt::format("{}:{}: END {} outside any group", source_, name.line,
                                        name.text));
            } else if (word == "VIA" || word == "VIARULE" || word == "NONDEFAULTRULE" ||
                       word == "SITE" || word == "MACRO") {
                const Token name = take(keyword.text);
                skip_group(keyword, name.text);
            } else if (word == "PROPERTYDEFINITIONS" || word == "SPACING") {
                skip_group(keyword, word);
            } else {
                statement(keyword);
            }
        }
        if (layers.empty())
            throw Error(fmt::format("{}: no ROUTING layer", source_));
        return layers;
    }

private:
    const Token& take(const std::string& after) {
        if (position_ >= tokens_.size())
            throw Error(fmt::format("{}: the file ends after {}", source_, after));
        return tokens_[position_++];
    }

    // The rest of a statement up to its semicolon, with the keyword first
    std::vector<Token> statement(const Token& keyword) {
        std::vector<Token> words{keyword};
        if (keyword.text == ";")
            return words;
        while (true) {
            const Token& token = take(fmt::format("{} at line {}, which has no ;", keyword.text,
                                                  keyword.line));
            if (token.text == ";")
                return words;
            words.push_back(token);
        }
    }

    // Every token up to END name; groups that hold no routing layer are passed over whole
    void skip_group(const Token& keyword, const std::string& name) {
        while (position_ + 1 < tokens_.size()) {
            const bool end = upper(tokens_[position_].text) == "END" &&
                             (tokens_[position_ + 1].text == name ||
                              upper(tokens_[position_ + 1].text) == name);
            position_ += end ? 2 : 1;
            if (end)
                return;
        }
        throw Error(fmt::format("{}:{}: {} {} has no END {}", source_, keyword.line, keyword.text,
                                name, name));
    }

    // The capacitance factor is the database resolution, so it is checked and not applied
    void read_units(const Token& keyword) {
        while (true) {
            const Token& first = take(fmt::format("UNITS at line {}, which has no END UNITS",
                                                  keyword.line));
            if (upper(first.text) == "END") {
                const Token& name = take("END");
                if (upper(name.text) != "UNITS")
                    throw Error(fmt::format("{}:{}: END {} inside UNITS", source_, name.line,
                                            name.text));
                return;
            }
            const std::vector<Token> words = statement(first);
            if (upper(first.text) != "CAPACITANCE")
                continue;
            double factor = 0;
            if (words.size() != 3 || upper(words[1].text) != "PICOFARADS" ||
                !detail::parse_number(words[2].text, factor) || factor <= 0)
                throw Error(fmt::format("{}:{}: UNITS CAPACITANCE must read PICOFARADS and a "
                                        "positive number",
                                        source_, first.line));
        }
    }

    void read_layer(const Token& keyword, std::vector<LayerRc>& layers) {
        const Token name = take(keyword.text);
        std::string type;
        std::map<std::string, Field> fields;
        while (true) {
            const Token& first = take(fmt::format("layer {} at line {}, which has no END {}",
                                                  name.text, name.line, name.text));
            if (upper(first.text) == "END") {
                const Token& end_name = take("END");
                if (end_name.text != name.text)
                    throw Error(fmt::format("{}:{}: layer {} ends with END {}", source_,
                                            end_name.line, name.text, end_name.text));
                break;
            }

            // a SPACINGTABLE statement holds its own WIDTH rows up to its semicolon
            const std::vector<Token> words = statement(first);
            const std::string word = upper(first.text);
            if (word == "TYPE" && words.size() == 2)
                type = upper(words[1].text);
            else if (word == "WIDTH")
                keep(fields, name.text, "WIDTH", words, 1);
            else if (word == "RESISTANCE" && words.size() > 1 && upper(words[1].text) == "RPERSQ")
                keep(fields, name.text, "RESISTANCE RPERSQ", words, 2);
            else if (word == "CAPACITANCE" && words.size() > 1 &&
                     upper(words[1].text) == "CPERSQDIST")
                keep(fields, name.text, "CAPACITANCE CPERSQDIST", words, 2);
            else if (word == "EDGECAPACITANCE")
                keep(fields, name.text, "EDGECAPACITANCE", words, 1);
        }
        if (type != "ROUTING")
            return;

        LayerRc layer;
        layer.layer = name.text;
        layer.width = value(fields, name.text, "WIDTH");
        layer.sheet_resistance = value(fields, name.text, "RESISTANCE RPERSQ");
        layer.area_capacitance =
            value(fields, name.text, "CAPACITANCE CPERSQDIST") * farads_per_picofarad;
        layer.edge_capacitance = value(fields, name.text, "EDGECAPACITANCE") * farads_per_picofarad;
        layer.resistance_per_um = layer.sheet_resistance / layer.width;
        layer.capacitance_per_um =
            layer.area_capacitance * layer.width + 2 * layer.edge_capacitance;
        layers.push_back(layer);
    }

    // words holds the keyword, `keyword_words - 1` further keywords and then one value
    void keep(std::map<std::string, Field>& fields, const std::string& layer,
              const std::string& keyword, const std::vector<Token>& words,
              std::size_t keyword_words) const {
        const std::size_t line = words.front().line;
        if (words.size() != keyword_words + 1)
            throw Error(fmt::format("{}:{}: layer {}: {} must have exactly one value", source_,
                                    line, layer, keyword));
        if (fields.count(keyword) != 0)
            throw Error(fmt::format("{}:{}: layer {}: {} is given twice", source_, line, layer,
                                    keyword));
        fields[keyword] = {words.back().text, line};
    }

    double value(const std::map<std::string, Field>& fields, const std::string& layer,
                 const std::string& keyword) const {
        const auto found = fields.find(keyword);
        if (found == fields.end())
            throw Error(fmt::format("{}: ROUTING layer {}: {} is missing", source_, layer,
                                    keyword));
        const Field& field = found->second;
        double number = 0;
        if (!detail::parse_number(field.value, number))
            throw Error(fmt::format("{}:{}: layer {}: {} value '{}' is not a number", source_,
                                    field.line, layer, keyword, field.value));
        if (number <= 0)
            throw Error(fmt::format("{}:{}: layer {}: {} value {} must be positive", source_,
                                    field.line, layer, keyword, field.value));
        return number;
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t position_ = 0;
};

}  // namespace

std::vector<LayerRc> layer_rc_from_text(const std::string& text, const std::string& source_name) {
    return LefReader(tokenize(text, source_name), source_name).read();
}

std::vector<LayerRc> read_layer_rc(const std::filesystem::path& tech_lef) {
    return layer_rc_from_text(detail::read_text(tech_lef), tech_lef.string());
}

const LayerRc& find_layer(const std::vector<LayerRc>& layers, const std::string& name) {
    std::string known;
    for (const LayerRc& layer : layers) {
        if (layer.layer == name)
            return layer;
        known += known.empty() ? layer.layer : ", " + layer.layer;
    }
    throw Error(fmt::format("no routing layer {}; the routing layers are {}", name,
                            known.empty() ? "none" : known));
}

}  // namespace cibank::kit
