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

std::vector<const netlist::Card*> devices_of(const netlist::Subcircuit& view, const std::string& which,
                                             bool holds_wiring) {
    std::vector<const netlist::Card*> devices;
    for (const auto& card : view.cards) {
        if (is_device(card))
            devices.push_back(&card);
        else if (!holds_wiring || (card.kind != 'r' && card.kind != 'c'))
            throw std::runtime_error(view.name + ": the " + which + " holds card " + card.name +
                                     ", which is not a device");
    }
    return devices;
}

double parameter_value(const netlist::Subcircuit& view, const std::string& which, const netlist::Card& device,
                       const std::string& key, const std::string& value) {
    try {
        return netlist::parse_spice_number(value);
    } catch (const std::exception&) {
        throw std::runtime_error(view.name + ": device " + device.name + " in the " + which + " has " + key +
                                 "='" + value + "', which is not a number");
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
    // a port name may hold a '.', so nodes are placed by the longest port as prepare's device view places them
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
        if (!is_device(card) && card.kind != 'r' && card.kind != 'c')
            throw std::runtime_error(rc_view.name + ": card " + card.name +
                                     " is neither a device, a resistor nor a capacitor");
        if ((card.kind == 'r' || card.kind == 'c') && card.nodes.size() != 2)
            throw std::runtime_error(rc_view.name + ": card " + card.name + " does not have 2 nodes");

        bool touches = std::any_of(card.nodes.begin(), card.nodes.end(), on_net);
        if (card.kind == 'r') {
            auto first = net_of_node(card.nodes[0]), second = net_of_node(card.nodes[1]);
            if (first != second)
                throw std::runtime_error(rc_view.name + ": resistor " + card.name + " joins nets " + first +
                                         " and " + second);
        }
        if (!touches && !is_device(card))
            continue;

        netlist::Card kept = card;
        for (auto& node : kept.nodes)
            if (!on_net(node))
                node = net_of_node(node);
        restored.cards.push_back(std::move(kept));
    }
    return restored;
}

void require_same_devices(const netlist::Subcircuit& rc_view, const netlist::Subcircuit& device_view) {
    if (rc_view.name != device_view.name)
        throw std::runtime_error("the rc view of " + rc_view.name + " is checked against the device view of " +
                                 device_view.name);
    const auto& cell = rc_view.name;
    auto extracted = devices_of(rc_view, "rc view", true);
    auto plain = devices_of(device_view, "device view", false);

    if (extracted.size() != plain.size()) {
        auto missing = first_missing(extracted, plain);
        auto extra = first_missing(plain, extracted);
        std::string message = cell + ": the rc view holds " + std::to_string(extracted.size()) +
                              " devices and the device view " + std::to_string(plain.size());
        if (!missing.empty())
            message += ", " + missing + " is missing from the device view";
        else if (!extra.empty())
            message += ", " + extra + " is not in the rc view";
        throw std::runtime_error(message);
    }

    for (std::size_t index = 0; index < extracted.size(); ++index) {
        const auto& left = *extracted[index];
        const auto& right = *plain[index];
        auto differs = [&](const std::string& what) {
            return std::runtime_error(cell + ": device " + left.name + " differs between the rc and device views, " +
                                      what);
        };

        if (left.name != right.name)
            throw differs("the device view holds " + right.name + " in its place");
        if (left.model != right.model)
            throw differs("model " + left.model + " against " + right.model);

        // terminals
        if (left.nodes.size() != right.nodes.size())
            throw differs(std::to_string(left.nodes.size()) + " terminals against " +
                          std::to_string(right.nodes.size()));
        for (std::size_t terminal = 0; terminal < left.nodes.size(); ++terminal) {
            auto left_net = netlist::net_of(left.nodes[terminal], rc_view.ports);
            auto right_net = netlist::net_of(right.nodes[terminal], device_view.ports);
            if (left_net != right_net)
                throw differs("terminal " + std::to_string(terminal + 1) + " on net " + left_net + " against " +
                              right_net);
        }

        // parameters
        std::map<std::string, std::pair<std::string, std::string>> plain_params;
        for (const auto& [key, value] : right.params)
            plain_params.emplace(lower(key), std::make_pair(key, value));
        for (const auto& [key, value] : left.params) {
            auto found = plain_params.find(lower(key));
            if (found == plain_params.end())
                throw differs("parameter " + key + " is missing from the device view");
            double left_value = parameter_value(rc_view, "rc view", left, key, value);
            double right_value = parameter_value(device_view, "device view", right, key, found->second.second);
            double scale = std::max(std::abs(left_value), std::abs(right_value));
            if (std::abs(left_value - right_value) > parameter_tolerance * scale)
                throw differs("parameter " + key + " is " + value + " against " + found->second.second);
            plain_params.erase(found);
        }
        if (!plain_params.empty())
            throw differs("parameter " + plain_params.begin()->second.first + " is missing from the rc view");
    }
}

}
