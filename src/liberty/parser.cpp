// Liberty reader: a lexer that builds a token list, then a loop over groups with an explicit stack.
// Each token keeps its physical line for messages and a logical line that a backslash continuation
// does not advance, because a line end may stand in for the semicolon after an attribute.
#include "liberty/ast.h"

#include <fstream>
#include <sstream>

#include <fmt/format.h>

#include "liberty/lexical.h"

namespace cibank::liberty {

namespace {

enum class Kind { word, string, comment, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 1;
    int logical_line = 1;
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case Kind::word: return fmt::format("'{}'", token.text);
    case Kind::string: return fmt::format("string \"{}\"", token.text.size() > 40 ? token.text.substr(0, 40) + "..." : token.text);
    case Kind::comment: return "a comment";
    case Kind::open_paren: return "'('";
    case Kind::close_paren: return "')'";
    case Kind::open_brace: return "'{'";
    case Kind::close_brace: return "'}'";
    case Kind::colon: return "':'";
    case Kind::semicolon: return "';'";
    case Kind::comma: return "','";
    case Kind::end: return "the end of the text";
    }
    return "a token";
}

[[noreturn]] void fail(const std::string& source, int line, const std::string& message)
{
    throw Error(fmt::format("{}:{}: {}", source, line, message));
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& source) : text_(text), source_(source) {}

    std::vector<Token> run()
    {
        std::vector<Token> tokens;
        tokens.reserve(text_.size() / 6);
        const std::size_t n = text_.size();
        while (i_ < n) {
            const char c = text_[i_];

            // white space and continuation
            if (c == '\n') {
                ++line_;
                ++logical_line_;
                ++i_;
                continue;
            }
            if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
                ++i_;
                continue;
            }
            if (c == '\\') {
                std::size_t j = i_ + 1;
                while (j < n && (text_[j] == ' ' || text_[j] == '\t' || text_[j] == '\r'))
                    ++j;
                if (j < n && text_[j] == '\n') {
                    ++line_;
                    i_ = j + 1;
                    continue;
                }
                fail(source_, line_, "a backslash outside a string must end its line");
            }

            // comments
            if (c == '/' && i_ + 1 < n && text_[i_ + 1] == '*') {
                tokens.push_back(comment());
                continue;
            }
            if (c == '/' && i_ + 1 < n && text_[i_ + 1] == '/')
                fail(source_, line_, "'//' line comments are not Liberty");

            if (c == '"') {
                tokens.push_back(quoted());
                continue;
            }

            Kind kind = Kind::end;
            switch (c) {
            case '(': kind = Kind::open_paren; break;
            case ')': kind = Kind::close_paren; break;
            case '{': kind = Kind::open_brace; break;
            case '}': kind = Kind::close_brace; break;
            case ':': kind = Kind::colon; break;
            case ';': kind = Kind::semicolon; break;
            case ',': kind = Kind::comma; break;
            default: break;
            }
            if (kind != Kind::end) {
                tokens.push_back(Token{kind, std::string(1, c), line_, logical_line_});
                ++i_;
                continue;
            }

            tokens.push_back(word());
        }
        tokens.push_back(Token{Kind::end, {}, line_, logical_line_});
        return tokens;
    }

