#include "extract/ext_file.hpp"
#include "extract/hand.hpp"
#include "extract/terminals.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <stdexcept>

namespace threadpi::extract {

ExtCapacitance read_ext_capacitance(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read extraction " + path);

    static const std::regex scale_line(R"re(^scale\s+(\S+)\s+(\S+)\s+(\S+)\s*$)re");
    static const std::regex node_line(R"re(^node\s+"([^"]+)"\s+(\S+)\s+(\S+)\s.*$)re");
    static const std::regex cap_line(R"re(^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$)re");
    static const std::regex substrate_line(R"re(^substrate\s+"([^"]+)"\s.*$)re");
    static const std::regex equiv_line(R"re(^equiv\s+"([^"]+)"\s+"([^"]+)"\s*$)re");

    ExtCapacitance result;
    double scale = 0;
    std::map<std::string, std::string> alias;
    std::vector<std::tuple<std::string, std::string, double>> caps;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        std::smatch match;
        if (std::regex_match(line, match, scale_line)) {
            scale = decimal(match[2], where) * 1e-18;
        } else if (std::regex_match(line, match, substrate_line)) {
            result.substrate = match[1];
        } else if (std::regex_match(line, match, node_line)) {
            if (!(scale > 0))
                throw std::runtime_error(where + ": node before the scale line");
            result.nets[match[1]] += decimal(match[3], where) * scale;
        } else if (std::regex_match(line, match, cap_line)) {
            caps.emplace_back(match[1], match[2], decimal(match[3], where));
        } else if (std::regex_match(line, match, equiv_line)) {
            alias[match[2]] = match[1];
        } else if (line.rfind("node ", 0) == 0 || line.rfind("cap ", 0) == 0 || line.rfind("scale ", 0) == 0) {
            throw std::runtime_error(where + ": cannot read '" + line + "'");
        }
    }
    if (!(scale > 0))
        throw std::runtime_error(path + " has no scale line");
    if (result.substrate.empty())
        throw std::runtime_error(path + " has no substrate node");

    auto resolve = [&](std::string name) {
        for (int depth = 0; alias.count(name) && depth < 100; ++depth)
            name = alias[name];
        return name;
    };
    for (const auto& [first, second, value] : caps) {
        auto one = resolve(first), other = resolve(second);
        result.nets[one] += value * scale;
        if (other != one)
            result.nets[other] += value * scale;
    }

    std::map<std::string, double> named;
    for (const auto& [name, value] : result.nets)
        if (name != result.substrate)
            named[kit_net_name(name)] += value;
    result.nets = named;
    result.substrate = kit_net_name(result.substrate);
    return result;
}

std::string pin_of_label(const std::string& name) {
    static const std::regex label(R"re(^(.+)\.label[0-9]+$)re");
    std::smatch match;
    return std::regex_match(name, match, label) ? match[1].str() : "";
}

std::vector<RenamedLabel> read_renamed_labels(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read extraction " + path);
    static const std::regex equiv_line(R"re(^equiv\s+"([^"]+)"\s+"([^"]+)"\s*$)re");
    std::vector<RenamedLabel> labels;
    std::set<std::string> seen;
    std::string line;
    while (std::getline(input, line)) {
        std::smatch match;
        if (!std::regex_match(line, match, equiv_line))
            continue;
        for (const auto& [label, other] : {std::pair{match[1].str(), match[2].str()},
                                            std::pair{match[2].str(), match[1].str()}}) {
            auto pin = pin_of_label(label);
            if (pin.empty())
                continue;
            if (pin != other)
                throw std::runtime_error(path + " joins label " + label + " to " + other + ", not to its pin " + pin);
            if (seen.insert(label).second)
                labels.push_back({pin, label});
        }
    }
    if (input.bad())
        throw std::runtime_error(path + ": read error");
    return labels;
}

std::vector<CapacitanceCheck> check_against_ext(const std::map<std::string, double>& netlist,
                                                const ExtCapacitance& extracted, double share) {
    std::set<std::string> names;
    for (const auto& [name, value] : netlist)
        if (name != extracted.substrate)
            names.insert(name);
    for (const auto& [name, value] : extracted.nets)
        names.insert(name);

    std::vector<CapacitanceCheck> checks;
    for (const auto& name : names) {
        CapacitanceCheck check{name, 0, 0, false};
        if (auto found = netlist.find(name); found != netlist.end())
            check.netlist = found->second;
        if (auto found = extracted.nets.find(name); found != extracted.nets.end())
            check.extracted = found->second;
        check.within = std::abs(check.netlist - check.extracted) <= share * std::abs(check.extracted);
        checks.push_back(check);
    }
    return checks;
}

double share_from_ext(const CapacitanceCheck& check) {
    if (check.extracted != 0)
        return std::abs(check.netlist / check.extracted - 1);
    return check.netlist != 0 ? 1 : 0;
}

const CapacitanceCheck& furthest_from_ext(const std::vector<CapacitanceCheck>& checks) {
    if (checks.empty())
        throw std::runtime_error("no capacitance checks");
    const CapacitanceCheck* furthest = &checks.front();
    for (const auto& check : checks)
        if (share_from_ext(check) > share_from_ext(*furthest))
            furthest = &check;
    return *furthest;
}

}
