#include "characterise/shift_step.hpp"

#include "characterise/views.hpp"
#include "netlist/spice_netlist.hpp"
#include "spice/deck.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::characterise {

namespace {

json point_json(const ShiftPoint& point) {
    return {{"related_pin", point.related_pin}, {"pin", point.pin}, {"timing_type", point.timing_type},
            {"table", point.table},
            {"arc_class", point.arc_class}, {"slew_ns", point.slew * 1e9}, {"load_ff", point.load * 1e15},
            {"rc_ps", point.rc * 1e12}, {"device_ps", point.device * 1e12}, {"plain_ps", point.plain * 1e12},
            {"wiring_ps", point.wiring() * 1e12}, {"junction_ps", point.junction() * 1e12}};
}

// the one value of a table at the single point of a restored run
double restored_value(const json& result, const ShiftPoint& point, const std::string& source) {
    for (const auto& arc : result.at("arcs"))
        if (arc.at("related_pin") == point.related_pin && arc.at("pin") == point.pin &&
            arc.at("timing_type") == point.timing_type) {
            const auto& values = arc.at("tables").at(point.table).at("values");
            if (values.size() != 1 || values.at(0).size() != 1)
                throw std::runtime_error(source + ": the restored run holds more than its one point");
            return values.at(0).at(0).get<double>();
        }
    throw std::runtime_error(source + ": the restored run has no arc " + point.related_pin + " to " + point.pin);
}

}

Carried carried_by(const std::string& net, double restored, const ShiftPoint& point) {
    if (!(std::abs(point.wiring()) > 0))
        throw std::runtime_error("no wiring shift at the point to share out");
    double carried = restored - point.device;
    return {net, restored, carried, carried / point.wiring()};
}

Outcome wiring_shift(const ShiftInputs& inputs) {
    const auto& cell = inputs.cell;
    auto rc_view = netlist::read_subcircuit(inputs.rc_view, cell);
    auto device_view = netlist::read_subcircuit(inputs.device_view, cell);
    require_same_devices(rc_view, device_view);

    auto rc = spice::read_json(inputs.rc_result);
    auto points = shift_points(cell, rc, spice::read_json(inputs.device_result), spice::read_json(inputs.plain_result));
    auto summaries = summarise(points);
    const auto& top = points[largest(points, Part::wiring)];

    // each net with its own wiring alone put back, at the largest shift: ports in
    // their order, then inner nets
    std::vector<std::string> nets;
    std::set<std::string> wired;
    for (const auto& card : rc_view.cards)
        if (card.kind == 'r' || card.kind == 'c')
            for (const auto& node : card.nodes)
                if (node != "0")
                    wired.insert(netlist::net_of(node, rc_view.ports));
    for (const auto& port : rc_view.ports)
        if (wired.erase(port))
            nets.push_back(port);
    nets.insert(nets.end(), wired.begin(), wired.end());

    Outcome outcome;
    outcome.complete = true;
    json carried = json::array();
    for (const auto& net : nets) {
        auto view = restored_view(rc_view, net);
        fs::create_directories(inputs.restored_folder);
        auto path = (fs::path(inputs.restored_folder) / (cell + "." + spice::node_name(net) + ".sp")).string();
        std::ostringstream text;
        netlist::write_spice(text, view, cell + " device view with the wiring of " + net + " alone");
        if (!fs::exists(path) || spice::read_text(path) != text.str())
            spice::write_text(path, text.str());

        auto run = inputs.run;
        run.cell = cell;
        run.netlist = path;
        // the one arc and edge of the largest shift, at its one point
        run.fixed_grid.clear();
        run.fixed_grid[{top.related_pin, top.pin, top.timing_type}] = Grid{{top.slew}, {top.load}};
        run.probe = Inputs::Probe{top.related_pin, top.pin, top.table.find("rise") != std::string::npos,
                                  top.timing_type};
        auto restored = characterise_cell(run);
        outcome.pending.insert(outcome.pending.end(), restored.pending.begin(), restored.pending.end());
        if (!restored.complete) {
            outcome.complete = false;
            continue;
        }
        auto share = carried_by(net, restored_value(restored.cell, top, path), top);
        carried.push_back({{"net", net}, {"view", path}, {"restored_ps", share.restored * 1e12},
                           {"carried_ps", share.carried * 1e12}, {"share", share.share}});
    }
    if (!outcome.complete)
        return outcome;

    json classes = json::array();
    for (const auto& summary : summaries)
        classes.push_back({{"arc_class", summary.arc_class}, {"points", summary.count},
                           {"without_share", summary.without_share},
                           {"median_wiring_ps", summary.median_wiring * 1e12},
                           {"median_wiring_pct", summary.median_wiring_pct},
                           {"median_junction_ps", summary.median_junction * 1e12},
                           {"median_junction_pct", summary.median_junction_pct},
                           {"largest_wiring", point_json(summary.largest_wiring)},
                           {"largest_junction", point_json(summary.largest_junction)}});
    json all = json::array();
    for (const auto& point : points)
        all.push_back(point_json(point));
    outcome.cell = {{"cell", cell},       {"rc_result", inputs.rc_result}, {"device_result", inputs.device_result},
                    {"plain_result", inputs.plain_result}, {"classes", classes}, {"largest", point_json(top)},
                    {"carried", carried}, {"points", all}};
    return outcome;
}

}
