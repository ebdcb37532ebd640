// Block description and structural netlist of the register block, and its net graph.
// block.toml is read through toml++ and written by hand to keep the key order fixed; block.v is
// a small subset of structural Verilog, read by a tokenizer and a recursive-descent parser that
// track line numbers for their messages. read_block checks that the two files describe the same
// module, and block_nets turns the netlist into nets with one driver and their sinks.
#include "block/block.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <string_view>

#include <fmt/format.h>
#include <fmt/ranges.h>
#include <toml++/toml.hpp>

namespace cibank::block {

namespace {

const std::vector<std::string> role_names = {"clock_driver", "clock_gate",    "storage",
                                             "read_port",    "address_latch", "scan_bit"};

// Bit numbers stay below a million, far above any block, so that widths and bit lists stay small
const int largest_bit = 999999;

const std::set<std::string> verilog_keywords = {
    "always", "assign", "begin", "case", "defparam", "end", "endcase", "endfunction",
    "endgenerate", "endmodule", "endtask", "function", "generate", "genvar", "initial", "inout",
    "input", "integer", "localparam", "module", "output", "parameter", "reg", "specify", "supply0",
    "supply1", "task", "tri", "wand", "wire", "wor"};

std::string read_file(const fs::path& path) {
    std::error_code error;
    if (!fs::is_regular_file(path, error))
        throw Error(fmt::format("{} is missing", path.string()));
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    if (!in)
        throw Error(fmt::format("cannot read {}", path.string()));
    return text.str();
}

bool is_identifier_start(char c) {
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool is_identifier_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

// A simple Verilog identifier that is not a keyword
bool is_identifier(const std::string& text) {
    return !text.empty() && is_identifier_start(text[0]) &&
           std::all_of(text.begin(), text.end(), is_identifier_char) &&
           verilog_keywords.count(text) == 0;
}

const char* direction_name(Direction direction) {
    switch (direction) {
    case Direction::input:
        return "input";
    case Direction::output:
        return "output";
    case Direction::three_state:
        return "three_state";
    }
    return "";
}

std::string range_text(const Port& port) {
    return port.bus ? fmt::format("[{}:{}]", port.bit_from, port.bit_to) : "a scalar";
}

std::string comment_block(const std::vector<std::string>& lines, const std::string& marker) {
    std::string text;
    for (const std::string& line : lines) {
        if (line.find_first_of("\r\n") != std::string::npos)
            throw Error(fmt::format("comment line '{}' holds a line break", line));
        text += line.empty() ? marker + "\n" : marker + " " + line + "\n";
    }
    return text;
}

// block.toml

std::string quoted(const std::string& text) {
    std::ostringstream out;
    out << toml::toml_formatter{toml::value<std::string>(text), toml::format_flags::none};
    return out.str();
}

class TomlReader {
public:
    explicit TomlReader(std::string source) : source_(std::move(source)) {}

    std::string where(const toml::node& node) const {
        const std::uint32_t line = node.source().begin.line;
        return line == 0 ? source_ : fmt::format("{}:{}", source_, line);
    }

    // `what` names the table in messages; empty for the top level
    void only_keys(const toml::table& table, const std::vector<std::string>& keys,
                   const std::string& what) const {
        for (const auto& [key, node] : table) {
            if (std::find(keys.begin(), keys.end(), key.str()) == keys.end())
                throw Error(fmt::format("{}: unknown key {}{}", where(node), key.str(), what));
        }
    }

    const toml::node& required(const toml::table& table, const std::string& key,
                               const std::string& what) const {
        const toml::node* node = table.get(key);
        if (node == nullptr)
            throw Error(fmt::format("{}: {}{} is missing", what.empty() ? source_ : where(table),
                                    key, what));
        return *node;
    }

    std::string string(const toml::table& table, const std::string& key,
                       const std::string& what) const {
        const toml::node& node = required(table, key, what);
        const auto* value = node.as_string();
        if (value == nullptr || value->get().empty())
            throw Error(fmt::format("{}: {}{} must be a non-empty string", where(node), key, what));
        return value->get();
    }

    std::int64_t integer(const toml::table& table, const std::string& key, const std::string& what,
                         std::int64_t most) const {
        const toml::node& node = required(table, key, what);
        const auto* value = node.as_integer();
        if (value == nullptr || value->get() < 0 || value->get() > most)
            throw Error(fmt::format("{}: {}{} must be an integer from 0 to {}", where(node), key,
                                    what, most));
        return value->get();
    }

    bool boolean(const toml::table& table, const std::string& key, const std::string& what) const {
        const toml::node& node = required(table, key, what);
        const auto* value = node.as_boolean();
        if (value == nullptr)
            throw Error(fmt::format("{}: {}{} must be true or false", where(node), key, what));
        return value->get();
    }

    const toml::table& table(const toml::node& node, const std::string& what) const {
        const toml::table* found = node.as_table();
        if (found == nullptr)
            throw Error(fmt::format("{}: {} must be a table", where(node), what));
        return *found;
    }

    const toml::array& array(const toml::node& node, const std::string& what) const {
        const toml::array* found = node.as_array();
        if (found == nullptr || found->empty())
            throw Error(fmt::format("{}: {} must be a non-empty array", where(node), what));
        return *found;
    }

    Port port(const toml::table& table) const {
        Port port;
        port.name = string(table, "name", " in a port");
        const std::string what = " of port " + port.name;
        if (!is_identifier(port.name))
            throw Error(fmt::format("{}: port name '{}' is not a Verilog identifier", where(table),
                                    port.name));
        only_keys(table, {"name", "direction", "bit_from", "bit_to", "downto"}, what);

        const std::string direction = string(table, "direction", what);
        if (direction == "input")
            port.direction = Direction::input;
        else if (direction == "output")
            port.direction = Direction::output;
        else if (direction == "three_state")
            port.direction = Direction::three_state;
        else
            throw Error(fmt::format("{}: direction{} is '{}'; it must be input, output or "
                                    "three_state",
                                    where(*table.get("direction")), what, direction));

        const int given = static_cast<int>(table.contains("bit_from")) +
                          static_cast<int>(table.contains("bit_to")) +
                          static_cast<int>(table.contains("downto"));
        if (given == 0)
            return port;
        if (given != 3)
            throw Error(fmt::format("{}: port {} must have all of bit_from, bit_to and downto or "
                                    "none of them",
                                    where(table), port.name));
        port.bus = true;
        port.bit_from = static_cast<int>(integer(table, "bit_from", what, largest_bit));
        port.bit_to = static_cast<int>(integer(table, "bit_to", what, largest_bit));
        port.downto = boolean(table, "downto", what);
        if (port.downto != (port.bit_from > port.bit_to))
            throw Error(fmt::format("{}: port {} has downto = {} with bit_from {} and bit_to {}; "
                                    "downto must be true exactly when bit_from is above bit_to",
                                    where(*table.get("downto")), port.name, port.downto,
                                    port.bit_from, port.bit_to));
        return port;
    }

private:
    std::string source_;
};

// block.v

enum class TokenKind { name, number, symbol };

struct Token {
    TokenKind kind = TokenKind::symbol;
    std::string text;
    std::size_t line = 0;
};

std::vector<Token> verilog_tokens(const std::string& text, const std::string& source) {
    std::vector<Token> tokens;
    std::size_t line = 1;
    std::size_t i = 0;
    while (i < text.size()) {
        const char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (text.compare(i, 2, "//") == 0) {
            while (i < text.size() && text[i] != '\n')
                ++i;
        } else if (text.compare(i, 2, "/*") == 0) {
            const std::size_t close = text.find("*/", i + 2);
            if (close == std::string::npos)
                throw Error(fmt::format("{}:{}: the comment is not closed", source, line));
            line += static_cast<std::size_t>(
                std::count(text.begin() + static_cast<std::ptrdiff_t>(i),
                           text.begin() + static_cast<std::ptrdiff_t>(close), '\n'));
            i = close + 2;
        } else if (is_identifier_start(c)) {
            const std::size_t begin = i;
            while (i < text.size() && is_identifier_char(text[i]))
                ++i;
            tokens.push_back({TokenKind::name, text.substr(begin, i - begin), line});
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            const std::size_t begin = i;
            while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])))
                ++i;
            tokens.push_back({TokenKind::number, text.substr(begin, i - begin), line});
        } else if (std::ispunct(static_cast<unsigned char>(c))) {
            tokens.push_back({TokenKind::symbol, std::string(1, c), line});
            ++i;
        } else {
            throw Error(fmt::format("{}:{}: unexpected byte 0x{:02X}", source, line,
                                    static_cast<unsigned char>(c)));
        }
    }
    return tokens;
}

