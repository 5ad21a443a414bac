#pragma once

#include "reduce/network.hpp"

#include <vector>

namespace threadpi::reduce {

// c_near sits on the driver pin, c_far behind r_pi
struct Pi {
    double c_near = 0, r_pi = 0, c_far = 0;     // farads, ohms, farads
};

// c_far = y2^2 / y3, c_near = y1 - c_far, r_pi = -y3^2 / y2^3; throws unless
// y1 > 0, y2 < 0 and y3 > 0
Pi pi_of(const Moments& moments);

// a load's transfer 1 / (1 + b1 s + b2 s^2) with b1 = -m1, b2 = m1^2 - m2
struct Poles {
    double b1 = 0, b2 = 0;
    bool two = false;                           // two real negative poles, else one at the Elmore delay b1
    std::vector<double> time_constants;         // seconds, {t1, t2} with t1 >= t2, or {b1}
};

// throws unless b1 > 0
Poles poles_of(double m1, double m2);

}
