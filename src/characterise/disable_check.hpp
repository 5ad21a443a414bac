#pragma once

#include "characterise/characterise.hpp"

#include <nlohmann/json.hpp>

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace threadpi::characterise {

// bound of a disable point against its direct run: the larger of a share and a floor
constexpr double disable_bound_share = 0.05;
constexpr double disable_bound_floor = 2e-12;

// log-uniform slews, seconds, each further than share from every value of grid
std::vector<double> draw_slews(std::uint64_t seed, int count, double low, double high,
                               const std::vector<double>& grid, double share);

// one slew, ns, a line after # comments; throws naming the file and line
std::vector<double> parse_slews(const std::string& text, const std::string& source);
std::string slews_text(const std::vector<double>& slews, const std::vector<std::string>& heading);

struct DisablePoint {
    std::string edge;                            // rise (0 to Z) or fall (1 to Z)
    double slew = 0, written = 0, direct = 0;    // seconds

    double error() const { return written - direct; }
    double bound() const;
    bool within() const;
};

// the point of largest error over its bound, the first of equals; throws on none
std::size_t worst_point(const std::vector<DisablePoint>& points);

struct DisableInputs {
    Inputs run;                                  // cell, netlist, templates, cache of the characterisation
    std::string result, cases;
};

struct DisableOutcome {
    bool complete = false;
    std::vector<std::string> pending;
    std::vector<DisablePoint> points;
    std::vector<std::string> decks;              // the direct runs' decks
};

// the written disable tables of a result against direct runs of the same
// definition at the listed slews; fails on a listed slew that the
// characterisation ran, since it is then not unseen
DisableOutcome disable_check(const DisableInputs& inputs);

nlohmann::json points_json(const std::vector<DisablePoint>& points);

// the check's verdict, the worst point and its figures, for the result
nlohmann::json verdict_json(const std::vector<DisablePoint>& points);

// the reason to leave a cell out when its disable check (keyed by cell) missed,
// else empty; a cell with a disable arc and no check, or a check whose verdict
// its points contradict, throws
std::string disable_miss(const nlohmann::json& cell, const std::map<std::string, nlohmann::json>& checks);
std::vector<DisablePoint> points_from(const nlohmann::json& points, const std::string& source);

}
