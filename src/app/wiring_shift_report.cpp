#include "app/registry.hpp"
#include "report/wiring_shift.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string markdown, run, cell_set;
    std::vector<std::string> results;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("wiring-shift-report",
                                       "junction, capacitance and resistance parts of every cell");
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the results")->required();
    command->add_option("--cell-set", options->cell_set, "the cell set built (ci or full)")->required();
    command->add_option("results", options->results, "wiring-shift results")->required();
    command->callback([options] {
        std::vector<nlohmann::json> results;
        for (const auto& path : options->results)
            results.push_back(spice::read_json(path));
        auto text = report::wiring_shift_report(results, options->run, options->cell_set);
        spice::write_text(options->markdown, text);
        std::cout << text;
    });
}};

}

}
