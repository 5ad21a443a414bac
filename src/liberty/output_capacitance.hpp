#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <string>

namespace threadpi::liberty {

// the capacitance of a driver-off result, which must be of the pin and cell named and
// hold a positive figure; its sweep check is not judged here
double driver_off_capacitance(const nlohmann::json& result, const std::string& cell, const std::string& pin);

// sets the capacitance of each three-state output of a characterisation result
// from its driver-off result (keyed by cell); gives the reason to leave the cell
// out when that result misses its sweep check, else empty. A three-state output
// without a result, or a result of another pin or with a garbled figure, throws, and
// so does an arc whose load index holds another capacitance of its pin than the one written
std::string apply_output_capacitance(nlohmann::json& cell, const std::map<std::string, nlohmann::json>& results);

}
