#pragma once

#include "netlist/spice_netlist.hpp"

#include <string>

namespace threadpi::characterise {

// the text before the first '.', or the whole node when it holds none
std::string net_of(const std::string& node);

// the device view with the resistors and capacitors of one net put back; every other net is
// shorted to its name, and a coupling capacitor to another net ends on that net's name
netlist::Subcircuit restored_view(const netlist::Subcircuit& rc_view, const std::string& net);

// throws naming the cell, the first device and what differs: model, terminal net or a parameter
// beyond 1e-6 relative
void require_same_devices(const netlist::Subcircuit& rc_view, const netlist::Subcircuit& device_view);

}
