#include "app/registry.hpp"
#include "extract/drawn.hpp"
#include "extract/ext_file.hpp"
#include "netlist/spice_netlist.hpp"
#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <fstream>
#include <iostream>
#include <memory>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::app {

namespace {

constexpr double hand_bound_pct = 5;
constexpr double extraction_share = 1e-3;

struct Options {
    std::string net, netlist, ext, geometry, technology, output;
};

void check_net(const Options& options) {
    auto netlist = netlist::read_spice_file(options.netlist);
    netlist::Subcircuit subcircuit;
    try {
        subcircuit = netlist::find_subcircuit(netlist, options.net);
    } catch (const std::exception& error) {
        throw std::runtime_error(options.netlist + ": " + error.what());
    }
    auto drawn = extract::drawn_net(subcircuit, extract::read_geometry(options.geometry),
                                    extract::read_technology(options.technology));

    // every node of the .ext is this one net
    double extracted = 0;
    for (const auto& [name, value] : extract::read_ext_capacitance(options.ext).nets)
        extracted += value;
    auto against_ext = extract::check_against_ext({{options.net, drawn.capacitance}},
                                                  {"", {{options.net, extracted}}}, extraction_share);

    double capacitance_difference = extract::difference_pct(drawn.capacitance, drawn.hand_capacitance);
    bool capacitance_within = std::abs(capacitance_difference) <= hand_bound_pct && against_ext.at(0).within;
    bool within = capacitance_within && extract::enough_sections(drawn);
    json result{{"net", options.net}, {"netlist", options.netlist}, {"driver", drawn.driver},
                {"sections", drawn.sections}, {"sections_least", drawn.least_sections},
                {"bound_pct", hand_bound_pct}};
    result["capacitance"] = {{"extracted_ff", drawn.capacitance * 1e15},
                             {"hand_ff", drawn.hand_capacitance * 1e15},
                             {"difference_pct", capacitance_difference},
                             {"magic_ff", extracted * 1e15},
                             {"within", capacitance_within}};
    result["loads"] = json::array();
    for (const auto& load : drawn.loads) {
        double difference = extract::difference_pct(load.extracted, load.hand);
        bool load_within = std::abs(difference) <= hand_bound_pct;
        within = within && load_within;
        result["loads"].push_back({{"pin", load.pin},
                                   {"extracted_ohm", load.extracted},
                                   {"hand_ohm", load.hand},
                                   {"difference_pct", difference},
                                   {"within", load_within}});
    }
    result["within"] = within;

    spice::write_text(options.output, result.dump(1) + "\n");
    std::cout << options.net << ": " << drawn.sections << " sections against at least " << drawn.least_sections
              << ", " << drawn.capacitance * 1e15 << " fF against " << drawn.hand_capacitance * 1e15 << " fF by hand\n";
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("check-net", "resistance and capacitance of a drawn net against a hand calculation");
    command->add_option("--net", options->net, "net name")->required();
    command->add_option("--netlist", options->netlist, "netlist written by magic")->required();
    command->add_option("--ext", options->ext, "magic's .ext of the net, as extracted")->required();
    command->add_option("--geometry", options->geometry, "wires, vias and pins as drawn")->required();
    command->add_option("--technology", options->technology, "magic technology file")->required();
    command->add_option("--output", options->output, "check result")->required();
    command->callback([options] {
        try {
            check_net(*options);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(options->net + ": " + error.what());
        }
    });
}};

}

}
