#include "characterise/side_states.hpp"

#include "liberty/function.hpp"

#include <algorithm>
#include <stdexcept>

namespace threadpi::characterise {

std::string SideState::name() const {
    return liberty::levels_name(levels);
}

namespace {

// every level of the other inputs under which related_pin switches expression,
// with the expression's value when related_pin is high
std::vector<std::pair<std::map<std::string, bool>, bool>> switching(const std::string& expression,
                                                                   const std::string& related_pin,
                                                                   const std::vector<std::string>& others) {
    std::vector<std::pair<std::map<std::string, bool>, bool>> found;
    for (const auto& assigned : liberty::assignments(others)) {
        auto levels = assigned;
        levels[related_pin] = true;
        bool high = liberty::evaluate(expression, levels);
        levels[related_pin] = false;
        if (high != liberty::evaluate(expression, levels))
            found.emplace_back(assigned, high);
    }
    return found;
}

}

std::vector<SideState> side_states(const std::string& function, const std::string& related_pin) {
    auto names = liberty::function_inputs(function);
    if (std::find(names.begin(), names.end(), related_pin) == names.end())
        throw std::runtime_error("function \"" + function + "\" does not hold " + related_pin);
    std::vector<std::string> others;
    for (const auto& name : names)
        if (name != related_pin)
            others.push_back(name);
    if (others.size() > 16)
        throw std::runtime_error("function \"" + function + "\" has more than 16 side inputs");

    std::vector<SideState> states;
    for (const auto& [levels, high] : switching(function, related_pin, others)) {
        SideState state;
        state.levels = levels;
        state.positive = high;
        states.push_back(state);
    }
    if (states.empty())
        throw std::runtime_error("no side state lets " + related_pin + " switch \"" + function + "\"");
    return states;
}

std::string timing_sense(const std::vector<SideState>& states) {
    if (states.empty())
        throw std::runtime_error("timing sense of no side state");
    bool positive = false, negative = false;
    for (const auto& state : states)
        (state.positive ? positive : negative) = true;
    if (positive && negative)
        return "non_unate";
    return positive ? "positive_unate" : "negative_unate";
}

std::vector<SideState> three_state_states(const std::string& function, const std::string& three_state,
                                          const std::string& related_pin) {
    auto enable_names = liberty::function_inputs(three_state);
    if (std::find(enable_names.begin(), enable_names.end(), related_pin) == enable_names.end())
        throw std::runtime_error("three_state \"" + three_state + "\" does not hold " + related_pin);
    std::vector<std::string> others;
    for (const auto& list : {liberty::function_inputs(function), enable_names})
        for (const auto& name : list)
            if (name != related_pin && std::find(others.begin(), others.end(), name) == others.end())
                others.push_back(name);
    std::sort(others.begin(), others.end());

    std::vector<SideState> states;
    for (const auto& [assigned, off_high] : switching(three_state, related_pin, others)) {
        SideState state;
        state.levels = assigned;
        auto levels = assigned;
        levels[related_pin] = !off_high;
        state.positive = liberty::evaluate(function, levels);
        states.push_back(state);
    }
    if (states.empty())
        throw std::runtime_error("no side state lets " + related_pin + " switch three_state \"" + three_state + "\"");
    return states;
}

std::vector<std::map<std::string, bool>> enabling_levels(const std::string& three_state,
                                                         const std::string& related_pin) {
    auto names = liberty::function_inputs(three_state);
    if (std::find(names.begin(), names.end(), related_pin) != names.end())
        throw std::runtime_error("three_state \"" + three_state + "\" holds the related pin " + related_pin);
    std::vector<std::map<std::string, bool>> found;
    for (const auto& levels : liberty::assignments(names))
        if (!liberty::evaluate(three_state, levels))
            found.push_back(levels);
    if (found.empty())
        throw std::runtime_error("three_state \"" + three_state + "\" never enables the output");
    return found;
}

namespace {

std::string edge_sense(const std::vector<PlannedEdge>& edges) {
    bool rising = false, falling = false;
    for (const auto& edge : edges)
        (edge.input_rising ? rising : falling) = true;
    if (rising && falling)
        return "non_unate";
    return rising ? "positive_unate" : "negative_unate";
}

}

std::vector<ArcPlan> plan_arcs(const liberty::KitCell& kit) {
    std::map<std::string, const liberty::Pin*> pins;
    for (const auto& pin : kit.pins)
        pins[pin.name] = &pin;

    std::vector<ArcPlan> plans;
    for (const auto& index : kit.timing) {
        std::string name = kit.name + ": arc " + index.related_pin + " to " + index.pin;
        const auto& type = index.timing_type;
        bool three_state = type == "three_state_enable" || type == "three_state_disable";
        if ((type != "combinational" && !three_state) || !index.when.empty())
            throw std::runtime_error(name + " of type " + type + (index.when.empty() ? "" : " when " + index.when) +
                                     " is not built yet");

        // the kit splits a non-unate arc into one group a sense
        auto same = std::find_if(plans.begin(), plans.end(), [&](const ArcPlan& plan) {
            return plan.index.related_pin == index.related_pin && plan.index.pin == index.pin &&
                   plan.index.timing_type == type;
        });
        if (same != plans.end()) {
            if (same->index.slews != index.slews || same->index.loads != index.loads)
                throw std::runtime_error(name + " comes twice with different grids");
            continue;
        }

        auto pin = pins.find(index.pin);
        if (pin == pins.end())
            throw std::runtime_error(name + ": no pin " + index.pin);
        const auto& function = pin->second->function;
        const auto& enable = pin->second->three_state;
        if (function.empty())
            throw std::runtime_error(name + ": pin " + index.pin + " has no function");
        if (three_state && enable.empty())
            throw std::runtime_error(name + " of type " + type + ": pin " + index.pin + " has no three_state");

        ArcPlan plan{index, {}, {}};
        try {
            if (three_state) {
                plan.states = three_state_states(function, enable, index.related_pin);
                for (const auto& state : plan.states) {
                    bool enabling = type == "three_state_enable";
                    // the enabling level of the related pin is the one that clears three_state
                    auto levels = state.levels;
                    levels[index.related_pin] = true;
                    bool enabled_high = !liberty::evaluate(enable, levels);
                    bool input_rising = enabling ? enabled_high : !enabled_high;
                    plan.edges.push_back({state, input_rising, enabling ? state.positive : !state.positive});
                }
            } else {
                auto states = side_states(function, index.related_pin);
                auto enabling = enable.empty() ? std::vector<std::map<std::string, bool>>{{}}
                                               : enabling_levels(enable, index.related_pin);
                for (const auto& state : states)
                    for (const auto& levels : enabling) {
                        SideState merged = state;
                        merged.levels.insert(levels.begin(), levels.end());
                        plan.states.push_back(merged);
                    }
                for (const auto& state : plan.states)
                    for (bool rising : {true, false})
                        plan.edges.push_back({state, state.positive ? rising : !rising, rising});
            }
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(name + ": " + error.what());
        }
        for (const auto& [side, level] : plan.states.front().levels) {
            auto found = pins.find(side);
            if (found == pins.end() || found->second->direction != "input")
                throw std::runtime_error(name + ": " + side + " in the function of " + index.pin +
                                         " is not an input pin");
        }
        plan.index.timing_sense = three_state ? edge_sense(plan.edges) : timing_sense(plan.states);
        plans.push_back(plan);
    }
    if (plans.empty())
        throw std::runtime_error(kit.name + ": the kit gives no timing arcs");
    return plans;
}

std::size_t slowest(const std::vector<double>& delays) {
    if (delays.empty())
        throw std::runtime_error("slowest of no delays");
    std::size_t found = 0;
    for (std::size_t i = 1; i < delays.size(); ++i)
        if (delays[i] > delays[found])
            found = i;
    return found;
}

}
