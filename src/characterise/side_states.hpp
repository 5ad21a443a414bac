#pragma once

#include "liberty/library.hpp"

#include <map>
#include <string>
#include <vector>

namespace threadpi::characterise {

// levels of the other inputs under which the output follows the related pin
struct SideState {
    std::map<std::string, bool> levels;
    bool positive = true;                        // output rises with the related pin

    std::string name() const;                    // "A2_N=0 B1=1", empty with no other input
};

// every side state that lets related_pin switch the output, in binary order of the
// other inputs; fails on a related pin that no state lets through
std::vector<SideState> side_states(const std::string& function, const std::string& related_pin);

// positive_unate, negative_unate or non_unate, as Liberty's timing_sense
std::string timing_sense(const std::vector<SideState>& states);

// one arc of a kit cell: the kit's first timing group of it, with the sense of the function
struct ArcPlan {
    liberty::TimingIndex index;
    std::vector<SideState> states;
};

// the combinational arcs of a kit cell, one for each related pin and pin
std::vector<ArcPlan> plan_arcs(const liberty::KitCell& kit);

// the index of the greatest value, the first of equals
std::size_t slowest(const std::vector<double>& delays);

}
