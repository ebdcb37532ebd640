#include "liberty/ast.h"

#include <fmt/format.h>

#include "liberty/lexical.h"

namespace cibank::liberty {

namespace detail {

std::string group_label(const std::string& type, const std::vector<Value>& names)
{
    std::string label = type + " (";
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (i > 0)
            label += ", ";
        label += names[i].quoted ? "\"" + names[i].text + "\"" : names[i].text;
    }
    return label + ")";
}

}  // namespace detail

std::string Group::name() const
{
    return names.empty() ? std::string() : names.front().text;
}

const Attribute* Group::find_attribute(const std::string& attribute_name) const
{
    for (const Item& item : items) {
        if (const auto* attribute = std::get_if<Attribute>(&item); attribute && attribute->name == attribute_name)
            return attribute;
    }
    return nullptr;
}

std::vector<const Group*> Group::find_groups(const std::string& group_type) const
{
    std::vector<const Group*> found;
    for (const Item& item : items) {
        if (const auto* group = std::get_if<Group>(&item); group && group->type == group_type)
            found.push_back(group);
    }
    return found;
}

const Group* Group::find_group(const std::string& group_type, const std::string& group_name) const
{
    for (const Item& item : items) {
        if (const auto* group = std::get_if<Group>(&item);
            group && group->type == group_type && group->name() == group_name)
            return group;
    }
    return nullptr;
}

std::string Group::simple_value(const std::string& attribute_name) const
{
    const Attribute* first = nullptr;
    std::size_t count = 0;
    for (const Item& item : items) {
        if (const auto* attribute = std::get_if<Attribute>(&item); attribute && attribute->name == attribute_name) {
            if (!first)
                first = attribute;
            ++count;
        }
    }

    const std::string label = detail::group_label(type, names);
    if (!first)
        throw Error(fmt::format("{} has no attribute '{}'", label, attribute_name));
    if (first->complex)
        throw Error(fmt::format("attribute '{}' of {} is complex, a simple attribute was expected",
                                attribute_name, label));
    if (count > 1)
        throw Error(fmt::format("attribute '{}' appears {} times in {}, so its value is ambiguous",
                                attribute_name, count, label));
    if (first->values.size() != 1)
        throw Error(fmt::format("simple attribute '{}' of {} holds {} values instead of one",
                                attribute_name, label, first->values.size()));
    return first->values.front().text;
}

double Group::number(const std::string& attribute_name) const
{
    const std::string text = simple_value(attribute_name);
    double value = 0;
    if (!detail::to_finite_number(text, value))
        throw Error(fmt::format("attribute '{}' of {} is '{}', which is not a finite number",
                                attribute_name, detail::group_label(type, names), text));
    return value;
}

Attribute& Group::add_simple(const std::string& attribute_name, const std::string& value, bool quoted)
{
    items.emplace_back(Attribute{attribute_name, {Value{value, quoted}}, false});
    return std::get<Attribute>(items.back());
}

Attribute& Group::add_complex(const std::string& attribute_name, std::vector<Value> values)
{
    items.emplace_back(Attribute{attribute_name, std::move(values), true});
    return std::get<Attribute>(items.back());
}

Group& Group::add_group(const std::string& group_type, std::vector<Value> group_names)
{
    Group group;
    group.type = group_type;
    group.names = std::move(group_names);
    items.emplace_back(std::move(group));
    return std::get<Group>(items.back());
}

std::vector<double> number_list(const std::string& text)
{
    if (detail::trim(text).empty())
        throw Error(fmt::format("number list \"{}\" is empty", text));

    std::vector<double> numbers;
    std::size_t begin = 0;
    for (std::size_t entry = 1;; ++entry) {
        const std::size_t comma = text.find(',', begin);
        const std::size_t end = comma == std::string::npos ? text.size() : comma;
        const std::string_view field = detail::trim(std::string_view(text).substr(begin, end - begin));
        if (field.empty())
            throw Error(fmt::format("number list \"{}\": entry {} is empty", text, entry));
        double value = 0;
        if (!detail::to_finite_number(field, value))
            throw Error(fmt::format("number list \"{}\": entry {} '{}' is not a finite number", text, entry, field));
        numbers.push_back(value);
        if (comma == std::string::npos)
            break;
        begin = comma + 1;
    }
    return numbers;
}

}  // namespace cibank::liberty
