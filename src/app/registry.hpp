#pragma once

#include <CLI/CLI.hpp>

#include <functional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::app {

using CommandSetup = std::function<void(CLI::App&)>;

std::vector<CommandSetup>& command_setups();

// each subcommand file holds one static Registration
struct Registration {
    explicit Registration(CommandSetup setup) { command_setups().push_back(std::move(setup)); }
};

// CELL=VIEW options as cell and view
inline std::vector<std::pair<std::string, std::string>> cell_views(const std::vector<std::string>& texts) {
    std::vector<std::pair<std::string, std::string>> pairs;
    for (const auto& text : texts) {
        auto equals = text.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == text.size())
            throw std::runtime_error("--driver takes CELL=VIEW, not " + text);
        pairs.emplace_back(text.substr(0, equals), text.substr(equals + 1));
    }
    return pairs;
}

}
