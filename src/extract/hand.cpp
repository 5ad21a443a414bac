#include "extract/hand.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::extract {

namespace {

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream stream(line.substr(0, line.find('#')));
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string part;
    std::istringstream stream(text);
    while (std::getline(stream, part, separator))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

bool variant_applies(const std::vector<std::string>& words) {
    for (std::size_t index = 1; index < words.size(); ++index)
        for (const auto& variant : split(words[index], ','))
            if (variant == "()" || variant == "*")
                return true;
    return false;
}

}

double decimal(const std::string& text, const std::string& where) {
    try {
        std::size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size())
            return value;
    } catch (const std::exception&) {
    }
    throw std::runtime_error(where + ": '" + text + "' is not a number");
}

std::string Technology::type(const std::string& name) const {
    auto found = type_names.find(name);
    if (found == type_names.end())
        throw std::runtime_error("technology has no layer type " + name);
    return found->second;
}

Technology read_technology(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read technology file " + path);

    Technology technology;
    std::map<std::string, std::vector<std::string>> aliases;
    std::vector<std::vector<std::string>> extract_lines;
    std::string section, line;
    bool applies = true;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty())
            continue;
        if (section.empty()) {
            section = words[0];
            applies = true;
            continue;
        }
        if (words[0] == "end" && words.size() == 1) {
            section.clear();
            continue;
        }
        if (section == "types" && words.size() == 2) {
            auto names = split(words[1], ',');
            for (const auto& name : names)
                technology.type_names.emplace(name, names.front());
        } else if (section == "aliases" && words.size() == 2) {
            aliases[words[0]] = split(words[1], ',');
        } else if (section == "extract") {
            if (words[0] == "variants")
                applies = variant_applies(words);
            else if (applies)
                extract_lines.push_back(words);
        }
    }
    if (technology.type_names.empty() || extract_lines.empty())
        throw std::runtime_error(path + " has no types or extract section");

    // a type list such as (allm1) or *ndiff,nsd, through aliases, to first type names
    std::function<void(const std::string&, std::set<std::string>&, int)> expand =
        [&](const std::string& text, std::set<std::string>& types, int depth) {
            if (depth > 8)
                throw std::runtime_error(path + ": aliases nest too deep at " + text);
            std::string list = text;
            if (!list.empty() && list.front() == '(')
                list = list.substr(1, list.find(')') - 1);
            for (auto name : split(list, ',')) {
                if (!name.empty() && name.front() == '*')
                    name = name.substr(1);
                if (aliases.count(name)) {
                    for (const auto& member : aliases[name])
                        expand(member, types, depth + 1);
                } else if (technology.type_names.count(name)) {
                    types.insert(technology.type_names[name]);
                }
            }
        };
    auto types_of = [&](const std::string& text) {
        std::set<std::string> types;
        expand(text, types, 0);
        return types;
    };

    for (const auto& words : extract_lines) {
        const auto& key = words[0];
        std::string where = path + ": extract " + key;
        // resist TYPES None marks layers that carry no resistance
        if (key == "resist" && words.size() == 3 && words[2] == "None")
            continue;
        if (key == "resist" && (words.size() == 3 || words.size() == 4)) {
            double value = decimal(words[2], where) / 1000;
            for (const auto& type : types_of(words[1].substr(0, words[1].find('/'))))
                technology.sheet_resistance.emplace(type, value);
        } else if (key == "contact" && words.size() == 3) {
            double value = decimal(words[2], where) / 1000;
            for (const auto& type : types_of(words[1]))
                technology.contact_resistance.emplace(type, value);
        } else if (key == "defaultareacap" && words.size() == 4) {
            double value = decimal(words[3], where) * 1e-18;
            for (const auto& type : types_of(words[1]))
                technology.area_capacitance.emplace(type, value);
        } else if (key == "defaultsideoverlap" && words.size() == 6 && words[4] == "well") {
            double value = decimal(words[5], where) * 1e-18;
            for (const auto& type : types_of(words[1]))
                technology.fringe_capacitance.emplace(type, value);
        }
    }
    if (technology.sheet_resistance.empty() || technology.area_capacitance.empty())
        throw std::runtime_error(path + ": extract section gives no resistance or capacitance");
    return technology;
}

