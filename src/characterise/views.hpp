#pragma once

#include "netlist/spice_netlist.hpp"

#include <string>

namespace threadpi::characterise {

// the text before the first '.', or the whole node when it holds none
std::string net_of(const std::string& node);

// the capacitance view with the resistors of one net put back: every other net merged to its name as
// the capacitance view merges it, every capacitor kept on the merged names, and a capacitor whose two
// nodes merge into one dropped
netlist::Subcircuit restored_view(const netlist::Subcircuit& rc_view, const std::string& net);

// a prepared view by its kind ("rc", "capacitance", "device") and the cards it holds beside its devices
struct ViewOf {
    const netlist::Subcircuit& subcircuit;
    std::string kind;
    std::string wiring;                          // "rc", "c" or ""
};

// throws naming the cell, the first device and what differs: model, terminal net or a parameter
// beyond 1e-6 relative
void require_same_devices(const ViewOf& first, const ViewOf& second);

}