class VerilogParser {
public:
    VerilogParser(std::vector<Token> tokens, std::string source)
        : tokens_(std::move(tokens)), source_(std::move(source)) {}

    Netlist parse() {
        if (tokens_.empty() || tokens_[0].text != "module")
            throw error(tokens_.empty() ? 1 : tokens_[0].line, "the file must begin with module");
        ++position_;
        netlist_.module = name("a module name");
        header();

        while (true) {
            if (position_ >= tokens_.size())
                throw error(last_line(), fmt::format("module {} has no endmodule",
                                                     netlist_.module));
            const Token& first = tokens_[position_];
            if (first.text == "endmodule") {
                ++position_;
                break;
            }
            if (first.text == "input" || first.text == "output")
                port_declaration();
            else if (first.text == "wire")
                wire_declaration();
            else if (verilog_keywords.count(first.text) != 0)
                throw error(first.line, fmt::format("'{}' is not supported", first.text));
            else if (first.kind == TokenKind::name)
                instance();
            else
                throw error(first.line, fmt::format("unexpected '{}'", first.text));
        }

        if (position_ < tokens_.size()) {
            const Token& extra = tokens_[position_];
            throw error(extra.line, extra.text == "module"
                                        ? "a second module is not supported"
                                        : fmt::format("unexpected '{}' after endmodule",
                                                      extra.text));
        }

        // ports in the order of the module header
        for (const auto& [port_name, line] : header_ports_) {
            const auto found = ports_.find(port_name);
            if (found == ports_.end())
                throw error(line, fmt::format("port {} has no input or output declaration",
                                              port_name));
            netlist_.ports.push_back(found->second);
        }
        return std::move(netlist_);
    }

private:
    Error error(std::size_t line, const std::string& message) const {
        return Error(fmt::format("{}:{}: {}", source_, line, message));
    }

