#include "app/registry.hpp"
#include "fit/two_port.hpp"
#include "fit/z_fit.hpp"
#include "liberty/library.hpp"
#include "netlist/spice_netlist.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::app {

namespace {

// the sweep of the semianalytical BSIM3v3 extraction's figures 2 and 3
constexpr double start_hz = 100e6, stop_hz = 40e9;
constexpr int points_per_decade = 20;
constexpr double recovery_limit = 0.01;
constexpr double linear_temperature = 25;

struct Options {
    std::string kind, name, netlist, subcircuit, kit_liberty, check, template_path, cache, decks_list, output,
        corner = "tt";
};

std::string join(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

// the fields that differ between a linear two-port and a cell at its switching point
struct Bench {
    std::string title, port1, port2, models = "* linear two-port, no device models", supplies = "* no supplies",
                                           transfer = "* no transfer curve",
                                           operating_point = "* linear two-port, biased at 0 V", bias_results;
    std::vector<std::string> nodes;
    double temperature = linear_temperature;
    json expected;                  // the proof network's own element values
};

Bench network_bench(const Options& options, const netlist::Subcircuit& network) {
    if (network.ports.size() != 2)
        throw std::runtime_error(options.netlist + ": " + network.name + " is not a two-port (" +
                                 std::to_string(network.ports.size()) + " ports)");
    Bench bench;
    bench.title = network.name + ", the extrinsic network around a linear core";
    bench.port1 = network.ports[0];
    bench.port2 = network.ports[1];
    bench.nodes = {"port1", "port2"};
    for (const auto& [card, key] : std::vector<std::pair<std::string, std::string>>{
             {"rg", "rg_ohm"}, {"rd", "rd_ohm"}, {"ls", "ls_h"}, {"ld", "ld_h"}, {"lg", "lg_h"}}) {
        auto found = std::find_if(network.cards.begin(), network.cards.end(),
                                  [&](const netlist::Card& entry) { return spice::node_name(entry.name) == card; });
        if (found == network.cards.end())
            throw std::runtime_error(options.netlist + ": " + network.name + " has no element " + card);
        bench.expected[key] = netlist::parse_spice_number(found->value);
    }
    return bench;
}

Bench cell_bench(const Options& options, const netlist::Subcircuit& cell, const std::string& models) {
    auto header = liberty::read_header(options.kit_liberty);
    auto kit = liberty::read_cell(options.kit_liberty, options.subcircuit);
    std::vector<std::string> inputs, outputs;
    for (const auto& pin : kit.pins)
        (pin.direction == "input" ? inputs : outputs).push_back(pin.name);
    if (inputs.size() != 1 || outputs.size() != 1)
        throw std::runtime_error(options.subcircuit + ": the two-port fit is built for one input and one output, not " +
                                 std::to_string(inputs.size()) + " and " + std::to_string(outputs.size()));

    Bench bench;
    bench.title = options.subcircuit + " " + inputs[0] + " to " + outputs[0] + " at its switching point";
    bench.port1 = inputs[0];
    bench.port2 = outputs[0];
    bench.temperature = header.temperature;
    bench.models = ".lib " + models + " " + options.corner;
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
            throw std::runtime_error(options.netlist + ": port " + port + " is neither a pin nor a supply of the kit cell");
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

// the net from its driver to the load of the largest DC resistance
Bench net_bench(const Options& options, const netlist::Subcircuit& net) {
    std::ifstream input(options.check);
    if (!input)
        throw std::runtime_error("cannot read " + options.check);
    auto check = json::parse(input);
    std::vector<std::pair<std::string, double>> loads;
    for (const auto& load : check.at("loads"))
        loads.emplace_back(load.at("pin").get<std::string>(), load.at("extracted_ohm").get<double>());

    Bench bench;
    bench.port1 = check.at("driver").get<std::string>();
    try {
        bench.port2 = fit::far_load(loads);
    } catch (const std::exception& error) {
        throw std::runtime_error(options.check + ": " + error.what());
    }
    bench.title = net.name + " from " + bench.port1 + " to its far load " + bench.port2;
    int open = 0;
    for (const auto& port : net.ports)
        bench.nodes.push_back(port == bench.port1 ? "port1"
                              : port == bench.port2 ? "port2"
                                                    : "open_" + std::to_string(open++));
    if (std::count(bench.nodes.begin(), bench.nodes.end(), "port1") != 1 ||
        std::count(bench.nodes.begin(), bench.nodes.end(), "port2") != 1)
        throw std::runtime_error(options.netlist + ": " + net.name + " lacks the pins " + bench.port1 + " and " +
                                 bench.port2);
    return bench;
}

// an element as "Rg 80 Ohm" or "Lg 205 pH"
std::string display(const std::string& key, double value) {
    auto element = fit::element_unit(key);
    return element.name + " " + spice::number(value * element.scale) + " " + element.unit;
}

json fit_figures(const fit::ExtrinsicFit& figures) {
    json result = {{"rd_ohm", figures.rd}, {"rg_ohm", figures.rg},       {"ls_h", figures.ls},
                   {"ld_h", figures.ld},   {"lg_h", figures.lg},         {"b_rad2_per_s2", figures.b},
                   {"ad", figures.ad},     {"ag", figures.ag},           {"es", figures.es},
                   {"ed", figures.ed},     {"eg", figures.eg},           {"fg", figures.fg},
                   {"condition", figures.condition}, {"frequencies", figures.frequencies}};
    result["largest_residual"] = fit::largest_residual(figures);
    result["residual"] = json::array();
    for (double residual : figures.residual)
        result["residual"].push_back(residual);
    return result;
}

void fit_two_port(const Options& options) {
    if (options.kind != "network" && options.kind != "cell" && options.kind != "net")
        throw std::runtime_error("--kind is network, cell or net, not " + options.kind);
    auto subcircuit = netlist::read_subcircuit(options.netlist, options.subcircuit);

    std::string models;
    if (options.kind == "cell") {
        const char* root = std::getenv("PDK_ROOT");
        if (!root)
            throw std::runtime_error("PDK_ROOT is not set");
        models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    }
    Bench bench = options.kind == "network" ? network_bench(options, subcircuit)
                  : options.kind == "cell"  ? cell_bench(options, subcircuit, models)
                                            : net_bench(options, subcircuit);

    auto netlist_path = fs::absolute(options.netlist).string();
    std::string head = (models.empty() ? "" : ".lib " + models + " " + options.corner + "\n") + ".include " +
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
    auto text = spice::fill_template(spice::read_text(options.template_path), fields);
    spice::check_loop_rules(text);

    // one deck, run by make when the cache lacks it
    auto key = spice::cache_key(text);
    fs::path cache(options.cache);
    fs::create_directories(cache);
    auto output = cache / (key + ".out");
    {
        std::ofstream list(options.decks_list);
        if (!fs::exists(output) && !fs::exists(cache / (key + ".err")))
            list << key << "\n";
        if (!list)
            throw std::runtime_error("cannot write " + options.decks_list);
    }
    if (fs::exists(cache / (key + ".err")))
        throw std::runtime_error(options.name + ": ngspice failed on deck " + (cache / (key + ".sp")).string());
    if (!fs::exists(output)) {
        spice::write_text((cache / (key + ".sp")).string(), text);
        std::cout << options.name + ": two-port sweep to run\n";
        std::exit(3);
    }

    json result;
    result["two_port"] = options.name;
    result["kind"] = options.kind;
    result["netlist"] = options.netlist;
    result["port1"] = bench.port1;
    result["port2"] = bench.port2;
    result["deck"] = (cache / (key + ".sp")).string();
    result["start_hz"] = start_hz;
    result["stop_hz"] = stop_hz;

    auto run_output = spice::read_text(output.string());
    auto sweep = spice::parse_results(run_output, {{"sweep"}},
                                      options.kind == "cell" ? std::vector<std::string>{"points", "input", "current"}
                                                             : std::vector<std::string>{"points"});
    if (options.kind == "cell") {
        result["bias_input_v"] = sweep[0].values.at("input");
        result["held_output_current_a"] = sweep[0].values.at("current");
    }

    auto points = fit::two_port_parameters(fit::read_wrdata((cache / (key + ".port1.wrdata")).string()),
                                           fit::read_wrdata((cache / (key + ".port2.wrdata")).string()));
    if (static_cast<double>(points.size()) != sweep[0].values.at("points"))
        throw std::runtime_error(options.name + ": the sweep files hold " + std::to_string(points.size()) +
                                 " frequencies, ngspice reported " + spice::number(sweep[0].values.at("points")));
    try {
        result["fit"] = fit_figures(fit::fit_extrinsic(points));
    } catch (const std::exception& error) {
        if (options.kind == "network")
            throw std::runtime_error(options.name + ": " + error.what());
        result["failure"] = error.what();
    }

    // the proof: every element of the network within 1%
    bool missed = false;
    if (options.kind == "network") {
        for (const auto& [key_name, expected] : bench.expected.items()) {
            double recovered = result["fit"].at(key_name).get<double>();
            double share = recovered / expected.get<double>() - 1;
            bool within = fit::recovered_within(recovered, expected.get<double>(), recovery_limit);
            result["recovered"][key_name] = {{"expected", expected}, {"recovered", recovered},
                                             {"error_pct", 100 * share}, {"within", within}};
            auto shown = display(key_name, expected.get<double>());
            std::cout << options.name << ": " << display(key_name, recovered) << " against "
                      << shown.substr(shown.find(' ') + 1) << ", error " << spice::number(100 * share) << "%"
                      << (within ? "" : ", misses the 1% bound") << "\n";
            missed = missed || !within;
        }
    }
    if (missed)
        throw std::runtime_error(options.name + ": an element of the network is not recovered within 1%");
    spice::write_text(options.output, result.dump(1) + "\n");
    if (result.contains("failure"))
        std::cout << options.name << ": fit failed: " << result["failure"].get<std::string>() << "\n";
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("fit", "ac sweep of one two-port and the least-squares fit of its Z parameters");
    command->add_option("--kind", options->kind, "network (the proof), cell or net")->required();
    command->add_option("--name", options->name, "name of the two-port in the results")->required();
    command->add_option("--netlist", options->netlist, "netlist holding the subcircuit")->required();
    command->add_option("--subcircuit", options->subcircuit, "subcircuit name")->required();
    command->add_option("--kit-liberty", options->kit_liberty, "kit Liberty (cells: pins, supplies, corner)");
    command->add_option("--check", options->check, "check-net result (nets: driver and loads)");
    command->add_option("--template", options->template_path, "two-port deck template")->required();
    command->add_option("--cache", options->cache, "deck cache folder")->required();
    command->add_option("--decks", options->decks_list, "list of decks still to run")->required();
    command->add_option("--output", options->output, "fit result to write")->required();
    command->callback([options] {
        if (options->kind == "cell" && options->kit_liberty.empty())
            throw std::runtime_error("a cell needs --kit-liberty");
        if (options->kind == "net" && options->check.empty())
            throw std::runtime_error("a net needs --check");
        fit_two_port(*options);
    });
}};

}

}
