#include "characterise/views.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <stdexcept>

namespace threadpi::characterise {

namespace {

constexpr double parameter_tolerance = 1e-6;

bool is_device(const netlist::Card& card) {
    return card.kind == 'x' || card.kind == 'm';
}

std::string lower(std::string text) {
    for (auto& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::string kinds_beside_devices(const std::string& wiring) {
    if (wiring == "rc")
        return "neither a device, a resistor nor a capacitor";
    if (wiring == "c")
        return "neither a device nor a capacitor";
    return "not a device";
}

std::vector<const netlist::Card*> devices_of(const ViewOf& view) {
    std::vector<const netlist::Card*> devices;
    for (const auto& card : view.subcircuit.cards) {
        bool wiring = card.kind == 'r' || card.kind == 'c';
        if (is_device(card))
            devices.push_back(&card);
        else if (!wiring || view.wiring.find(card.kind) == std::string::npos)
            throw std::runtime_error(view.subcircuit.name + ": the " + view.kind + " view holds card " + card.name +
                                     ", which is " + kinds_beside_devices(view.wiring));
    }
    return devices;
}

double parameter_value(const ViewOf& view, const netlist::Card& device, const std::string& key,
                       const std::string& value) {
    try {
        return netlist::parse_spice_number(value);
    } catch (const std::exception&) {
        throw std::runtime_error(view.subcircuit.name + ": device " + device.name + " in the " + view.kind +
                                 " view has " + key + "='" + value + "', which is not a number");
    }
}

std::string first_missing(const std::vector<const netlist::Card*>& from,
                          const std::vector<const netlist::Card*>& within) {
    for (const auto* device : from) {
        bool found = std::any_of(within.begin(), within.end(),
                                 [&](const netlist::Card* other) { return other->name == device->name; });
        if (!found)
            return device->name;
    }
    return "";
}

}

std::string net_of(const std::string& node) {
    return node.substr(0, node.find('.'));
}

netlist::Subcircuit restored_view(const netlist::Subcircuit& rc_view, const std::string& net) {
    // a port name may hold a '.', so nodes are placed by the longest port as prepare's views place them
    auto net_of_node = [&](const std::string& node) { return netlist::net_of(node, rc_view.ports); };
    auto on_net = [&](const std::string& node) { return net_of_node(node) == net; };

    bool present = std::any_of(rc_view.ports.begin(), rc_view.ports.end(), on_net) ||
                   std::any_of(rc_view.cards.begin(), rc_view.cards.end(), [&](const netlist::Card& card) {
                       return std::any_of(card.nodes.begin(), card.nodes.end(), on_net);
                   });
    if (!present)
        throw std::runtime_error(rc_view.name + ": net " + net + " has no node in the rc view");

    netlist::Subcircuit restored;
    restored.name = rc_view.name;
    restored.ports = rc_view.ports;
    for (const auto& card : rc_view.cards) {
        bool wiring = card.kind == 'r' || card.kind == 'c';
        if (!is_device(card) && !wiring)
            throw std::runtime_error(rc_view.name + ": card " + card.name +
                                     " is neither a device, a resistor nor a capacitor");
        if (wiring && card.nodes.size() != 2)
            throw std::runtime_error(rc_view.name + ": card " + card.name + " does not have 2 nodes");

        if (card.kind == 'r') {
            auto first = net_of_node(card.nodes[0]), second = net_of_node(card.nodes[1]);
            if (first != second)
                throw std::runtime_error(rc_view.name + ": resistor " + card.name + " joins nets " + first +
                                         " and " + second);
            if (first != net)
                continue;
        }

        netlist::Card kept = card;
        for (auto& node : kept.nodes)
            if (!on_net(node))
                node = net_of_node(node);

        // no charge is stored once both ends are one node
        if (card.kind == 'c' && kept.nodes[0] == kept.nodes[1])
            continue;
        restored.cards.push_back(std::move(kept));
    }
    return restored;
}

void require_same_devices(const ViewOf& first, const ViewOf& second) {
    const auto& cell = first.subcircuit.name;
    if (cell != second.subcircuit.name)
        throw std::runtime_error("the " + first.kind + " view of " + cell + " is checked against the " + second.kind +
                                 " view of " + second.subcircuit.name);
    auto first_devices = devices_of(first);
    auto second_devices = devices_of(second);

    if (first_devices.size() != second_devices.size()) {
        auto missing = first_missing(first_devices, second_devices);
        auto extra = first_missing(second_devices, first_devices);
        std::string message = cell + ": the " + first.kind + " view holds " + std::to_string(first_devices.size()) +
                              " devices and the " + second.kind + " view " + std::to_string(second_devices.size());
        if (!missing.empty())
            message += ", " + missing + " is missing from the " + second.kind + " view";
        else if (!extra.empty())
            message += ", " + extra + " is not in the " + first.kind + " view";
        throw std::runtime_error(message);
    }

    for (std::size_t index = 0; index < first_devices.size(); ++index) {
        const auto& left = *first_devices[index];
        const auto& right = *second_devices[index];
        auto differs = [&](const std::string& what) {
            return std::runtime_error(cell + ": device " + left.name + " differs between the " + first.kind + " and " +
                                      second.kind + " views, " + what);
        };

        if (left.name != right.name)
            throw differs("the " + second.kind + " view holds " + right.name + " in its place");
        if (left.model != right.model)
            throw differs("model " + left.model + " against " + right.model);

        // terminals
        if (left.nodes.size() != right.nodes.size())
            throw differs(std::to_string(left.nodes.size()) + " terminals against " +
                          std::to_string(right.nodes.size()));
        for (std::size_t terminal = 0; terminal < left.nodes.size(); ++terminal) {
            auto left_net = netlist::net_of(left.nodes[terminal], first.subcircuit.ports);
            auto right_net = netlist::net_of(right.nodes[terminal], second.subcircuit.ports);
            if (left_net != right_net)
                throw differs("terminal " + std::to_string(terminal + 1) + " on net " + left_net + " against " +
                              right_net);
        }

        // parameters
        std::map<std::string, std::pair<std::string, std::string>> second_params;
        for (const auto& [key, value] : right.params)
            second_params.emplace(lower(key), std::make_pair(key, value));
        for (const auto& [key, value] : left.params) {
            auto found = second_params.find(lower(key));
            if (found == second_params.end())
                throw differs("parameter " + key + " is missing from the " + second.kind + " view");
            double left_value = parameter_value(first, left, key, value);
            double right_value = parameter_value(second, right, key, found->second.second);
            double scale = std::max(std::abs(left_value), std::abs(right_value));
            if (std::abs(left_value - right_value) > parameter_tolerance * scale)
                throw differs("parameter " + key + " is " + value + " against " + found->second.second);
            second_params.erase(found);
        }
        if (!second_params.empty())
            throw differs("parameter " + second_params.begin()->second.first + " is missing from the " + first.kind +
                          " view");
    }
}

}
