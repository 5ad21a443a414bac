#include "liberty/output_capacitance.hpp"

#include "report/format.hpp"

#include <cmath>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::liberty {

namespace {

double finite_figure(const json& object, const std::string& key, const std::string& what) {
    if (!object.contains(key) || !object.at(key).is_number())
        throw std::runtime_error(what + " has no figure " + key);
    double value = object.at(key).get<double>();
    if (!std::isfinite(value))
        throw std::runtime_error(what + " " + key + " is not a finite number");
    return value;
}

}

std::string apply_output_capacitance(json& cell, const std::map<std::string, json>& results) {
    auto name = cell.at("cell").get<std::string>();
    std::string reason;
    for (auto& pin : cell.at("pins")) {
        if (pin.value("direction", "") != "output" || pin.value("three_state", "").empty())
            continue;
        auto pin_name = pin.at("name").get<std::string>();
        auto found = results.find(name);
        if (found == results.end())
            throw std::runtime_error(name + ": three-state output " + pin_name +
                                     " has no driver-off capacitance result");
        const auto& result = found->second;
        std::string what = name + " driver-off capacitance result";
        if (result.value("pin", "") != pin_name)
            throw std::runtime_error(what + " is of pin " + result.value("pin", std::string("none")) + ", not " +
                                     pin_name);
        double capacitance = finite_figure(result, "capacitance", what);
        if (!(capacitance > 0))
            throw std::runtime_error(what + " capacitance is not positive");
        if (!result.contains("check") || !result.at("check").is_object() ||
            !result.at("check").contains("within") || !result.at("check").at("within").is_boolean())
            throw std::runtime_error(what + " has no decided sweep check");
        const auto& check = result.at("check");
        double error = finite_figure(check, "error_pct", what + " check");
        double bound = finite_figure(check, "bound_pct", what + " check");
        if (check.at("within").get<bool>() != (std::abs(error) <= bound))
            throw std::runtime_error(what + ": the check's verdict disagrees with its error and bound");
        if (!check.at("within").get<bool>()) {
            reason = pin_name + " capacitance with the driver off, " + report::fixed(capacitance * 1e15, 3) +
                     " fF, misses the integrated small-signal sweep by " + report::signed_fixed(error, 2) +
                     "% against " + report::fixed(bound, 0) + "%";
            continue;
        }
        pin["capacitance"] = capacitance;
    }
    return reason;
}

}
