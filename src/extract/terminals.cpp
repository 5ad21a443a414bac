#include "extract/terminals.hpp"
#include "extract/wiring.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::extract {

namespace {

// sizes to the nanometre, so 420000u and 0.42 agree
std::string size_text(double value) {
    std::ostringstream text;
    text << std::llround(value * 1000);
    return text.str();
}

std::string terminal_key(const Terminal& terminal) {
    char role = terminal.role == 's' ? 'd' : terminal.role;
    return terminal.model + " " + std::string(1, role) + " w=" + size_text(terminal.width) +
           "n l=" + size_text(terminal.length) + "n";
}

std::string device_key(const netlist::Card& device, const std::vector<std::string>& nets) {
    auto terminals = terminals_of(device);
    auto channel = std::minmax(nets[0], nets[2]);
    return terminals[0].model + " w=" + size_text(terminals[0].width) + " l=" + size_text(terminals[0].length) +
           " g=" + nets[1] + " b=" + nets[3] + " ds=" + channel.first + "," + channel.second;
}

std::vector<std::string> device_nets(const netlist::Card& device, const std::vector<std::string>& ports) {
    std::vector<std::string> nets;
    for (const auto& node : device.nodes)
        nets.push_back(kit_net_name(netlist::net_of(node, ports)));
    return nets;
}

std::string param(const netlist::Card& card, const std::string& key) {
    for (const auto& [name, value] : card.params)
        if (name == key)
            return value;
    throw std::runtime_error("device " + card.name + " has no " + key);
}

}

std::string kit_net_name(const std::string& node) {
    if (!node.empty() && node.back() == '#')
        return node.substr(0, node.size() - 1);
    return node;
}

std::map<std::string, std::multiset<std::string>> terminal_sets(const netlist::Subcircuit& devices) {
    std::map<std::string, std::multiset<std::string>> sets;
    for (const auto& card : devices.cards) {
        if (card.kind == 'r' || card.kind == 'c')
            continue;
        for (const auto& terminal : terminals_of(card))
            sets[kit_net_name(netlist::net_of(terminal.node, devices.ports))].insert(terminal_key(terminal));
    }
    return sets;
}

std::vector<TerminalDifference> compare_terminals(const netlist::Subcircuit& extracted_devices,
                                                  const netlist::Subcircuit& kit) {
    auto extracted = terminal_sets(extracted_devices);
    auto reference = terminal_sets(kit);
    std::set<std::string> names;
    for (const auto& [net, keys] : extracted)
        names.insert(net);
    for (const auto& [net, keys] : reference)
        names.insert(net);

    std::vector<TerminalDifference> differences;
    for (const auto& net : names) {
        const auto& have = extracted[net];
        const auto& want = reference[net];
        TerminalDifference difference{net, {}, {}};
        std::set_difference(have.begin(), have.end(), want.begin(), want.end(),
                            std::back_inserter(difference.only_extracted));
        std::set_difference(want.begin(), want.end(), have.begin(), have.end(),
                            std::back_inserter(difference.only_kit));
        if (!difference.only_extracted.empty() || !difference.only_kit.empty())
            differences.push_back(difference);
    }
    return differences;
}

netlist::Subcircuit plain_with_geometry(const netlist::Subcircuit& kit, const netlist::Subcircuit& extracted_devices) {
    std::map<std::string, std::vector<const netlist::Card*>> extracted;
    for (const auto& card : extracted_devices.cards)
        if (card.kind == 'x' || card.kind == 'm')
            extracted[device_key(card, device_nets(card, extracted_devices.ports))].push_back(&card);

    netlist::Subcircuit plain = kit;
    plain.name = kit.name + "_plain";
    std::map<std::string, std::size_t> used;
    for (auto& card : plain.cards) {
        if (card.kind != 'x' && card.kind != 'm')
            continue;
        auto nets = device_nets(card, kit.ports);
        auto key = device_key(card, nets);
        auto& candidates = extracted[key];
        auto& next = used[key];
        if (next == candidates.size())
            throw std::runtime_error(kit.name + ": kit device " + card.name + " (" + key +
                                     ") has no extracted counterpart");
        const auto& source = *candidates[next++];
        auto source_nets = device_nets(source, extracted_devices.ports);

        // drain and source may be swapped between the two netlists
        bool same_order = source_nets[0] == nets[0];
        auto drain_area = param(source, same_order ? "ad" : "as");
        auto drain_perimeter = param(source, same_order ? "pd" : "ps");
        auto source_area = param(source, same_order ? "as" : "ad");
        auto source_perimeter = param(source, same_order ? "ps" : "pd");
        card.params.erase(std::remove_if(card.params.begin(), card.params.end(),
                                         [](const auto& entry) {
                                             return entry.first == "ad" || entry.first == "as" ||
                                                    entry.first == "pd" || entry.first == "ps";
                                         }),
                          card.params.end());
        card.params.insert(card.params.end(), {{"ad", drain_area}, {"pd", drain_perimeter},
                                               {"as", source_area}, {"ps", source_perimeter}});
    }
    for (const auto& [key, candidates] : extracted)
        if (used[key] != candidates.size())
            throw std::runtime_error(kit.name + ": extracted device " + candidates[used[key]]->name + " (" + key +
                                     ") has no kit counterpart");
    return plain;
}

}
