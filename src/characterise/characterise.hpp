#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::characterise {

// slews and loads of one arc, seconds and farads
struct Grid {
    std::vector<double> slews, loads;
};

struct Inputs {
    std::string cell, kit_liberty, lef, netlist, deck_template, cache, corner = "tt";
    // given, every arc is run at exactly these points, without centres or
    // refinement; keyed by related pin and pin
    std::map<std::pair<std::string, std::string>, Grid> fixed_grid;
    // given, only this arc and output edge are run, and no pin is measured
    struct Probe {
        std::string related_pin, pin;
        bool output_rising = true;
    };
    std::optional<Probe> probe;
};

struct Outcome {
    bool complete = false;
    std::vector<std::string> pending;            // deck keys still to run
    nlohmann::json cell;                         // the result, once complete
};

Outcome characterise_cell(const Inputs& inputs);

// the written grid of every arc of a characterisation result
std::map<std::pair<std::string, std::string>, Grid> written_grid(const nlohmann::json& result, const std::string& source);

}
