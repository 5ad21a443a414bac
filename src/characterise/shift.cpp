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

// the same table of another view, on the same grid
const Table& same_grid(const std::string& cell, const Arcs& arcs, const Key& key, const char* name,
                       const Table& reference, const std::string& view) {
    auto arc = arcs.find(key);
    if (arc == arcs.end())
        throw std::runtime_error(cell + ": " + key_name(key) + " is missing from the " + view + " result");
    auto table = arc->second.find(name);
    if (table == arc->second.end())
        throw std::runtime_error(cell + ": " + name + " of " + key_name(key) + " is missing from the " + view +
                                 " result");
    if (table->second.slews != reference.slews || table->second.loads != reference.loads)
        throw std::runtime_error(cell + ": " + name + " of " + key_name(key) + " lies on another grid in the " + view +
                                 " result");
    return table->second;
}

// an arc that the capacitance view lacks was run on another grid source
void no_extra_arcs(const std::string& cell, const Arcs& arcs, const Arcs& reference, const std::string& view) {
    for (const auto& [key, tables] : arcs)
        if (!reference.count(key))
            throw std::runtime_error(cell + ": the " + view + " result holds " + key_name(key) +
                                     ", which the capacitance view result lacks");
}

}

const std::vector<Part>& parts() {
    static const std::vector<Part> all{Part::junction, Part::capacitance, Part::resistance};
    return all;
}

std::string part_name(Part part) {
    switch (part) {
    case Part::junction:
        return "junction";
    case Part::capacitance:
        return "capacitance";
    case Part::resistance:
        return "resistance";
    }
    throw std::logic_error("unknown part");
}

std::vector<ShiftPoint> shift_points(const std::string& cell, const json& capacitance, const json& rc,
                                     const json* device, const json* plain) {
    if ((device == nullptr) != (plain == nullptr))
        throw std::runtime_error(cell + ": the " + (device ? "device view" : "plain netlist") +
                                 " result is given without the " + (device ? "plain netlist" : "device view") +
                                 " result, and the junction and capacitance parts need both");
    auto capacitance_arcs = arcs_of(cell, "capacitance view", capacitance);
    auto rc_arcs = arcs_of(cell, "RC view", rc);
    no_extra_arcs(cell, rc_arcs, capacitance_arcs, "RC view");
    std::optional<Arcs> device_arcs, plain_arcs;
    if (device) {
        device_arcs = arcs_of(cell, "device view", *device);
        plain_arcs = arcs_of(cell, "plain netlist", *plain);
        no_extra_arcs(cell, *device_arcs, capacitance_arcs, "device view");
        no_extra_arcs(cell, *plain_arcs, capacitance_arcs, "plain netlist");
    }

    std::vector<ShiftPoint> points;
    for (const auto& [key, tables] : capacitance_arcs)
        for (const char* name : table_names) {
            auto found = tables.find(name);
            if (found == tables.end())
                continue;
            const auto& base = found->second;
            const auto& rc_table = same_grid(cell, rc_arcs, key, name, base, "RC view");
            const Table* device_table = nullptr;
            const Table* plain_table = nullptr;
            if (device_arcs) {
                device_table = &same_grid(cell, *device_arcs, key, name, base, "device view");
                plain_table = &same_grid(cell, *plain_arcs, key, name, base, "plain netlist");
            }

            auto arc_class = liberty::arc_class(name, std::get<2>(key));
            for (std::size_t i = 0; i < base.slews.size(); ++i)
                for (std::size_t j = 0; j < base.loads.size(); ++j) {
                    ShiftPoint point{std::get<0>(key), std::get<1>(key), name, arc_class, base.slews[i],
                                     base.loads[j], base.values[i][j], rc_table.values[i][j], std::nullopt,
                                     std::nullopt, std::get<2>(key)};
                    if (device_table) {
                        point.device = device_table->values[i][j];
                        point.plain = plain_table->values[i][j];
                    }
                    points.push_back(point);
                }
        }
    return points;
}

std::optional<double> part_of(const ShiftPoint& point, Part part) {
    switch (part) {
    case Part::junction:
        if (point.device && point.plain)
            return *point.device - *point.plain;
        return std::nullopt;
    case Part::capacitance:
        if (point.device)
            return point.capacitance - *point.device;
        return std::nullopt;
    case Part::resistance:
        return point.rc - point.capacitance;
    }
    throw std::logic_error("unknown part");
}

std::optional<double> base_of(const ShiftPoint& point, Part part) {
    switch (part) {
    case Part::junction:
        return point.plain;
    case Part::capacitance:
        return point.device;
    case Part::resistance:
        return point.capacitance;
    }
    throw std::logic_error("unknown part");
}

std::size_t largest(const std::vector<ShiftPoint>& points, Part part) {
    if (points.empty())
        throw std::runtime_error("no " + part_name(part) + " part to rank");
    auto size = [&](const ShiftPoint& point) {
        auto value = part_of(point, part);
        if (!value)
            throw std::runtime_error("the " + part_name(part) + " part was not run");
        return std::abs(*value);
    };
    std::size_t found = 0;
    double greatest = size(points[0]);
    for (std::size_t index = 1; index < points.size(); ++index)
        if (size(points[index]) > greatest) {
            found = index;
            greatest = size(points[index]);
        }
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
        for (auto part : parts()) {
            if (!part_of(own.front(), part))
                continue;
            PartSummary each;
            std::vector<double> values, shares;
            for (const auto& point : own) {
                values.push_back(*part_of(point, part));
                double base = *base_of(point, part);
                if (!(base > 0)) {
                    ++each.without_share;
                    continue;
                }
                shares.push_back(100 * values.back() / base);
            }
            if (shares.empty())
                throw std::runtime_error("no " + name + " figure under the " + part_name(part) +
                                         " part is positive, so no share can be given");
            each.median = report::median(values);
            each.median_pct = report::median(shares);
            each.largest = own[largest(own, part)];
            summary.parts[part] = each;
        }
        summaries.push_back(summary);
    }
    return summaries;
}

std::string net_group(const std::string& net) {
    if (net == "VPWR" || net == "VGND")
        return "supply";
    if (net == "VPB" || net == "VNB")
        return "body";
    return "signal";
}

NetShare net_share(const std::string& net, double restored, double reference, const ShiftPoint& point) {
    double whole = *part_of(point, Part::resistance);
    if (!(std::abs(whole) > 0))
        throw std::runtime_error("no resistance part at the point to share out");
    double share = restored - reference;
    return {net, restored, share, share / whole};
}

std::map<std::string, double> group_sums(const std::vector<NetShare>& shares) {
    std::map<std::string, double> sums{{"supply", 0.0}, {"body", 0.0}, {"signal", 0.0}};
    for (const auto& share : shares)
        sums[net_group(share.net)] += share.share;
    return sums;
}

}