    std::size_t last_line() const { return tokens_.empty() ? 1 : tokens_.back().line; }

    std::size_t current_line() const {
        return position_ < tokens_.size() ? tokens_[position_].line : last_line();
    }

    const Token& take(const std::string& expected) {
        if (position_ >= tokens_.size())
            throw error(last_line(), fmt::format("the file ends where {} is expected", expected));
        return tokens_[position_++];
    }

    bool next_is(const std::string& text) const {
        return position_ < tokens_.size() && tokens_[position_].text == text;
    }

    void expect(const std::string& symbol) {
        const Token& token = take("'" + symbol + "'");
        if (token.text != symbol)
            throw error(token.line, fmt::format("expected '{}' but found '{}'", symbol,
                                                token.text));
    }

    std::string name(const std::string& what) {
        const Token& token = take(what);
        if (token.kind != TokenKind::name || verilog_keywords.count(token.text) != 0)
            throw error(token.line, fmt::format("expected {} but found '{}'", what, token.text));
        return token.text;
    }

    int bit_number() {
        const Token& token = take("a bit number");
        if (token.kind != TokenKind::number)
            throw error(token.line, fmt::format("expected a bit number but found '{}'",
                                                token.text));
        int bit = 0;
        const char* end = token.text.data() + token.text.size();
        const auto parsed = std::from_chars(token.text.data(), end, bit);
        if (parsed.ec != std::errc() || bit > largest_bit)
            throw error(token.line, fmt::format("bit number {} is above {}", token.text,
                                                largest_bit));
        return bit;
    }

    bool in_header(const std::string& port_name) const {
        return std::any_of(header_ports_.begin(), header_ports_.end(),
                           [&](const auto& port) { return port.first == port_name; });
    }