Geometry read_geometry(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read geometry " + path);
    Geometry geometry;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        auto words = words_of(line);
        if (words.empty())
            continue;
        std::string where = path + ":" + std::to_string(number);
        const auto& key = words[0];
        if (key == "net" && words.size() == 2) {
            geometry.net = words[1];
        } else if (key == "sections") {
            if (geometry.sections != 0)
                throw std::runtime_error(where + ": a second sections line");
            if (words.size() != 2)
                throw std::runtime_error(where + ": sections takes one whole number");
            double sections = decimal(words[1], where);
            if (!(sections >= 1) || sections != static_cast<int>(sections))
                throw std::runtime_error(where + ": sections must be a whole number of 1 or more");
            geometry.sections = static_cast<int>(sections);
        } else if (key == "wire" && words.size() == 6) {
            Geometry::Wire wire{words[1], words[2], words[3], decimal(words[4], where), decimal(words[5], where)};
            if (!(wire.length > 0) || !(wire.width > 0))
                throw std::runtime_error(where + ": wire length and width must be positive");
            geometry.wires.push_back(wire);
        } else if (key == "via" && words.size() == 5) {
            double cuts = decimal(words[4], where);
            if (!(cuts >= 1) || cuts != static_cast<int>(cuts))
                throw std::runtime_error(where + ": via cuts must be a whole number of 1 or more");
            geometry.vias.push_back({words[1], words[2], words[3], static_cast<int>(cuts)});
        } else if (key == "pin" && words.size() == 4 && (words[3] == "driver" || words[3] == "load")) {
            geometry.pins.push_back({words[1], words[2], words[3] == "driver"});
        } else {
            throw std::runtime_error(where + ": cannot read '" + line + "'");
        }
    }
    if (geometry.net.empty())
        throw std::runtime_error(path + " names no net");
    if (geometry.sections == 0)
        throw std::runtime_error(path + " gives no sections line");
    int drivers = 0, loads = 0;
    for (const auto& pin : geometry.pins)
        (pin.driver ? drivers : loads)++;
    if (drivers != 1 || loads == 0)
        throw std::runtime_error(path + ": a net needs one driver pin and a load pin or more, found " +
                                 std::to_string(drivers) + " and " + std::to_string(loads));
    return geometry;
}

HandFigures hand_figures(const Geometry& geometry, const Technology& technology) {
    struct Edge {
        std::string to;
        double resistance;
    };
    std::map<std::string, std::vector<Edge>> edges;
    auto lookup = [&](const std::map<std::string, double>& table, const std::string& name, const std::string& what) {
        auto found = table.find(technology.type(name));
        if (found == table.end())
            throw std::runtime_error("technology gives no " + what + " for " + name);
        return found->second;
    };

    // a wire end that meets another wire of the same layer and width is a
    // joint inside one strip, not an edge, so a wire drawn in pieces keeps the
    // fringe of the whole
    auto runs_on = [&](const std::string& node, std::size_t self) {
        const auto& wire = geometry.wires[self];
        for (std::size_t other = 0; other < geometry.wires.size(); ++other) {
            const auto& next = geometry.wires[other];
            if (other != self && (next.from == node || next.to == node) &&
                technology.type(next.layer) == technology.type(wire.layer) && next.width == wire.width)
                return true;
        }
        return false;
    };

    HandFigures figures;
    for (std::size_t index = 0; index < geometry.wires.size(); ++index) {
        const auto& wire = geometry.wires[index];
        double resistance = lookup(technology.sheet_resistance, wire.layer, "sheet resistance") * wire.length / wire.width;
        edges[wire.from].push_back({wire.to, resistance});
        edges[wire.to].push_back({wire.from, resistance});
        int ends = !runs_on(wire.from, index) + !runs_on(wire.to, index);
        figures.capacitance += lookup(technology.area_capacitance, wire.layer, "area capacitance") * wire.length * wire.width +
                               lookup(technology.fringe_capacitance, wire.layer, "fringe capacitance") *
                                   (2 * wire.length + ends * wire.width);
    }
    for (const auto& via : geometry.vias) {
        double resistance = lookup(technology.contact_resistance, via.type, "contact resistance") / via.cuts;
        edges[via.from].push_back({via.to, resistance});
        edges[via.to].push_back({via.from, resistance});
    }

    std::set<std::string> nodes;
    for (const auto& [node, list] : edges)
        nodes.insert(node);
    if (geometry.wires.size() + geometry.vias.size() + 1 != nodes.size())
        throw std::runtime_error(geometry.net + ": wires and vias do not form a tree");

    std::string driver;
    for (const auto& pin : geometry.pins)
        if (pin.driver)
            driver = pin.node;
    std::map<std::string, double> distance{{driver, 0}};
    std::vector<std::string> stack{driver};
    while (!stack.empty()) {
        auto node = stack.back();
        stack.pop_back();
        for (const auto& edge : edges[node])
            if (distance.emplace(edge.to, distance[node] + edge.resistance).second)
                stack.push_back(edge.to);
    }
    for (const auto& pin : geometry.pins) {
        if (pin.driver)
            continue;
        auto found = distance.find(pin.node);
        if (found == distance.end())
            throw std::runtime_error(geometry.net + ": load pin " + pin.name + " is not reached from the driver");
        figures.resistance[pin.name] = found->second;
    }
    return figures;
}

}
