#include "app/registry.hpp"
#include "report/reduction.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string markdown, run;
    report::ReductionSources sources;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto& sources = options->sources;
    auto* command = app.add_subcommand("reduction-report", "pi, poles and unseen-point errors of every reduced net");
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the results")->required();
    command->add_option("--fault-log", sources.fault_log, "signoff's log of the pi swap fault, for its section");
    command->add_option("--ceff", sources.ceffs, "a ceff result, for the ceff sections; repeatable")
        ->allow_extra_args(false);
    command->add_option("results", sources.results, "reduce results")->required();
    command->callback([options] {
        auto text = report::reduction_markdown(options->sources, options->run);
        spice::write_text(options->markdown, text);
        std::cout << text;
    });
}};

}

}
