#include "extract/wiring.hpp"

#include <Eigen/SparseCholesky>
#include <Eigen/SparseCore>

#include <algorithm>
#include <cmath>
#include <deque>
#include <map>
#include <stdexcept>

namespace threadpi::extract {

namespace {

std::string join(const std::set<std::string>& names) {
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : " ") + name;
    return text;
}

double resistor_value(const netlist::Card& card) {
    double value = netlist::parse_spice_number(card.value);
    if (!(value > 0))
        throw std::runtime_error("resistor " + card.name + " has value " + card.value + ", not a positive number");
    return value;
}

}

std::vector<netlist::Card> resistors_reached(const std::vector<netlist::Card>& resistors,
                                             const std::set<std::string>& seeds) {
    std::map<std::string, std::vector<std::size_t>> touching;
    for (std::size_t index = 0; index < resistors.size(); ++index)
        for (const auto& node : resistors[index].nodes)
            touching[node].push_back(index);

    std::set<std::string> seen(seeds.begin(), seeds.end());
    std::deque<std::string> queue(seeds.begin(), seeds.end());
    std::vector<bool> taken(resistors.size(), false);
    while (!queue.empty()) {
        auto node = queue.front();
        queue.pop_front();
        for (auto index : touching[node]) {
            if (taken[index])
                continue;
            taken[index] = true;
            for (const auto& other : resistors[index].nodes)
                if (seen.insert(other).second)
                    queue.push_back(other);
        }
    }

    std::vector<netlist::Card> reached;
    for (std::size_t index = 0; index < resistors.size(); ++index)
        if (taken[index])
            reached.push_back(resistors[index]);
    return reached;
}

double resistance_between(const std::vector<netlist::Card>& resistors, const std::set<std::string>& from,
                          const std::set<std::string>& to) {
    if (from.empty() || to.empty())
        throw std::runtime_error("resistance needs two node groups");
    for (const auto& node : from)
        if (to.count(node))
            return 0;

    // from is one node, to is ground
    const std::string source = "\x01source", ground = "\x01ground";
    auto mapped = [&](const std::string& node) {
        if (from.count(node))
            return source;
        if (to.count(node))
            return ground;
        return node;
    };

    auto reached = resistors_reached(resistors, from);
    std::map<std::string, int> index{{source, 0}};
    bool grounded = false;
    for (const auto& card : reached)
        for (const auto& node : card.nodes) {
            auto name = mapped(node);
            if (name == ground)
                grounded = true;
            else if (!index.count(name))
                index.emplace(name, static_cast<int>(index.size()));
        }
    if (!grounded)
        throw std::runtime_error("no resistive path from " + join(from) + " to " + join(to));

    std::vector<Eigen::Triplet<double>> entries;
    for (const auto& card : reached) {
        auto first = mapped(card.nodes.at(0)), second = mapped(card.nodes.at(1));
        double conductance = 1 / resistor_value(card);
        if (first == second)
            continue;
        if (first != ground)
            entries.emplace_back(index[first], index[first], conductance);
        if (second != ground)
            entries.emplace_back(index[second], index[second], conductance);
        if (first != ground && second != ground) {
            entries.emplace_back(index[first], index[second], -conductance);
            entries.emplace_back(index[second], index[first], -conductance);
        }
    }
    int size = static_cast<int>(index.size());
    Eigen::SparseMatrix<double> matrix(size, size);
    matrix.setFromTriplets(entries.begin(), entries.end());
    Eigen::VectorXd current = Eigen::VectorXd::Zero(size);
    current[0] = 1;

    Eigen::SimplicialLDLT<Eigen::SparseMatrix<double>> solver(matrix);
    if (solver.info() != Eigen::Success)
        throw std::runtime_error("conductance matrix from " + join(from) + " to " + join(to) + " is singular");
    Eigen::VectorXd volts = solver.solve(current);
    if (solver.info() != Eigen::Success || !std::isfinite(volts[0]))
        throw std::runtime_error("conductance solve from " + join(from) + " to " + join(to) + " failed");
    return volts[0];
}

std::vector<Terminal> terminals_of(const netlist::Card& device) {
    if (device.kind != 'x' && device.kind != 'm')
        throw std::runtime_error("card " + device.name + " is not a device");
    if (device.nodes.size() != 4)
        throw std::runtime_error("device " + device.name + " has " + std::to_string(device.nodes.size()) +
                                 " nodes, not drain, gate, source and body");
    double width = 0, length = 0;
    bool has_width = false, has_length = false;
    for (const auto& [key, value] : device.params) {
        if (key == "w" || key == "W") {
            width = netlist::parse_spice_number(value);
            has_width = true;
        } else if (key == "l" || key == "L") {
            length = netlist::parse_spice_number(value);
            has_length = true;
        }
    }
    if (!has_width || !has_length)
        throw std::runtime_error("device " + device.name + " has no w or l");
    std::vector<Terminal> terminals;
    const char roles[] = {'d', 'g', 's', 'b'};
    for (int position = 0; position < 4; ++position)
        terminals.push_back({device.name, device.model, device.nodes[position], roles[position], width, length});
    return terminals;
}

