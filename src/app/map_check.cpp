#include "app/registry.hpp"
#include "liberty/mapping.hpp"
#include "spice/deck.hpp"

#include <filesystem>
#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string log, netlist, liberty, pending, markdown, run;
};

void check(const Options& options) {
    // an earlier run's report must not outlive a failed check
    std::filesystem::remove(options.markdown);

    auto verdict = liberty::judge_mapping(options.log, options.netlist, options.liberty, options.pending);
    spice::write_text(options.markdown, liberty::map_report(verdict, options.run));
    if (verdict.mapping)
        std::cout << "map: " << verdict.mapping->statistics.module << " mapped to "
                  << verdict.mapping->statistics.cells.count << " cells of " << options.liberty << "\n";
    else
        std::cout << "map: open, as " << options.pending << " lists it\n" << verdict.miss << "\n";
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("map-check", "Yosys's mapped netlist held to its stat counts and the library");
    command->add_option("--log", options->log, "Yosys log of tcl/map.tcl")->required();
    command->add_option("--netlist", options->netlist, "mapped netlist")->required();
    command->add_option("--liberty", options->liberty, "the library that Yosys mapped onto")->required();
    command->add_option("--pending", options->pending, "open items")->required();
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the netlist")->required();
    command->callback([options] { check(*options); });
}};

}

}
