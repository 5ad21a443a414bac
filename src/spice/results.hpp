#pragma once

#include <map>
#include <string>
#include <vector>

namespace threadpi::spice {

struct ResultRow {
    std::vector<std::string> keys;
    std::map<std::string, double> values;
};

// reads the "result KEY... name=value ..." lines of one ngspice run; throws on
// a garbled, missing or failed line, on an error line, or on a count that differs
std::vector<ResultRow> parse_results(const std::string& output,
                                     const std::vector<std::vector<std::string>>& expected_keys,
                                     const std::vector<std::string>& expected_names);

}
