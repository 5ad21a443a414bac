#pragma once

#include <string>

namespace threadpi::report {

struct ThreeStateInputs {
    std::string kit_liberty, capacitance, rc, disable, z_capacitance, enable_second, disable_second, run;
    std::string device, plain;                    // empty when not run
};

// the figure name=value of the "second" line of a hand-written deck's ngspice output
double second_figure(const std::string& output, const std::string& name, const std::string& source);

// the three-state arcs of one cell: medians against the kit by arc, the
// disable check, the driver-off capacitance, the second figures and the
// histograms of each class against the kit, as markdown
std::string three_state_markdown(const ThreeStateInputs& inputs);

}
