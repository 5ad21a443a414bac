#pragma once

#include "reduce/proof.hpp"

#include <string>
#include <vector>

namespace threadpi::liberty {

// one arc of OpenSTA's report_dcalc, figures in the report's units
struct DcalcArc {
    std::string cell, type;                       // type as the report prints it (combinational, tristate enable)
    std::string from, from_edge, to, to_edge;     // edges as printed (^, v, Z1, Z0, 0Z, 1Z)
    double input_slew = 0, load = 0;              // where the delay table was looked up
    double delay = 0, slew = 0;
};

// every arc of a report_dcalc text, in its order. Throws naming the source and
// line on a garbled figure, an arc before its Arc type line, or an arc without
// exactly one Delay and one Slew line
std::vector<DcalcArc> read_dcalc(const std::string& report, const std::string& source);

// the one arc of a Liberty timing_type (combinational or three_state_enable)
// from pin to pin whose output rises or falls; throws naming it when there is
// none or more than one
const DcalcArc& dcalc_arc(const std::vector<DcalcArc>& arcs, const std::string& from, const std::string& to,
                          const std::string& timing_type, bool rising);

// an OpenSTA figure beside ngspice's at one point
struct DcalcCompared {
    std::string arc, edge, figure;                // e.g. "A to Z", rise, delay or transition
    double slew = 0, load = 0;                    // seconds, farads
    double sta = 0, spice = 0;                    // seconds
};

bool within(const DcalcCompared& figure, const reduce::Bound& bound);
double error_pct(const DcalcCompared& figure);    // 100 (sta / spice - 1)

// the figures outside the bound, in their order
std::vector<DcalcCompared> misses(const std::vector<DcalcCompared>& figures, const reduce::Bound& bound);

// a markdown table of the figures in ps and fF, the error in percent
std::string dcalc_table(const std::vector<DcalcCompared>& figures, const reduce::Bound& bound);

}
