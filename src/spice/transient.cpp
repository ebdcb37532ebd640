#include "spice/transient.h"
#include "spice/deck.h"

#include <algorithm>
#include <cctype>

#include <fmt/format.h>

namespace cibank::spice {

namespace {

void require_vector_name(const std::string& name, const char* role)
{
    const auto word_character = [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    };
    if (name.empty() || !std::isalpha(static_cast<unsigned char>(name.front())) ||
        !std::all_of(name.begin(), name.end(), word_character))
        throw Error(fmt::format("tran lines: {} vector name '{}' is not a plain word", role, name));
}

}  // namespace

std::string tran_lines(const std::string& step_vector, const std::string& stop_vector)
{
    require_vector_name(step_vector, "step");
    require_vector_name(stop_vector, "stop");
    return fmt::format("  let tran_tmax = {} * {}\n"
                       "  tran $&{} $&{} 0 $&tran_tmax\n",
                       step_vector, largest_step_share, step_vector, stop_vector);
}

}  // namespace cibank::spice
