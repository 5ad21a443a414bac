#include "characterise/z_capacitance.hpp"

#include "liberty/function.hpp"
#include "liberty/library.hpp"
#include "netlist/spice_netlist.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"
#include "spice/runs.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::characterise {

namespace {

constexpr double ramp = 100e-12;
constexpr double flat = 3e-9;
constexpr std::size_t sweep_points = 37;

// the edges' charges move by 0.4% between a 5 ps and a 1 ps step, and by under
// 0.05% between 1 ps and 0.2 ps
constexpr double largest_step = 1e-12;

const double pi = std::acos(-1.0);

std::string edge_name(bool rising) {
    return rising ? "rise" : "fall";
}

// blanks the result lines of the other analysis and keeps every other line, so
// that a stray result line fails in both readings and line numbers hold
std::string without_analysis(const std::string& output, const std::string& analysis) {
    std::istringstream stream(output);
    std::string line, kept;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        kept += (first == "result" && second == analysis ? "" : line) + "\n";
    }
    return kept;
}

struct Plan {
    const liberty::Pin* pin = nullptr;
    std::map<std::string, bool> disabled;        // control pins that turn the driver off
    std::vector<std::string> data;               // inputs swept over both levels
};

Plan plan_of(const liberty::KitCell& kit) {
    Plan plan;
    for (const auto& pin : kit.pins)
        if (pin.direction == "output" && !pin.three_state.empty()) {
            if (plan.pin)
                throw std::runtime_error(kit.name + " has more than one three-state output");
            plan.pin = &pin;
        }
    if (!plan.pin)
        throw std::runtime_error(kit.name + " has no three-state output");

    auto controls = liberty::function_inputs(plan.pin->three_state);
    bool found = false;
    for (const auto& levels : liberty::assignments(controls))
        if (liberty::evaluate(plan.pin->three_state, levels)) {
            plan.disabled = levels;
            found = true;
            break;
        }
    if (!found)
        throw std::runtime_error(kit.name + " " + plan.pin->name + ": no level of " + plan.pin->three_state +
                                 " turns the driver off");
    for (const auto& pin : kit.pins)
        if (pin.direction == "input" && !plan.disabled.count(pin.name))
            plan.data.push_back(pin.name);
    return plan;
}

std::string wave(double swing) {
    std::vector<std::pair<double, double>> points{{0, 0}};
    for (int edge = 0; edge < 4; ++edge) {
        double start = points.back().first;
        double volts = edge % 2 ? 0 : swing;
        points.emplace_back(start + ramp, volts);
        points.emplace_back(start + ramp + flat, volts);
    }
    std::string text;
    for (const auto& [time, volts] : points)
        text += (text.empty() ? "" : " ") + spice::number(time) + " " + spice::number(volts);
    return text;
}

std::vector<std::string> sweep_biases(double swing) {
    std::vector<std::string> biases;
    for (std::size_t i = 0; i < sweep_points; ++i)
        biases.push_back(spice::number(swing * static_cast<double>(i) / (sweep_points - 1)));
    return biases;
}

struct Context {
    ZCapacitanceInputs inputs;
    liberty::Header header;
    liberty::KitCell kit;
    netlist::Subcircuit subcircuit;
    Plan plan;
    std::string models, stamp, template_text;
    std::vector<std::string> biases;
};

