#pragma once

#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <iomanip>
#include <sstream>
#include <string>

namespace threadpi::app {

inline std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

using spice::read_json;

}
