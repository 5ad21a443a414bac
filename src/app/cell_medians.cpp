#include "app/registry.hpp"
#include "spice/deck.hpp"
#include "report/signoff_figures.hpp"
#include "report/cell_medians.hpp"

#include <iostream>
#include <memory>

namespace threadpi::app {

namespace {

struct Options {
    std::string kit_liberty, markdown, run, report, reference, liberty;
    std::vector<std::string> capacitance, rc, device, plain, families, sample;
    double bound_pct = 10;
};

void run(const Options& options) {
    auto header = liberty::read_header(options.kit_liberty);
    report::ResultFiles files{{report::View::capacitance, options.capacitance},
                              {report::View::rc, options.rc},
                              {report::View::device, options.device},
                              {report::View::plain, options.plain}};
    auto measured = report::measure(
        files, [&](const std::string& cell) { return liberty::read_cell_tables(options.kit_liberty, cell, header); });

    report::MedianInputs inputs;
    inputs.run = options.run;
    inputs.bound_pct = options.bound_pct;
    inputs.cells = measured.cells;
    inputs.library_errors = measured.library_errors;

    if (options.report.empty() != options.reference.empty() || options.report.empty() != options.liberty.empty())
        throw std::runtime_error("--report, --reference and --liberty go together");
    if (!options.report.empty()) {
        inputs.written = liberty::cell_names(options.liberty);
        auto figures = report::read_report(options.report).at("figures");
        if (!figures.contains("kit_median_error_tt_extracted_pct"))
            throw std::runtime_error(options.report + " has no kit_median_error_tt_extracted_pct");
        inputs.signoff_pct = figures.at("kit_median_error_tt_extracted_pct").get<double>();
        inputs.signoff_source = options.report;
        std::map<std::string, std::vector<double>> rows;
        for (const auto& row : report::read_reference(options.reference))
            rows[row.cell].push_back(row.error_pct);
        for (const auto& [cell, errors] : rows)
            inputs.signoff_cells[cell] = report::median_error(errors);
    }

    for (const auto& family : options.families) {
        auto equals = family.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == family.size())
            throw std::runtime_error("--family needs KIND=CELL,CELL: " + family);
        std::vector<std::string> candidates;
        std::stringstream list(family.substr(equals + 1));
        for (std::string cell; std::getline(list, cell, ',');)
            candidates.push_back(cell);
        inputs.families[family.substr(0, equals)] = candidates;
    }
    inputs.sample = options.sample;

    auto text = report::cell_medians_report(inputs);
    spice::write_text(options.markdown, text);
    std::cout << text;
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("cell-medians", "each written cell's median error against the kit's tables");
    command->add_option("--kit-liberty", options->kit_liberty, "kit tt Liberty")->required();
    command->add_option("--capacitance", options->capacitance,
                        "characterisation results of the capacitance views, the written library, one for every cell")
        ->required();
    command->add_option("--rc", options->rc, "results of the RC views at the written grid");
    command->add_option("--device", options->device, "results of the device views at the written grid");
    command->add_option("--plain", options->plain, "results of the kit's plain netlist at the written grid");
    command->add_option("--report", options->report, "signoff's report.json, for its library median");
    command->add_option("--reference", options->reference, "signoff's models/reference.tt.csv, for each cell's");
    command->add_option("--liberty", options->liberty, "the written library that signoff read");
    command->add_option("--family", options->families, "a mapping cell kind and its candidates, KIND=CELL,CELL");
    command->add_option("--sample", options->sample, "cells of the CI sample");
    command->add_option("--bound", options->bound_pct, "library median bound, percent");
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the results")->required();
    command->callback([options] { run(*options); });
}};

}

}
