#include "app/registry.hpp"
#include "reduce/reduction.hpp"

#include <cstdlib>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

Registration registration{[](CLI::App& app) {
    auto inputs = std::make_shared<reduce::Inputs>();
    auto drivers = std::make_shared<std::vector<std::string>>();
    auto* command = app.add_subcommand("reduce", "pi model and load poles of one net, proven at unseen points");
    command->add_option("--net", inputs->net, "net name")->required();
    command->add_option("--netlist", inputs->netlist, "extracted net")->required();
    command->add_option("--check", inputs->check, "check-net result (driver pin, extracted capacitance)")->required();
    command->add_option("--cases", inputs->cases, "unseen points")->required();
    command->add_option("--kit-liberty", inputs->kit_liberty, "kit tt Liberty (header, driver pins, grids)")->required();
    command->add_option("--driver", *drivers, "driver cell and its RC view, as CELL=VIEW")->required();
    command->add_option("--proof-template", inputs->proof_template, "proof deck template")->required();
    command->add_option("--admittance-template", inputs->admittance_template, "admittance sweep template")->required();
    command->add_option("--pole-template", inputs->pole_template, "pole stage template")->required();
    command->add_option("--cache", inputs->cache, "deck cache folder")->required();
    command->add_option("--decks", inputs->decks, "list of decks still to run")->required();
    command->add_option("--pending", inputs->pending, "open-items list")->required();
    command->add_option("--output", inputs->output, "reduction result")->required();
    command->callback([inputs, drivers] {
        inputs->drivers = cell_views(*drivers);
        try {
            if (!reduce::reduce_net(*inputs))
                std::exit(3);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(inputs->net + ": " + error.what());
        }
    });
}};

}

}
