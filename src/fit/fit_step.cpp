#include "fit/fit_step.hpp"

#include "fit/z_fit.hpp"
#include "liberty/library.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::fit {

namespace {

// the sweep of the semianalytical BSIM3v3 extraction's figures 2 and 3
constexpr double start_hz = 100e6, stop_hz = 40e9;
constexpr int points_per_decade = 20;
constexpr double recovery_limit = 0.01;

std::string join(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// an element as "Rg 80 Ohm" or "Lg 205 pH"
std::string display(const std::string& key, double value) {
    auto element = element_unit(key);
    return element.name + " " + spice::number(value * element.scale) + " " + element.unit;
}

}

TwoPortBench network_bench(const FitInputs& inputs, const netlist::Subcircuit& network) {
    if (network.ports.size() != 2)
        throw std::runtime_error(inputs.netlist + ": " + network.name + " is not a two-port (" +
                                 std::to_string(network.ports.size()) + " ports)");
    TwoPortBench bench;
    bench.title = network.name + ", the extrinsic network around a linear core";
    bench.port1 = network.ports[0];
    bench.port2 = network.ports[1];
    bench.nodes = {"port1", "port2"};
    for (const auto& [card, key] : std::vector<std::pair<std::string, std::string>>{
             {"rg", "rg_ohm"}, {"rd", "rd_ohm"}, {"ls", "ls_h"}, {"ld", "ld_h"}, {"lg", "lg_h"}}) {
        auto found = std::find_if(network.cards.begin(), network.cards.end(),
                                  [&](const netlist::Card& entry) { return spice::node_name(entry.name) == card; });
        if (found == network.cards.end())
            throw std::runtime_error(inputs.netlist + ": " + network.name + " has no element " + card);
        bench.expected[key] = netlist::parse_spice_number(found->value);
    }
    return bench;
}

TwoPortBench cell_bench(const FitInputs& inputs, const netlist::Subcircuit& cell, const std::string& models) {
    auto header = liberty::read_header(inputs.kit_liberty);
    auto kit = liberty::read_cell(inputs.kit_liberty, inputs.subcircuit);
    std::vector<std::string> input_pins, output_pins;
    for (const auto& pin : kit.pins)
        (pin.direction == "input" ? input_pins : output_pins).push_back(pin.name);
    if (input_pins.size() != 1 || output_pins.size() != 1)
        throw std::runtime_error(inputs.subcircuit + ": the two-port fit is built for one input and one output, not " +
                                 std::to_string(input_pins.size()) + " and " + std::to_string(output_pins.size()));

    TwoPortBench bench;
    bench.title = inputs.subcircuit + " " + input_pins[0] + " to " + output_pins[0] + " at its switching point";
    bench.port1 = input_pins[0];
    bench.port2 = output_pins[0];
    bench.temperature = header.temperature;
    bench.models = ".lib " + models + " " + inputs.corner;
    std::map<std::string, double> supply;
    std::string supplies;
    for (const auto& pg : kit.pg_pins) {
        supply[pg.name] = liberty::voltage_of(header, pg.voltage_name);
        supplies += "vsupply_" + spice::node_name(pg.name) + " supply_" + spice::node_name(pg.name) + " 0 dc " +
                    spice::number(supply[pg.name]) + "\n";
    }
    bench.supplies = supplies;
    std::vector<std::string> probe;
    for (const auto& port : cell.ports) {
        if (port == bench.port1) {
            bench.nodes.push_back("port1");
            probe.push_back("in_t");
        } else if (port == bench.port2) {
            bench.nodes.push_back("port2");
            probe.push_back("out_t");
        } else if (supply.count(port)) {
            bench.nodes.push_back("supply_" + spice::node_name(port));
            probe.push_back("supply_" + spice::node_name(port));
        } else {
            throw std::runtime_error(inputs.netlist + ": port " + port + " is neither a pin nor a supply of the kit cell");
        }
    }

    // a second copy of the cell gives the transfer curve, so the two-port's own ports stay held
    double half = header.voltage / 2;
    bench.transfer = "vsweep in_t 0 dc 0\nxt " + join(probe) + " " + cell.name;
    // the dc plot's vectors are gone once op runs, so the figures travel in variables
    bench.operating_point = "dc vsweep 0 " + spice::number(header.voltage) + " 0.5m\n" +
                            "meas dc switching when v(out_t)=" + spice::number(half) + "\n" +
                            "set input_volts = \"$&switching\"\n" + "alter @v1[dc] = $&switching\n" +
                            "alter @v2[dc] = " + spice::number(half) + "\n" + "op\nlet held = i(v2)\n" +
                            "set held_amperes = \"$&held\"";
    bench.bias_results = " input=$input_volts current=$held_amperes";
    return bench;
}

TwoPortBench net_bench(const FitInputs& inputs, const netlist::Subcircuit& net) {
    std::ifstream input(inputs.check);
    if (!input)
        throw std::runtime_error("cannot read " + inputs.check);
    auto check = json::parse(input);
    std::vector<std::pair<std::string, double>> loads;
    for (const auto& load : check.at("loads"))
        loads.emplace_back(load.at("pin").get<std::string>(), load.at("extracted_ohm").get<double>());

    TwoPortBench bench;
    bench.port1 = check.at("driver").get<std::string>();
    try {
        bench.port2 = far_load(loads);
    } catch (const std::exception& error) {
        throw std::runtime_error(inputs.check + ": " + error.what());
    }
    bench.title = net.name + " from " + bench.port1 + " to its far load " + bench.port2;
    int open = 0;
    for (const auto& port : net.ports)
        bench.nodes.push_back(port == bench.port1 ? "port1"
                              : port == bench.port2 ? "port2"
                                                    : "open_" + std::to_string(open++));
    if (std::count(bench.nodes.begin(), bench.nodes.end(), "port1") != 1 ||
        std::count(bench.nodes.begin(), bench.nodes.end(), "port2") != 1)
        throw std::runtime_error(inputs.netlist + ": " + net.name + " lacks the pins " + bench.port1 + " and " +
                                 bench.port2);
    return bench;
}

json fit_figures(const ExtrinsicFit& figures) {
    json result = {{"rd_ohm", figures.rd}, {"rg_ohm", figures.rg},       {"ls_h", figures.ls},
                   {"ld_h", figures.ld},   {"lg_h", figures.lg},         {"b_rad2_per_s2", figures.b},
                   {"ad", figures.ad},     {"ag", figures.ag},           {"es", figures.es},
                   {"ed", figures.ed},     {"eg", figures.eg},           {"fg", figures.fg},
                   {"condition", figures.condition}, {"frequencies", figures.frequencies}};
    result["largest_residual"] = largest_residual(figures);
    result["residual"] = json::array();
    for (double residual : figures.residual)
        result["residual"].push_back(residual);
    return result;
}

bool fit_two_port(const FitInputs& inputs) {
    if (inputs.kind != "network" && inputs.kind != "cell" && inputs.kind != "net")
        throw std::runtime_error("--kind is network, cell or net, not " + inputs.kind);
    auto subcircuit = netlist::read_subcircuit(inputs.netlist, inputs.subcircuit);

    std::string models;
    if (inputs.kind == "cell") {
        const char* root = std::getenv("PDK_ROOT");
        if (!root)
            throw std::runtime_error("PDK_ROOT is not set");
        models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    }
    TwoPortBench bench = inputs.kind == "network" ? network_bench(inputs, subcircuit)
                         : inputs.kind == "cell"  ? cell_bench(inputs, subcircuit, models)
                                                  : net_bench(inputs, subcircuit);

    auto netlist_path = fs::absolute(inputs.netlist).string();
    std::string head = (models.empty() ? "" : ".lib " + models + " " + inputs.corner + "\n") + ".include " +
                       netlist_path + "\n";
    auto stamp = spice::input_stamp(spice::resolved_inputs(head, "."), spice::ngspice_version());
    if (!stamp.empty() && stamp.back() == '\n')
        stamp.pop_back();
    std::map<std::string, std::string> fields = {
        {"title", bench.title},
        {"stamp", stamp},
        {"models", bench.models},
        {"netlist", netlist_path},
        {"temperature", spice::number(bench.temperature)},
        {"options", "reltol=1e-6"},
        {"supplies", bench.supplies},
        {"bias", "0"},
        {"nodes", join(bench.nodes)},
        {"subcircuit", subcircuit.name},
        {"transfer", bench.transfer},
        {"operating_point", bench.operating_point},
        {"bias_results", bench.bias_results},
        {"points_per_decade", std::to_string(points_per_decade)},
        {"start", spice::number(start_hz)},
        {"stop", spice::number(stop_hz)},
    };
    auto text = spice::fill_template(spice::read_text(inputs.template_path), fields);
    spice::check_loop_rules(text);

    // one deck, run by make when the cache lacks it
    auto key = spice::cache_key(text);
    fs::path cache(inputs.cache);
    fs::create_directories(cache);
    auto output = cache / (key + ".out");
    {
        std::ofstream list(inputs.decks);
        if (!fs::exists(output) && !fs::exists(cache / (key + ".err")))
            list << key << "\n";
        if (!list)
            throw std::runtime_error("cannot write " + inputs.decks);
    }
    if (fs::exists(cache / (key + ".err")))
        throw std::runtime_error(inputs.name + ": ngspice failed on deck " + (cache / (key + ".sp")).string());
    if (!fs::exists(output)) {
        spice::write_text((cache / (key + ".sp")).string(), text);
        std::cout << inputs.name + ": two-port sweep to run\n";
        return false;
    }

    json result;
    result["two_port"] = inputs.name;
    result["kind"] = inputs.kind;
    result["netlist"] = inputs.netlist;
    result["port1"] = bench.port1;
    result["port2"] = bench.port2;
    result["deck"] = (cache / (key + ".sp")).string();
    result["start_hz"] = start_hz;
    result["stop_hz"] = stop_hz;

    auto run_output = spice::read_text(output.string());
    auto sweep = spice::parse_results(run_output, {{"sweep"}},
                                      inputs.kind == "cell" ? std::vector<std::string>{"points", "input", "current"}
                                                            : std::vector<std::string>{"points"});
    if (inputs.kind == "cell") {
        result["bias_input_v"] = sweep[0].values.at("input");
        result["held_output_current_a"] = sweep[0].values.at("current");
    }

    auto points = two_port_parameters(read_wrdata((cache / (key + ".port1.wrdata")).string()),
                                      read_wrdata((cache / (key + ".port2.wrdata")).string()));
    if (static_cast<double>(points.size()) != sweep[0].values.at("points"))
        throw std::runtime_error(inputs.name + ": the sweep files hold " + std::to_string(points.size()) +
                                 " frequencies, ngspice reported " + spice::number(sweep[0].values.at("points")));
    try {
        result["fit"] = fit_figures(fit_extrinsic(points));
    } catch (const std::exception& error) {
        if (inputs.kind == "network")
            throw std::runtime_error(inputs.name + ": " + error.what());
        result["failure"] = error.what();
    }

    // the proof: every element of the network within 1%
    bool missed = false;
    if (inputs.kind == "network") {
        for (const auto& [key_name, expected] : bench.expected.items()) {
            double recovered = result["fit"].at(key_name).get<double>();
            double share = recovered / expected.get<double>() - 1;
            bool within = recovered_within(recovered, expected.get<double>(), recovery_limit);
            result["recovered"][key_name] = {{"expected", expected}, {"recovered", recovered},
                                             {"error_pct", 100 * share}, {"within", within}};
            auto shown = display(key_name, expected.get<double>());
            std::cout << inputs.name << ": " << display(key_name, recovered) << " against "
                      << shown.substr(shown.find(' ') + 1) << ", error " << spice::number(100 * share) << "%"
                      << (within ? "" : ", misses the 1% bound") << "\n";
            missed = missed || !within;
        }
    }
    if (missed)
        throw std::runtime_error(inputs.name + ": an element of the network is not recovered within 1%");
    spice::write_text(inputs.output, result.dump(1) + "\n");
    if (result.contains("failure"))
        std::cout << inputs.name << ": fit failed: " << result["failure"].get<std::string>() << "\n";
    return true;
}

}
