#include "app/registry.hpp"
#include "liberty/pending.hpp"
#include "report/lvs.hpp"
#include "report/open_items.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string pending, markdown, run;
    std::vector<std::string> results;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("lvs-report", "netgen results held against the open items");
    command->add_option("--pending", options->pending, "open items")->required();
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the results")->required();
    command->add_option("results", options->results, "results of tcl/lvs.tcl")->required();
    command->callback([options] {
        auto lvs = report::lvs_report(options->results, options->run);
        spice::write_text(options->markdown, lvs.markdown);
        std::cout << lvs.console;
        auto problems = report::open_item_problems(liberty::read_open_items(options->pending), lvs.verdicts);
        report::throw_open_item_problems(problems, options->pending + " does not match the lvs results:");
    });
}};

}

}
