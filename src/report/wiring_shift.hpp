#pragma once

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::report {

// the junction, capacitance and resistance parts of every cell, the split by net and one histogram per
// arc class and part; results of `thread-pi wiring-shift`. Under the cell set "full" a part or split
// that was not run fails; under "ci" the report says it was not run in CI.
std::string wiring_shift_report(const std::vector<nlohmann::json>& results, const std::string& run,
                                const std::string& cell_set);

}
