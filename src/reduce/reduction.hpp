#pragma once

#include "liberty/library.hpp"
#include "liberty/pending.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/bench.hpp"
#include "reduce/cases.hpp"
#include "reduce/proof.hpp"

#include <nlohmann/json.hpp>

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

// the extraction check's driver pin and total capacitance of the net
std::pair<std::string, double> checked_net(const std::string& path, const std::string& net);

// what every deck of the net shares, with the PDK's combined models
Bench make_bench(const Network& network, const netlist::Subcircuit& subcircuit, const std::string& netlist_path,
                 const liberty::Header& header, const std::string& corner = "tt");

nlohmann::json pi_json(const Pi& pi);
nlohmann::json poles_json(const std::string& pin, const Moments& moments, const Poles& poles);

// the step's own bounds: the summed capacitance within 0.5 fF of the extracted
// total, a moment within 1% of the ac sweep's, and the pole response within
// 0.5% or 0.1 ps of ngspice
bool sum_within(double sum, double extracted);
bool moment_within(double graph, double ac);
double pole_allowance(double simulated);

// rows of one check as the result holds them, whether every row holds, and a
// miss for each row that does not
struct Check {
    nlohmann::json rows = nlohmann::json::array();
    bool within = true;
    std::vector<std::string> misses;
};

// y1, y2 and y3 of the graph against the ac sweep's fit
Check check_moments(const Moments& wire, const SeriesFit& fit);

// each load's crossings here against ngspice, both taken from start
Check check_poles(const std::vector<PoleCrossing>& crossings, double start);

// the worst figure of each class against the bound; throws naming the net
// when a class has no figure
Check check_proof(const std::string& net, const std::vector<Compared>& figures, const Bound& bound);

// the refined slews and loads of every timing table of the kit cell, in
// seconds and farads
DriverGrid driver_grid(const liberty::KitCell& kit, const liberty::Header& header);

// throws naming the cases file unless the net and cell have 8 cases or more,
// none within 2% of a value of the grid
void require_cases(const std::string& source, const std::string& net, const std::string& cell,
                   const std::vector<Case>& cases, const DriverGrid& grid);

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
