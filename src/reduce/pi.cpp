#include "reduce/pi.hpp"

#include <cmath>
#include <stdexcept>

namespace threadpi::reduce {

Pi pi_of(const Moments& moments) {
    const double y1 = moments.y1, y2 = moments.y2, y3 = moments.y3;
    if (!(y1 > 0) || !(y2 < 0) || !(y3 > 0) || !std::isfinite(y1) || !std::isfinite(y2) || !std::isfinite(y3))
        throw std::runtime_error("no pi from moments y1 = " + shown(y1) + ", y2 = " + shown(y2) + ", y3 = " +
                                 shown(y3) + ": the pi needs y1 > 0, y2 < 0 and y3 > 0");
    Pi pi;
    pi.c_far = y2 * y2 / y3;
    pi.c_near = y1 - pi.c_far;
    pi.r_pi = -y3 * y3 / (y2 * y2 * y2);
    return pi;
}

Poles poles_of(double m1, double m2) {
    if (!std::isfinite(m1) || !std::isfinite(m2) || !(m1 < 0))
        throw std::runtime_error("no poles from m1 = " + shown(m1) + ", m2 = " + shown(m2) +
                                 ": the Elmore delay -m1 must be positive");
    Poles poles;
    poles.b1 = -m1;
    poles.b2 = m1 * m1 - m2;
    const double discriminant = poles.b1 * poles.b1 - 4 * poles.b2;
    if (poles.b2 > 0 && discriminant >= 0) {
        poles.two = true;
        double slow = (poles.b1 + std::sqrt(discriminant)) / 2;

        // b1 - sqrt(d) cancels when b2 is small against b1^2, so the fast one comes from t1 t2 = b2
        poles.time_constants = {slow, poles.b2 / slow};
    } else {
        poles.time_constants = {poles.b1};
    }
    return poles;
}

}
