#pragma once

#include <string>
#include <vector>

namespace threadpi::liberty {

// combinational delay, transition, clock-to-Q, setup, hold or three-state; throws on anything else
std::string arc_class(const std::string& table, const std::string& timing_type);
const std::vector<std::string>& arc_classes();

}