    void header() {
        expect("(");
        if (next_is(")")) {
            ++position_;
            expect(";");
            return;
        }
        while (true) {
            const std::size_t line = current_line();
            const std::string port_name = name("a port name");
            if (in_header(port_name))
                throw error(line, fmt::format("port {} is repeated in the port list", port_name));
            header_ports_.emplace_back(port_name, line);
            const Token& separator = take("',' or ')'");
            if (separator.text == ")")
                break;
            if (separator.text != ",")
                throw error(separator.line, fmt::format("expected ',' or ')' but found '{}'",
                                                        separator.text));
        }
        expect(";");
    }

    // [from:to] when present
    bool range(int& from, int& to) {
        if (!next_is("["))
            return false;
        ++position_;
        from = bit_number();
        expect(":");
        to = bit_number();
        expect("]");
        return true;
    }

    // name {, name} ;
    std::vector<std::pair<std::string, std::size_t>> name_list(const std::string& what) {
        std::vector<std::pair<std::string, std::size_t>> names;
        while (true) {
            const std::size_t line = current_line();
            names.emplace_back(name(what), line);
            const Token& separator = take("',' or ';'");
            if (separator.text == ";")
                return names;
            if (separator.text != ",")
                throw error(separator.line, fmt::format("expected ',' or ';' but found '{}'",
                                                        separator.text));
        }
    }

    void declare(const std::string& declared, std::size_t line) {
        if (instances_.count(declared) != 0 || !declared_.insert(declared).second)
            throw error(line, fmt::format("{} is declared twice", declared));
    }

    void port_declaration() {
        const Token& keyword = take("input or output");
        Port port;
        port.direction = keyword.text == "input" ? Direction::input : Direction::output;
        port.bus = range(port.bit_from, port.bit_to);
        port.downto = port.bit_from > port.bit_to;
        for (const auto& [port_name, line] : name_list("a port name")) {
            if (!in_header(port_name))
                throw error(line, fmt::format("{} is not in the port list of module {}",
                                              port_name, netlist_.module));
            declare(port_name, line);
            port.name = port_name;
            ports_[port_name] = port;
        }
    }

    void wire_declaration() {
        const Token& keyword = take("wire");
        int from = 0, to = 0;
        if (range(from, to))
            throw error(keyword.line, "bus wires are not supported; declare each bit as a wire");
        for (const auto& [wire_name, line] : name_list("a wire name")) {
            declare(wire_name, line);
            netlist_.wires.push_back(wire_name);
        }
    }

    void instance() {
        Instance instance;
        instance.cell = take("a cell name").text;
        const std::size_t line = current_line();
        instance.name = name("an instance name");
        if (declared_.count(instance.name) != 0 || !instances_.insert(instance.name).second)
            throw error(line, fmt::format("instance name {} is used twice", instance.name));

        expect("(");
        if (next_is(")")) {
            ++position_;
        } else {
            while (true) {
                const Token& dot = take("'.'");
                if (dot.text != ".")
                    throw error(dot.line, fmt::format("instance {}: only named connections "
                                                      "(.PIN(net)) are supported, found '{}'",
                                                      instance.name, dot.text));
                const std::string pin = name("a pin name");
                if (std::any_of(instance.connections.begin(), instance.connections.end(),
                                [&](const auto& connection) { return connection.first == pin; }))
                    throw error(dot.line, fmt::format("instance {}: pin {} is connected twice",
                                                      instance.name, pin));
                expect("(");
                std::string net;
                if (!next_is(")"))
                    net = connected_net(instance.name, pin);
                expect(")");
                instance.connections.emplace_back(pin, net);

                const Token& separator = take("',' or ')'");
                if (separator.text == ")")
                    break;
                if (separator.text != ",")
                    throw error(separator.line, fmt::format("expected ',' or ')' but found '{}'",
                                                            separator.text));
            }
        }
        expect(";");
        netlist_.instances.push_back(std::move(instance));
    }

