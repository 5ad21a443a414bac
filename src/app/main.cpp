#include "app/registry.hpp"

#include <exception>
#include <iostream>

namespace threadpi::app {

std::vector<CommandSetup>& command_setups() {
    static std::vector<CommandSetup> setups;
    return setups;
}

}

int main(int argc, char** argv) {
    CLI::App app{"thread-pi: interconnect and cell models for sky130_fd_sc_hd"};
    app.require_subcommand(1);
    for (auto& setup : threadpi::app::command_setups())
        setup(app);
    try {
        app.parse(argc, argv);
    } catch (const CLI::ParseError& error) {
        return app.exit(error);
    } catch (const std::exception& error) {
        std::cerr << "thread-pi: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
