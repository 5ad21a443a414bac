#pragma once

#include <map>
#include <string>
#include <vector>

namespace threadpi::extract {

// what magic's extraction found before the resistance network was built
struct ExtCapacitance {
    std::string substrate;
    std::map<std::string, double> nets;     // farads: node line plus every cap line, coupling on both nets
};

// a magic .ext file; net names lose a trailing #, the substrate is not a net
ExtCapacitance read_ext_capacitance(const std::string& path);

// a pin label that the extract step renamed PIN.labelN, N its place among the pin's labels
struct RenamedLabel {
    std::string pin, label;
};

// the pin of a renamed label, or "" for any other name
std::string pin_of_label(const std::string& name);

// every renamed label that an equiv line of the .ext joins to its pin
std::vector<RenamedLabel> read_renamed_labels(const std::string& path);

struct CapacitanceCheck {
    std::string net;
    double netlist = 0, extracted = 0;      // farads
    bool within = false;
};

// every net of either side, within share (0.001 for 0.1%) of the extraction's figure
std::vector<CapacitanceCheck> check_against_ext(const std::map<std::string, double>& netlist,
                                                const ExtCapacitance& extracted, double share);

// the check whose netlist figure lies furthest from the extraction's, as a share of it
// (a net with nothing extracted counts as 100% when the netlist holds any)
const CapacitanceCheck& furthest_from_ext(const std::vector<CapacitanceCheck>& checks);
double share_from_ext(const CapacitanceCheck& check);

}
