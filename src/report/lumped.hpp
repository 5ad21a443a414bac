#pragma once

#include "report/open_items.hpp"

#include <string>
#include <vector>

namespace threadpi::report {

// each two-port judged under flow:fit:NAME, failing when its fit failed
struct LumpedReport {
    std::string csv, markdown;
    Verdicts verdicts;
};

// results of thread-pi fit; a cell's and a net's DC figures come from the
// extraction check NAME.json in the checks folder
LumpedReport lumped_report(const std::vector<std::string>& fits, const std::string& checks, const std::string& run);

}