std::string deck_text(const Context& context, const std::map<std::string, bool>& data) {
    const auto& header = context.header;
    double swing = header.voltage;
    std::ostringstream supplies, holds, dut;
    std::set<std::string> driven{context.plan.pin->name};
    for (const auto& pg : context.kit.pg_pins) {
        supplies << "v" << spice::node_name(pg.name) << " " << spice::node_name(pg.name) << " 0 "
                 << spice::number(liberty::voltage_of(header, pg.voltage_name)) << "\n";
        driven.insert(pg.name);
    }
    auto held = context.plan.disabled;
    held.insert(data.begin(), data.end());
    for (const auto& [pin, level] : held) {
        holds << "vhold_" << spice::node_name(pin) << " " << spice::node_name(pin) << " 0 "
              << spice::number(level ? swing : 0) << "\n";
        driven.insert(pin);
    }
    for (const auto& port : context.subcircuit.ports) {
        if (!driven.count(port))
            throw std::runtime_error(context.inputs.netlist + ": port " + port + " is neither a pin nor a supply of the kit cell");
        dut << (dut.tellp() > 0 ? " " : "") << spice::node_name(port);
    }

    double cycle = 2 * (ramp + flat);
    std::string biases;
    for (const auto& bias : context.biases)
        biases += (biases.empty() ? "" : " ") + bias;
    std::map<std::string, std::string> fields{
        {"cell", context.inputs.cell},
        {"pin", context.plan.pin->name},
        {"state", liberty::levels_name(held)},
        {"stamp", context.stamp},
        {"models", context.models},
        {"corner", context.inputs.corner},
        {"netlist", fs::absolute(context.inputs.netlist).string()},
        {"temperature", spice::number(header.temperature)},
        {"options", "method=gear reltol=1e-4"},
        {"supplies", supplies.str()},
        {"holds", holds.str()},
        {"pin_node", spice::node_name(context.plan.pin->name)},
        {"wave", wave(swing)},
        {"dut_nodes", dut.str()},
        {"step", spice::number(largest_step)},
        {"stop", spice::number(2 * cycle)},
        {"rise_from", spice::number(cycle)},
        {"rise_to", spice::number(cycle + ramp + flat)},
        {"fall_from", spice::number(cycle + ramp + flat)},
        {"fall_to", spice::number(2 * cycle)},
        {"biases", biases},
        // one over 2 pi times the flat, so that the sweep sees the inner nodes that settle within a flat
        {"frequency", spice::number(1 / (2 * pi * flat))},
    };
    auto text = spice::fill_template(context.template_text, fields);
    spice::check_loop_rules(text);
    return text;
}

json level_json(const LevelFigures& level, double swing) {
    json sweep = json::array();
    for (const auto& point : level.sweep)
        sweep.push_back({{"bias_v", point.bias}, {"capacitance", point.capacitance}});
    json levels;
    for (const auto& [pin, value] : level.levels)
        levels[pin] = value ? 1 : 0;
    return {{"state", level.state},
            {"levels", levels},
            {"deck", level.deck},
            {"rise_capacitance", level.rise},
            {"fall_capacitance", level.fall},
            {"sweep", sweep},
            {"integrated_capacitance", integrated(level.sweep, swing)}};
}

}

Largest largest(const std::vector<LevelFigures>& levels) {
    if (levels.empty())
        throw std::runtime_error("no level to take the largest capacitance from");
    Largest best;
    for (std::size_t index = 0; index < levels.size(); ++index)
        for (bool rising : {true, false}) {
            double value = rising ? levels[index].rise : levels[index].fall;
            if (!(value > 0))
                throw std::runtime_error(levels[index].state + " " + edge_name(rising) + ": capacitance " +
                                         spice::number(value) + " F is not positive");
            if (value > best.capacitance)
                best = {index, rising, value};
        }
    return best;
}

double integrated(const std::vector<SweepPoint>& sweep, double swing) {
    if (sweep.size() < least_sweep_points)
        throw std::runtime_error("the sweep has " + std::to_string(sweep.size()) + " points, at least " +
                                 std::to_string(least_sweep_points) + " are needed");
    // biases come back from nine-digit deck text
    double slack = 1e-9 * swing;
    if (std::abs(sweep.front().bias) > slack || std::abs(sweep.back().bias - swing) > slack)
        throw std::runtime_error("the sweep runs from " + spice::number(sweep.front().bias) + " to " +
                                 spice::number(sweep.back().bias) + " V, not from 0 to " + spice::number(swing) + " V");
    double area = 0;
    for (std::size_t i = 0; i < sweep.size(); ++i) {
        if (!(sweep[i].capacitance > 0))
            throw std::runtime_error("capacitance " + spice::number(sweep[i].capacitance) + " F at " +
                                     spice::number(sweep[i].bias) + " V is not positive");
        if (i == 0)
            continue;
        double width = sweep[i].bias - sweep[i - 1].bias;
        if (!(width > 0))
            throw std::runtime_error("bias " + spice::number(sweep[i].bias) + " V does not rise above " +
                                     spice::number(sweep[i - 1].bias) + " V");
        area += width * (sweep[i].capacitance + sweep[i - 1].capacitance) / 2;
    }
    return area / (sweep.back().bias - sweep.front().bias);
}

Agreement agreement(double written, double integrated) {
    if (!(integrated > 0))
        throw std::runtime_error("integrated capacitance " + spice::number(integrated) + " F is not positive");
    double error = 100 * (written - integrated) / integrated;
    return {error, std::abs(error) <= z_capacitance_bound_pct};
}

