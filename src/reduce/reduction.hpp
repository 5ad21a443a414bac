#pragma once

#include "liberty/pending.hpp"

#include <string>
#include <utility>
#include <vector>

namespace threadpi::reduce {

struct Inputs {
    std::string net, netlist, check, cases, kit_liberty, corner = "tt";
    std::vector<std::pair<std::string, std::string>> drivers;   // cell, RC view
    std::string proof_template, admittance_template, pole_template;
    std::string cache, decks, pending, output;
};

// the step's own bounds: the summed capacitance within 0.5 fF of the extracted
// total, a moment within 1% of the ac sweep's, and the pole response within
// 0.5% or 0.1 ps of ngspice
bool sum_within(double sum, double extracted);
bool moment_within(double graph, double ac);
double pole_allowance(double simulated);

// a net that misses must stand in the list as flow:reduce:NET, and a net that
// holds must not; throws naming every miss otherwise
void judge_listing(const std::string& net, const std::vector<std::string>& misses,
                   const std::vector<liberty::OpenItem>& items);

// the net's moments, wire-alone pi, poles per load and their proof at the
// unseen points of its drivers; false while decks wait for make. A net that
// misses is written without its model, and fails unless signoff/pending
// lists it as flow:reduce:NET
bool reduce_net(const Inputs& inputs);

}
