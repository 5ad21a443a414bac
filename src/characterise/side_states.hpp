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

// one simulated edge of an arc: its side state, its input edge and the output's
// edge; a three-state disable edge is named by the level the output leaves, so
// rise is 0 to Z and fall is 1 to Z, as Liberty and OpenSTA take it
struct PlannedEdge {
    SideState state;
    bool input_rising = true;
    bool output_rising = true;
};

// one arc of a kit cell: the kit's first timing group of it, with the sense of the function
struct ArcPlan {
    liberty::TimingIndex index;
    std::vector<SideState> states;
    std::vector<PlannedEdge> edges;
};

// every side state of a three-state arc: the levels of the other inputs of the
// function and of the three_state expression under which related_pin's edge
// enables (or disables) the output; positive is the output's level when enabled
std::vector<SideState> three_state_states(const std::string& function, const std::string& three_state,
                                          const std::string& related_pin);

// the levels of the three_state inputs other than related_pin that enable the output
std::vector<std::map<std::string, bool>> enabling_levels(const std::string& three_state,
                                                         const std::string& related_pin);

// the combinational and three-state arcs of a kit cell, one for each related pin,
// pin and timing type
std::vector<ArcPlan> plan_arcs(const liberty::KitCell& kit);

// the index of the greatest value, the first of equals
std::size_t slowest(const std::vector<double>& delays);

}
