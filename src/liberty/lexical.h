// Lexical rules shared by the Liberty parser and writer
#pragma once

#include <cstddef>
#include <string>
#include <string_view>
#include <vector>

#include "liberty/ast.h"

namespace cibank::liberty::detail {

bool is_word_char(char c);

struct WordScan {
    std::size_t end = 0;
    bool balanced = true;
};

// A bare word runs over word characters; a colon belongs to it only inside brackets,
// so that A[3:0] is one word while area:23 is a name, a colon and a value.
WordScan scan_word(std::string_view text, std::size_t begin);

// True when text reads back as exactly one bare word
bool is_bare_word(std::string_view text);

// True when text can stand between double quotes and read back unchanged
bool is_writable_string(std::string_view text);

// Strict decimal number, whole text, finite; no surrounding white space
bool to_finite_number(std::string_view text, double& value);

std::string_view trim(std::string_view text);

// cell (sg13g2_inv_1) or timing (), for messages
std::string group_label(const std::string& type, const std::vector<Value>& names);

}  // namespace cibank::liberty::detail
