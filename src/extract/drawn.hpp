#pragma once

#include "extract/hand.hpp"
#include "netlist/spice_netlist.hpp"

#include <string>
#include <vector>

namespace threadpi::extract {

struct DrawnLoad {
    std::string pin;
    double extracted = 0, hand = 0;         // ohms from the driver pin
};

struct DrawnNet {
    std::string net, driver;
    std::size_t sections = 0, least_sections = 0;   // resistors of the netlist, and of the drawing at least
    double capacitance = 0, hand_capacitance = 0;
    std::vector<DrawnLoad> loads;
};

// the extracted figures of a drawn net beside the hand figures of its geometry
DrawnNet drawn_net(const netlist::Subcircuit& subcircuit, const Geometry& geometry, const Technology& technology);

// the netlist divides the net at least as often as it was drawn
bool enough_sections(const DrawnNet& drawn);

// signed difference in percent of the reference
double difference_pct(double value, double reference);

}
