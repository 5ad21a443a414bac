#pragma once

#include "fit/z_fit.hpp"
#include "netlist/spice_netlist.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::fit {

// degrees C of a two-port without device models
constexpr double linear_temperature = 25;

struct FitInputs {
    std::string kind;                            // network (the proof), cell or net
    std::string name, netlist, subcircuit, kit_liberty, check, template_path;
    std::string cache, decks, output, corner = "tt";
};

// the fields of the two-port deck that differ between a linear two-port and a cell at its switching point
struct TwoPortBench {
    std::string title, port1, port2, models = "* linear two-port, no device models", supplies = "* no supplies",
                                           transfer = "* no transfer curve",
                                           operating_point = "* linear two-port, biased at 0 V", bias_results;
    std::vector<std::string> nodes;
    double temperature = linear_temperature;
    nlohmann::json expected;                     // the proof network's own element values
};

// the proof network between its two ports, with rg, rd, ls, ld and lg read from its cards
TwoPortBench network_bench(const FitInputs& inputs, const netlist::Subcircuit& network);

// the kit cell's only input and output at the switching point that a second copy of the cell finds
TwoPortBench cell_bench(const FitInputs& inputs, const netlist::Subcircuit& cell, const std::string& models);

// the net from the driver of its check-net result to the load of the largest DC resistance
TwoPortBench net_bench(const FitInputs& inputs, const netlist::Subcircuit& net);

nlohmann::json fit_figures(const ExtrinsicFit& figures);

// one ac sweep of the two-port and the fit of its Z parameters; the proof
// network fails unless every element is recovered within 1%. False while the
// sweep waits for make
bool fit_two_port(const FitInputs& inputs);

}
