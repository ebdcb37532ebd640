// Text helpers shared by the kit's file readers
#pragma once

#include <filesystem>
#include <string>

namespace cibank::kit::detail {

// Whole file; throws kit::Error naming the file when it cannot be read
std::string read_text(const std::filesystem::path& path);

bool is_space(char c);
std::string trim(const std::string& text);

// Whole text, white space aside, as one finite number
bool parse_number(const std::string& text, double& value);

}  // namespace cibank::kit::detail
