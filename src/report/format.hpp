#pragma once

#include <cstdio>
#include <iomanip>
#include <sstream>
#include <string>

namespace threadpi::report {

inline std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

inline std::string signed_fixed(double value, int digits) {
    return (value >= 0 ? "+" : "") + fixed(value, digits);
}

inline std::string scientific(double value, int digits) {
    std::ostringstream text;
    text << std::scientific << std::setprecision(digits - 1) << value;
    return text.str();
}

// six significant digits, and 0 for a negative zero
inline std::string short_number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value == 0 ? 0.0 : value);
    return buffer;
}

}
