#include "app/registry.hpp"
#include "fit/fit_step.hpp"

#include <cstdlib>
#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

Registration registration{[](CLI::App& app) {
    auto inputs = std::make_shared<fit::FitInputs>();
    auto* command = app.add_subcommand("fit", "ac sweep of one two-port and the least-squares fit of its Z parameters");
    command->add_option("--kind", inputs->kind, "network (the proof), cell or net")->required();
    command->add_option("--name", inputs->name, "name of the two-port in the results")->required();
    command->add_option("--netlist", inputs->netlist, "netlist holding the subcircuit")->required();
    command->add_option("--subcircuit", inputs->subcircuit, "subcircuit name")->required();
    command->add_option("--kit-liberty", inputs->kit_liberty, "kit Liberty (cells: pins, supplies, corner)");
    command->add_option("--check", inputs->check, "check-net result (nets: driver and loads)");
    command->add_option("--template", inputs->template_path, "two-port deck template")->required();
    command->add_option("--cache", inputs->cache, "deck cache folder")->required();
    command->add_option("--decks", inputs->decks, "list of decks still to run")->required();
    command->add_option("--output", inputs->output, "fit result to write")->required();
    command->callback([inputs] {
        if (inputs->kind == "cell" && inputs->kit_liberty.empty())
            throw std::runtime_error("a cell needs --kit-liberty");
        if (inputs->kind == "net" && inputs->check.empty())
            throw std::runtime_error("a net needs --check");
        if (!fit::fit_two_port(*inputs))
            std::exit(3);
    });
}};

}

}
