#pragma once

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::report {

// the wiring shift and the junction part of every cell, with one histogram per
// arc class for each part; results of `thread-pi wiring-shift`
std::string wiring_shift_report(const std::vector<nlohmann::json>& results, const std::string& run);

}
