#include "reduce/driver.hpp"

#include "reduce/network.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

constexpr int bisections = 200;
constexpr int doublings = 200;

// response of x' = (s - x) / tau to a unit-slope ramp s = u from u = 0
double ramp_integral(double u, double tau) {
    return u <= 0 ? 0 : u + tau * std::expm1(-u / tau);
}

double through(double u, double dt, double tau) {
    return (ramp_integral(u, tau) - ramp_integral(u - dt, tau)) / dt;
}

void require_ramp(const Ramp& ramp) {
    if (!std::isfinite(ramp.t0) || !(ramp.dt > 0) || !std::isfinite(ramp.dt) || !(ramp.rd > 0) ||
        !std::isfinite(ramp.rd))
        throw std::runtime_error("ramp t0 " + shown(ramp.t0) + " s, dt " + shown(ramp.dt) + " s, rd " +
                                 shown(ramp.rd) + " Ohm: dt and rd must be finite and positive");
}

void require_level(double level) {
    if (!(level > 0) || !(level < 1))
        throw std::runtime_error("level " + shown(level) + " is not a share of the swing between 0 and 1");
}

// first time at which a rising share reaches level, from start
template <typename Share>
double first_reach(const Share& share, double start, double scale, double level) {
    require_level(level);
    double low = start, high = start + scale;
    int count = 0;
    while (share(high) < level) {
        low = high;
        high = start + 2 * (high - start);
        if (++count > doublings)
            throw std::runtime_error("the share never reaches " + shown(level));
    }
    for (int step = 0; step < bisections && high - low > 0; ++step) {
        double middle = 0.5 * (low + high);
        if (middle <= low || middle >= high)
            break;
        (share(middle) < level ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

}

Levels edge_levels(const liberty::Header& header, bool rising) {
    const auto& thresholds = header.thresholds;
    Levels levels = rising ? Levels{thresholds.slew_lower_rise / 100, thresholds.output_rise / 100,
                                    thresholds.slew_upper_rise / 100}
                           : Levels{1 - thresholds.slew_upper_fall / 100, 1 - thresholds.output_fall / 100,
                                    1 - thresholds.slew_lower_fall / 100};
    if (!(levels.low > 0 && levels.low < levels.mid && levels.mid < levels.high && levels.high < 1))
        throw std::runtime_error(std::string("the header's ") + (rising ? "rise" : "fall") +
                                 " thresholds give shares " + shown(levels.low) + ", " + shown(levels.mid) + " and " +
                                 shown(levels.high) + ", not rising between 0 and 1");
    return levels;
}

double lumped_share(const Ramp& ramp, double load, double t) {
    require_ramp(ramp);
    if (!(load > 0))
        throw std::runtime_error("lumped load " + shown(load) + " F is not positive");
    return through(t - ramp.t0, ramp.dt, ramp.rd * load);
}

double lumped_crossing(const Ramp& ramp, double load, double level) {
    lumped_share(ramp, load, ramp.t0);
    double tau = ramp.rd * load;
    return first_reach([&](double t) { return through(t - ramp.t0, ramp.dt, tau); }, ramp.t0, ramp.dt + tau, level);
}

Crossings lumped_crossings(const Ramp& ramp, double load, const Levels& levels) {
    return {lumped_crossing(ramp, load, levels.low), lumped_crossing(ramp, load, levels.mid),
            lumped_crossing(ramp, load, levels.high)};
}

PiDrive::PiDrive(const Ramp& ramp, const Pi& pi) : ramp_(ramp), pi_(pi) {
    require_ramp(ramp);
    if (!(pi.c_near > 0) || !(pi.r_pi > 0) || !(pi.c_far > 0) || !std::isfinite(pi.c_near) ||
        !std::isfinite(pi.r_pi) || !std::isfinite(pi.c_far))
        throw std::runtime_error("pi " + shown(pi.c_near) + " F, " + shown(pi.r_pi) + " Ohm, " + shown(pi.c_far) +
                                 " F: every element must be finite and positive");

    // near and far node equations, driven through rd
    double a11 = -(1 / (ramp.rd * pi.c_near) + 1 / (pi.r_pi * pi.c_near));
    double a12 = 1 / (pi.r_pi * pi.c_near);
    double a21 = 1 / (pi.r_pi * pi.c_far);
    double a22 = -1 / (pi.r_pi * pi.c_far);
    double b1 = 1 / (ramp.rd * pi.c_near);
    double trace = a11 + a22;
    double determinant = a11 * a22 - a12 * a21;
    double root = std::sqrt(trace * trace - 4 * determinant);
    double fast = 0.5 * (trace - root);
    double slow = determinant / fast;

    // each eigenvector from whichever row keeps its size
    double vectors[2][2];
    int mode = 0;
    for (double lambda : {fast, slow}) {
        double first[2] = {a12, lambda - a11}, second[2] = {lambda - a22, a21};
        bool take_first = std::hypot(first[0], first[1]) >= std::hypot(second[0], second[1]);
        vectors[0][mode] = take_first ? first[0] : second[0];
        vectors[1][mode] = take_first ? first[1] : second[1];
        constants_[mode] = -1 / lambda;
        ++mode;
    }
    double det = vectors[0][0] * vectors[1][1] - vectors[0][1] * vectors[1][0];
    double inputs[2] = {vectors[1][1] * b1 / det, -vectors[1][0] * b1 / det};
    for (int node = 0; node < 2; ++node)
        for (int k = 0; k < 2; ++k)
            weights_[node][k] = vectors[node][k] * inputs[k] * constants_[k];
    if (!std::isfinite(weights_[0][0] + weights_[0][1] + weights_[1][0] + weights_[1][1]))
        throw std::runtime_error("the pi " + shown(pi.c_near) + " F, " + shown(pi.r_pi) + " Ohm, " +
                                 shown(pi.c_far) + " F behind " + shown(ramp.rd) + " Ohm has no finite modes");
}

double PiDrive::state(int node, double t) const {
    double u = t - ramp_.t0;
    double sum = 0;
    for (int k = 0; k < 2; ++k)
        sum += weights_[node][k] * through(u, ramp_.dt, constants_[k]);
    return sum;
}

double PiDrive::near(double t) const {
    return state(0, t);
}

double PiDrive::far(double t) const {
    return state(1, t);
}

double PiDrive::charge(double t) const {
    return pi_.c_near * near(t) + pi_.c_far * far(t);
}

double PiDrive::near_crossing(double level) const {
    return first_reach([this](double t) { return near(t); }, ramp_.t0, ramp_.dt + constants_[0] + constants_[1],
                       level);
}

Waveform PiDrive::near_waveform(int samples) const {
    if (samples < 2)
        throw std::runtime_error("a near-end waveform needs two samples or more");
    double end = ramp_.dt + 30 * std::max(constants_[0], constants_[1]);
    Waveform waveform;
    for (int k = 0; k < samples; ++k) {
        double t = ramp_.t0 + end * k / (samples - 1);
        waveform.times.push_back(t);
        waveform.volts.push_back(near(t));
    }
    return waveform;
}

Crossings table_crossings(double delay, double transition, double derate, const Levels& levels) {
    double span = transition * derate;
    double width = levels.high - levels.low;
    return {delay - span * (levels.mid - levels.low) / width, delay, delay + span * (levels.high - levels.mid) / width};
}

DriverFit fit_driver(const Crossings& table, double span_slope, double load, const Levels& levels,
                     const std::string& where) {
    for (auto [time, level] : {std::pair{table.low, levels.low}, {table.mid, levels.mid}, {table.high, levels.high}})
        if (!std::isfinite(time))
            throw std::runtime_error(where + ": the output never crosses " + shown(100 * level) +
                                     "% of its swing, so no driver fits");
    if (!(table.low < table.mid && table.mid < table.high))
        throw std::runtime_error(where + ": crossings out of order (" + shown(table.low * 1e12) + ", " +
                                 shown(table.mid * 1e12) + " and " + shown(table.high * 1e12) + " ps), so no driver fits");
    if (!(load > 0) || !std::isfinite(load))
        throw std::runtime_error(where + ": driver fit at a load of " + shown(load) + " F");
    if (!(span_slope > 0) || !std::isfinite(span_slope))
        throw std::runtime_error(where + ": the span grows by " + shown(span_slope) +
                                 " s/F with load, so no resistance fits");

    DriverFit fit;
    fit.load = load;
    fit.table = table;
    double ratio = std::log((1 - levels.low) / (1 - levels.high));
    double rd = span_slope / ratio;
    double target = table.high - table.low;
    double shortest = rd * load * ratio;
    if (!(target > shortest))
        throw std::runtime_error(where + ": a span of " + shown(target * 1e12) + " ps at " + shown(load * 1e15) +
                                 " fF is shorter than the " + shown(shortest * 1e12) + " ps that " + shown(rd) +
                                 " Ohm alone gives, so no ramp fits");

    auto span = [&](double dt) {
        Ramp ramp{0, dt, rd};
        return lumped_crossing(ramp, load, levels.high) - lumped_crossing(ramp, load, levels.low);
    };
    double low = 0, high = target / (levels.high - levels.low);
    for (int count = 0; span(high) < target; ++count) {
        if (count > doublings)
            throw std::runtime_error(where + ": no ramp duration gives a span of " + shown(target * 1e12) + " ps");
        low = high;
        high *= 2;
    }
    for (int step = 0; step < bisections; ++step) {
        double middle = 0.5 * (low + high);
        if (middle <= low || middle >= high)
            break;
        (span(middle) < target ? low : high) = middle;
    }
    double dt = 0.5 * (low + high);
    fit.ramp = {table.mid - lumped_crossing(Ramp{0, dt, rd}, load, levels.mid), dt, rd};
    fit.model = lumped_crossings(fit.ramp, load, levels);
    return fit;
}

}
