#include "app/registry.hpp"
#include "reduce/ceff_step.hpp"

#include <cstdlib>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

Registration registration{[](CLI::App& app) {
    auto inputs = std::make_shared<reduce::CeffInputs>();
    auto drivers = std::make_shared<std::vector<std::string>>();
    auto* command = app.add_subcommand("ceff", "pi with load pins, fitted driver and Ceff of one net, proven at unseen points");
    command->add_option("--net", inputs->net, "net name")->required();
    command->add_option("--netlist", inputs->netlist, "extracted net")->required();
    command->add_option("--check", inputs->check, "check-net result (driver pin)")->required();
    command->add_option("--reduction", inputs->reduction, "reduce step result")->required();
    command->add_option("--liberty", inputs->liberty, "written Liberty")->required();
    command->add_option("--kit-liberty", inputs->kit_liberty, "kit tt Liberty (header)")->required();
    command->add_option("--loads", inputs->loads, "cell pins on the nets' load pins")->required();
    command->add_option("--driver", *drivers, "driver cell and its RC view, as CELL=VIEW")->required();
    command->add_option("--lumped-template", inputs->lumped_template, "cell into a lumped load template")->required();
    command->add_option("--charge-template", inputs->charge_template, "ramp into the pi template")->required();
    command->add_option("--cache", inputs->cache, "deck cache folder")->required();
    command->add_option("--decks", inputs->decks, "list of decks still to run")->required();
    command->add_option("--pending", inputs->pending, "open-items list")->required();
    command->add_option("--cell-set", inputs->cell_set, "the cell set built (ci or full), whose own rows count too");
    command->add_option("--output", inputs->output, "ceff result")->required();
    command->callback([inputs, drivers] {
        inputs->drivers = cell_views(*drivers);
        try {
            if (!reduce::ceff_net(*inputs))
                std::exit(3);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(inputs->net + ": " + error.what());
        }
    });
}};

}

}
