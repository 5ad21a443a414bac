#include "liberty/arc_class.hpp"

#include <stdexcept>

namespace threadpi::liberty {

const std::vector<std::string>& arc_classes() {
    static const std::vector<std::string> classes = {"combinational delay", "transition", "clock-to-Q",
                                                     "setup", "hold", "three-state enable",
                                                     "three-state disable"};
    return classes;
}

std::string arc_class(const std::string& table, const std::string& timing_type) {
    bool cell = table == "cell_rise" || table == "cell_fall";
    bool transition = table == "rise_transition" || table == "fall_transition";
    bool constraint = table == "rise_constraint" || table == "fall_constraint";
    bool combinational = timing_type == "combinational";
    bool clocked = timing_type == "rising_edge" || timing_type == "falling_edge";
    bool enable = timing_type == "three_state_enable", disable = timing_type == "three_state_disable";
    bool three_state = enable || disable;

    if (transition && (combinational || clocked || three_state))
        return "transition";
    if (cell && combinational)
        return "combinational delay";
    if (cell && clocked)
        return "clock-to-Q";
    if (cell && enable)
        return "three-state enable";
    if (cell && disable)
        return "three-state disable";
    if (constraint && (timing_type == "setup_rising" || timing_type == "setup_falling"))
        return "setup";
    if (constraint && (timing_type == "hold_rising" || timing_type == "hold_falling"))
        return "hold";
    throw std::runtime_error("table " + table + " with timing_type " + timing_type + " is in no known class");
}

}
