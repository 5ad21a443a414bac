#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <string>

namespace threadpi::liberty {

// sets the capacitance of each three-state output of a characterisation result
// from its driver-off result (keyed by cell); gives the reason to leave the cell
// out when that result misses its sweep check, else empty. A three-state output
// without a result, or a result of another pin or with a garbled figure, throws
std::string apply_output_capacitance(nlohmann::json& cell, const std::map<std::string, nlohmann::json>& results);

}
