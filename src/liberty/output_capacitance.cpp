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

double driver_off_capacitance(const json& result, const std::string& cell, const std::string& pin) {
    std::string what = cell + " driver-off capacitance result";
    if (result.value("cell", "") != cell)
        throw std::runtime_error(what + " is of cell " + result.value("cell", std::string("none")));
    if (result.value("pin", "") != pin)
        throw std::runtime_error(what + " is of pin " + result.value("pin", std::string("none")) + ", not " + pin);
    double capacitance = finite_figure(result, "capacitance", what);
    if (!(capacitance > 0))
        throw std::runtime_error(what + " capacitance is not positive");
    return capacitance;
}

std::string apply_output_capacitance(json& cell, const std::map<std::string, json>& results) {
    auto name = cell.at("cell").get<std::string>();
    std::string reason;
    std::map<std::string, double> written;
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
        double capacitance = driver_off_capacitance(result, name, pin_name);
        if (!result.contains("check") || !result.at("check").is_object() ||
            !result.at("check").contains("within") || !result.at("check").at("within").is_boolean())
            throw std::runtime_error(what + " has no decided sweep check");
        const auto& check = result.at("check");
        double error = finite_figure(check, "error_pct", what + " check");
        double bound = finite_figure(check, "bound_pct", what + " check");
        if (check.at("within").get<bool>() != (std::abs(error) <= bound))
            throw std::runtime_error(what + ": the check's verdict disagrees with its error and bound");
        written[pin_name] = capacitance;
        if (!check.at("within").get<bool>()) {
            reason = pin_name + " capacitance with the driver off, " + report::fixed(capacitance * 1e15, 3) +
                     " fF, misses the integrated small-signal sweep by " + report::signed_fixed(error, 2) +
                     "% against " + report::fixed(bound, 0) + "%";
            continue;
        }
        pin["capacitance"] = capacitance;
    }

    // OpenSTA looks a table up at the net's whole capacitance, the pin's own included
    for (const auto& arc : cell.at("arcs")) {
        auto pin_name = arc.at("pin").get<std::string>();
        auto own = written.find(pin_name);
        std::string what = name + ": " + arc.at("related_pin").get<std::string>() + " to " + pin_name + " " +
                           arc.at("timing_type").get<std::string>();
        if (own == written.end()) {
            if (arc.contains("pin_capacitance") && finite_figure(arc, "pin_capacitance", what) != 0)
                throw std::runtime_error(what + " was characterised with a capacitance of its pin, which is not "
                                                "written");
            continue;
        }
        double indexed = finite_figure(arc, "pin_capacitance", what);
        if (std::abs(indexed - own->second) > 1e-9 * own->second)
            throw std::runtime_error(what + " was characterised with " + report::fixed(indexed * 1e15, 3) +
                                     " fF of its pin in the load index, against " +
                                     report::fixed(own->second * 1e15, 3) + " fF written");
    }
    return reason;
}

}
