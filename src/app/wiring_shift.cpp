#include "app/registry.hpp"
#include "characterise/shift_step.hpp"
#include "spice/deck.hpp"

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

struct Options {
    characterise::ShiftInputs inputs;
    std::string decks_list;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto& inputs = options->inputs;
    auto* command = app.add_subcommand("wiring-shift",
                                       "junction, capacitance and resistance parts of the wiring shift of one cell");
    command->add_option("--cell", inputs.cell, "full cell name")->required();
    command->add_option("--capacitance", inputs.capacitance_result, "characterisation of the capacitance view")
        ->required();
    command->add_option("--rc", inputs.rc_result, "characterisation of the RC view at the written grid")->required();
    command->add_option("--device", inputs.device_result, "characterisation of the device view at the written grid");
    command->add_option("--plain", inputs.plain_result,
                        "characterisation of the kit's plain netlist at the written grid");
    command->add_option("--capacitance-view", inputs.capacitance_view, "capacitance view")->required();
    command->add_option("--rc-view", inputs.rc_view, "RC view")->required();
    command->add_option("--device-view", inputs.device_view, "device view");
    command->add_flag("--per-net", inputs.per_net,
                      "put each net's resistors back alone at the largest resistance part");
    command->add_option("--kit-liberty", inputs.run.kit_liberty, "kit tt Liberty (header and index values)")->required();
    command->add_option("--lef", inputs.run.lef, "kit LEF")->required();
    command->add_option("--template", inputs.run.deck_template, "delay deck template")->required();
    command->add_option("--enable-template", inputs.run.enable_template, "three-state enable deck template");
    command->add_option("--disable-template", inputs.run.disable_template, "three-state disable deck template");
    command->add_option("--cache", inputs.run.cache, "deck cache folder")->required();
    command->add_option("--restored", inputs.restored_folder, "folder of the views with one net's resistors")
        ->required();
    command->add_option("--decks", options->decks_list, "list of decks still to run")->required();
    command->add_option("--output", inputs.output, "wiring-shift result")->required();
    command->callback([options] {
        const auto& inputs = options->inputs;
        characterise::Outcome outcome;
        try {
            outcome = characterise::wiring_shift(inputs);
        } catch (const std::runtime_error& error) {
            std::string message = error.what();
            throw std::runtime_error(message.rfind(inputs.cell, 0) == 0 ? message : inputs.cell + ": " + message);
        }
        finish_round(options->decks_list, outcome.pending, outcome.complete, inputs.cell);
        spice::write_text(inputs.output, outcome.cell.dump(1) + "\n");
        const auto& top = outcome.cell.at("largest");
        std::cout << inputs.cell << ": largest resistance part " << top.at("resistance_ps").get<double>() << " ps in "
                  << top.at("table").get<std::string>() << "\n";
    });
}};

}

}
