#pragma once

#include <string>

namespace threadpi::characterise {

// an enabled output must start within this share of the swing from the far rail
constexpr double rail_share = 0.01;
// a released pull element may carry no more than this during the edge, amperes
constexpr double pull_leak_limit = 1e-9;
// the disable edge ends when the output device's current falls to this share
constexpr double disable_share = 0.1;
// the least current, amperes, that a conducting output device must carry before a disable edge
constexpr double least_current = 1e-7;

// the point of a deck, for messages
struct PointName {
    std::string cell, arc, edge;
    double slew = 0, load = 0;

    std::string text() const;                    // "CELL: TE_B to Z three_state_enable, output rise, slew 0.0100 ns, load 5.704 fF"
};

// the time the pull element lets go, before the input edge starts
double release_time(double edge_start);

// volts at which a disabled output is held: a tenth of the swing from the rail it was driven to
double hold_volts(bool driven_high, double vdd);

// fails on an output that does not start at the far rail or a pull element that is not let go
void check_enable_point(const PointName& where, double start_volts, bool output_rising, double vdd,
                        double pull_high, double pull_low);

// fails on an output device that carries no current before the edge or whose current never falls to a tenth
void check_disable_point(const PointName& where, double current, double tail);

// the last "point SLEW LOAD" line before the first failure in an ngspice output, or empty
std::string failing_point(const std::string& output);

// a failed run of one arc and output edge, named with the point where it failed when the output tells it
std::string failure_message(const std::string& cell, const std::string& arc, const std::string& edge,
                            const std::string& output, const std::string& error);

}