LevelFigures read_run(const std::string& output, const std::vector<std::string>& biases, double swing,
                      const std::string& deck) {
    LevelFigures level;
    level.deck = deck;
    try {
        auto edges = spice::parse_results(without_analysis(output, "ac"), {{"tran"}}, {"rise", "fall"}).front();
        // i(vz) flows into the source, so the pin takes the negative of its integral
        level.rise = -edges.values.at("rise") / swing;
        level.fall = edges.values.at("fall") / swing;

        std::vector<std::vector<std::string>> keys;
        for (const auto& bias : biases)
            keys.push_back({"ac", bias});
        auto rows = spice::parse_results(without_analysis(output, "tran"), keys, {"capacitance"});
        for (const auto& row : rows)
            level.sweep.push_back({std::stod(row.keys.at(1)), row.values.at("capacitance")});
    } catch (const std::exception& error) {
        throw std::runtime_error(deck + ": " + error.what());
    }
    for (bool rising : {true, false}) {
        double value = rising ? level.rise : level.fall;
        if (!(value > 0))
            throw std::runtime_error(deck + ": the " + edge_name(rising) + " edge gives " + spice::number(value) +
                                     " F, not a positive capacitance");
    }
    return level;
}

Outcome z_capacitance(const ZCapacitanceInputs& inputs) {
    Context context;
    context.inputs = inputs;
    context.header = liberty::read_header(inputs.kit_liberty);
    context.kit = liberty::read_cell(inputs.kit_liberty, inputs.cell);
    context.plan = plan_of(context.kit);
    context.subcircuit = netlist::find_subcircuit(netlist::read_spice_file(inputs.netlist), inputs.cell);
    context.template_text = spice::read_text(inputs.deck_template);
    double swing = context.header.voltage;
    if (!(swing > 0))
        throw std::runtime_error(inputs.kit_liberty + ": no positive supply voltage");
    context.biases = sweep_biases(swing);

    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    context.models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    auto files = spice::resolved_inputs(".lib " + context.models + " " + inputs.corner + "\n.include " +
                                        fs::absolute(inputs.netlist).string() + "\n", ".");
    context.stamp = spice::input_stamp(files, spice::ngspice_version());
    if (!context.stamp.empty() && context.stamp.back() == '\n')
        context.stamp.pop_back();

    spice::DeckRuns runs{inputs.cache, {}};
    std::vector<LevelFigures> levels;
    bool complete = true;
    for (const auto& data : liberty::assignments(context.plan.data)) {
        auto text = deck_text(context, data);
        auto state = liberty::levels_name(data);
        auto output = runs.output(text, context.plan.pin->name + " with " + state);
        if (!output) {
            complete = false;
            continue;
        }
        auto deck = (fs::path(inputs.cache) / (runs.key(text) + ".sp")).string();
        auto level = read_run(*output, context.biases, swing, deck);
        level.state = state;
        level.levels = data;
        levels.push_back(level);
    }

    Outcome outcome;
    outcome.pending = runs.pending;
    if (!complete)
        return outcome;
    outcome.complete = true;

    auto best = largest(levels);
    const auto& chosen = levels.at(best.level);
    auto check = agreement(best.capacitance, integrated(chosen.sweep, swing));

    json levels_json = json::array();
    for (const auto& level : levels)
        levels_json.push_back(level_json(level, swing));
    json disabled;
    for (const auto& [pin, value] : context.plan.disabled)
        disabled[pin] = value ? 1 : 0;
    outcome.cell = {{"cell", inputs.cell},
                    {"pin", context.plan.pin->name},
                    {"netlist", inputs.netlist},
                    {"disabled", disabled},
                    {"swing_v", swing},
                    {"ramp_s", ramp},
                    {"flat_s", flat},
                    {"frequency_hz", 1 / (2 * pi * flat)},
                    {"levels", levels_json},
                    {"capacitance", best.capacitance},
                    {"state", chosen.state},
                    {"edge", edge_name(best.rising)},
                    {"check",
                     {{"integrated_capacitance", integrated(chosen.sweep, swing)},
                      {"error_pct", check.error_pct},
                      {"bound_pct", z_capacitance_bound_pct},
                      {"within", check.within}}}};
    return outcome;
}

}
