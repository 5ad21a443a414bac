#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

namespace threadpi::characterise {

// slews and loads of one arc, seconds and farads
struct Grid {
    std::vector<double> slews, loads;
};

// related pin, pin and timing type
using ArcKey = std::tuple<std::string, std::string, std::string>;

struct Inputs {
    std::string cell, kit_liberty, lef, netlist, deck_template, cache, corner = "tt";
    // three-state arcs only
    std::string enable_template, disable_template;
    // given, every arc is run at exactly these points, without centres or refinement
    std::map<ArcKey, Grid> fixed_grid;
    // given, only this arc and output edge are run, and no pin is measured
    struct Probe {
        std::string related_pin, pin;
        bool output_rising = true;
        std::string timing_type = "combinational";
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
std::map<ArcKey, Grid> written_grid(const nlohmann::json& result, const std::string& source);

}
