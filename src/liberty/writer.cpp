// Canonical Liberty text; refuses anything that would not read back the same
#include "liberty/ast.h"

#include <fmt/format.h>

#include "liberty/lexical.h"

namespace cibank::liberty {

namespace {

class Writer {
public:
    std::string run(const Group& top)
    {
        group(top, 0, "the text");
        return std::move(out_);
    }

private:
    void indent(int depth) { out_.append(static_cast<std::size_t>(depth) * 2, ' '); }

    void value(const Value& v, const std::string& where)
    {
        if (v.quoted) {
            if (!detail::is_writable_string(v.text))
                throw Error(fmt::format("cannot write {}: the string \"{}\" holds a line end, a bare '\"' or a trailing backslash",
                                        where, v.text));
            out_ += '"';
            out_ += v.text;
            out_ += '"';
            return;
        }
        if (!detail::is_bare_word(v.text))
            throw Error(fmt::format("cannot write {}: '{}' is not a bare word, so it must be quoted", where, v.text));
        out_ += v.text;
    }

    void value_list(const std::vector<Value>& values, const std::string& where)
    {
        for (std::size_t i = 0; i < values.size(); ++i) {
            if (i > 0)
                out_ += ", ";
            value(values[i], where);
        }
    }

    void group(const Group& g, int depth, const std::string& parent)
    {
        if (!detail::is_bare_word(g.type))
            throw Error(fmt::format("cannot write a group in {}: its type '{}' is not a bare word", parent, g.type));
        const std::string label = detail::group_label(g.type, g.names);

        indent(depth);
        out_ += g.type;
        out_ += " (";
        value_list(g.names, "the names of " + label);
        out_ += ") {\n";

        for (const Item& item : g.items) {
            if (const auto* attribute = std::get_if<Attribute>(&item))
                this->attribute(*attribute, depth + 1, label);
            else if (const auto* child = std::get_if<Group>(&item))
                group(*child, depth + 1, label);
            else
                comment(std::get<Comment>(item), depth + 1, label);
        }

        indent(depth);
        out_ += "}\n";
    }

    void attribute(const Attribute& a, int depth, const std::string& parent)
    {
        if (!detail::is_bare_word(a.name))
            throw Error(fmt::format("cannot write an attribute of {}: its name '{}' is not a bare word", parent, a.name));
        const std::string where = fmt::format("attribute '{}' of {}", a.name, parent);

        indent(depth);
        if (!a.complex) {
            if (a.values.size() != 1)
                throw Error(fmt::format("cannot write {}: a simple attribute holds one value, not {}", where, a.values.size()));
            out_ += a.name;
            out_ += " : ";
            value(a.values.front(), where);
            out_ += " ;\n";
            return;
        }

        // table rows go one a line, as the kit writes them
        if (a.name == "values" && !a.values.empty()) {
            out_ += "values ( \\\n";
            for (std::size_t i = 0; i < a.values.size(); ++i) {
                indent(depth + 1);
                value(a.values[i], where);
                out_ += i + 1 < a.values.size() ? ", \\\n" : " \\\n";
            }
            indent(depth);
            out_ += ") ;\n";
            return;
        }

        out_ += a.name;
        out_ += " (";
        value_list(a.values, where);
        out_ += ") ;\n";
    }

    void comment(const Comment& c, int depth, const std::string& parent)
    {
        const std::string_view text = detail::trim(c.text);
        if (text.find("*/") != std::string_view::npos)
            throw Error(fmt::format("cannot write a comment in {}: its text holds '*/'", parent));
        indent(depth);
        out_ += text.empty() ? std::string("/* */\n") : fmt::format("/* {} */\n", text);
    }

    std::string out_;
};

}  // namespace

std::string write(const Group& group)
{
    return Writer().run(group);
}

}  // namespace cibank::liberty
