#pragma once

#include "liberty/library.hpp"
#include "netlist/spice_netlist.hpp"

#include <string>
#include <vector>

namespace threadpi::extract {

struct CellCheckInputs {
    std::string cell, netlist, devices, ext, kit, kit_liberty;
    std::string capacitance_template, resistance_template, probe_views;
    std::string cache, decks, output, corner = "tt";
};

// the first output pin of the kit cell; throws when it has none
std::string output_pin(const liberty::KitCell& kit);

// the subcircuit renamed, with one node of every net as a port, in the order of
// nets: the node named as its net, else the least name of the net's nodes;
// throws unless the subcircuit has exactly these nets
netlist::Subcircuit with_net_ports(const netlist::Subcircuit& subcircuit, const std::string& name,
                                   const std::vector<std::string>& nets);

// every net's wiring of the rc view against magic's .ext and the kit netlist's
// terminals, the renamed pin labels, and the first output again in ngspice;
// false while its decks wait for make
bool check_cell(const CellCheckInputs& inputs);

struct NetCheckInputs {
    std::string net, netlist, ext, geometry, technology, output;
};

// a drawn net's sections, capacitance and load resistances against the hand
// figures of its geometry, and its capacitance against magic's .ext
void check_net(const NetCheckInputs& inputs);

}
