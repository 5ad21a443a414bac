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
// a line by which ngspice reports a failure it ran on past
bool shows_failure(const std::string& line);

std::vector<ResultRow> parse_results(const std::string& output,
                                     const std::vector<std::vector<std::string>>& expected_keys,
                                     const std::vector<std::string>& expected_names);

}
