#pragma once

#include "characterise/characterise.hpp"

#include <map>
#include <string>
#include <vector>

namespace threadpi::characterise {

constexpr double z_capacitance_bound_pct = 2;
constexpr std::size_t least_sweep_points = 19;

struct ZCapacitanceInputs {
    std::string cell, netlist, kit_liberty, deck_template, cache, corner = "tt";
};

// small-signal capacitance of the disabled pin at one bias
struct SweepPoint {
    double bias = 0;                             // volts
    double capacitance = 0;                      // farads
};

// one level of the data inputs with the driver off
struct LevelFigures {
    std::string state;                           // "A=1"
    std::map<std::string, bool> levels;
    std::string deck;
    double rise = 0, fall = 0;                   // charge over swing, farads
    std::vector<SweepPoint> sweep;
};

struct Largest {
    std::size_t level = 0;
    bool rising = true;
    double capacitance = 0;
};

struct Agreement {
    double error_pct = 0;
    bool within = false;
};

// the largest charge over swing over every level and both edges, the first of equals
Largest largest(const std::vector<LevelFigures>& levels);

// the sweep's capacitance integrated over its biases by trapezoids, over the
// swing; throws unless it has at least 19 increasing biases from 0 to swing and
// only positive capacitances
double integrated(const std::vector<SweepPoint>& sweep, double swing);

Agreement agreement(double written, double integrated);

// the result lines of one level's run, read against the biases written into
// its deck; a missing, garbled or repeated line throws naming the deck
LevelFigures read_run(const std::string& output, const std::vector<std::string>& biases, double swing,
                      const std::string& deck);

Outcome z_capacitance(const ZCapacitanceInputs& inputs);

}
