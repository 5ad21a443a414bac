#pragma once

#include <nlohmann/json.hpp>

#include <fstream>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <string>

namespace threadpi::app {

inline std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

// a result file, an error naming it
inline nlohmann::json read_json(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    try {
        return nlohmann::json::parse(input);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

}
