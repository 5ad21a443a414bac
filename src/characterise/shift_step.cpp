#include "characterise/shift_step.hpp"

#include "characterise/views.hpp"
#include "spice/deck.hpp"

#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::characterise {

namespace {

constexpr double ps = 1e-12;

json point_json(const ShiftPoint& point) {
    json out{{"related_pin", point.related_pin}, {"pin", point.pin}, {"timing_type", point.timing_type},
             {"table", point.table}, {"arc_class", point.arc_class}, {"slew_ns", point.slew * 1e9},
             {"load_ff", point.load * 1e15}, {"capacitance_view_ps", point.capacitance / ps},
             {"rc_view_ps", point.rc / ps}};
    if (point.device) {
        out["device_view_ps"] = *point.device / ps;
        out["plain_ps"] = *point.plain / ps;
    }
    for (auto part : parts()) {
        auto value = part_of(point, part);
        if (!value)
            continue;
        out[part_name(part) + "_ps"] = *value / ps;
        double base = *base_of(point, part);
        if (base > 0)
            out[part_name(part) + "_pct"] = 100 * *value / base;
    }
    return out;
}

json summary_json(const ClassSummary& summary) {
    json out{{"arc_class", summary.arc_class}, {"points", summary.count}};
    for (const auto& [part, each] : summary.parts)
        out["parts"][part_name(part)] = {{"median_ps", each.median / ps}, {"median_pct", each.median_pct},
                                         {"without_share", each.without_share},
                                         {"largest", point_json(each.largest)}};
    return out;
}

// the one value of a table at the single point of a probe run
double probe_value(const json& result, const ShiftPoint& point, const std::string& source) {
    for (const auto& arc : result.at("arcs"))
        if (arc.at("related_pin") == point.related_pin && arc.at("pin") == point.pin &&
            arc.at("timing_type") == point.timing_type) {
            const auto& values = arc.at("tables").at(point.table).at("values");
            if (values.size() != 1 || values.at(0).size() != 1)
                throw std::runtime_error(source + ": the probe run holds more than its one point");
            double value = values.at(0).at(0).get<double>();
            if (!std::isfinite(value))
                throw std::runtime_error(source + ": the probe run gives a value that is not a finite number");
            return value;
        }
    throw std::runtime_error(source + ": the probe run has no arc " + point.related_pin + " to " + point.pin);
}

// one arc and output edge at one point, through the same decks and cache as the grid runs
std::optional<double> probe(const ShiftInputs& inputs, const std::string& netlist, const ShiftPoint& point,
                            double pin_capacitance, Outcome& outcome) {
    auto run = inputs.run;
    run.cell = inputs.cell;
    run.netlist = netlist;
    run.fixed_grid.clear();
    run.fixed_grid[{point.related_pin, point.pin, point.timing_type}] = Grid{{point.slew}, {point.load}, pin_capacitance};
    run.probe = Inputs::Probe{point.related_pin, point.pin, point.table.find("rise") != std::string::npos,
                              point.timing_type};
    auto result = characterise_cell(run);
    outcome.pending.insert(outcome.pending.end(), result.pending.begin(), result.pending.end());
    if (!result.complete) {
        outcome.complete = false;
        return std::nullopt;
    }
    return probe_value(result.cell, point, netlist);
}

}

std::vector<std::string> nets_with_resistors(const netlist::Subcircuit& rc_view) {
    std::set<std::string> wired;
    for (const auto& card : rc_view.cards)
        if (card.kind == 'r')
            for (const auto& node : card.nodes)
                wired.insert(netlist::net_of(node, rc_view.ports));

    std::vector<std::string> nets;
    for (const auto& port : rc_view.ports)
        if (wired.erase(port))
            nets.push_back(port);
    nets.insert(nets.end(), wired.begin(), wired.end());
    return nets;
}

json shift_result(const std::string& cell, const json& results, const std::vector<ShiftPoint>& points,
                  const std::optional<PerNet>& per_net) {
    const auto& top = points.at(largest(points, Part::resistance));
    json classes = json::array();
    for (const auto& summary : summarise(points))
        classes.push_back(summary_json(summary));
    json run = json::array();
    for (auto part : parts())
        if (part_of(top, part))
            run.push_back(part_name(part));

    json split = nullptr;
    if (per_net) {
        json nets = json::array();
        for (const auto& share : per_net->shares)
            nets.push_back({{"net", share.net}, {"group", net_group(share.net)}, {"view", per_net->views.at(share.net)},
                            {"restored_ps", share.restored / ps}, {"share_ps", share.share / ps},
                            {"fraction", share.fraction}});
        json sums = json::object();
        for (const auto& [group, sum] : group_sums(per_net->shares))
            sums[group + "_ps"] = sum / ps;
        split = {{"reference_ps", per_net->reference / ps}, {"nets", nets}, {"sums", sums}};
    }

    json all = json::array();
    for (const auto& point : points)
        all.push_back(point_json(point));
    return {{"cell", cell},       {"results", results}, {"parts", run}, {"classes", classes},
            {"largest", point_json(top)}, {"per_net", split},   {"points", all}};
}

