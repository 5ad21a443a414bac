#include "characterise/disable_check.hpp"

#include "liberty/table.hpp"
#include "reduce/cases.hpp"
#include "report/format.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::characterise {

namespace {

double rounded(double value) {
    return std::stod(report::short_number(value));
}

const json& disable_arc(const json& result, const std::string& source) {
    for (const auto& arc : result.at("arcs"))
        if (arc.at("timing_type") == "three_state_disable")
            return arc;
    throw std::runtime_error(source + " has no three_state_disable arc");
}

liberty::Table table_at(const json& table) {
    return {table.at("index_1").get<std::vector<double>>(), table.at("index_2").get<std::vector<double>>(),
            table.at("values").get<std::vector<std::vector<double>>>()};
}

}

std::vector<double> draw_slews(std::uint64_t seed, int count, double low, double high,
                               const std::vector<double>& grid, double share) {
    if (count < 1 || !(low > 0) || !(high > low) || !(share >= 0))
        throw std::runtime_error("slew draw: needs a count and a rising positive range");
    reduce::LogUniform draw(seed);
    constexpr int attempts = 1000;
    std::vector<double> slews;
    for (int attempt = 0; static_cast<int>(slews.size()) < count; ++attempt) {
        if (attempt == attempts)
            throw std::runtime_error("slew draw: " + std::to_string(slews.size()) + " slews off the grid in " +
                                     std::to_string(attempts) + " draws");
        double slew = rounded(draw(low, high));
        if (reduce::near_grid(slew, grid, share) || reduce::near_grid(slew, slews, share))
            continue;
        slews.push_back(slew);
    }
    std::sort(slews.begin(), slews.end());
    return slews;
}

std::vector<double> parse_slews(const std::string& text, const std::string& source) {
    std::istringstream lines(text);
    std::string line;
    std::vector<double> slews;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream words(line);
        double slew = 0;
        std::string rest;
        if (!(words >> slew) || (words >> rest) || !(slew > 0) || !std::isfinite(slew))
            throw std::runtime_error(source + " line " + std::to_string(number) + ": \"" + line +
                                     "\" is not one positive slew in ns");
        slews.push_back(slew * 1e-9);
    }
    if (slews.empty())
        throw std::runtime_error(source + " holds no slews");
    return slews;
}

std::string slews_text(const std::vector<double>& slews, const std::vector<std::string>& heading) {
    std::ostringstream text;
    for (const auto& line : heading)
        text << "# " << line << "\n";
    text << "# slew_ns\n";
    for (double slew : slews)
        text << report::short_number(slew * 1e9) << "\n";
    return text.str();
}

double DisablePoint::bound() const {
    return std::max(disable_bound_share * std::abs(direct), disable_bound_floor);
}

bool DisablePoint::within() const {
    return std::abs(error()) <= bound();
}

std::size_t worst_point(const std::vector<DisablePoint>& points) {
    if (points.empty())
        throw std::runtime_error("no disable points to judge");
    std::size_t found = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
        if (std::abs(points[i].error()) / points[i].bound() > std::abs(points[found].error()) / points[found].bound())
            found = i;
    return found;
}

