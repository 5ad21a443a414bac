#pragma once

#include "netlist/spice_netlist.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace threadpi::extract {

struct TerminalDifference {
    std::string net;
    std::vector<std::string> only_extracted, only_kit;
};

// the kit netlist's node name as magic writes it in the extracted views (a_110_47# is a_110_47)
std::string kit_net_name(const std::string& node);

// each net's terminals as "model role w l", drain and source alike; device view or kit netlist
std::map<std::string, std::multiset<std::string>> terminal_sets(const netlist::Subcircuit& devices);

// nets whose terminal sets differ, empty when the two netlists agree
std::vector<TerminalDifference> compare_terminals(const netlist::Subcircuit& extracted_devices,
                                                  const netlist::Subcircuit& kit);

// the kit netlist renamed to NAME_plain, each device taking the diffusion area and perimeter that
// the extraction gives the same device on the same net
netlist::Subcircuit plain_with_geometry(const netlist::Subcircuit& kit, const netlist::Subcircuit& extracted_devices);

}