private:
    Token comment()
    {
        const std::size_t close = text_.find("*/", i_ + 2);
        if (close == std::string::npos)
            fail(source_, line_, "comment is not closed with '*/'");
        const std::string_view body = std::string_view(text_).substr(i_ + 2, close - i_ - 2);
        Token token{Kind::comment, std::string(detail::trim(body)), line_, logical_line_};
        for (const char c : body) {
            if (c == '\n') {
                ++line_;
                ++logical_line_;
            }
        }
        i_ = close + 2;
        return token;
    }

    Token quoted()
    {
        Token token{Kind::string, {}, line_, logical_line_};
        const std::size_t n = text_.size();
        std::size_t j = i_ + 1;
        for (;;) {
            if (j >= n)
                fail(source_, token.line, "string is not closed before the end of the text");
            const char c = text_[j];
            if (c == '"')
                break;
            if (c == '\n' || c == '\r')
                fail(source_, token.line, "string is not closed on its line (continue it with a backslash at the line end)");
            if (c == '\\') {
                if (j + 1 < n && text_[j + 1] == '\n') {
                    ++line_;
                    j += 2;
                    continue;
                }
                if (j + 2 < n && text_[j + 1] == '\r' && text_[j + 2] == '\n') {
                    ++line_;
                    j += 3;
                    continue;
                }
                if (j + 1 >= n)
                    fail(source_, token.line, "string is not closed before the end of the text");
                if (text_[j + 1] == '\r')
                    fail(source_, token.line, "string is not closed on its line (continue it with a backslash at the line end)");

                // any other escape is kept as written
                token.text += c;
                token.text += text_[j + 1];
                j += 2;
                continue;
            }
            token.text += c;
            ++j;
        }
        i_ = j + 1;
        return token;
    }

    Token word()
    {
        const detail::WordScan scan = detail::scan_word(text_, i_);
        if (scan.end == i_) {
            const unsigned char c = static_cast<unsigned char>(text_[i_]);
            if (c >= 0x21 && c < 0x7f)
                fail(source_, line_, fmt::format("unexpected character '{}'", static_cast<char>(c)));
            fail(source_, line_, fmt::format("unexpected byte 0x{:02x}", c));
        }
        Token token{Kind::word, text_.substr(i_, scan.end - i_), line_, logical_line_};
        if (!scan.balanced)
            fail(source_, line_, fmt::format("unbalanced brackets in '{}'", token.text));
        i_ = scan.end;
        return token;
    }

    const std::string& text_;
    const std::string& source_;
    std::size_t i_ = 0;
    int line_ = 1;
    int logical_line_ = 1;
};

class Parser {
public:
    Parser(std::vector<Token> tokens, const std::string& source) : tokens_(std::move(tokens)), source_(source) {}

    Group run()
    {
        // comments before the top group have no item list to go into
        pos_ = significant(pos_);
        const Token& head = tokens_[pos_];
        if (head.kind == Kind::end)
            fail(source_, head.line, "no top group (such as library (name) { ... }) in the text");
        if (head.kind != Kind::word)
            fail(source_, head.line, fmt::format("expected the top group, found {}", describe(head)));

        ++pos_;
        const std::size_t open_paren = significant(pos_);
        if (tokens_[open_paren].kind != Kind::open_paren)
            fail(source_, tokens_[open_paren].line,
                 fmt::format("expected '(' after group type '{}', found {}", head.text, describe(tokens_[open_paren])));
        pos_ = open_paren + 1;
        std::vector<Value> names = value_list(head.text, tokens_[open_paren]);
        const std::size_t open_brace = significant(pos_);
        if (tokens_[open_brace].kind != Kind::open_brace)
            fail(source_, tokens_[open_brace].line,
                 fmt::format("expected '{{' to open the top group '{}', found {}", head.text, describe(tokens_[open_brace])));
        pos_ = open_brace + 1;

        Group top;
        top.type = head.text;
        top.names = std::move(names);
        Group result = body(std::move(top), tokens_[open_brace].line);

        // comments after the top group are dropped as well
        const Token& tail = tokens_[significant(pos_)];
        if (tail.kind == Kind::close_brace)
            fail(source_, tail.line, "stray '}' after the end of the top group");
        if (tail.kind != Kind::end)
            fail(source_, tail.line, fmt::format("text after the end of the top group: {}", describe(tail)));
        return result;
    }

private:
    struct Frame {
        Group group;
        int open_line = 0;
    };

    std::size_t significant(std::size_t from) const
    {
        while (tokens_[from].kind == Kind::comment)
            ++from;
        return from;
    }

    // A line end, a closing brace or the end of the text may stand for a missing ';'
    bool ends_statement(const Token& next, const Token& last) const
    {
        return next.kind == Kind::close_brace || next.kind == Kind::end || next.logical_line > last.logical_line;
    }

    Group body(Group top, int open_line)
    {
        std::vector<Frame> stack;
        stack.push_back(Frame{std::move(top), open_line});

        for (;;) {
            const Token& token = tokens_[pos_];
            switch (token.kind) {
            case Kind::comment:
                stack.back().group.items.emplace_back(Comment{token.text});
                ++pos_;
                break;

            case Kind::close_brace: {
                ++pos_;
                Frame done = std::move(stack.back());
                stack.pop_back();
                if (stack.empty())
                    return std::move(done.group);
                stack.back().group.items.emplace_back(std::move(done.group));
                break;
            }

            case Kind::end: {
                const Frame& open = stack.back();
                fail(source_, open.open_line,
                     fmt::format("group {} is not closed before the end of the text",
                                 detail::group_label(open.group.type, open.group.names)));
            }

            case Kind::word:
                statement(stack);
                break;

            default:
                fail(source_, token.line,
                     fmt::format("expected an attribute or a group in {}, found {}",
                                 detail::group_label(stack.back().group.type, stack.back().group.names),
                                 describe(token)));
            }
        }
    }

