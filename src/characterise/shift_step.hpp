#pragma once

#include "characterise/characterise.hpp"
#include "characterise/shift.hpp"
#include "netlist/spice_netlist.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace threadpi::characterise {

struct ShiftInputs {
    std::string cell;
    std::string capacitance_result, rc_result;
    std::string device_result, plain_result;     // both or neither
    std::string capacitance_view, rc_view;
    std::string device_view;                     // checked against the others when given
    bool per_net = false;
    Inputs run;                                  // kit, LEF, template and cache for the restored runs
    std::string restored_folder, output;
};

// the probe runs at the largest resistance part: the capacitance view alone, then each net's resistors
struct PerNet {
    double reference = 0;                        // seconds
    std::vector<NetShare> shares;
    std::map<std::string, std::string> views;    // restored view of each net
};

// the result that `thread-pi wiring-shift` writes; results names the input files by view
nlohmann::json shift_result(const std::string& cell, const nlohmann::json& results,
                            const std::vector<ShiftPoint>& points, const std::optional<PerNet>& per_net);

// nets whose resistors are put back one at a time: ports in their order, then inner nets
std::vector<std::string> nets_with_resistors(const netlist::Subcircuit& rc_view);

// false while restored-view decks are to be run
Outcome wiring_shift(const ShiftInputs& inputs);

}
