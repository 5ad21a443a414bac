#include "app/registry.hpp"
#include "characterise/characterise.hpp"
#include "liberty/output_capacitance.hpp"
#include "spice/deck.hpp"

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

struct Options {
    characterise::Inputs inputs;
    std::string decks_list, output, grid_from;
    std::vector<std::string> pin_capacitances;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto& inputs = options->inputs;
    auto* command = app.add_subcommand("characterise", "delay and transition tables of one cell from ngspice");
    command->add_option("--cell", inputs.cell, "full cell name")->required();
    command->add_option("--kit-liberty", inputs.kit_liberty, "kit tt Liberty (header and index values)")->required();
    command->add_option("--lef", inputs.lef, "kit LEF (cell area)")->required();
    command->add_option("--netlist", inputs.netlist, "RC view, device view or plain netlist of the cell")->required();
    command->add_option("--template", inputs.deck_template, "delay deck template")->required();
    command->add_option("--enable-template", inputs.enable_template, "three-state enable deck template");
    command->add_option("--disable-template", inputs.disable_template, "three-state disable deck template");
    command->add_option("--cache", inputs.cache, "deck cache folder")->required();
    command->add_option("--grid-from", options->grid_from,
                        "a characterisation result whose written grid is run as it is, without refinement");
    command->add_option("--pin-capacitance", options->pin_capacitances,
                        "driver-off capacitance result of a three-state output, which its load index includes")
        ->allow_extra_args(false);
    command->add_option("--decks", options->decks_list, "list of decks still to run")->required();
    command->add_option("--output", options->output, "characterisation result")->required();
    command->callback([options] {
        auto& inputs = options->inputs;
        characterise::Outcome outcome;
        try {
            for (const auto& path : options->pin_capacitances) {
                auto result = spice::read_json(path);
                auto pin = result.value("pin", std::string());
                if (!inputs.pin_capacitance.emplace(pin, liberty::driver_off_capacitance(result, inputs.cell, pin))
                         .second)
                    throw std::runtime_error(path + ": a second capacitance of pin " + pin);
            }
            if (!options->grid_from.empty())
                inputs.fixed_grid = characterise::written_grid(spice::read_json(options->grid_from), options->grid_from);
            outcome = characterise::characterise_cell(inputs);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(inputs.cell + ": " + error.what());
        }

        finish_round(options->decks_list, outcome.pending, outcome.complete, inputs.cell);
        spice::write_text(options->output, outcome.cell.dump(1) + "\n");
        std::cout << inputs.cell << ": characterised, " << outcome.cell.at("arcs").size() << " arcs, "
                  << outcome.cell.at("left_out").size() << " left out\n";
    });
}};

}

}
