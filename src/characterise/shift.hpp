#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace threadpi::characterise {

// the junction part is the device view less the plain netlist, the capacitance part the capacitance
// view less the device view, and the resistance part the RC view less the capacitance view
enum class Part { junction, capacitance, resistance };

const std::vector<Part>& parts();
std::string part_name(Part part);

// one grid point of one table on the views of a cell, seconds
struct ShiftPoint {
    std::string related_pin, pin, table, arc_class;
    double slew = 0, load = 0;                   // seconds, farads
    double capacitance = 0, rc = 0;
    std::optional<double> device, plain;         // both or neither
    std::string timing_type = "combinational";
};

// nullopt where the views of the part were not run
std::optional<double> part_of(const ShiftPoint& point, Part part);
// the figure the part is added to: plain netlist, device view, capacitance view
std::optional<double> base_of(const ShiftPoint& point, Part part);

// every point of every table of the capacitance-view result against the other results at the same
// grid; device and plain are both given or both null. Throws naming the cell on a missing or extra arc
// or table, another grid, or a value that is not a finite number.
std::vector<ShiftPoint> shift_points(const std::string& cell, const nlohmann::json& capacitance,
                                     const nlohmann::json& rc, const nlohmann::json* device,
                                     const nlohmann::json* plain);

// the point with the largest part in magnitude, the first of equals; throws on none or a part not run
std::size_t largest(const std::vector<ShiftPoint>& points, Part part);

struct PartSummary {
    double median = 0;                           // seconds
    // of the figure the part adds to, over the points where that figure is positive: a slow input
    // into a light load can give a delay at or below zero, which has no share
    double median_pct = 0;
    std::size_t without_share = 0;
    ShiftPoint largest;
};

struct ClassSummary {
    std::string arc_class;
    std::size_t count = 0;
    std::map<Part, PartSummary> parts;           // the parts that were run
};

// per arc class, in the order of liberty::arc_classes
std::vector<ClassSummary> summarise(const std::vector<ShiftPoint>& points);

// VPWR and VGND are supply, VPB and VNB body, every other net signal
std::string net_group(const std::string& net);

// one net's resistors alone on the capacitance view, at the point of the largest resistance part
struct NetShare {
    std::string net;
    double restored = 0;                         // seconds
    double share = 0;                            // restored less the capacitance view
    double fraction = 0;                         // of the whole resistance part
};

NetShare net_share(const std::string& net, double restored, double reference, const ShiftPoint& point);

// sum of shares by group, seconds
std::map<std::string, double> group_sums(const std::vector<NetShare>& shares);

}
