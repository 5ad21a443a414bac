#pragma once

#include "liberty/library.hpp"
#include "reduce/pi.hpp"
#include "reduce/response.hpp"

#include <string>

namespace threadpi::reduce {

// thresholds of one output edge as shares of the swing from the rail it leaves
struct Levels {
    double low = 0, mid = 0, high = 0;
};

Levels edge_levels(const liberty::Header& header, bool rising);

// crossing times of the three levels, seconds from the input's threshold crossing
struct Crossings {
    double low = 0, mid = 0, high = 0;
};

// a ramp over the whole swing from t0 to t0 + dt behind rd
struct Ramp {
    double t0 = 0, dt = 0, rd = 0;               // seconds, seconds, ohms
};

// share of the swing on a lumped load at t
double lumped_share(const Ramp& ramp, double load, double t);
double lumped_crossing(const Ramp& ramp, double load, double level);
Crossings lumped_crossings(const Ramp& ramp, double load, const Levels& levels);

// the ramp into a pi: the shares of the swing on c_near and c_far
class PiDrive {
public:
    PiDrive(const Ramp& ramp, const Pi& pi);
    double near(double t) const;
    double far(double t) const;
    double charge(double t) const;               // c_near near + c_far far, farads times share
    double near_crossing(double level) const;
    // the near end from t0 until it has settled, linear between samples
    Waveform near_waveform(int samples) const;

private:
    double state(int node, double t) const;
    Ramp ramp_;
    Pi pi_;
    double constants_[2] = {0, 0};               // time constants of the two modes
    double weights_[2][2] = {{0, 0}, {0, 0}};    // [node][mode]
};

// what a Liberty gives at one slew and load: the mid crossing at the delay, and
// low and high on a straight line through it that spans transition times derate
Crossings table_crossings(double delay, double transition, double derate, const Levels& levels);

struct DriverFit {
    Ramp ramp;
    double load = 0;
    Crossings table, model;                      // model minus table is the residual
};

// rd from the span's slope over load, as an rc exponential spans rd c ln((1 - low) / (1 - high));
// t0 and dt then meet the mid crossing and the low-to-high span exactly. where
// names the net, driver and point in every error
DriverFit fit_driver(const Crossings& table, double span_slope, double load, const Levels& levels,
                     const std::string& where);

}
