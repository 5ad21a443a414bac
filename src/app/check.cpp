#include "app/registry.hpp"
#include "extract/check_step.hpp"

#include <cstdlib>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

Registration registration{[](CLI::App& app) {
    auto inputs = std::make_shared<extract::CellCheckInputs>();
    auto* command = app.add_subcommand("check", "wiring capacitance and resistance of every net of one cell");
    command->add_option("--cell", inputs->cell, "full cell name")->required();
    command->add_option("--netlist", inputs->netlist, "prepared rc view")->required();
    command->add_option("--library-view", inputs->library_view, "prepared capacitance view, the library view")
        ->required();
    command->add_option("--devices", inputs->devices, "prepared device view")->required();
    command->add_option("--ext", inputs->ext, "magic's .ext of the cell, as extracted")->required();
    command->add_option("--kit", inputs->kit, "kit spice netlist")->required();
    command->add_option("--kit-liberty", inputs->kit_liberty, "kit tt Liberty (pins and supplies)")->required();
    command->add_option("--capacitance-template", inputs->capacitance_template, "pin capacitance deck")->required();
    command->add_option("--resistance-template", inputs->resistance_template, "wiring resistance deck")->required();
    command->add_option("--probe-views", inputs->probe_views, "rc and plain views with every net a port, to write")
        ->required();
    command->add_option("--cache", inputs->cache, "deck cache folder")->required();
    command->add_option("--decks", inputs->decks, "list of decks still to run")->required();
    command->add_option("--output", inputs->output, "check result")->required();
    command->callback([inputs] {
        try {
            if (!extract::check_cell(*inputs))
                std::exit(3);
        } catch (const std::runtime_error& error) {
            std::string message = error.what();
            if (message.rfind(inputs->cell + ": ", 0) == 0)
                throw;
            throw std::runtime_error(inputs->cell + ": " + message);
        }
    });
}};

}

}