    // A scalar wire or port, or one bit of a bus port, declared above
    std::string connected_net(const std::string& instance_name, const std::string& pin) {
        const std::size_t line = current_line();
        const std::string net = name("a net name");
        const std::string where = fmt::format("{}:{}", instance_name, pin);
        const auto port = ports_.find(net);
        const bool wire = port == ports_.end() && declared_.count(net) != 0;
        if (port == ports_.end() && !wire)
            throw error(line, fmt::format("{} connects to the undeclared net {}", where, net));

        if (!next_is("[")) {
            if (!wire && port->second.bus)
                throw error(line, fmt::format("{} connects to the whole bus {}; connect one bit",
                                              where, net));
            return net;
        }
        ++position_;
        const int bit = bit_number();
        expect("]");
        if (wire || !port->second.bus)
            throw error(line, fmt::format("{} selects bit {} of the scalar {}", where, bit, net));
        const Port& bus = port->second;
        if (bit < std::min(bus.bit_from, bus.bit_to) || bit > std::max(bus.bit_from, bus.bit_to))
            throw error(line, fmt::format("{} connects to {}[{}], outside {}{}", where, net, bit,
                                          net, range_text(bus)));
        return bus.bit_name(bit);
    }

    std::vector<Token> tokens_;
    std::string source_;
    std::size_t position_ = 0;
    Netlist netlist_;
    std::vector<std::pair<std::string, std::size_t>> header_ports_;   // name and line
    std::map<std::string, Port> ports_;                              // declared so far
    std::set<std::string> declared_;                                 // ports and wires
    std::set<std::string> instances_;
};

// block_nets

class NetBuilder {
public:
    Net& net(const std::string& name) {
        const auto found = index_.find(name);
        if (found != index_.end())
            return nets_[found->second];
        index_[name] = nets_.size();
        nets_.push_back(Net{name, {}, {}});
        return nets_.back();
    }

    void drive(const std::string& name, const PinRef& driver) {
        Net& target = net(name);
        if (!target.driver.pin.empty())
            throw Error(fmt::format("net {} has two drivers, {} and {}", name,
                                    target.driver.node(), driver.node()));
        target.driver = driver;
    }

    std::vector<Net> finish() {
        for (const Net& built : nets_) {
            if (built.driver.pin.empty())
                throw Error(fmt::format("net {} has no driver", built.name));
            if (built.sinks.empty())
                throw Error(fmt::format("net {} has no sink", built.name));
        }
        return std::move(nets_);
    }

private:
    std::vector<Net> nets_;
    std::map<std::string, std::size_t> index_;
};

}  // namespace

int Port::width() const {
    return bus ? std::abs(bit_from - bit_to) + 1 : 1;
}

std::vector<int> Port::bits() const {
    if (!bus)
        return {0};
    std::vector<int> result;
    const int step = bit_from > bit_to ? -1 : 1;
    for (int bit = bit_from;; bit += step) {
        result.push_back(bit);
        if (bit == bit_to)
            break;
    }
    return result;
}

std::string Port::bit_name(int bit) const {
    if (!bus) {
        if (bit != 0)
            throw Error(fmt::format("{} is a scalar and has no bit {}", name, bit));
        return name;
    }
    if (bit < std::min(bit_from, bit_to) || bit > std::max(bit_from, bit_to))
        throw Error(fmt::format("bit {} is outside {}{}", bit, name, range_text(*this)));
    return fmt::format("{}[{}]", name, bit);
}

std::string PinRef::node() const {
    return instance.empty() ? pin : instance + ":" + pin;
}

