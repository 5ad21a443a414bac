#include "app/registry.hpp"
#include "characterise/z_capacitance.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

struct Options {
    characterise::ZCapacitanceInputs inputs;
    std::string decks_list, output;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto& inputs = options->inputs;
    auto* command = app.add_subcommand("z-capacitance",
                                       "capacitance of a three-state output with the driver off, against a bias sweep");
    command->add_option("--cell", inputs.cell, "full cell name")->required();
    command->add_option("--netlist", inputs.netlist, "prepared rc view")->required();
    command->add_option("--kit-liberty", inputs.kit_liberty, "kit tt Liberty (header, pins and supplies)")->required();
    command->add_option("--template", inputs.deck_template, "disabled output deck template")->required();
    command->add_option("--cache", inputs.cache, "deck cache folder")->required();
    command->add_option("--decks", options->decks_list, "list of decks still to run")->required();
    command->add_option("--output", options->output, "capacitance result")->required();
    command->callback([options] {
        const auto& inputs = options->inputs;
        characterise::Outcome outcome;
        try {
            outcome = characterise::z_capacitance(inputs);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(inputs.cell + ": " + error.what());
        }
        finish_round(options->decks_list, outcome.pending, outcome.complete, inputs.cell);
        spice::write_text(options->output, outcome.cell.dump(1) + "\n");
        const auto& result = outcome.cell;
        const auto& check = result.at("check");
        std::cout << inputs.cell << ": " << result.at("pin").get<std::string>() << " "
                  << result.at("capacitance").get<double>() * 1e15 << " fF with "
                  << result.at("state").get<std::string>() << " on the " << result.at("edge").get<std::string>()
                  << " edge, " << check.at("integrated_capacitance").get<double>() * 1e15 << " fF from the sweep ("
                  << check.at("error_pct").get<double>() << "%, "
                  << (check.at("within").get<bool>() ? "within" : "outside") << " "
                  << check.at("bound_pct").get<double>() << "%)\n";
    });
}};

}

}
