// Deck templates with {name} fields
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

namespace cibank::spice {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class DeckTemplate {
public:
    // Throws Error when the file is missing or its first line is not a SPICE title line (starting with '*')
    static DeckTemplate load(const std::filesystem::path& path);
    static DeckTemplate from_text(const std::string& text, const std::string& source_name);

    // Replaces every {name}; a field without a value, a value without a field,
    // or an unclosed brace throws Error naming the template.
    //
    // A field is a '{' followed directly by a name of letters, digits and underscores and a '}'.
    // Any other brace pair on one line is an ngspice expression such as {slew/0.6} and is kept
    // as it is, with fields inside it replaced ({slew/{ratio}}). An empty {}, a '{' with no '}'
    // later on its line and a '}' with no '{' before it throw.
    std::string render(const std::map<std::string, std::string>& fields) const;

    const std::string& source_name() const { return source_name_; }

private:
    std::string text_;
    std::string source_name_;
};

// SPICE number in seconds, farads, volts or ohms with enough digits for a round trip (1.5e-11)
std::string spice_number(double value);

}  // namespace cibank::spice