BlockDescription parse_block_toml(const std::string& text, const std::string& source_name) {
    toml::table root;
    try {
        root = toml::parse(text, std::string_view(source_name));
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("{}:{}: {}", source_name, error.source().begin.line,
                                error.description()));
    }

    const TomlReader read(source_name);
    read.only_keys(root, {"name", "seed", "corners", "wire_layer", "cells", "ports"}, "");
    BlockDescription description;

    description.name = read.string(root, "name", "");
    if (!is_identifier(description.name))
        throw Error(fmt::format("{}: name '{}' is not a Verilog identifier",
                                read.where(*root.get("name")), description.name));
    description.seed = static_cast<unsigned>(
        read.integer(root, "seed", "", std::numeric_limits<unsigned>::max()));

    for (const toml::node& corner : read.array(read.required(root, "corners", ""), "corners")) {
        const auto* value = corner.as_string();
        if (value == nullptr || value->get().empty())
            throw Error(fmt::format("{}: corners must hold non-empty strings", read.where(corner)));
        if (std::find(description.corners.begin(), description.corners.end(), value->get()) !=
            description.corners.end())
            throw Error(fmt::format("{}: corner {} is repeated", read.where(corner), value->get()));
        description.corners.push_back(value->get());
    }
    description.wire_layer = read.string(root, "wire_layer", "");

    // cells
    const toml::table& cells = read.table(read.required(root, "cells", ""), "cells");
    read.only_keys(cells, role_names, " in cells; the roles are clock_driver, clock_gate, "
                                      "storage, read_port, address_latch and scan_bit");
    for (const std::string& role : role_names)
        description.cells[role] = read.string(cells, role, " in cells");

    // ports
    for (const toml::node& node : read.array(read.required(root, "ports", ""), "ports")) {
        const Port port = read.port(read.table(node, "each ports entry"));
        if (std::any_of(description.ports.begin(), description.ports.end(),
                        [&](const Port& other) { return other.name == port.name; }))
            throw Error(fmt::format("{}: port {} is repeated", read.where(node), port.name));
        description.ports.push_back(port);
    }
    return description;
}

std::string write_block_toml(const BlockDescription& description,
                             const std::vector<std::string>& comment_lines) {
    for (const auto& [role, cell] : description.cells) {
        if (std::find(role_names.begin(), role_names.end(), role) == role_names.end())
            throw Error(fmt::format("cells holds the unknown role {}", role));
    }

    std::string text = comment_block(comment_lines, "#");
    text += fmt::format("name = {}\n", quoted(description.name));
    text += fmt::format("seed = {}\n", description.seed);
    std::vector<std::string> corners;
    for (const std::string& corner : description.corners)
        corners.push_back(quoted(corner));
    text += fmt::format("corners = [{}]\n", fmt::join(corners, ", "));
    text += fmt::format("wire_layer = {}\n", quoted(description.wire_layer));

    text += "\n[cells]\n";
    for (const std::string& role : role_names) {
        const auto found = description.cells.find(role);
        if (found != description.cells.end())
            text += fmt::format("{} = {}\n", role, quoted(found->second));
    }

    for (const Port& port : description.ports) {
        text += "\n[[ports]]\n";
        text += fmt::format("name = {}\n", quoted(port.name));
        text += fmt::format("direction = \"{}\"\n", direction_name(port.direction));
        if (port.bus)
            text += fmt::format("bit_from = {}\nbit_to = {}\ndownto = {}\n", port.bit_from,
                                port.bit_to, port.downto);
    }
    return text;
}

Netlist parse_block_verilog(const std::string& text, const std::string& source_name) {
    return VerilogParser(verilog_tokens(text, source_name), source_name).parse();
}

std::string write_block_verilog(const Netlist& netlist,
                                const std::vector<std::string>& comment_lines) {
    std::string text = comment_block(comment_lines, "//");
    std::vector<std::string> port_names;
    for (const Port& port : netlist.ports)
        port_names.push_back(port.name);
    text += fmt::format("module {} ({});\n", netlist.module, fmt::join(port_names, ", "));

    for (const Port& port : netlist.ports) {
        const char* keyword = port.direction == Direction::input ? "input" : "output";
        if (port.bus)
            text += fmt::format("  {} [{}:{}] {};\n", keyword, port.bit_from, port.bit_to,
                                port.name);
        else
            text += fmt::format("  {} {};\n", keyword, port.name);
    }
    for (const std::string& wire : netlist.wires)
        text += fmt::format("  wire {};\n", wire);
    for (const Instance& instance : netlist.instances) {
        std::vector<std::string> connections;
        for (const auto& [pin, net] : instance.connections)
            connections.push_back(fmt::format(".{}({})", pin, net));
        text += fmt::format("  {} {} ({});\n", instance.cell, instance.name,
                            fmt::join(connections, ", "));
    }
    text += "endmodule\n";
    return text;
}

