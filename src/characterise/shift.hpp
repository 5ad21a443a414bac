#pragma once

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::characterise {

// one grid point of one table on the three netlists of a cell, seconds
struct ShiftPoint {
    std::string related_pin, pin, table, arc_class;
    double slew = 0, load = 0;                   // seconds, farads
    double rc = 0, device = 0, plain = 0;
    std::string timing_type = "combinational";

    double wiring() const { return rc - device; }
    double junction() const { return device - plain; }
};

// every point of every table of the RC-view result against the device-view and
// plain-netlist results at the same grid; throws naming the cell on a missing
// arc or table, another grid, or a value that is not a finite number
std::vector<ShiftPoint> shift_points(const std::string& cell, const nlohmann::json& rc, const nlohmann::json& device,
                                     const nlohmann::json& plain);

enum class Part { wiring, junction };

double part_of(const ShiftPoint& point, Part part);

// the point with the largest part in magnitude, the first of equals; throws on none
std::size_t largest(const std::vector<ShiftPoint>& points, Part part);

struct ClassSummary {
    std::string arc_class;
    std::size_t count = 0;
    double median_wiring = 0, median_junction = 0;              // seconds
    // of the RC-view figure, over the points where it is positive: a slow input
    // into a light load can give a delay at or below zero, which has no share
    std::size_t without_share = 0;
    double median_wiring_pct = 0, median_junction_pct = 0;
    ShiftPoint largest_wiring, largest_junction;
};

// per arc class, in the order of liberty::arc_classes
std::vector<ClassSummary> summarise(const std::vector<ShiftPoint>& points);

}
