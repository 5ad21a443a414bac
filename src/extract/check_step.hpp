#pragma once

#include "liberty/library.hpp"
#include "netlist/spice_netlist.hpp"

#include <string>
#include <vector>

namespace threadpi::extract {

struct CellCheckInputs {
    std::string cell, netlist, library_view, devices, ext, kit, kit_liberty;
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

struct LibraryViewCheck {
    std::size_t nets = 0;
    double largest_difference = 0;   // farads, library view minus rc view, the largest in size
    std::string largest_difference_net;
    std::vector<netlist::DroppedCapacitor> dropped;
    std::size_t resistors = 0;
    std::size_t devices = 0;
};

// the library view file against the rc view net by net, leaving out of the rc view's
// sums each capacitor whose two nodes lie on one net, and its devices against the
// device view's; throws naming the cell and the net or device on a miss
LibraryViewCheck check_library_view(const std::string& cell, const netlist::Subcircuit& rc,
                                    const std::string& library_view, const netlist::Subcircuit& devices);

// every net's wiring of the rc view against magic's .ext and the kit netlist's
// terminals, the renamed pin labels, the library view against the rc and device
// views, and the first output again in ngspice;
// false while its decks wait for make
bool check_cell(const CellCheckInputs& inputs);

struct NetCheckInputs {
    std::string net, netlist, ext, geometry, technology, output;
};

// a drawn net's sections, capacitance and load resistances against the hand
// figures of its geometry, and its capacitance against magic's .ext
void check_net(const NetCheckInputs& inputs);

}
