#pragma once

#include "liberty/library.hpp"
#include "reduce/cases.hpp"
#include "reduce/driver.hpp"
#include "reduce/network.hpp"
#include "reduce/pi.hpp"
#include "reduce/proof.hpp"
#include "reduce/response.hpp"
#include "reduce/series_fit.hpp"
#include "spice/results.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::reduce {

// a single-input cell that drives the net, simulated as its RC view
struct Driver {
    std::string cell, netlist;                   // full name, RC view
    std::vector<std::string> ports;              // the view's port order
    std::string input, output;
    bool inverting = false;
    std::vector<std::pair<std::string, double>> supplies;   // pg pin, volts
};

// throws unless the kit gives one input and one output that follows it
Driver driver_of(const std::string& cell, const std::string& netlist_path, const std::vector<std::string>& ports,
                 const liberty::KitCell& kit, const liberty::Header& header);

// the reduced model at one case: the case's load on every load pin
struct Reduced {
    Case point;
    Moments moments;
    Pi pi;
    std::map<std::string, Poles> poles;          // by load pin
};

Reduced reduced_at(const Network& network, const Case& point);

// what every deck of one net shares
struct Bench {
    liberty::Header header;
    std::string models, corner;                  // combined model library and its section
    std::string version;                         // ngspice's version line
    std::string net_netlist;                     // the extracted net
    std::vector<std::string> ports;              // its port order
    Network network;
};

struct Deck {
    std::string text;
    std::vector<std::vector<std::string>> keys;
    std::vector<std::string> names;
};

// the driver into the full RC net and, in the same circuit, into the pi, one
// point after another with alter; each point writes the pi's near end as
// near<point>.wrdata
Deck proof_deck(const std::string& template_text, const Bench& bench, const Driver& driver, bool output_rising,
                const std::vector<Reduced>& points);

// the near-end waveform file of a point, as the proof deck names it
std::string near_end_name(std::size_t point);
Waveform read_near_end(const std::string& path);

// near-end figures of the pi and the full net from ngspice; far-end figures of
// the reduced model from the pi run's near end through each load's poles,
// against the full net at that load
std::vector<Compared> proof_figures(const Bench& bench, const Driver& driver, bool output_rising,
                                    const std::vector<Reduced>& points, const std::vector<spice::ResultRow>& rows,
                                    const std::vector<Waveform>& near_ends);

// the driving point swept with every load pin open
Deck admittance_deck(const std::string& template_text, const Bench& bench, double start, double stop,
                     int points_per_decade);
std::vector<AdmittanceSample> read_admittance(const std::string& path);

// a load's far end computed here and by ngspice, from the same near end
struct PoleCrossing {
    std::string pin, level;                      // low, mid or high threshold
    double computed = 0, simulated = 0;          // seconds
};

// the near-end waveform as a source into buffered RC stages of each load's
// time constants
Deck pole_deck(const std::string& template_text, const Bench& bench, const Waveform& near_end,
               const std::map<std::string, Poles>& poles, bool output_rising);
std::vector<PoleCrossing> pole_crossings(const Bench& bench, const Waveform& near_end,
                                         const std::map<std::string, Poles>& poles, bool output_rising,
                                         const spice::ResultRow& row);

// the driver cell into one lumped load, one point
Deck lumped_deck(const std::string& template_text, const Bench& bench, const Driver& driver, bool output_rising,
                 double slew, double load);

// the output's crossings of the edge levels, seconds from the input's threshold
// crossing; the row's keys name the driver and edge, and a missing crossing or
// one out of order throws naming the net and driver
Crossings lumped_crossings_of(const Bench& bench, bool output_rising, const spice::ResultRow& row);

// the ramp behind its resistor into a pi, no models; the deck shifts every time
// by a fixed origin, since t0 may be negative, and charge_of takes it off
Deck charge_deck(const std::string& template_text, const Bench& bench, const Ramp& ramp, const Pi& pi,
                 bool output_rising);

struct ChargeRun {
    double mid_time = 0;                         // the near end at its mid level, seconds from the input crossing
    double charge = 0;                           // coulombs through the resistor up to mid_time, positive
};

ChargeRun charge_of(const Bench& bench, const spice::ResultRow& row);

}
