// Liberty syntax tree: groups, simple attributes and complex attributes, in file order
#pragma once

#include <stdexcept>
#include <string>
#include <variant>
#include <vector>

namespace cibank::liberty {

// A value as written. Quoted strings keep their quotes off and set quoted.
struct Value {
    std::string text;
    bool quoted = false;
};

// name : value ;            (simple, one value)
// name (v1, v2, ...) ;      (complex, any number of values)
struct Attribute {
    std::string name;
    std::vector<Value> values;
    bool complex = false;
};

struct Group;

// A comment of the form /* ... */, kept where it stands so that the round trip keeps it
struct Comment {
    std::string text;
};

using Item = std::variant<Attribute, Group, Comment>;

struct Group {
    std::string type;                  // library, cell, pin, bus, timing, ...
    std::vector<Value> names;          // cell (sg13g2_buf_8) gives one name
    std::vector<Item> items;

    // first name, or "" for an unnamed group such as timing ()
    std::string name() const;

    const Attribute* find_attribute(const std::string& attribute_name) const;
    std::vector<const Group*> find_groups(const std::string& group_type) const;
    const Group* find_group(const std::string& group_type, const std::string& group_name) const;

    // the attribute's single value; throws Error when it is missing or not simple
    std::string simple_value(const std::string& attribute_name) const;
    double number(const std::string& attribute_name) const;

    Attribute& add_simple(const std::string& attribute_name, const std::string& value, bool quoted = false);
    Attribute& add_complex(const std::string& attribute_name, std::vector<Value> values);
    Group& add_group(const std::string& group_type, std::vector<Value> group_names);
};

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Parses one top-level group. Throws Error with the source name and line for any garbled input.
Group parse(const std::string& text, const std::string& source_name);
Group parse_file(const std::string& path);

// Canonical text: two spaces a level, one item a line, numbers as written
std::string write(const Group& group);

// Splits a quoted list such as "0.1, 0.2, 0.3" into numbers; throws Error on a bad entry
std::vector<double> number_list(const std::string& text);

}  // namespace cibank::liberty
