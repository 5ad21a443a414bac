#pragma once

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

}
