#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace threadpi::reduce {

// near_delay, near_slew, far_delay or far_slew
const std::vector<std::string>& figure_classes();

// one figure of the reduced model beside the full RC net at one unseen point
struct Compared {
    std::string net, driver, edge, pin, kind;    // edge of the driver output (rise, fall); kind in figure_classes()
    double slew = 0, load = 0;                   // the case: input slew in seconds, far-end load in farads
    double reduced = 0, full = 0;                // seconds
};

// the specification's bound: 5% of the full net's figure or 2 ps, whichever is larger
struct Bound {
    double share = 0.05;
    double floor = 2e-12;

    double allowed(double full) const;          // throws when it allows nothing
    bool within(const Compared& figure) const;
    // error over allowance, 1 at the bound
    double ratio(const Compared& figure) const;
};

// within, ratio and error_pct throw naming the figure when reduced or full is
// not finite, error_pct also when full is 0
double error_pct(const Compared& figure);        // 100 (reduced / full - 1)

// the figure with the largest error against its allowance, the first of
// equals; throws on an empty list
std::size_t worst(const std::vector<Compared>& figures, const Bound& bound);

}
