#pragma once

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::report {

// markdown of the reduce step's results: the pi and its checks per net, the
// worst error per net, driver and class, and one histogram per class; throws
// on a result that lacks a section
std::string reduction_report(const std::vector<nlohmann::json>& results, const std::string& run);

// the section on the planted swap of c_near and c_far, from the lines
// "net_long misses: ..." that the fault's reduce step printed in signoff's
// log; throws when the log holds no far-end delay miss
std::string swap_section(const std::string& log_text, const std::string& log_path);

// markdown of the ceff step's results: Ceff and the fitted driver per point,
// the pi with load pins, the project's delay calculation against the full net,
// the single-Ceff and second figures, and the open items; throws naming the
// net and the section of a result that lacks one
std::string ceff_report(const std::vector<nlohmann::json>& results, const std::string& run);

// files of thread-pi reduction-report; the fault log and the ceff results may be left out
struct ReductionSources {
    std::vector<std::string> results, ceffs;
    std::string fault_log;
};

// the reduction report, then the swap section when there is a fault log, then
// the ceff report when there are ceff results, which must be of the reduced nets
std::string reduction_markdown(const ReductionSources& sources, const std::string& run);

}
