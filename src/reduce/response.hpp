#pragma once

#include "reduce/pi.hpp"

#include <vector>

namespace threadpi::reduce {

struct Waveform {
    std::vector<double> times, volts;            // seconds, volts; times rise strictly
};

// the input through 1 / prod (1 + t s) of the time constants, exact for an
// input linear between samples, settled at the input's first value at the
// first time; throws on a garbled waveform (unequal lengths, fewer than two
// samples, times that do not rise, a value that is not finite) and on poles
// whose time constants are not one (or two, for two) finite positive values
Waveform filtered(const Waveform& input, const Poles& poles);

// time of the first crossing of level in the given direction, linear between
// samples; throws when the waveform never crosses it
double crossing(const Waveform& waveform, double level, bool rising);

}
