#include "liberty/lexical.h"

#include <charconv>
#include <cmath>
#include <system_error>

namespace cibank::liberty::detail {

bool is_word_char(char c)
{
    if ((c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9'))
        return true;
    switch (c) {
    case '_': case '.': case '-': case '+': case '!': case '&': case '|': case '*':
    case '^': case '\'': case '[': case ']': case '$': case '#': case '@': case '?':
    case '<': case '>': case '=': case '~': case '%':
        return true;
    default:
        return false;
    }
}

WordScan scan_word(std::string_view text, std::size_t begin)
{
    WordScan scan;
    std::size_t depth = 0;
    std::size_t i = begin;
    for (; i < text.size(); ++i) {
        const char c = text[i];
        if (c == '[') {
            ++depth;
        } else if (c == ']') {
            if (depth == 0)
                scan.balanced = false;
            else
                --depth;
        } else if (c == ':') {
            if (depth == 0)
                break;
        } else if (!is_word_char(c)) {
            break;
        }
    }
    if (depth != 0)
        scan.balanced = false;
    scan.end = i;
    return scan;
}

bool is_bare_word(std::string_view text)
{
    if (text.empty())
        return false;
    const WordScan scan = scan_word(text, 0);
    return scan.balanced && scan.end == text.size();
}

bool is_writable_string(std::string_view text)
{
    for (std::size_t i = 0; i < text.size(); ++i) {
        const char c = text[i];
        if (c == '"' || c == '\n' || c == '\r')
            return false;
        if (c == '\\') {
            // the reader keeps a backslash and the character after it as they are
            if (i + 1 >= text.size() || text[i + 1] == '\n' || text[i + 1] == '\r')
                return false;
            ++i;
        }
    }
    return true;
}

bool to_finite_number(std::string_view text, double& value)
{
    if (text.empty())
        return false;

    // from_chars takes no leading plus sign
    if (text.front() == '+') {
        text.remove_prefix(1);
        if (text.empty() || text.front() == '+' || text.front() == '-')
            return false;
    }

    double parsed = 0;
    const char* first = text.data();
    const char* last = text.data() + text.size();
    const auto result = std::from_chars(first, last, parsed, std::chars_format::general);
    if (result.ec != std::errc() || result.ptr != last || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

std::string_view trim(std::string_view text)
{
    const char* space = " \t\r\n\f\v";
    const std::size_t first = text.find_first_not_of(space);
    if (first == std::string_view::npos)
        return {};
    const std::size_t last = text.find_last_not_of(space);
    return text.substr(first, last - first + 1);
}

}  // namespace cibank::liberty::detail
