#include "app/registry.hpp"
#include "app/report_support.hpp"
#include "reduce/report.hpp"
#include "spice/deck.hpp"

#include <iostream>
#include <memory>
#include <set>
#include <stdexcept>

namespace threadpi::app {

namespace {

std::string joined(const std::set<std::string>& nets) {
    std::string text;
    for (const auto& net : nets)
        text += (text.empty() ? "" : ", ") + net;
    return text;
}

struct Options {
    std::string markdown, run, fault_log;
    std::vector<std::string> results, ceffs;
};

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("reduction-report", "pi, poles and unseen-point errors of every reduced net");
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the results")->required();
    command->add_option("--fault-log", options->fault_log, "signoff's log of the pi swap fault, for its section");
    command->add_option("--ceff", options->ceffs, "a ceff result, for the ceff sections; repeatable")
        ->allow_extra_args(false);
    command->add_option("results", options->results, "reduce results")->required();
    command->callback([options] {
        std::vector<nlohmann::json> results;
        for (const auto& path : options->results)
            results.push_back(read_json(path));
        auto text = reduce::reduction_report(results, options->run);
        if (!options->fault_log.empty())
            text += "\n" + reduce::swap_section(spice::read_text(options->fault_log), options->fault_log);
        if (!options->ceffs.empty()) {
            std::vector<nlohmann::json> ceffs;
            std::set<std::string> reduced, calculated;
            for (const auto& path : options->ceffs) {
                ceffs.push_back(read_json(path));
                calculated.insert(ceffs.back().value("net", path));
            }
            for (std::size_t k = 0; k < results.size(); ++k)
                reduced.insert(results[k].value("net", options->results[k]));
            if (reduced != calculated)
                throw std::runtime_error("the ceff results are of " + joined(calculated) +
                                         ", the reduce results of " + joined(reduced));
            text += "\n" + reduce::ceff_report(ceffs, options->run);
        }
        spice::write_text(options->markdown, text);
        std::cout << text;
    });
}};

}

}
