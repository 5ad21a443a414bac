#pragma once

#include <CLI/CLI.hpp>

#include <functional>
#include <vector>

namespace threadpi::app {

using CommandSetup = std::function<void(CLI::App&)>;

std::vector<CommandSetup>& command_setups();

// each subcommand file holds one static Registration
struct Registration {
    explicit Registration(CommandSetup setup) { command_setups().push_back(std::move(setup)); }
};

}
