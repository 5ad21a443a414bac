#pragma once

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::reduce {

// markdown of the reduce step's results: the pi and its checks per net, the
// worst error per net, driver and class, and one histogram per class; throws
// on a result that lacks a section
std::string reduction_report(const std::vector<nlohmann::json>& results, const std::string& run);

}
