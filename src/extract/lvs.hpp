#pragma once

#include <string>
#include <vector>

namespace threadpi::extract {

// one cell's netgen comparison, as tcl/lvs.tcl writes it: "CELL pass" or
// "CELL fail", then netgen's lines from its last subcircuit summary on
struct LvsResult {
    std::string cell;
    bool matched = false;
    int extracted_devices = 0;      // layout devices before parallel merging
    int merged_devices = 0;         // after merging, equal in both circuits on a match
    std::vector<std::string> lines;
};

LvsResult parse_lvs_result(const std::string& text, const std::string& source);
LvsResult read_lvs_result(const std::string& path);

// netgen's mismatch lines in one line: property errors with their device pair, else the other mismatches
std::string lvs_mismatch(const LvsResult& result);

}
