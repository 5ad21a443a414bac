#include "app/registry.hpp"
#include "report/signoff_figures.hpp"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>

namespace threadpi::app {

namespace {

struct Options {
    std::string report = "build/signoff/thread-pi-ci/report.json";
    std::string reference = "build/signoff/thread-pi-ci/models/reference.tt.csv";
    std::string pending = "signoff/pending";
    std::string output;
    double pct = 2.5, floor_ps = 1.0;
};

void run(const Options& options) {
    auto figures = report::signoff_figures(options.report, options.reference, options.pending, options.pct,
                                           options.floor_ps);
    std::cout << figures.text << std::flush;

    if (!options.output.empty()) {
        auto partial = options.output + ".partial";
        {
            std::ofstream output(partial);
            if (!output)
                throw std::runtime_error("cannot write " + options.output);
            output << figures.text;
            if (!output)
                throw std::runtime_error("cannot write " + options.output);
        }
        std::filesystem::rename(partial, options.output);
    }

    // the figures are printed and written before a difference past its bound fails the command
    report::require_within_bound(figures.differences);
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("signoff-figures",
                                       "deck difference and error histograms from signoff's report");
    command->add_option("--report", options->report, "signoff's report.json")->capture_default_str();
    command->add_option("--reference", options->reference, "signoff's models/reference.CORNER.csv")
        ->capture_default_str();
    command->add_option("--pending", options->pending, "the open-items list, for its 'tool:' rows of the arcs check")
        ->capture_default_str();
    command->add_option("--output", options->output, "markdown file to write as well");
    command->add_option("--pct", options->pct, "allowed deck difference, % of ngspice")->capture_default_str();
    command->add_option("--floor-ps", options->floor_ps, "least allowed deck difference, ps")
        ->capture_default_str();
    command->callback([options] { run(*options); });
}};

}

}
