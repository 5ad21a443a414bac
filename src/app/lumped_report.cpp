#include "app/registry.hpp"
#include "liberty/pending.hpp"
#include "report/lumped.hpp"
#include "report/open_items.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string pending, csv, markdown, run, checks;
    std::vector<std::string> fits;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("lumped-report", "fitted lumped elements beside the DC wiring resistance");
    command->add_option("--pending", options->pending, "open items")->required();
    command->add_option("--csv", options->csv, "table to write")->required();
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the fits")->required();
    command->add_option("--checks", options->checks, "folder of extraction check results")->required();
    command->add_option("fits", options->fits, "results of thread-pi fit")->required();
    command->callback([options] {
        auto lumped = report::lumped_report(options->fits, options->checks, options->run);
        spice::write_text(options->csv, lumped.csv);
        spice::write_text(options->markdown, lumped.markdown);
        std::cout << lumped.markdown;
        auto problems = report::open_item_problems(liberty::read_open_items(options->pending), lumped.verdicts);
        report::throw_open_item_problems(problems, options->pending + " does not match the fits:");
    });
}};

}

}
