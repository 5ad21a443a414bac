#include "characterise/shift.hpp"

#include "liberty/arc_class.hpp"
#include "report/histogram.hpp"

#include <cmath>
#include <map>
#include <stdexcept>
#include <tuple>

using nlohmann::json;

namespace threadpi::characterise {

namespace {

const char* const table_names[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

struct Table {
    std::vector<double> slews, loads;
    std::vector<std::vector<double>> values;
};

using Key = std::tuple<std::string, std::string, std::string>;
using Arcs = std::map<Key, std::map<std::string, Table>>;

std::string key_name(const Key& key) {
    return std::get<0>(key) + " to " + std::get<1>(key) +
           (std::get<2>(key) == "combinational" ? "" : " " + std::get<2>(key));
}

// arcs of a result by related pin, pin and timing type: their tables with an index
Arcs arcs_of(const std::string& cell, const std::string& view, const json& result) {
    Arcs arcs;
    try {
        if (result.at("cell").get<std::string>() != cell)
            throw std::runtime_error("it is of " + result.at("cell").get<std::string>());
        for (const auto& arc : result.at("arcs")) {
            Key key{arc.at("related_pin").get<std::string>(), arc.at("pin").get<std::string>(),
                    arc.at("timing_type").get<std::string>()};
            auto& entry = arcs[key];
            auto arc_name = key_name(key);
            for (const char* name : table_names) {
                const auto& table = arc.at("tables").at(name);
                // a disable arc's scalar zero transition has no grid to shift
                if (!table.contains("index_1") && std::get<2>(key) == "three_state_disable")
                    continue;
                Table read{table.at("index_1").get<std::vector<double>>(), table.at("index_2").get<std::vector<double>>(),
                           table.at("values").get<std::vector<std::vector<double>>>()};
                if (read.values.size() != read.slews.size())
                    throw std::runtime_error(std::string(name) + " of " + arc_name + " has " +
                                             std::to_string(read.values.size()) + " rows for " +
                                             std::to_string(read.slews.size()) + " slews");
                for (const auto& row : read.values) {
                    if (row.size() != read.loads.size())
                        throw std::runtime_error(std::string(name) + " of " + arc_name +
                                                 " has a row of " + std::to_string(row.size()) + " values for " +
                                                 std::to_string(read.loads.size()) + " loads");
                    for (double value : row)
                        if (!std::isfinite(value))
                            throw std::runtime_error(std::string(name) + " of " + arc_name +
                                                     " holds a value that is not a finite number");
                }
                entry[name] = read;
            }
        }
    } catch (const std::exception& error) {
        throw std::runtime_error(cell + ": the " + view + " result: " + error.what());
    }
    if (arcs.empty())
        throw std::runtime_error(cell + ": the " + view + " result has no arcs");
    return arcs;
}

}

std::vector<ShiftPoint> shift_points(const std::string& cell, const json& rc, const json& device, const json& plain) {
    auto rc_arcs = arcs_of(cell, "RC view", rc);
    auto device_arcs = arcs_of(cell, "device view", device);
    auto plain_arcs = arcs_of(cell, "plain netlist", plain);

    std::vector<ShiftPoint> points;
    for (const auto& [key, rc_arc] : rc_arcs) {
        auto arc_name = key_name(key);
        auto device_arc = device_arcs.find(key);
        auto plain_arc = plain_arcs.find(key);
        if (device_arc == device_arcs.end() || plain_arc == plain_arcs.end())
            throw std::runtime_error(cell + ": " + arc_name + " is missing from the " +
                                     (device_arc == device_arcs.end() ? "device view" : "plain netlist") + " result");
        for (const char* name : table_names) {
            auto rc_found = rc_arc.find(name);
            if (rc_found == rc_arc.end())
                continue;
            const auto& rc_table = rc_found->second;
            auto device_found = device_arc->second.find(name), plain_found = plain_arc->second.find(name);
            if (device_found == device_arc->second.end() || plain_found == plain_arc->second.end())
                throw std::runtime_error(cell + ": " + name + " of " + arc_name + " is missing from the " +
                                         (device_found == device_arc->second.end() ? "device view" : "plain netlist") +
                                         " result");
            const auto& device_table = device_found->second;
            const auto& plain_table = plain_found->second;
            for (const auto* other : {&device_table, &plain_table})
                if (other->slews != rc_table.slews || other->loads != rc_table.loads)
                    throw std::runtime_error(cell + ": " + name + " of " + arc_name + " lies on another grid in the " +
                                             (other == &device_table ? "device view" : "plain netlist") + " result");
            auto arc_class = liberty::arc_class(name, std::get<2>(key));
            for (std::size_t i = 0; i < rc_table.slews.size(); ++i)
                for (std::size_t j = 0; j < rc_table.loads.size(); ++j)
                    points.push_back({std::get<0>(key), std::get<1>(key), name, arc_class, rc_table.slews[i],
                                      rc_table.loads[j], rc_table.values[i][j], device_table.values[i][j],
                                      plain_table.values[i][j], std::get<2>(key)});
        }
    }
    return points;
}

double part_of(const ShiftPoint& point, Part part) {
    return part == Part::wiring ? point.wiring() : point.junction();
}

std::size_t largest(const std::vector<ShiftPoint>& points, Part part) {
    if (points.empty())
        throw std::runtime_error("no shift to rank");
    std::size_t found = 0;
    for (std::size_t index = 1; index < points.size(); ++index)
        if (std::abs(part_of(points[index], part)) > std::abs(part_of(points[found], part)))
            found = index;
    return found;
}

std::vector<ClassSummary> summarise(const std::vector<ShiftPoint>& points) {
    std::vector<ClassSummary> summaries;
    for (const auto& name : liberty::arc_classes()) {
        std::vector<ShiftPoint> own;
        for (const auto& point : points)
            if (point.arc_class == name)
                own.push_back(point);
        if (own.empty())
            continue;
        ClassSummary summary;
        summary.arc_class = name;
        summary.count = own.size();
        std::vector<double> wiring, junction, wiring_pct, junction_pct;
        for (const auto& point : own) {
            wiring.push_back(point.wiring());
            junction.push_back(point.junction());
            if (!(point.rc > 0)) {
                ++summary.without_share;
                continue;
            }
            wiring_pct.push_back(100 * point.wiring() / point.rc);
            junction_pct.push_back(100 * point.junction() / point.rc);
        }
        summary.median_wiring = report::median(wiring);
        summary.median_junction = report::median(junction);
        if (wiring_pct.empty())
            throw std::runtime_error("no " + name + " figure of the RC view is positive, so no share can be given");
        summary.median_wiring_pct = report::median(wiring_pct);
        summary.median_junction_pct = report::median(junction_pct);
        summary.largest_wiring = own[largest(own, Part::wiring)];
        summary.largest_junction = own[largest(own, Part::junction)];
        summaries.push_back(summary);
    }
    return summaries;
}

}
