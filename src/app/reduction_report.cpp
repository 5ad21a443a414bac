#include "app/registry.hpp"
#include "app/report_support.hpp"
#include "reduce/report.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string markdown, run, fault_log;
    std::vector<std::string> results;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("reduction-report", "pi, poles and unseen-point errors of every reduced net");
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the results")->required();
    command->add_option("--fault-log", options->fault_log, "signoff's log of the pi swap fault, for its section");
    command->add_option("results", options->results, "reduce results")->required();
    command->callback([options] {
        std::vector<nlohmann::json> results;
        for (const auto& path : options->results)
            results.push_back(read_json(path));
        auto text = reduce::reduction_report(results, options->run);
        if (!options->fault_log.empty())
            text += "\n" + reduce::swap_section(spice::read_text(options->fault_log), options->fault_log);
        spice::write_text(options->markdown, text);
        std::cout << text;
    });
}};

}

}
