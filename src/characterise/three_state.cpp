#include "characterise/three_state.hpp"

#include "report/format.hpp"

#include <cmath>
#include <sstream>
#include <stdexcept>

namespace threadpi::characterise {

std::string PointName::text() const {
    return cell + ": " + arc + ", output " + edge + ", slew " + report::fixed(slew * 1e9, 4) + " ns, load " +
           report::fixed(load * 1e15, 3) + " fF";
}

double release_time(double edge_start) {
    if (!(edge_start > 2e-12))
        throw std::runtime_error("the input edge starts too early to let the pull element go before it");
    return edge_start / 2;
}

double hold_volts(bool driven_high, double vdd) {
    return driven_high ? (1 - disable_share) * vdd : disable_share * vdd;
}

void check_enable_point(const PointName& where, double start_volts, bool output_rising, double vdd,
                        double pull_high, double pull_low) {
    double far_rail = output_rising ? 0 : vdd;
    if (!(std::abs(start_volts - far_rail) <= rail_share * vdd))
        throw std::runtime_error(where.text() + ": the output starts at " + report::fixed(start_volts, 4) +
                                 " V, not within " + report::fixed(100 * rail_share, 0) + "% of the swing of " +
                                 report::fixed(far_rail, 2) + " V");
    double largest = std::max(std::abs(pull_high), std::abs(pull_low));
    if (!(largest <= pull_leak_limit))
        throw std::runtime_error(where.text() + ": the pull element carries " + report::scientific(largest, 3) +
                                 " A during the edge, over " + report::scientific(pull_leak_limit, 1) + " A");
}

void check_disable_point(const PointName& where, double current, double tail) {
    if (!(std::abs(current) >= least_current))
        throw std::runtime_error(where.text() + ": the output device carries " + report::scientific(current, 3) +
                                 " A before the edge, under " + report::scientific(least_current, 1) + " A");
    if (!(std::abs(tail) < disable_share * std::abs(current)))
        throw std::runtime_error(where.text() + ": the output device's current never falls to " +
                                 report::fixed(100 * disable_share, 0) + "% of its " +
                                 report::scientific(current, 3) + " A (" + report::scientific(tail, 3) +
                                 " A at the end of the run)");
}

std::string failing_point(const std::string& output) {
    std::istringstream lines(output);
    std::string line, point;
    while (std::getline(lines, line)) {
        if (line.rfind("point ", 0) == 0) {
            point = line.substr(6);
            continue;
        }
        if (line.find("failed") != std::string::npos || line.find("rror") != std::string::npos)
            return point;
    }
    return "";
}

std::string failure_message(const std::string& cell, const std::string& arc, const std::string& edge,
                            const std::string& output, const std::string& error) {
    auto point = failing_point(output);
    return cell + ": " + arc + ", output " + edge + (point.empty() ? "" : ", at slew and load " + point) + ": " + error;
}

}
