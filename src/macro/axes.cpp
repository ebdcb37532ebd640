#include "macro/axes.h"

#include <algorithm>
#include <vector>

#include <fmt/format.h>
#include <toml++/toml.hpp>

namespace cibank::macro {

using charlib::Error;

MacroAxes read_macro_axes(const fs::path& unseen_file)
{
    toml::table table;
    try {
        table = toml::parse_file(unseen_file.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}: {}", unseen_file.string(), error.description()));
    }
    auto axis = [&](const char* key, double unit) {
        const toml::array* values = table["axes"][key].as_array();
        if (!values || values->size() < 2)
            throw Error(fmt::format("{}: [axes] {} is missing or shorter than two points", unseen_file.string(), key));
        std::vector<double> result;
        for (const auto& value : *values) {
            const auto number = value.value<double>();
            if (!number || !(*number > 0))
                throw Error(fmt::format("{}: [axes] {} holds a value that is not a positive number", unseen_file.string(), key));
            result.push_back(*number * unit);
        }
        if (!std::is_sorted(result.begin(), result.end()))
            throw Error(fmt::format("{}: [axes] {} is not ascending", unseen_file.string(), key));
        return result;
    };
    MacroAxes axes;
    axes.slews = axis("delay_slew_ps", 1e-12);
    axes.data_slews = axis("data_slew_ps", 1e-12);
    return axes;
}

}  // namespace cibank::macro
