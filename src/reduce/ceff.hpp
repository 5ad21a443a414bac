#pragma once

#include "reduce/driver.hpp"
#include "reduce/pi.hpp"

#include <functional>
#include <string>
#include <vector>

namespace threadpi::reduce {

struct SecantLimits {
    int steps = 20;
    double tolerance = 1e-3;                     // share by which the last step may move Ceff
};

struct CeffSolve {
    double ceff = 0;                             // farads
    int steps = 0;
    std::vector<double> iterates;                // farads, in order
    DriverFit fit;                               // the driver fitted at ceff
    double mid_time = 0;                         // the pi's near end at its mid level, seconds
    double pi_charge = 0, lumped_charge = 0;     // farads times share of the swing, up to mid_time
};

// bracketed secant on [c_near, c_near + c_far]; throws naming where when the
// ends do not bracket a root or when the steps run out, with the last two iterates
CeffSolve solve_ceff(const std::function<DriverFit(double)>& fit_at, const Pi& pi, const Levels& levels,
                     const std::string& where, const SecantLimits& limits = {});

}