DisableOutcome disable_check(const DisableInputs& inputs) {
    auto result = spice::read_json(inputs.result);
    const auto& arc = disable_arc(result, inputs.result);
    auto slews = parse_slews(spice::read_text(inputs.cases), inputs.cases);
    auto related = arc.at("related_pin").get<std::string>(), pin = arc.at("pin").get<std::string>();

    // every slew the characterisation ran: the grid and its interval centres
    auto grid = arc.at("tables").at("cell_rise").at("index_1").get<std::vector<double>>();
    std::vector<double> ran = grid;
    for (std::size_t i = 0; i + 1 < grid.size(); ++i)
        ran.push_back((grid[i] + grid[i + 1]) / 2);
    for (double slew : slews)
        if (reduce::near_grid(slew, ran, 1e-6))
            throw std::runtime_error(inputs.cases + ": slew " + report::short_number(slew * 1e9) +
                                     " ns was run by the characterisation, so it is not unseen");

    DisableOutcome outcome;
    outcome.complete = true;
    double load = arc.at("tables").at("cell_rise").at("index_2").at(0).get<double>();
    double pin_capacitance = arc.at("pin_capacitance").get<double>();
    for (bool rising : {true, false}) {
        std::string word = rising ? "rise" : "fall";
        auto run = inputs.run;
        run.fixed_grid.clear();
        run.fixed_grid[{related, pin, "three_state_disable"}] = Grid{slews, {load}, pin_capacitance};
        run.probe = Inputs::Probe{related, pin, rising, "three_state_disable"};
        auto direct = characterise_cell(run);
        outcome.pending.insert(outcome.pending.end(), direct.pending.begin(), direct.pending.end());
        if (!direct.complete) {
            outcome.complete = false;
            continue;
        }
        for (const auto& key : direct.cell.at("decks"))
            outcome.decks.push_back(key.get<std::string>());
        if (!direct.cell.at("left_out").empty())
            throw std::runtime_error(inputs.run.cell + ": the direct disable runs failed: " +
                                     direct.cell.at("left_out").at(0).at("reason").get<std::string>());
        auto written = table_at(arc.at("tables").at("cell_" + word));
        auto measured = table_at(disable_arc(direct.cell, "the direct runs").at("tables").at("cell_" + word));
        for (double slew : slews) {
            auto row = std::find_if(measured.index_1.begin(), measured.index_1.end(),
                                    [&](double ran_slew) { return std::abs(ran_slew - slew) <= 1e-9 * slew; });
            if (row == measured.index_1.end())
                throw std::runtime_error(inputs.run.cell + ": the direct disable runs lack slew " +
                                         report::short_number(slew * 1e9) + " ns");
            outcome.points.push_back({word, slew, liberty::bilinear(written, slew, load),
                                      measured.values.at(row - measured.index_1.begin()).at(0)});
        }
    }
    return outcome;
}

json points_json(const std::vector<DisablePoint>& points) {
    json list = json::array();
    for (const auto& point : points)
        list.push_back({{"edge", point.edge}, {"slew", point.slew}, {"written", point.written}, {"direct", point.direct}});
    return list;
}

std::vector<DisablePoint> points_from(const json& points, const std::string& source) {
    std::vector<DisablePoint> found;
    try {
        for (const auto& point : points) {
            DisablePoint read{point.at("edge").get<std::string>(), point.at("slew").get<double>(),
                              point.at("written").get<double>(), point.at("direct").get<double>()};
            if (read.edge != "rise" && read.edge != "fall")
                throw std::runtime_error("edge \"" + read.edge + "\" is neither rise nor fall");
            for (double value : {read.slew, read.written, read.direct})
                if (!std::isfinite(value))
                    throw std::runtime_error("a figure is not a finite number");
            found.push_back(read);
        }
    } catch (const std::exception& error) {
        throw std::runtime_error(source + ": " + error.what());
    }
    if (found.empty())
        throw std::runtime_error(source + " holds no disable points");
    return found;
}

json verdict_json(const std::vector<DisablePoint>& points) {
    const auto& worst = points.at(worst_point(points));
    return {{"within", worst.within()},
            {"worst", {{"edge", worst.edge}, {"slew", worst.slew}, {"written", worst.written},
                       {"direct", worst.direct}, {"bound", worst.bound()}}}};
}

std::string disable_miss(const json& cell, const std::map<std::string, json>& checks) {
    auto name = cell.at("cell").get<std::string>();
    bool disables = false;
    for (const auto& arc : cell.at("arcs"))
        disables = disables || arc.at("timing_type") == "three_state_disable";
    if (!disables)
        return "";
    auto found = checks.find(name);
    if (found == checks.end())
        throw std::runtime_error(name + ": a three_state_disable arc without its disable check");
    std::string what = name + " disable check";
    if (!found->second.contains("points") || !found->second.contains("within") ||
        !found->second.at("within").is_boolean())
        throw std::runtime_error(what + " has no points or no verdict");
    auto points = points_from(found->second.at("points"), what);
    const auto& worst = points.at(worst_point(points));
    if (found->second.at("within").get<bool>() != worst.within())
        throw std::runtime_error(what + ": the verdict disagrees with its points");
    if (worst.within())
        return "";
    return "three_state_disable misses its direct run at an unseen slew: " +
           std::string(worst.edge == "rise" ? "0 to Z" : "1 to Z") + " at " + report::fixed(worst.slew * 1e9, 4) +
           " ns, " + report::fixed(worst.written * 1e12, 2) + " ps written against " +
           report::fixed(worst.direct * 1e12, 2) + " ps, " + report::signed_fixed(worst.error() * 1e12, 2) +
           " ps against a bound of " + report::fixed(worst.bound() * 1e12, 2) + " ps";
}

}
