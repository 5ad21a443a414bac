#pragma once

#include "netlist/spice_netlist.hpp"

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace threadpi::reduce {

// a net as extracted alone: resistors between nodes, capacitors to ground (node 0)
struct Network {
    struct Resistor {
        std::size_t first = 0, second = 0;
        double ohms = 0;
    };
    std::string name;
    std::string driver;                          // driving-point node, the driver pin
    std::vector<std::string> loads;              // the other ports, in port order
    std::vector<std::string> nodes;              // every node but ground: the driver, the loads, then the rest
    std::vector<Resistor> resistors;
    std::vector<double> capacitance;             // farads to ground, by node

    std::size_t node(const std::string& name) const;   // throws on a name that is no node
    double total_capacitance() const;
};

// throws naming the net and the card or node on a device or coupling card, a
// resistor to ground, a driver that is no port, a port listed twice, a node that
// no resistor reaches from the driver, or a value that is not a finite positive
// number
Network network_of(const netlist::Subcircuit& net, const std::string& driver);

// a value for an error message, finite or not
std::string shown(double value);

struct Moments {
    double y1 = 0, y2 = 0, y3 = 0;               // driving-point admittance, F, F s, F s^2
    std::map<std::string, double> m1, m2;        // transfer to each load pin, s and s^2
};

// the driving point held by a voltage source, with added farads on named nodes
// (a case's load capacitors); a sparse LU of the conductance matrix of the
// other nodes, then the moment recursion. throws naming the net on an added
// name that is no node, an added value that is negative or not finite, or a
// matrix that does not factorise
Moments moments_of(const Network& network, const std::map<std::string, double>& added = {});

}
