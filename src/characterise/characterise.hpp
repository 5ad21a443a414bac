#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <utility>
#include <vector>

namespace threadpi::characterise {

// slews and loads of one arc, seconds and farads. A load is the net's total
// capacitance, so where the output pin carries a capacitance of its own the
// deck's capacitor is the load less that capacitance
struct Grid {
    std::vector<double> slews, loads;
    double pin_capacitance = 0;
};

// the PDK's least load index value, farads, which a pin's own capacitance is added to
constexpr double smallest_load = 0.5e-15;

// related pin, pin and timing type
using ArcKey = std::tuple<std::string, std::string, std::string>;

struct Inputs {
    std::string cell, kit_liberty, lef, netlist, deck_template, cache, corner = "tt";
    // three-state arcs only
    std::string enable_template, disable_template;
    // given, every arc is run at exactly these points, without centres or refinement
    std::map<ArcKey, Grid> fixed_grid;
    // the written capacitance of each three-state output, by pin; the grid's own otherwise
    std::map<std::string, double> pin_capacitance;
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

// one edge of an arc as its decks are planned
struct DeckEdge {
    std::map<std::string, bool> side;
    bool output_rising = true;
    bool missing = true;                         // a point of it is not in the store yet
};

// the decks of an arc, each a list of indices into edges in their order; the missing
// combinational edges of one side state share a deck, and an enable or disable edge
// has a deck of its own, since its template takes fields of one output edge
std::vector<std::vector<std::size_t>> deck_groups(const std::string& timing_type, const std::vector<DeckEdge>& edges);

// the output of a deck cut at the "edge WORD" lines that open each edge's block, one text
// for each word in the order given. A text keeps every line of the file, those of other
// blocks blank, so that the parser names lines as the file numbers them; the lines before
// the first marker go with the first block. A marker missing, repeated, out of order or
// unknown, or a result line before the first marker, throws naming the deck and the edge.
std::vector<std::string> edge_blocks(const std::string& output, const std::vector<std::string>& words,
                                     const std::string& deck);

// the load index of an output that carries its own capacitance: the kit's index moved so
// that its first value is that capacitance plus the smallest load; the kit's own otherwise
std::vector<double> load_index(const std::vector<double>& kit_loads, double pin_capacitance);

// the written grid of every arc of a characterisation result
std::map<ArcKey, Grid> written_grid(const nlohmann::json& result, const std::string& source);

}
