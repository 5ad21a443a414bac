#include "app/registry.hpp"
#include "report/three_state.hpp"
#include "spice/deck.hpp"

#include <memory>

namespace threadpi::app {

namespace {

Registration registration{[](CLI::App& app) {
    auto inputs = std::make_shared<report::ThreeStateInputs>();
    auto markdown = std::make_shared<std::string>();
    auto* command = app.add_subcommand("three-state-report", "three-state arcs of one cell against the kit and second runs");
    command->add_option("--kit-liberty", inputs->kit_liberty, "kit tt Liberty")->required();
    command->add_option("--capacitance", inputs->capacitance, "result of the capacitance view, the written tables")
        ->required();
    command->add_option("--rc", inputs->rc, "result of the RC view at the written grid")->required();
    command->add_option("--device", inputs->device, "result of the device view at the written grid");
    command->add_option("--plain", inputs->plain, "result of the kit's plain netlist at the written grid");
    command->add_option("--disable", inputs->disable, "disable check result")->required();
    command->add_option("--z-capacitance", inputs->z_capacitance, "driver-off capacitance result")->required();
    command->add_option("--enable-second", inputs->enable_second, "output of the enable run without pull")->required();
    command->add_option("--disable-second", inputs->disable_second, "output of the hand-written disable deck")->required();
    command->add_option("--run", inputs->run, "the run that made the inputs")->required();
    command->add_option("--markdown", *markdown, "report to write")->required();
    command->callback([inputs, markdown] { spice::write_text(*markdown, report::three_state_markdown(*inputs)); });
}};

}

}
