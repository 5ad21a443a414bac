#include "reduce/network.hpp"

#include <Eigen/SparseCore>
#include <Eigen/SparseLU>

#include <algorithm>
#include <cmath>
#include <deque>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

const std::string ground = "0";

double card_value(const std::string& net, const netlist::Card& card) {
    double value = 0;
    try {
        value = netlist::parse_spice_number(card.value);
    } catch (const std::exception&) {
        throw std::runtime_error("net " + net + ": card " + card.name + " has value '" + card.value +
                                 "' that is not a number");
    }
    if (!std::isfinite(value) || !(value > 0))
        throw std::runtime_error("net " + net + ": card " + card.name + " has value " + card.value +
                                 ", not a finite positive number");
    return value;
}

}

std::string shown(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

std::size_t Network::node(const std::string& wanted) const {
    for (std::size_t index = 0; index < nodes.size(); ++index)
        if (nodes[index] == wanted)
            return index;
    throw std::runtime_error("net " + name + " has no node " + wanted);
}

double Network::total_capacitance() const {
    double sum = 0;
    for (double value : capacitance)
        sum += value;
    return sum;
}

Network network_of(const netlist::Subcircuit& net, const std::string& driver) {
    Network network;
    network.name = net.name;
    network.driver = driver;

    std::set<std::string> ports;
    for (const auto& port : net.ports)
        if (!ports.insert(port).second)
            throw std::runtime_error("net " + net.name + " lists port " + port + " twice");
    if (!ports.count(driver))
        throw std::runtime_error("net " + net.name + ": driver " + driver + " is not a port");
    if (driver == ground)
        throw std::runtime_error("net " + net.name + ": driver is ground");

    std::map<std::string, std::size_t> index;
    auto node_index = [&](const std::string& name) {
        auto found = index.find(name);
        if (found != index.end())
            return found->second;
        index.emplace(name, network.nodes.size());
        network.nodes.push_back(name);
        network.capacitance.push_back(0);
        return network.nodes.size() - 1;
    };
    node_index(driver);
    for (const auto& port : net.ports)
        if (port != driver) {
            if (port == ground)
                throw std::runtime_error("net " + net.name + ": port 0 is ground");
            network.loads.push_back(port);
            node_index(port);
        }

    // cards
    for (const auto& card : net.cards) {
        if (card.kind != 'r' && card.kind != 'c')
            throw std::runtime_error("net " + net.name + ": card " + card.name +
                                     " is neither a resistor nor a capacitor");
        if (card.nodes.size() != 2)
            throw std::runtime_error("net " + net.name + ": card " + card.name + " does not have 2 nodes");
        const auto& first = card.nodes[0];
        const auto& second = card.nodes[1];
        double value = card_value(net.name, card);

        if (card.kind == 'r') {
            if (first == ground || second == ground)
                throw std::runtime_error("net " + net.name + ": resistor " + card.name + " goes to ground");
            network.resistors.push_back({node_index(first), node_index(second), value});
            continue;
        }
        if ((first == ground) == (second == ground))
            throw std::runtime_error("net " + net.name + ": capacitor " + card.name + " joins " + first + " and " +
                                     second + "; a net takes capacitors to ground 0 only");
        network.capacitance[node_index(first == ground ? second : first)] += value;
    }

    // every node reached from the driver
    std::vector<std::vector<std::size_t>> neighbours(network.nodes.size());
    for (const auto& resistor : network.resistors) {
        neighbours[resistor.first].push_back(resistor.second);
        neighbours[resistor.second].push_back(resistor.first);
    }
    std::vector<bool> reached(network.nodes.size(), false);
    std::deque<std::size_t> queue{0};
    reached[0] = true;
    while (!queue.empty()) {
        auto at = queue.front();
        queue.pop_front();
        for (auto next : neighbours[at])
            if (!reached[next]) {
                reached[next] = true;
                queue.push_back(next);
            }
    }
    for (std::size_t k = 0; k < network.nodes.size(); ++k)
        if (!reached[k])
            throw std::runtime_error("net " + net.name + ": floating node " + network.nodes[k] +
                                     ", no resistor path from driver " + driver);
    return network;
}

Moments moments_of(const Network& network, const std::map<std::string, double>& added) {
    const auto count = network.nodes.size();
    std::vector<double> capacitance = network.capacitance;
    for (const auto& [name, farads] : added) {
        auto found = std::find(network.nodes.begin(), network.nodes.end(), name);
        if (found == network.nodes.end())
            throw std::runtime_error("net " + network.name + ": added capacitance on " + name +
                                     ", which is not a node of the net");
        if (!std::isfinite(farads) || farads < 0)
            throw std::runtime_error("net " + network.name + ": added capacitance on " + name +
                                     " is not a finite non-negative number");
        capacitance[found - network.nodes.begin()] += farads;
    }

    Moments moments;
    for (double value : capacitance)
        moments.y1 += value;

    // the driver is held, so it drops out of G and its voltage moments are 0 past v0
    const int size = static_cast<int>(count) - 1;
    Eigen::VectorXd v1 = Eigen::VectorXd::Zero(size), v2 = Eigen::VectorXd::Zero(size);
    if (size > 0) {
        std::vector<Eigen::Triplet<double>> entries;
        for (const auto& resistor : network.resistors) {
            double conductance = 1 / resistor.ohms;
            int first = static_cast<int>(resistor.first) - 1, second = static_cast<int>(resistor.second) - 1;
            if (first >= 0)
                entries.emplace_back(first, first, conductance);
            if (second >= 0)
                entries.emplace_back(second, second, conductance);
            if (first >= 0 && second >= 0) {
                entries.emplace_back(first, second, -conductance);
                entries.emplace_back(second, first, -conductance);
            }
        }
        Eigen::SparseMatrix<double> conductance(size, size);
        conductance.setFromTriplets(entries.begin(), entries.end());
        conductance.makeCompressed();

        Eigen::SparseLU<Eigen::SparseMatrix<double>> solver;
        solver.analyzePattern(conductance);
        solver.factorize(conductance);
        if (solver.info() != Eigen::Success)
            throw std::runtime_error("net " + network.name + ": conductance matrix does not factorise: " +
                                     solver.lastErrorMessage());

        Eigen::VectorXd c(size);
        for (int i = 0; i < size; ++i)
            c[i] = capacitance[i + 1];
        v1 = solver.solve(-c);
        v2 = solver.solve(-c.cwiseProduct(v1));
        if (solver.info() != Eigen::Success || !v1.allFinite() || !v2.allFinite())
            throw std::runtime_error("net " + network.name + ": moment solve failed");
        moments.y2 = c.dot(v1);
        moments.y3 = c.dot(v2);
    }

    for (const auto& load : network.loads) {
        auto k = static_cast<int>(network.node(load)) - 1;
        moments.m1[load] = v1[k];
        moments.m2[load] = v2[k];
    }
    return moments;
}

}
