#include "reduce/ceff.hpp"

#include "reduce/network.hpp"

#include <cmath>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

// the charge that the driver fitted at a trial Ceff delivers into Ceff up to the
// pi's near-end mid crossing, less what it delivers into the pi
struct Balance {
    double value = 0, mid_time = 0, pi_charge = 0, lumped_charge = 0;
    DriverFit fit;
};

Balance balance_at(const std::function<DriverFit(double)>& fit_at, double load, const Pi& pi, const Levels& levels) {
    Balance balance;
    balance.fit = fit_at(load);
    PiDrive drive(balance.fit.ramp, pi);
    balance.mid_time = drive.near_crossing(levels.mid);
    balance.pi_charge = drive.charge(balance.mid_time);
    balance.lumped_charge = load * lumped_share(balance.fit.ramp, load, balance.mid_time);
    balance.value = balance.lumped_charge - balance.pi_charge;
    return balance;
}

std::string femto(double farads) {
    return shown(farads * 1e15) + " fF";
}

}

CeffSolve solve_ceff(const std::function<DriverFit(double)>& fit_at, const Pi& pi, const Levels& levels,
                     const std::string& where, const SecantLimits& limits) {
    if (limits.steps < 1 || !(limits.tolerance > 0))
        throw std::runtime_error(where + ": a Ceff search needs a step and a positive tolerance");
    double low = pi.c_near, high = pi.c_near + pi.c_far;
    auto at_low = balance_at(fit_at, low, pi, levels);
    auto at_high = balance_at(fit_at, high, pi, levels);

    auto solved = [&](const Balance& balance, int steps, std::vector<double> iterates) {
        return CeffSolve{balance.fit.load, steps,         std::move(iterates),   balance.fit,
                         balance.mid_time, balance.pi_charge, balance.lumped_charge};
    };
    if (at_low.value == 0)
        return solved(at_low, 0, {low});
    if (at_high.value == 0)
        return solved(at_high, 0, {high});
    // the pi's near end runs behind c_near alone and ahead of c_near + c_far, so
    // the ends bracket a root for any ramp; a model that breaks this fails here
    if ((at_low.value > 0) == (at_high.value > 0))
        throw std::runtime_error(where + ": no Ceff between c_near " + femto(low) + " and c_near + c_far " +
                                 femto(high) + ", where the charge balance is " + shown(at_low.value) + " and " +
                                 shown(at_high.value) + " F");

    // illinois rule: the end kept a second time in a row has its value halved
    std::vector<double> iterates;
    int kept = 0;                                // -1 low end kept, +1 high end kept
    for (int step = 1; step <= limits.steps; ++step) {
        double next = (low * at_high.value - high * at_low.value) / (at_high.value - at_low.value);
        auto at_next = balance_at(fit_at, next, pi, levels);
        iterates.push_back(next);
        bool settled = iterates.size() >= 2 &&
                       std::abs(next - iterates[iterates.size() - 2]) < limits.tolerance * std::abs(next);
        if (settled || at_next.value == 0)
            return solved(at_next, step, iterates);
        if ((at_next.value > 0) == (at_high.value > 0)) {
            high = next;
            at_high = at_next;
            if (kept == -1)
                at_low.value /= 2;
            kept = -1;
        } else {
            low = next;
            at_low = at_next;
            if (kept == 1)
                at_high.value /= 2;
            kept = 1;
        }
    }
    auto last = iterates.size() < 2 ? "its only iterate is " + femto(iterates.back())
                                    : "the last two iterates are " + femto(iterates[iterates.size() - 2]) + " and " +
                                          femto(iterates.back());
    throw std::runtime_error(where + ": Ceff did not settle in " + std::to_string(limits.steps) + " steps; " + last);
}

}
