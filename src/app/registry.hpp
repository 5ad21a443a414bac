#pragma once

#include <CLI/CLI.hpp>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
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


// writes the decks still to run, one key a line, and exits with status 3 while
// there are any, so that make runs them and calls the step again
inline void finish_round(const std::string& list_path, const std::vector<std::string>& pending, bool complete,
                         const std::string& name) {
    std::ofstream list(list_path);
    for (const auto& key : pending)
        list << key << "\n";
    list.close();
    if (!list)
        throw std::runtime_error("cannot write " + list_path);
    if (!complete) {
        std::cout << name << ": " << pending.size() << " decks to run\n";
        std::exit(3);
    }
}

}
