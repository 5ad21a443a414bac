#pragma once

#include "liberty/library.hpp"
#include "liberty/pending.hpp"
#include "reduce/ceff.hpp"
#include "reduce/driver.hpp"
#include "reduce/proof.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <utility>
#include <vector>

namespace threadpi::reduce {

// the cell pin that loads one pin of a test net
struct LoadPin {
    std::string net, pin, cell, cell_pin;
};

std::vector<LoadPin> parse_load_pins(const std::string& text, const std::string& source);
std::vector<LoadPin> read_load_pins(const std::string& path);

// one table of the written library at an input slew, in seconds and farads
struct DriverTables {
    liberty::Table delay, transition;
    double derate = 1;
};

// the driver fitted at a trial load: the table's crossings there, and rd from
// the span's slope over a small step of load either side
DriverFit fit_from_tables(const DriverTables& tables, double slew, double load, const Levels& levels,
                          const std::string& where);

// the project's own delay calculation at one unseen point: Ceff, the fitted
// driver into the pi, and the far ends through each load's poles
struct Calculated {
    CeffSolve solve;
    std::vector<Compared> figures;               // ours against the full net's ngspice figure
    std::vector<Compared> single;                // the table at Ceff taken as the near end
};

// a net with its pi and poles at a point, the full net's figures from the reduce
// step keyed by pin and kind, and the driver's tables
Calculated calculate(const std::string& net, const std::string& driver, const std::string& driver_pin, bool rising,
                     double slew, double load, const Pi& pi, const std::map<std::string, Poles>& poles,
                     const std::map<std::pair<std::string, std::string>, double>& full, const DriverTables& tables,
                     const Levels& levels, const std::string& where);

struct CeffInputs {
    std::string net, netlist, check, reduction, liberty, kit_liberty, loads;
    std::vector<std::pair<std::string, std::string>> drivers;   // cell, RC view
    std::string lumped_template, charge_template;
    std::string cache, decks, pending, output;
    std::string cell_set;                         // ci or full, whose own rows count too
};

// each open item of the net stands under flow:ceff:NET:ITEM or flow-SET:ceff:NET:ITEM
// in the list, and nothing else of the net does; throws naming every difference
void judge_ceff_listing(const std::string& net, const std::vector<std::pair<std::string, std::string>>& open,
                        const std::vector<liberty::OpenItem>& items, const std::string& cell_set = "");

// false while ngspice decks are to be run
bool ceff_net(const CeffInputs& inputs);

}