Outcome wiring_shift(const ShiftInputs& inputs) {
    const auto& cell = inputs.cell;
    if (inputs.device_result.empty() != inputs.plain_result.empty())
        throw std::runtime_error(cell + ": the " +
                                 (inputs.device_result.empty() ? "plain netlist" : "device view") +
                                 " result is given without the " +
                                 (inputs.device_result.empty() ? "device view" : "plain netlist") +
                                 " result, and the junction and capacitance parts need both");

    // the same devices in every view given
    auto rc_view = netlist::read_subcircuit(inputs.rc_view, cell);
    auto capacitance_view = netlist::read_subcircuit(inputs.capacitance_view, cell);
    require_same_devices({rc_view, "rc", "rc"}, {capacitance_view, "capacitance", "c"});
    if (!inputs.device_view.empty())
        require_same_devices({rc_view, "rc", "rc"}, {netlist::read_subcircuit(inputs.device_view, cell), "device", ""});

    auto read_result = [&](const std::string& path, const std::string& view) {
        try {
            return spice::read_json(path);
        } catch (const std::exception& error) {
            throw std::runtime_error(cell + ": the " + view + " result: " + error.what());
        }
    };
    auto capacitance = read_result(inputs.capacitance_result, "capacitance view");
    auto rc = read_result(inputs.rc_result, "RC view");
    std::optional<json> device, plain;
    json results{{"capacitance", inputs.capacitance_result}, {"rc", inputs.rc_result}};
    if (!inputs.device_result.empty()) {
        device = read_result(inputs.device_result, "device view");
        plain = read_result(inputs.plain_result, "plain netlist");
        results["device"] = inputs.device_result;
        results["plain"] = inputs.plain_result;
    }
    auto points = shift_points(cell, capacitance, rc, device ? &*device : nullptr, plain ? &*plain : nullptr);
    const auto& top = points.at(largest(points, Part::resistance));

    // every view run with the same capacitor behind each load
    auto grid = written_grid(capacitance, inputs.capacitance_result);
    std::vector<std::pair<const json*, std::string>> others{{&rc, "RC view"}};
    if (device)
        others.insert(others.end(), {{&*device, "device view"}, {&*plain, "plain netlist"}});
    for (const auto& [other, view] : others)
        for (const auto& [key, arc] : written_grid(*other, cell + " " + view)) {
            auto found = grid.find(key);
            if (found != grid.end() && found->second.pin_capacitance != arc.pin_capacitance)
                throw std::runtime_error(cell + ": " + std::get<0>(key) + " to " + std::get<1>(key) +
                                         " holds another capacitance of its pin in the " + view);
        }
    double pin_capacitance = grid.at({top.related_pin, top.pin, top.timing_type}).pin_capacitance;

    Outcome outcome;
    outcome.complete = true;
    std::optional<PerNet> per_net;
    if (inputs.per_net) {
        per_net.emplace();
        auto reference = probe(inputs, inputs.capacitance_view, top, pin_capacitance, outcome);
        for (const auto& net : nets_with_resistors(rc_view)) {
            fs::create_directories(inputs.restored_folder);
            auto path = (fs::path(inputs.restored_folder) / (cell + "." + spice::node_name(net) + ".sp")).string();
            std::ostringstream text;
            netlist::write_spice(text, restored_view(rc_view, net),
                                 cell + " capacitance view with the resistors of " + net + " put back");
            if (!fs::exists(path) || spice::read_text(path) != text.str())
                spice::write_text(path, text.str());
            per_net->views[net] = path;

            auto restored = probe(inputs, path, top, pin_capacitance, outcome);
            if (restored && reference)
                per_net->shares.push_back(net_share(net, *restored, *reference, top));
        }
        if (!outcome.complete)
            return outcome;
        per_net->reference = *reference;
    }

    outcome.cell = shift_result(cell, results, points, per_net);
    return outcome;
}

}
