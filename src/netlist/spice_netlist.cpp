#include "netlist/spice_netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <istream>
#include <map>
#include <ostream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::netlist {

namespace {

std::string lower(std::string text) {
    for (auto& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

bool is_digit(char character) {
    return std::isdigit(static_cast<unsigned char>(character)) != 0;
}

bool is_space(char character) {
    return std::isspace(static_cast<unsigned char>(character)) != 0;
}

std::string join(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

struct Line {
    std::string text;
    int number = 0;
};

// a '$' starts a comment only at the line start or after white space, as in ngspice
std::string strip_comment(const std::string& text) {
    for (std::size_t position = 0; position < text.size(); ++position)
        if (text[position] == '$' && (position == 0 || is_space(text[position - 1])))
            return text.substr(0, position);
    return text;
}

std::vector<Line> logical_lines(std::istream& input, const std::string& source_name) {
    std::vector<Line> lines;
    std::string text;
    int number = 0;
    while (std::getline(input, text)) {
        ++number;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        text = strip_comment(text);

        std::size_t first = text.find_first_not_of(" \t");
        if (first == std::string::npos || text[first] == '*')
            continue;

        if (text[first] == '+') {
            if (lines.empty())
                throw std::runtime_error(source_name + ":" + std::to_string(number) +
                                         ": continuation line with no card before it");
            lines.back().text += " " + text.substr(first + 1);
            continue;
        }
        lines.push_back({text.substr(first), number});
    }
    if (input.bad())
        throw std::runtime_error(source_name + ": read error");
    return lines;
}

// spaces around '=' are allowed in spice, so glue them before splitting
std::vector<std::string> tokens_of(const std::string& text) {
    std::string glued;
    for (std::size_t position = 0; position < text.size(); ++position) {
        if (text[position] == '=') {
            while (!glued.empty() && is_space(glued.back()))
                glued.pop_back();
            glued += '=';
            while (position + 1 < text.size() && is_space(text[position + 1]))
                ++position;
            continue;
        }
        glued += text[position];
    }

    std::vector<std::string> tokens;
    std::istringstream stream(glued);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

Card parse_card(const std::vector<std::string>& tokens, const std::string& where) {
    Card card;
    card.name = tokens.front();
    card.kind = static_cast<char>(std::tolower(static_cast<unsigned char>(card.name.front())));
    if (card.kind != 'r' && card.kind != 'c' && card.kind != 'l' && card.kind != 'g' && card.kind != 'x' &&
        card.kind != 'm')
        throw std::runtime_error(where + ": unsupported card '" + card.name + "'");

    std::vector<std::string> positional;
    for (std::size_t index = 1; index < tokens.size(); ++index) {
        const auto& token = tokens[index];
        auto equals = token.find('=');
        if (equals == std::string::npos) {
            if (!card.params.empty())
                throw std::runtime_error(where + ": node or model '" + token + "' after parameters in card " +
                                         card.name);
            positional.push_back(token);
            continue;
        }
        if (equals == 0 || equals + 1 == token.size())
            throw std::runtime_error(where + ": malformed parameter '" + token + "' in card " + card.name);
        card.params.emplace_back(token.substr(0, equals), token.substr(equals + 1));
    }

    switch (card.kind) {
    case 'x':
        if (positional.empty())
            throw std::runtime_error(where + ": card " + card.name + " has no subcircuit name");
        card.model = positional.back();
        positional.pop_back();
        card.nodes = positional;
        break;
    case 'm':
        if (positional.size() != 5)
            throw std::runtime_error(where + ": card " + card.name +
                                     " needs 4 nodes and a model, found " + std::to_string(positional.size()) +
                                     " fields");
        card.model = positional.back();
        positional.pop_back();
        card.nodes = positional;
        break;
    case 'g':
        if (positional.size() != 5 || !card.params.empty())
            throw std::runtime_error(where + ": card " + card.name + " needs 4 nodes and a transconductance");
        card.value = positional.back();
        positional.pop_back();
        card.nodes = positional;
        break;
    default: {
        std::string key(1, card.kind);
        auto named = std::find_if(card.params.begin(), card.params.end(),
                                  [&](const auto& param) { return lower(param.first) == key; });
        if (positional.size() == 3 && named == card.params.end()) {
            card.value = positional.back();
            positional.pop_back();
        } else if (positional.size() == 2 && named != card.params.end()) {
            card.value = named->second;
            card.params.erase(named);
        } else {
            throw std::runtime_error(where + ": card " + card.name + " needs 2 nodes and one value");
        }
        card.nodes = positional;
    }
    }
    if (!card.value.empty()) {
        try {
            parse_spice_number(card.value);
        } catch (const std::exception&) {
            throw std::runtime_error(where + ": card " + card.name + " has value '" + card.value +
                                     "' that is not a number");
        }
    }
    return card;
}

struct UnionFind {
    std::map<std::string, std::string> parent;

    std::string find(const std::string& node) {
        auto found = parent.find(node);
        if (found == parent.end()) {
            parent[node] = node;
            return node;
        }
        if (found->second == node)
            return node;
        std::string root = find(found->second);
        parent[node] = root;
        return root;
    }

    void join(const std::string& first, const std::string& second) {
        std::string first_root = find(first);
        std::string second_root = find(second);
        if (first_root != second_root)
            parent[second_root] = first_root;
    }
};

}

// magic names terminals NET.tN and inner nodes NET.nN; a port name may itself hold a '.'
std::string net_of(const std::string& node, const std::vector<std::string>& ports) {
    std::string net;
    for (const auto& port : ports)
        if (port.size() > net.size() && (node == port || node.rfind(port + ".", 0) == 0))
            net = port;
    return net.empty() ? node.substr(0, node.find('.')) : net;
}

// magic lists coupling capacitors in a different order on each run
Subcircuit canonical_order(const Subcircuit& subcircuit) {
    Subcircuit ordered = subcircuit;
    std::vector<Card> capacitors;
    ordered.cards.clear();
    for (const auto& card : subcircuit.cards)
        (card.kind == 'c' ? capacitors : ordered.cards).push_back(card);
    std::stable_sort(capacitors.begin(), capacitors.end(), [](const Card& left, const Card& right) {
        if (left.nodes != right.nodes)
            return left.nodes < right.nodes;
        double left_value = parse_spice_number(left.value), right_value = parse_spice_number(right.value);
        if (left_value != right_value)
            return left_value < right_value;
        return left.params < right.params;
    });
    for (std::size_t index = 0; index < capacitors.size(); ++index) {
        capacitors[index].name = "C" + std::to_string(index);
        ordered.cards.push_back(capacitors[index]);
    }
    return ordered;
}

double parse_spice_number(const std::string& text) {
    auto garbage = [&]() { return std::runtime_error("not a spice number: '" + text + "'"); };

    std::size_t position = 0;
    if (position < text.size() && (text[position] == '+' || text[position] == '-'))
        ++position;

    std::size_t digits = 0;
    while (position < text.size() && is_digit(text[position])) {
        ++position;
        ++digits;
    }
    if (position < text.size() && text[position] == '.') {
        ++position;
        while (position < text.size() && is_digit(text[position])) {
            ++position;
            ++digits;
        }
    }
    if (digits == 0)
        throw garbage();

    // an 'e' not followed by an exponent is a unit letter, as in "1e" or "5equiv"
    if (position < text.size() && (text[position] == 'e' || text[position] == 'E')) {
        std::size_t exponent = position + 1;
        if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-'))
            ++exponent;
        if (exponent < text.size() && is_digit(text[exponent])) {
            while (exponent < text.size() && is_digit(text[exponent]))
                ++exponent;
            position = exponent;
        }
    }

    double mantissa = 0.0;
    try {
        mantissa = std::stod(text.substr(0, position));
    } catch (const std::exception&) {
        throw garbage();
    }
    std::string suffix = lower(text.substr(position));
    if (!std::all_of(suffix.begin(), suffix.end(),
                     [](char character) { return std::isalpha(static_cast<unsigned char>(character)); }))
        throw garbage();

    double scale = 1.0;
    if (suffix.rfind("meg", 0) == 0)
        scale = 1e6;
    else if (suffix.rfind("mil", 0) == 0)
        scale = 25.4e-6;
    else if (!suffix.empty()) {
        switch (suffix.front()) {
        case 'f': scale = 1e-15; break;
        case 'p': scale = 1e-12; break;
        case 'n': scale = 1e-9; break;
        case 'u': scale = 1e-6; break;
        case 'm': scale = 1e-3; break;
        case 'k': scale = 1e3; break;
        case 'g': scale = 1e9; break;
        case 't': scale = 1e12; break;
        default: break;
        }
    }
    return mantissa * scale;
}

Netlist read_spice(std::istream& input, const std::string& source_name) {
    Netlist netlist;
    Subcircuit* open = nullptr;
    int open_line = 0;
    std::set<std::string> names;

    for (const auto& line : logical_lines(input, source_name)) {
        std::string where = source_name + ":" + std::to_string(line.number);
        auto tokens = tokens_of(line.text);
        std::string keyword = lower(tokens.front());

        if (keyword == ".subckt") {
            if (open)
                throw std::runtime_error(where + ": .subckt inside subcircuit " + open->name);
            if (tokens.size() < 2)
                throw std::runtime_error(where + ": .subckt without a name");
            Subcircuit subcircuit;
            subcircuit.name = tokens[1];
            for (std::size_t index = 2; index < tokens.size(); ++index) {
                if (tokens[index].find('=') != std::string::npos || lower(tokens[index]) == "params:")
                    throw std::runtime_error(where + ": subcircuit parameters are not supported ('" +
                                             tokens[index] + "')");
                subcircuit.ports.push_back(tokens[index]);
            }
            if (!names.insert(subcircuit.name).second)
                throw std::runtime_error(where + ": subcircuit " + subcircuit.name + " defined twice");
            netlist.subcircuits.push_back(std::move(subcircuit));
            open = &netlist.subcircuits.back();
            open_line = line.number;
            continue;
        }

        if (keyword == ".ends") {
            if (!open)
                throw std::runtime_error(where + ": .ends without .subckt");
            if (tokens.size() > 2 || (tokens.size() == 2 && tokens[1] != open->name))
                throw std::runtime_error(where + ": .ends does not match subcircuit " + open->name);
            open = nullptr;
            continue;
        }

        if (keyword == ".end") {
            if (open)
                throw std::runtime_error(where + ": .end inside subcircuit " + open->name);
            break;
        }

        if (keyword.front() == '.')
            throw std::runtime_error(where + ": unsupported control line '" + tokens.front() + "'");

        if (!open)
            throw std::runtime_error(where + ": card '" + tokens.front() + "' outside any subcircuit");
        open->cards.push_back(parse_card(tokens, where));
    }

    if (open)
        throw std::runtime_error(source_name + ":" + std::to_string(open_line) + ": subcircuit " + open->name +
                                 " has no .ends");
    if (netlist.subcircuits.empty())
        throw std::runtime_error(source_name + ": no subcircuit found");
    return netlist;
}

Netlist read_spice_file(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open netlist " + path);
    return read_spice(input, path);
}

const Subcircuit& find_subcircuit(const Netlist& netlist, const std::string& name) {
    for (const auto& subcircuit : netlist.subcircuits)
        if (subcircuit.name == name)
            return subcircuit;
    throw std::runtime_error("subcircuit " + name + " not found in netlist");
}

Subcircuit read_subcircuit(const std::string& path, const std::string& name) {
    auto netlist = read_spice_file(path);
    try {
        return find_subcircuit(netlist, name);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

Subcircuit reorder_ports(const Subcircuit& extracted, const std::vector<std::string>& order) {
    std::set<std::string> have(extracted.ports.begin(), extracted.ports.end());
    std::set<std::string> want;
    std::vector<std::string> repeated;
    for (const auto& port : order)
        if (!want.insert(port).second)
            repeated.push_back(port);
    if (have.size() != extracted.ports.size())
        throw std::runtime_error("subcircuit " + extracted.name + " lists a port twice: " +
                                 join(extracted.ports));
    if (!repeated.empty())
        throw std::runtime_error("port order for " + extracted.name + " repeats " + join(repeated));

    std::vector<std::string> missing;
    std::vector<std::string> extra;
    std::set_difference(want.begin(), want.end(), have.begin(), have.end(), std::back_inserter(missing));
    std::set_difference(have.begin(), have.end(), want.begin(), want.end(), std::back_inserter(extra));
    if (!missing.empty() || !extra.empty()) {
        std::string message = "ports of " + extracted.name + " differ from the reference order:";
        if (!missing.empty())
            message += " missing " + join(missing) + ";";
        if (!extra.empty())
            message += " not in reference " + join(extra) + ";";
        message.pop_back();
        throw std::runtime_error(message);
    }

    Subcircuit reordered = extracted;
    reordered.ports = order;
    return reordered;
}

namespace {

// the name every node takes once the resistors are shorted: its port, else its net's base name
std::map<std::string, std::string> shorted_names(const Subcircuit& rc_view) {
    std::set<std::string> ports(rc_view.ports.begin(), rc_view.ports.end());

    UnionFind groups;
    for (const auto& card : rc_view.cards) {
        for (const auto& node : card.nodes)
            groups.find(node);
        if (card.kind != 'r')
            continue;
        if (card.nodes.size() != 2)
            throw std::runtime_error("resistor " + card.name + " in " + rc_view.name + " does not have 2 nodes");
        try {
            parse_spice_number(card.value);
        } catch (const std::exception&) {
            throw std::runtime_error("resistor " + card.name + " in " + rc_view.name + " has value '" + card.value +
                                     "' that is not a number");
        }
        groups.join(card.nodes[0], card.nodes[1]);
    }
    for (const auto& port : rc_view.ports)
        groups.find(port);

    std::map<std::string, std::set<std::string>> port_names;
    std::map<std::string, std::set<std::string>> base_names;
    for (const auto& [node, parent] : groups.parent) {
        std::string root = groups.find(node);
        if (ports.count(node))
            port_names[root].insert(node);
        base_names[root].insert(net_of(node, rc_view.ports));
    }

    std::map<std::string, std::string> group_name;
    for (const auto& [root, bases] : base_names) {
        const auto& joined_ports = port_names[root];
        if (joined_ports.size() > 1)
            throw std::runtime_error("resistors in " + rc_view.name + " short ports " +
                                     join({joined_ports.begin(), joined_ports.end()}));
        if (bases.size() > 1)
            throw std::runtime_error("resistors in " + rc_view.name + " join different nets " +
                                     join({bases.begin(), bases.end()}));
        group_name[root] = *bases.begin();
    }

    std::map<std::string, std::string> names;
    for (const auto& [node, parent] : groups.parent)
        names[node] = group_name.at(groups.find(node));
    return names;
}

Card renamed(const Card& card, const std::map<std::string, std::string>& names) {
    Card copy = card;
    for (auto& node : copy.nodes)
        node = names.at(node);
    return copy;
}

}

Subcircuit device_view(const Subcircuit& rc_view) {
    auto names = shorted_names(rc_view);
    Subcircuit devices;
    devices.name = rc_view.name;
    devices.ports = rc_view.ports;
    for (const auto& card : rc_view.cards)
        if (card.kind != 'r' && card.kind != 'c')
            devices.cards.push_back(renamed(card, names));
    return devices;
}

Subcircuit capacitance_view(const Subcircuit& rc_view, std::vector<DroppedCapacitor>& dropped) {
    auto names = shorted_names(rc_view);
    Subcircuit view;
    view.name = rc_view.name;
    view.ports = rc_view.ports;
    for (const auto& card : rc_view.cards) {
        if (card.kind == 'r')
            continue;
        auto copy = renamed(card, names);
        if (card.kind == 'c') {
            if (card.nodes.size() != 2)
                throw std::runtime_error("capacitor " + card.name + " in " + rc_view.name + " does not have 2 nodes");
            try {
                parse_spice_number(card.value);
            } catch (const std::exception&) {
                throw std::runtime_error("capacitor " + card.name + " in " + rc_view.name + " has value '" +
                                         card.value + "' that is not a number");
            }
            if (copy.nodes[0] == copy.nodes[1]) {
                dropped.push_back({card, copy.nodes[0]});
                continue;
            }
        }
        view.cards.push_back(std::move(copy));
    }
    return view;
}

std::string dropped_note(const DroppedCapacitor& capacitor) {
    return "dropped " + capacitor.card.name + " " + join(capacitor.card.nodes) + " " + capacitor.card.value +
           " on net " + capacitor.net;
}

void write_spice(std::ostream& output, const Subcircuit& subcircuit, const std::string& title,
                 const std::vector<std::string>& notes) {
    output << "* " << title << "\n";
    for (const auto& note : notes)
        output << "* " << note << "\n";
    output << ".subckt " << subcircuit.name;
    for (const auto& port : subcircuit.ports)
        output << " " << port;
    output << "\n";

    for (const auto& card : subcircuit.cards) {
        output << card.name;
        for (const auto& node : card.nodes)
            output << " " << node;
        if (card.kind == 'r' || card.kind == 'c')
            output << " " << card.value;
        else
            output << " " << card.model;
        for (const auto& [key, value] : card.params)
            output << " " << key << "=" << value;
        output << "\n";
    }
    output << ".ends\n";
}

void write_spice_file(const std::string& path, const Subcircuit& subcircuit, const std::string& title,
                      const std::vector<std::string>& notes) {
    std::ofstream output(path);
    if (!output)
        throw std::runtime_error("cannot create " + path);
    write_spice(output, subcircuit, title, notes);
    output.close();
    if (!output)
        throw std::runtime_error("cannot write " + path);
}

}
