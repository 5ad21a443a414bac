#include "reduce/response.hpp"

#include "reduce/network.hpp"

#include <cmath>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

void require_waveform(const Waveform& waveform) {
    if (waveform.times.size() != waveform.volts.size())
        throw std::runtime_error("waveform has " + std::to_string(waveform.times.size()) + " times and " +
                                 std::to_string(waveform.volts.size()) + " values");
    if (waveform.times.size() < 2)
        throw std::runtime_error("waveform has fewer than two samples");
    for (std::size_t k = 0; k < waveform.times.size(); ++k) {
        if (!std::isfinite(waveform.times[k]) || !std::isfinite(waveform.volts[k]))
            throw std::runtime_error("waveform sample " + std::to_string(k) + " is not a finite number");
        if (k > 0 && !(waveform.times[k] > waveform.times[k - 1]))
            throw std::runtime_error("waveform time " + shown(waveform.times[k]) + " at sample " +
                                     std::to_string(k) + " does not rise");
    }
}

// (e^(p1 h) - e^(p2 h)) / (p1 - p2) from the poles' mean and half gap. close poles take
// e^(mean h) sinh(gap h) / gap instead of the quotient, which cancels as the poles meet
double divided_exponential(double mean, double gap, double h) {
    double x = gap * h;
    if (x == 0)
        return h * std::exp(mean * h);
    if (x < 0.5)
        return h * std::exp(mean * h) * std::sinh(x) / x;
    return (std::exp((mean + gap) * h) - std::exp((mean - gap) * h)) / (2 * gap);
}

}

Waveform filtered(const Waveform& input, const Poles& poles) {
    require_waveform(input);
    const auto& constants = poles.time_constants;
    if (constants.size() != (poles.two ? 2u : 1u))
        throw std::runtime_error("poles hold " + std::to_string(constants.size()) + " time constants for " +
                                 (poles.two ? "two poles" : "one pole"));
    for (double constant : constants)
        if (!std::isfinite(constant) || !(constant > 0))
            throw std::runtime_error("time constant " + shown(constant) + " is not a finite positive number");

    Waveform output;
    output.times = input.times;
    output.volts.resize(input.volts.size());
    output.volts[0] = input.volts[0];

    // one pole
    if (!poles.two) {
        const double t = constants[0];
        for (std::size_t k = 1; k < input.times.size(); ++k) {
            double h = input.times[k] - input.times[k - 1];
            double step = input.volts[k] - input.volts[k - 1];
            double x = h / t;
            double lag = output.volts[k - 1] - input.volts[k - 1];
            output.volts[k] = input.volts[k - 1] + step * (1 + std::expm1(-x) / x) + lag * std::exp(-x);
        }
        return output;
    }

    // two poles: under a ramp of slope k the output settles to u - b1 k, and its departure e from
    // that line obeys b2 e'' + b1 e' + e = 0, so e and e' are carried exactly across each interval
    const double t1 = constants[0], t2 = constants[1];
    const double b1 = t1 + t2;
    const double p1 = -1 / t1, p2 = -1 / t2;
    const double mean = (p1 + p2) / 2, gap = (t1 - t2) / (2 * t1 * t2);
    double slope_out = 0;
    for (std::size_t k = 1; k < input.times.size(); ++k) {
        double h = input.times[k] - input.times[k - 1];
        double slope = (input.volts[k] - input.volts[k - 1]) / h;
        double departure = output.volts[k - 1] - (input.volts[k - 1] - b1 * slope);
        double rate = slope_out - slope;

        double divided = divided_exponential(mean, std::fabs(gap), h);
        double first = std::exp(p1 * h);
        double next_departure = departure * (first - p1 * divided) + rate * divided;
        double next_rate = -departure * p1 * p2 * divided + rate * (first + p2 * divided);

        output.volts[k] = input.volts[k] - b1 * slope + next_departure;
        slope_out = slope + next_rate;
    }
    return output;
}

double crossing(const Waveform& waveform, double level, bool rising) {
    require_waveform(waveform);
    if (!std::isfinite(level))
        throw std::runtime_error("crossing level " + shown(level) + " is not a finite number");
    const auto& t = waveform.times;
    const auto& v = waveform.volts;
    for (std::size_t k = 1; k < t.size(); ++k) {
        bool crosses = rising ? (v[k - 1] < level && v[k] >= level) : (v[k - 1] > level && v[k] <= level);
        if (crosses)
            return t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]);
    }
    throw std::runtime_error(std::string("waveform never crosses ") + shown(level) + " V " +
                             (rising ? "rising" : "falling") + " between " + shown(t.front()) + " and " +
                             shown(t.back()) + " s");
}

}
