#include "extract/drawn.hpp"
#include "extract/wiring.hpp"

#include <algorithm>
#include <stdexcept>

namespace threadpi::extract {

double difference_pct(double value, double reference) {
    if (reference == 0)
        throw std::runtime_error("difference against a zero reference");
    return 100 * (value / reference - 1);
}

bool enough_sections(const DrawnNet& drawn) {
    return drawn.sections >= drawn.least_sections;
}

DrawnNet drawn_net(const netlist::Subcircuit& subcircuit, const Geometry& geometry, const Technology& technology) {
    if (subcircuit.ports.empty())
        throw std::runtime_error("net " + subcircuit.name + " has no port");
    if (geometry.net != subcircuit.name)
        throw std::runtime_error("the geometry describes " + geometry.net + ", not " + subcircuit.name);
    if (subcircuit.ports.size() != geometry.pins.size())
        throw std::runtime_error("net " + subcircuit.name + " has " + std::to_string(subcircuit.ports.size()) +
                                 " ports, the geometry " + std::to_string(geometry.pins.size()) + " pins");

    DrawnNet drawn;
    drawn.net = subcircuit.name;
    std::vector<netlist::Card> resistors;
    for (const auto& card : subcircuit.cards) {
        if (card.kind == 'r')
            resistors.push_back(card);
        else if (card.kind == 'c')
            drawn.capacitance += netlist::parse_spice_number(card.value);
        else
            throw std::runtime_error("net " + subcircuit.name + " holds device " + card.name);
    }
    drawn.sections = resistors.size();
    drawn.least_sections = static_cast<std::size_t>(geometry.sections);

    for (const auto& pin : geometry.pins) {
        if (std::find(subcircuit.ports.begin(), subcircuit.ports.end(), pin.name) == subcircuit.ports.end())
            throw std::runtime_error("net " + subcircuit.name + " has no port " + pin.name);
        if (pin.driver)
            drawn.driver = pin.name;
    }

    auto hand = hand_figures(geometry, technology);
    drawn.hand_capacitance = hand.capacitance;
    for (const auto& [pin, resistance] : hand.resistance)
        drawn.loads.push_back({pin, resistance_between(resistors, {drawn.driver}, {pin}), resistance});
    return drawn;
}

}