std::vector<NetWiring> wiring_of(const netlist::Subcircuit& rc_view) {
    const auto& ports = rc_view.ports;
    std::map<std::string, NetWiring> nets;
    std::map<std::string, std::vector<netlist::Card>> resistors;
    auto net_entry = [&](const std::string& node) -> NetWiring& {
        auto name = netlist::net_of(node, ports);
        auto& entry = nets[name];
        entry.net = name;
        return entry;
    };

    for (const auto& card : rc_view.cards) {
        switch (card.kind) {
        case 'r': {
            if (card.nodes.size() != 2)
                throw std::runtime_error(rc_view.name + ": resistor " + card.name + " does not have 2 nodes");
            auto first = netlist::net_of(card.nodes[0], ports), second = netlist::net_of(card.nodes[1], ports);
            if (first != second)
                throw std::runtime_error(rc_view.name + ": resistor " + card.name + " joins nets " + first +
                                         " and " + second);
            resistor_value(card);
            net_entry(card.nodes[0]);
            resistors[first].push_back(card);
            break;
        }
        case 'c': {
            if (card.nodes.size() != 2)
                throw std::runtime_error(rc_view.name + ": capacitor " + card.name + " does not have 2 nodes");
            double value = netlist::parse_spice_number(card.value);
            if (value < 0)
                throw std::runtime_error(rc_view.name + ": capacitor " + card.name + " is negative");
            auto& first = net_entry(card.nodes[0]);
            first.capacitance += value;
            auto& second = net_entry(card.nodes[1]);
            if (&second != &first)
                second.capacitance += value;
            break;
        }
        default: {
            std::set<std::string> widened;
            for (const auto& terminal : terminals_of(card)) {
                auto& entry = net_entry(terminal.node);
                entry.terminals.push_back(terminal);
                if ((terminal.role == 'd' || terminal.role == 's') && widened.insert(entry.net).second)
                    entry.diffusion_width += terminal.width;
            }
        }
        }
    }

    for (const auto& port : ports) {
        if (!nets.count(port))
            throw std::runtime_error(rc_view.name + ": port " + port + " is not connected");
        nets[port].port = true;
    }

    std::vector<NetWiring> result;
    for (auto& [name, net] : nets) {
        const auto& cards = resistors[name];
        std::set<std::string> terminal_nodes, gate_nodes, channel_nodes;
        for (const auto& terminal : net.terminals) {
            terminal_nodes.insert(terminal.node);
            if (terminal.role == 'g')
                gate_nodes.insert(terminal.node);
            else if (terminal.role != 'b')
                channel_nodes.insert(terminal.node);
        }
        if (terminal_nodes.empty()) {
            if (net.port)
                throw std::runtime_error(rc_view.name + ": port " + name + " reaches no device terminal");
            throw std::runtime_error(rc_view.name + ": net " + name + " reaches no device terminal");
        }

        // every terminal must hang on one resistor tree
        std::set<std::string> start{net.port ? name : *terminal_nodes.begin()};
        std::set<std::string> joined = start;
        for (const auto& card : resistors_reached(cards, start))
            joined.insert(card.nodes.begin(), card.nodes.end());
        for (const auto& node : terminal_nodes)
            if (!joined.count(node))
                throw std::runtime_error(rc_view.name + ": terminal " + node + " of net " + name +
                                         " is not reached through resistors from " + *start.begin());

        if (net.port) {
            net.resistance = resistance_between(cards, {name}, terminal_nodes);
            net.resistance_path = "port to every terminal";
        } else if (terminal_nodes.size() == 1) {
            net.resistance = 0;
            net.resistance_path = "one terminal node";
        } else if (!gate_nodes.empty() && !channel_nodes.empty()) {
            net.resistance = resistance_between(cards, channel_nodes, gate_nodes);
            net.resistance_path = "drains and sources to gates";
        } else {
            net.resistance = 0;
            for (const auto& node : terminal_nodes) {
                auto others = terminal_nodes;
                others.erase(node);
                net.resistance = std::max(net.resistance, resistance_between(cards, {node}, others));
            }
            net.resistance_path = "largest from one terminal to the rest";
        }
        result.push_back(net);
    }
    return result;
}

std::vector<LabelResistance> label_resistances(const netlist::Subcircuit& rc_view,
                                               const std::vector<std::pair<std::string, std::string>>& labels) {
    std::vector<LabelResistance> result;
    for (const auto& [pin, label] : labels) {
        if (std::find(rc_view.ports.begin(), rc_view.ports.end(), pin) == rc_view.ports.end())
            throw std::runtime_error(rc_view.name + ": label " + label + " belongs to " + pin + ", which is no port");
        if (netlist::net_of(label, rc_view.ports) != pin)
            throw std::runtime_error(rc_view.name + ": label " + label + " is not placed on net " + pin);
        std::vector<netlist::Card> resistors;
        bool present = false;
        for (const auto& card : rc_view.cards) {
            if (std::find(card.nodes.begin(), card.nodes.end(), label) != card.nodes.end())
                present = true;
            if (card.kind == 'r' && netlist::net_of(card.nodes.at(0), rc_view.ports) == pin)
                resistors.push_back(card);
        }
        LabelResistance entry{pin, label, present, 0};
        if (present)
            entry.resistance = resistance_between(resistors, {pin}, {label});
        result.push_back(entry);
    }
    return result;
}

PinExtremes largest_on_pins(const std::vector<NetWiring>& nets, const std::set<std::string>& pins) {
    PinExtremes extremes;
    for (const auto& net : nets) {
        if (!pins.count(net.net))
            continue;
        if (extremes.resistance_pin.empty() || net.resistance > extremes.resistance) {
            extremes.resistance_pin = net.net;
            extremes.resistance = net.resistance;
        }
        if (extremes.capacitance_pin.empty() || net.capacitance > extremes.capacitance) {
            extremes.capacitance_pin = net.net;
            extremes.capacitance = net.capacitance;
        }
    }
    if (extremes.resistance_pin.empty())
        throw std::runtime_error("no net is one of the pins");
    return extremes;
}

}