    void statement(std::vector<Frame>& stack)
    {
        const Token& name = tokens_[pos_];
        const std::size_t after_name = significant(pos_ + 1);
        const Token& mark = tokens_[after_name];

        // simple attribute
        if (mark.kind == Kind::colon) {
            const std::size_t value_index = significant(after_name + 1);
            const Token& value = tokens_[value_index];
            if (value.kind != Kind::word && value.kind != Kind::string)
                fail(source_, value.line, fmt::format("expected a value after '{} :', found {}", name.text, describe(value)));
            const std::size_t next_index = significant(value_index + 1);
            const Token& next = tokens_[next_index];
            if (next.kind == Kind::semicolon)
                pos_ = next_index + 1;
            else if (ends_statement(next, value))
                pos_ = value_index + 1;
            else
                fail(source_, next.line,
                     fmt::format("expected ';' after the value of '{}', found {}", name.text, describe(next)));
            stack.back().group.items.emplace_back(
                Attribute{name.text, {Value{value.text, value.kind == Kind::string}}, false});
            return;
        }

        if (mark.kind != Kind::open_paren)
            fail(source_, mark.line, fmt::format("expected ':' or '(' after '{}', found {}", name.text, describe(mark)));

        pos_ = after_name + 1;
        std::vector<Value> values = value_list(name.text, mark);
        const Token& close_paren = tokens_[pos_ - 1];
        const std::size_t next_index = significant(pos_);
        const Token& next = tokens_[next_index];

        // group
        if (next.kind == Kind::open_brace) {
            Group group;
            group.type = name.text;
            group.names = std::move(values);
            stack.push_back(Frame{std::move(group), next.line});
            pos_ = next_index + 1;
            return;
        }

        // complex attribute
        if (next.kind == Kind::semicolon)
            pos_ = next_index + 1;
        else if (!ends_statement(next, close_paren))
            fail(source_, next.line,
                 fmt::format("expected ';' or '{{' after '{} (...)', found {}", name.text, describe(next)));
        stack.back().group.items.emplace_back(Attribute{name.text, std::move(values), true});
    }

    // Reads the values after '(' through the closing ')'; leaves pos_ just past the ')'
    std::vector<Value> value_list(const std::string& owner, const Token& open_paren)
    {
        std::vector<Value> values;
        std::size_t index = significant(pos_);
        if (tokens_[index].kind == Kind::close_paren) {
            pos_ = index + 1;
            return values;
        }

        for (;;) {
            const Token& value = tokens_[index];
            if (value.kind == Kind::comma || value.kind == Kind::close_paren)
                fail(source_, value.line, fmt::format("empty value in the list of '{}'", owner));
            if (value.kind != Kind::word && value.kind != Kind::string)
                unclosed_list(owner, open_paren, value);
            values.push_back(Value{value.text, value.kind == Kind::string});

            index = significant(index + 1);
            const Token& separator = tokens_[index];
            if (separator.kind == Kind::close_paren) {
                pos_ = index + 1;
                return values;
            }
            if (separator.kind != Kind::comma)
                unclosed_list(owner, open_paren, separator);
            index = significant(index + 1);
        }
    }

    [[noreturn]] void unclosed_list(const std::string& owner, const Token& open_paren, const Token& found)
    {
        fail(source_, open_paren.line,
             fmt::format("the list of '{}' is not closed with ')': found {} on line {} where ',' or ')' belongs",
                         owner, describe(found), found.line));
    }

    std::vector<Token> tokens_;
    const std::string& source_;
    std::size_t pos_ = 0;
};

}  // namespace

Group parse(const std::string& text, const std::string& source_name)
{
    std::vector<Token> tokens = Lexer(text, source_name).run();
    return Parser(std::move(tokens), source_name).run();
}

Group parse_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error(fmt::format("cannot open Liberty file {}", path));
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw Error(fmt::format("cannot read Liberty file {}", path));
    return parse(text.str(), path);
}

}  // namespace cibank::liberty
