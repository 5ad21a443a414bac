#pragma once

#include "netlist/spice_netlist.hpp"

#include <set>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::extract {

struct Terminal {
    std::string device, model, node;
    char role = 0;                   // d, g, s or b
    double width = 0, length = 0;    // as written on the card
};

struct NetWiring {
    std::string net;
    bool port = false;
    std::vector<Terminal> terminals;
    double capacitance = 0;          // farads, every capacitor with a node on the net
    double resistance = 0;           // ohms
    std::string resistance_path;
    double diffusion_width = 0;      // summed width of devices with a drain or source on the net
};

// resistance between two node groups, each joined, through the resistors that reach from
double resistance_between(const std::vector<netlist::Card>& resistors, const std::set<std::string>& from,
                          const std::set<std::string>& to);

// resistors connected to any seed node, directly or through other resistors
std::vector<netlist::Card> resistors_reached(const std::vector<netlist::Card>& resistors,
                                             const std::set<std::string>& seeds);

std::vector<Terminal> terminals_of(const netlist::Card& device);

std::vector<NetWiring> wiring_of(const netlist::Subcircuit& rc_view);

struct LabelResistance {
    std::string pin, label;
    bool node = false;               // extresist gave the label a node of its own
    double resistance = 0;           // ohms from the port, when it has a node
};

// resistance from each pin's port to each of its renamed labels, through the pin's resistors
std::vector<LabelResistance> label_resistances(const netlist::Subcircuit& rc_view,
                                               const std::vector<std::pair<std::string, std::string>>& labels);

struct PinExtremes {
    std::string resistance_pin, capacitance_pin;
    double resistance = 0, capacitance = 0;
};

// the pin of the given set with the largest wiring resistance, and the one with the largest capacitance
PinExtremes largest_on_pins(const std::vector<NetWiring>& nets, const std::set<std::string>& pins);

}
