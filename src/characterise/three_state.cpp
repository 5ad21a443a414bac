#include "characterise/three_state.hpp"

#include "report/format.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace threadpi::characterise {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
    return text;
}

}

std::string PointName::text() const {
    return cell + ": " + arc + ", output " + edge + ", slew " + report::fixed(slew * 1e9, 4) + " ns, load " +
           report::fixed(load * 1e15, 3) + " fF";
}

double release_time(double edge_start) {
    if (!(edge_start > 2e-12))
        throw std::runtime_error("the input edge starts too early to let the pull element go before it");
    return edge_start / 2;
}

double hold_volts(bool driven_high, double vdd) {
    return driven_high ? (1 - disable_share) * vdd : disable_share * vdd;
}

std::vector<PinDevice> pin_devices(const netlist::Subcircuit& cell, const std::string& pin) {
    auto on_pin = [&](const std::string& node) { return netlist::net_of(node, cell.ports) == pin; };
    std::vector<PinDevice> devices;
    for (const auto& card : cell.cards) {
        if (std::none_of(card.nodes.begin(), card.nodes.end(), on_pin) || card.kind == 'r' || card.kind == 'c')
            continue;
        if (card.kind != 'x')
            throw std::runtime_error(cell.name + ": card " + card.name + " on pin " + pin +
                                     " is neither a resistor, a capacitor nor an X card");
        if (card.nodes.size() != 4)
            throw std::runtime_error(cell.name + ": card " + card.name + " on pin " + pin + " has " +
                                     std::to_string(card.nodes.size()) +
                                     " nodes, not a drain, gate, source and bulk");
        bool drain = on_pin(card.nodes[0]), source = on_pin(card.nodes[2]);
        // a gate or bulk on the net, or a channel from the net to itself, carries no current into it
        if (drain == source)
            continue;
        devices.push_back({card.name, card.model, drain ? card.nodes[0] : card.nodes[2],
                           drain ? card.nodes[2] : card.nodes[0], drain});
    }
    if (devices.empty())
        throw std::runtime_error(cell.name + ": no device has its drain or source on pin " + pin);
    return devices;
}

std::string channel_current(const PinDevice& device, const std::string& instance) {
    return "@m." + lower(instance) + "." + lower(device.card) + ".m" + lower(device.model) + "[id]";
}

std::string node_voltage(const std::string& node, const std::vector<std::string>& ports,
                         const std::string& instance) {
    if (std::find(ports.begin(), ports.end(), node) != ports.end())
        return "v(" + spice::node_name(node) + ")";
    return "v(" + lower(instance) + "." + lower(node) + ")";
}

std::string pin_current(const std::vector<PinDevice>& devices, const std::vector<std::string>& ports,
                        const std::string& instance) {
    if (devices.empty())
        throw std::runtime_error("no device current to sum");
    std::string sum;
    for (const auto& device : devices) {
        auto other = node_voltage(device.other_node, ports, instance);
        auto own = node_voltage(device.pin_node, ports, instance);
        sum += (sum.empty() ? "" : " + ") + std::string("((") + other + " gt " + own + ") - (" + other + " lt " + own +
               ")) * " + channel_current(device, instance);
    }
    return sum;
}

void check_enable_point(const PointName& where, double start_volts, bool output_rising, double vdd,
                        double pull_high, double pull_low) {
    double far_rail = output_rising ? 0 : vdd;
    if (!(std::abs(start_volts - far_rail) <= rail_share * vdd))
        throw std::runtime_error(where.text() + ": the output starts at " + report::fixed(start_volts, 4) +
                                 " V, not within " + report::fixed(100 * rail_share, 0) + "% of the swing of " +
                                 report::fixed(far_rail, 2) + " V");
    double largest = std::max(std::abs(pull_high), std::abs(pull_low));
    if (!(largest <= pull_leak_limit))
        throw std::runtime_error(where.text() + ": the pull element carries " + report::scientific(largest, 3) +
                                 " A during the edge, over " + report::scientific(pull_leak_limit, 1) + " A");
}

void check_disable_point(const PointName& where, double current, double tail, bool driven_high) {
    if (!(std::abs(current) >= least_current))
        throw std::runtime_error(where.text() + ": the output devices carry " + report::scientific(current, 3) +
                                 " A before the edge, under " + report::scientific(least_current, 1) + " A");
    if ((current > 0) != driven_high)
        throw std::runtime_error(where.text() + ": the output devices carry " + report::scientific(current, 3) +
                                 " A into the output before the edge, against its " +
                                 (driven_high ? "high" : "low") + " rail");
    if (!(std::abs(tail) < disable_share * std::abs(current)))
        throw std::runtime_error(where.text() + ": the output devices' current never falls to " +
                                 report::fixed(100 * disable_share, 0) + "% of its " +
                                 report::scientific(current, 3) + " A (" + report::scientific(tail, 3) +
                                 " A at the end of the run)");
}

std::string failing_point(const std::string& output) {
    std::istringstream lines(output);
    std::string line, point;
    while (std::getline(lines, line)) {
        if (line.rfind("point ", 0) == 0) {
            point = line.substr(6);
            continue;
        }
        if (line.find("failed") != std::string::npos || line.find("rror") != std::string::npos)
            return point;
    }
    return "";
}

std::string failure_message(const std::string& cell, const std::string& arc, const std::string& edge,
                            const std::string& output, const std::string& error) {
    auto point = failing_point(output);
    return cell + ": " + arc + ", output " + edge + (point.empty() ? "" : ", at slew and load " + point) + ": " + error;
}

}
