#include "app/registry.hpp"
#include "liberty/pending.hpp"
#include "report/extraction.hpp"
#include "report/open_items.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>
#include <sstream>

namespace threadpi::app {

namespace {

struct Options {
    std::string pending, csv, markdown, run;
    std::string scaling;
    std::vector<std::string> inputs;
};

std::vector<std::string> comma_list(const std::string& text) {
    std::vector<std::string> names;
    std::istringstream words(text);
    for (std::string name; std::getline(words, name, ',');)
        if (!name.empty())
            names.push_back(name);
    return names;
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("extraction-report", "tables of the extraction checks, held against the open items");
    command->add_option("--pending", options->pending, "open items")->required();
    command->add_option("--csv", options->csv, "table of every net to write")->required();
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the figures")->required();
    command->add_option("--scaling", options->scaling, "drive strengths of one cell, full names joined by commas")
        ->required();
    command->add_option("checks", options->inputs, "results of thread-pi check and check-net")->required();
    command->callback([options] {
        auto checks = report::read_extraction_checks(options->inputs);
        auto judgement = report::judge_extraction(checks, comma_list(options->scaling));
        auto problems = report::open_item_problems(liberty::read_open_items(options->pending), judgement.verdicts);
        spice::write_text(options->csv, report::extraction_csv(checks));
        auto text = report::extraction_markdown(checks, judgement, options->run);
        spice::write_text(options->markdown, text);
        std::cout << text;
        report::throw_open_item_problems(problems, options->pending + " does not match the extraction checks:");
    });
}};

}

}
