#pragma once

#include "report/open_items.hpp"

#include <string>
#include <vector>

namespace threadpi::report {

// each cell judged under flow:lvs:CELL; the console text gives netgen's lines
// of every cell that fails and the count of cells that match
struct LvsReport {
    std::string markdown, console;
    Verdicts verdicts;
};

// results of tcl/lvs.tcl; throws on a cell with two results
LvsReport lvs_report(const std::vector<std::string>& paths, const std::string& run);

}
