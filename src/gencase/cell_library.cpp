// What the case generator and the wire study take from our own cell library
#include "gencase/cell_library.h"

#include <algorithm>

#include <fmt/format.h>

#include "gencase/route.h"
#include "kit/text.h"
#include "liberty/ast.h"

namespace cibank::gencase {

namespace {

// index of the interval that holds x, or the end interval for x outside the axis
std::size_t interval(const std::vector<double>& axis, double x)
{
    std::size_t k = 0;
    while (k + 2 < axis.size() && x > axis[k + 1])
        ++k;
    return k;
}

}  // namespace

std::vector<double> scaled(const std::vector<double>& values, double unit)
{
    std::vector<double> result;
    for (double value : values)
        result.push_back(value * unit);
    return result;
}

double TransitionTable::lookup(double input_slew, double load) const
{
    if (index_1.size() < 2 || index_2.size() < 2 || values.size() != index_1.size() * index_2.size())
        throw Error("a transition table needs two points on each axis and a value for each pair");
    const std::size_t i = interval(index_1, input_slew);
    const std::size_t j = interval(index_2, load);
    const double u = (input_slew - index_1[i]) / (index_1[i + 1] - index_1[i]);
    const double v = (load - index_2[j]) / (index_2[j + 1] - index_2[j]);
    const std::size_t n = index_2.size();
    const double low = values[i * n + j] * (1 - v) + values[i * n + j + 1] * v;
    const double high = values[(i + 1) * n + j] * (1 - v) + values[(i + 1) * n + j + 1] * v;
    return low * (1 - u) + high * u;
}

CellLibrary read_cell_library(const std::filesystem::path& liberty_file)
{
    const std::string source = liberty_file.string();
    if (!std::filesystem::exists(liberty_file))
        throw Error(fmt::format("cell library {} is missing", source));
    const std::string text = kit::detail::read_text(liberty_file);

    CellLibrary library;
    library.header = kit::liberty_header_from_text(text, source);
    const double time_unit = library.header.time_unit;
    const double capacitance_unit = library.header.capacitance_unit;
    const liberty::Group root = liberty::parse(text, source);

    for (const liberty::Group* cell : root.find_groups("cell")) {
        for (const liberty::Group* pin : cell->find_groups("pin")) {
            const liberty::Attribute* direction = pin->find_attribute("direction");
            if (direction == nullptr || direction->values.empty())
                throw Error(fmt::format("{}: pin {} of {} has no direction", source, pin->name(), cell->name()));
            if (direction->values.front().text == "output") {
                library.output_pins[cell->name()].insert(pin->name());
                for (const liberty::Group* timing : pin->find_groups("timing")) {
                    const liberty::Group* table = nullptr;
                    for (const liberty::Group* candidate : timing->find_groups("rise_transition"))
                        table = candidate;
                    if (table == nullptr)
                        continue;
                    TransitionTable transition;
                    transition.index_1 = scaled(liberty::number_list(table->find_attribute("index_1")->values.at(0).text), time_unit);
                    transition.index_2 =
                        scaled(liberty::number_list(table->find_attribute("index_2")->values.at(0).text), capacitance_unit);
                    for (const liberty::Value& row : table->find_attribute("values")->values)
                        for (double value : liberty::number_list(row.text))
                            transition.values.push_back(value * time_unit);
                    const std::string key =
                        fmt::format("{}/{}/{}", cell->name(), pin->name(), timing->simple_value("related_pin"));
                    library.rise_transition[key] = transition;
                }
                continue;
            }
            if (pin->find_attribute("capacitance") == nullptr)
                throw Error(fmt::format("{}: input {} of {} has no capacitance", source, pin->name(), cell->name()));
            library.pin_capacitance[cell->name()][pin->name()] = pin->number("capacitance") * capacitance_unit;
        }
    }
    return library;
}

const TransitionTable& find_rise_transition(const CellLibrary& library, const std::string& cell,
                                            const std::string& output, const std::string& related)
{
    const auto found = library.rise_transition.find(fmt::format("{}/{}/{}", cell, output, related));
    if (found == library.rise_transition.end())
        throw Error(fmt::format("the cell library has no rise_transition of {} from {} to {}", cell, related, output));
    return found->second;
}

double pin_capacitance(const CellLibrary& library, const std::string& cell, const std::string& pin)
{
    const auto found_cell = library.pin_capacitance.find(cell);
    if (found_cell != library.pin_capacitance.end()) {
        const auto found = found_cell->second.find(pin);
        if (found != found_cell->second.end())
            return found->second;
    }
    throw Error(fmt::format("the cell library has no capacitance of {} pin {}", cell, pin));
}

}  // namespace cibank::gencase
