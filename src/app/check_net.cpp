#include "app/registry.hpp"
#include "extract/check_step.hpp"

#include <memory>
#include <stdexcept>

namespace threadpi::app {

namespace {

Registration registration{[](CLI::App& app) {
    auto inputs = std::make_shared<extract::NetCheckInputs>();
    auto* command = app.add_subcommand("check-net", "resistance and capacitance of a drawn net against a hand calculation");
    command->add_option("--net", inputs->net, "net name")->required();
    command->add_option("--netlist", inputs->netlist, "netlist written by magic")->required();
    command->add_option("--ext", inputs->ext, "magic's .ext of the net, as extracted")->required();
    command->add_option("--geometry", inputs->geometry, "wires, vias and pins as drawn")->required();
    command->add_option("--technology", inputs->technology, "magic technology file")->required();
    command->add_option("--output", inputs->output, "check result")->required();
    command->callback([inputs] {
        try {
            extract::check_net(*inputs);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(inputs->net + ": " + error.what());
        }
    });
}};

}

}