Block read_block(const fs::path& case_folder) {
    const fs::path toml_path = case_folder / "block.toml";
    const fs::path verilog_path = case_folder / "block.v";
    const std::string toml_name = toml_path.string();
    const std::string verilog_name = verilog_path.string();

    Block block;
    block.description = parse_block_toml(read_file(toml_path), toml_name);
    block.netlist = parse_block_verilog(read_file(verilog_path), verilog_name);
    const BlockDescription& description = block.description;
    const Netlist& netlist = block.netlist;

    if (netlist.module != description.name)
        throw Error(fmt::format("the module is {} in {} but {} in {}", netlist.module,
                                verilog_name, description.name, toml_name));

    // ports, position by position
    const std::size_t count = std::max(netlist.ports.size(), description.ports.size());
    for (std::size_t i = 0; i < count; ++i) {
        if (i >= netlist.ports.size())
            throw Error(fmt::format("{} is in {} but not in {}", description.ports[i].name,
                                    toml_name, verilog_name));
        if (i >= description.ports.size())
            throw Error(fmt::format("{} is in {} but not in {}", netlist.ports[i].name,
                                    verilog_name, toml_name));
        const Port& written = netlist.ports[i];
        const Port& described = description.ports[i];
        if (written.name != described.name)
            throw Error(fmt::format("port {} is {} in {} but {} in {}", i + 1, written.name,
                                    verilog_name, described.name, toml_name));

        // Verilog writes a three-state port as output
        const Direction expected = described.direction == Direction::three_state
                                       ? Direction::output
                                       : described.direction;
        if (written.direction != expected)
            throw Error(fmt::format("{} is {} in {} but {} in {}", written.name,
                                    direction_name(written.direction), verilog_name,
                                    direction_name(described.direction), toml_name));
        if (written.bus != described.bus || written.bit_from != described.bit_from ||
            written.bit_to != described.bit_to)
            throw Error(fmt::format("{} is {} in {} but {} in {}", written.name,
                                    range_text(written), verilog_name, range_text(described),
                                    toml_name));
    }

    for (const Instance& instance : netlist.instances) {
        const bool known = std::any_of(
            description.cells.begin(), description.cells.end(),
            [&](const auto& role) { return role.second == instance.cell; });
        if (!known)
            throw Error(fmt::format("instance {} is a {} in {}, which is not the cell of any "
                                    "role in {}",
                                    instance.name, instance.cell, verilog_name, toml_name));
    }
    return block;
}

std::vector<Net> block_nets(const Netlist& netlist,
                            const std::map<std::string, std::set<std::string>>& output_pins) {
    std::set<std::string> declared(netlist.wires.begin(), netlist.wires.end());
    for (const Port& port : netlist.ports) {
        for (int bit : port.bits())
            declared.insert(port.bit_name(bit));
    }

    NetBuilder builder;
    for (const Instance& instance : netlist.instances) {
        const auto outputs = output_pins.find(instance.cell);
        if (outputs == output_pins.end())
            throw Error(fmt::format("cell {} of instance {} is missing from the output pins",
                                    instance.cell, instance.name));
        for (const auto& [pin, net] : instance.connections) {
            const PinRef ref{instance.name, pin};
            const bool output = outputs->second.count(pin) != 0;
            if (net.empty()) {
                if (!output)
                    throw Error(fmt::format("input pin {} is open", ref.node()));
                continue;
            }
            if (declared.count(net) == 0)
                throw Error(fmt::format("{} connects to the undeclared net {}", ref.node(), net));
            if (output)
                builder.drive(net, ref);
            else
                builder.net(net).sinks.push_back(ref);
        }
    }

    // port bits, then any wire that no pin named
    for (const Port& port : netlist.ports) {
        for (int bit : port.bits()) {
            const std::string name = port.bit_name(bit);
            if (port.direction == Direction::input)
                builder.drive(name, PinRef{"", name});
            else
                builder.net(name).sinks.push_back(PinRef{"", name});
        }
    }
    for (const std::string& wire : netlist.wires)
        builder.net(wire);
    return builder.finish();
}

}  // namespace cibank::block
