#include "app/registry.hpp"
#include "characterise/disable_check.hpp"
#include "extract/lvs.hpp"
#include "liberty/library.hpp"
#include "liberty/output_capacitance.hpp"
#include "liberty/pending.hpp"
#include "liberty/writer.hpp"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>

namespace threadpi::app {

namespace {

struct Options {
    std::string kit_liberty, output, left_out, pending, corner = "tt", library_name = "thread_pi_sky130_fd_sc_hd__tt_025C_1v80";
    std::string lvs, signoff_name;
    std::vector<std::string> cells, output_capacitances, disable_checks;
};

void write(const Options& options) {
    auto header = liberty::read_header(options.kit_liberty);
    auto absent = liberty::absent_cells(options.pending, options.corner, options.signoff_name);
    std::vector<nlohmann::json> kept;
    auto by_cell = [](const std::vector<std::string>& paths) {
        std::map<std::string, nlohmann::json> results;
        for (const auto& path : paths) {
            std::ifstream input(path);
            if (!input)
                throw std::runtime_error("cannot read " + path);
            auto result = nlohmann::json::parse(input);
            results[result.at("cell").get<std::string>()] = result;
        }
        return results;
    };
    auto capacitances = by_cell(options.output_capacitances);
    auto disable_checks = by_cell(options.disable_checks);
    std::ofstream listing(options.left_out);
    if (!listing)
        throw std::runtime_error("cannot write " + options.left_out);

    for (const auto& path : options.cells) {
        std::ifstream input(path);
        if (!input)
            throw std::runtime_error("cannot read " + path);
        auto cell = nlohmann::json::parse(input);
        auto name = cell.at("cell").get<std::string>();
        // a cell with any failed arc or pin is left out whole and listed
        if (absent.count(name)) {
            listing << absent[name].key << "  " << absent[name].reason << "\n";
            std::cout << name << ": left out of the library, as signoff/pending lists it\n";
            continue;
        }
        auto lvs = extract::read_lvs_result(options.lvs + "/" + name + ".result");
        if (!lvs.matched) {
            listing << "thread-pi:liberty:" << name << "/" << options.corner << "/present  lvs against the kit CDL: "
                    << extract::lvs_mismatch(lvs) << "\n";
            std::cout << name << ": left out of the library, as it fails lvs\n";
            continue;
        }
        if (!cell.at("left_out").empty()) {
            for (const auto& entry : cell.at("left_out"))
                listing << "thread-pi:liberty:" << name << "/" << options.corner
                        << "/present  " << entry.at("arc").get<std::string>() << ": "
                        << entry.at("reason").get<std::string>() << "\n";
            std::cout << name << ": left out of the library\n";
            continue;
        }
        auto reason = characterise::disable_miss(cell, disable_checks);
        if (!reason.empty()) {
            listing << "thread-pi:liberty:" << name << "/" << options.corner << "/present  " << reason << "\n";
            std::cout << name << ": left out of the library, as its disable check misses\n";
            continue;
        }
        reason = liberty::apply_output_capacitance(cell, capacitances);
        if (!reason.empty()) {
            listing << "thread-pi:liberty:" << name << "/" << options.corner << "/present  " << reason << "\n";
            std::cout << name << ": left out of the library, as its output capacitance misses its check\n";
            continue;
        }
        kept.push_back(cell);
    }

    // remove an earlier run's library, so that no later step reads it as this one's
    if (kept.empty()) {
        std::filesystem::remove(options.output);
        throw std::runtime_error(options.output + ": no cell to write, all " + std::to_string(options.cells.size()) +
                                 " left out (" + options.left_out + ")");
    }

    auto partial = options.output + ".partial";
    {
        std::ofstream output(partial);
        if (!output)
            throw std::runtime_error("cannot write " + options.output);
        liberty::write_library(output, options.library_name, header, kept);
        if (!output)
            throw std::runtime_error("cannot write " + options.output);
    }
    std::filesystem::rename(partial, options.output);
    std::cout << options.output << ": " << kept.size() << " cells\n";
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("liberty", "write the Liberty library from characterisation results");
    command->add_option("--kit-liberty", options->kit_liberty, "kit tt Liberty (header)")->required();
    command->add_option("--output", options->output, "Liberty file to write")->required();
    command->add_option("--left-out", options->left_out, "listing of cells left out")->required();
    command->add_option("--pending", options->pending, "open items; cells listed absent are left out")->required();
    command->add_option("--signoff-name", options->signoff_name,
                        "signoff's name of this cell set (thread-pi-ci), whose own absent rows count too");
    command->add_option("--corner", options->corner, "corner name in listed keys");
    command->add_option("--library-name", options->library_name, "library name");
    command->add_option("--lvs", options->lvs, "folder of lvs results; a cell that fails is left out")->required();
    command->add_option("--output-capacitance", options->output_capacitances,
                        "driver-off capacitance result of a three-state cell")
        ->allow_extra_args(false);
    command->add_option("--disable-check", options->disable_checks, "disable check result of a three-state cell")
        ->allow_extra_args(false);
    command->add_option("cells", options->cells, "characterisation results")->required();
    command->callback([options] { write(*options); });
}};

}

}
