#pragma once

#include "netlist/spice_netlist.hpp"

#include <string>
#include <vector>

namespace threadpi::characterise {

// an enabled output must start within this share of the swing from the far rail
constexpr double rail_share = 0.01;
// a released pull element may carry no more than this during the edge, amperes
constexpr double pull_leak_limit = 1e-9;
// the disable edge ends when the output devices' summed current falls to this share
constexpr double disable_share = 0.1;
// the least summed current, amperes, that the output devices must carry before a disable edge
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

// a four-terminal device (drain, gate, source, bulk) with its drain or source on an output pin's net
struct PinDevice {
    std::string card, model;
    std::string pin_node, other_node;            // drain and source, the one on the pin first
    bool drain_on_pin = true;
};

// the devices of a cell with a drain or source on the pin's net, in card order; throws naming
// the cell and pin when there is none, or when another kind of card than a resistor, a
// capacitor or a four-node X card touches the net
std::vector<PinDevice> pin_devices(const netlist::Subcircuit& cell, const std::string& pin);

// the ngspice vector of a device's channel current, the device an X card of instance
// `instance` whose model is a subcircuit holding one M card named after the model
std::string channel_current(const PinDevice& device, const std::string& instance);

// the ngspice vector of a subcircuit node's voltage, a port taking its top-level node
std::string node_voltage(const std::string& node, const std::vector<std::string>& ports,
                         const std::string& instance);

// the summed channel current from the devices into the pin, each device's current taking the
// sign of its other terminal's voltage over its pin terminal's
std::string pin_current(const std::vector<PinDevice>& devices, const std::vector<std::string>& ports,
                        const std::string& instance);

// fails on an output that does not start at the far rail or a pull element that is not let go
void check_enable_point(const PointName& where, double start_volts, bool output_rising, double vdd,
                        double pull_high, double pull_low);

// fails on output devices that carry no current before the edge, whose current then flows
// against the rail the output is driven to, or whose current never falls to a tenth
void check_disable_point(const PointName& where, double current, double tail, bool driven_high);

// the last "point SLEW LOAD" line before the first failure in an ngspice output, or empty
std::string failing_point(const std::string& output);

// a failed run of one arc and output edge, named with the point where it failed when the output tells it
std::string failure_message(const std::string& cell, const std::string& arc, const std::string& edge,
                            const std::string& output, const std::string& error);

}
