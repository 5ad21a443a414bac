#include "app/registry.hpp"
#include "app/report_support.hpp"
#include "fit/z_fit.hpp"
#include "liberty/pending.hpp"
#include "report/open_items.hpp"
#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::app {

namespace {

struct Options {
    std::string pending, csv, markdown, run, checks;
    std::vector<std::string> fits;
};


std::string significant(double value, int digits) {
    std::ostringstream text;
    text << std::setprecision(digits) << value;
    return text.str();
}

// "Rg (Ohm)" with the value in that unit
std::pair<std::string, double> shown(const std::string& key, double value) {
    auto element = fit::element_unit(key);
    return {element.name + " (" + element.unit + ")", value * element.scale};
}

std::string difference(double fitted, double dc) {
    if (dc == 0)
        return "";
    return fixed(100 * (fitted / dc - 1), 1);
}

// DC wiring resistance of a cell's pin, from the extraction check
double pin_resistance(const json& check, const std::string& pin, const std::string& source) {
    for (const auto& net : check.at("nets"))
        if (net.at("net") == pin)
            return net.at("resistance_ohm").get<double>();
    throw std::runtime_error(source + " has no net " + pin);
}

double load_resistance(const json& check, const std::string& pin, const std::string& source) {
    for (const auto& load : check.at("loads"))
        if (load.at("pin") == pin)
            return load.at("extracted_ohm").get<double>();
    throw std::runtime_error(source + " has no load " + pin);
}

void report(const Options& options) {
    std::ostringstream csv, proof, table;
    csv << "two_port,kind,port1,port2,rg_ohm,rd_ohm,ls_ph,ld_ph,lg_ph,pole_ghz,largest_residual_pct,condition,"
           "dc_port1_ohm,dc_port2_ohm,dc_through_ohm,rg_vs_dc_pct,rd_vs_dc_pct,sum_vs_dc_pct,failure\n";
    std::set<std::string> judged;
    std::map<std::string, std::string> failing;

    for (const auto& path : options.fits) {
        auto result = read_json(path);
        auto name = result.at("two_port").get<std::string>();
        auto kind = result.at("kind").get<std::string>();
        auto key = "flow:fit:" + name;
        judged.insert(key);
        csv << name << "," << kind << "," << result.at("port1").get<std::string>() << ","
            << result.at("port2").get<std::string>() << ",";
        if (result.contains("failure")) {
            failing[key] = result.at("failure").get<std::string>();
            csv << ",,,,,,,,,,,,,," << failing[key] << "\n";
            table << "| " << name << " | " << kind << " | fit failed: " << failing[key]
                  << " | | | | | | | | |\n";
            continue;
        }
        const auto& fit = result.at("fit");
        double rg = fit.at("rg_ohm"), rd = fit.at("rd_ohm"), b = fit.at("b_rad2_per_s2");
        double residual = fit.at("largest_residual");
        std::string pole = b > 0 ? fixed(std::sqrt(b) / (2 * M_PI) / 1e9, 2) : "";

        double dc1 = 0, dc2 = 0, through = 0;
        auto check_path = options.checks + "/" + name + ".json";
        if (kind == "cell") {
            auto check = read_json(check_path);
            dc1 = pin_resistance(check, result.at("port1"), check_path);
            dc2 = pin_resistance(check, result.at("port2"), check_path);
        } else if (kind == "net") {
            through = load_resistance(read_json(check_path), result.at("port2"), check_path);
        }
        csv << fixed(rg, 4) << "," << fixed(rd, 4) << "," << fixed(1e12 * fit.at("ls_h").get<double>(), 3) << ","
            << fixed(1e12 * fit.at("ld_h").get<double>(), 3) << "," << fixed(1e12 * fit.at("lg_h").get<double>(), 3)
            << "," << pole << "," << fixed(100 * residual, 4) << "," << fixed(fit.at("condition"), 1) << ","
            << (kind == "cell" ? fixed(dc1, 3) : "") << "," << (kind == "cell" ? fixed(dc2, 3) : "") << ","
            << (kind == "net" ? fixed(through, 3) : "") << "," << (kind == "cell" ? difference(rg, dc1) : "")
            << "," << (kind == "cell" ? difference(rd, dc2) : "") << ","
            << (kind == "net" ? difference(rg + rd, through) : "") << ",\n";

        if (kind == "network") {
            proof << "| element | network | recovered | error |\n| --- | --- | --- | --- |\n";
            for (const auto& [element, figures] : result.at("recovered").items()) {
                auto expected = shown(element, figures.at("expected"));
                auto recovered = shown(element, figures.at("recovered"));
                proof << "| " << expected.first << " | " << significant(expected.second, 6) << " | "
                      << significant(recovered.second, 9) << " | "
                      << significant(figures.at("error_pct").get<double>(), 2) << "% |\n";
            }
            proof << "\nLargest residual " << significant(100 * residual, 2) << "%, condition number "
                  << fixed(fit.at("condition"), 1) << ", " << fit.at("frequencies").get<int>() << " frequencies.\n";
            continue;
        }
        table << "| " << name << " | " << result.at("port1").get<std::string>() << " to "
              << result.at("port2").get<std::string>() << " | " << fixed(rg, 2) << " | " << fixed(rd, 2) << " | "
              << (kind == "cell" ? fixed(dc1, 2) + " / " + fixed(dc2, 2) : fixed(through, 2) + " through") << " | "
              << (kind == "cell" ? difference(rg, dc1) + "% / " + difference(rd, dc2) + "%"
                                 : difference(rg + rd, through) + "% (Rg + Rd)")
              << " | " << fixed(1e12 * fit.at("lg_h").get<double>(), 1) << " / "
              << fixed(1e12 * fit.at("ls_h").get<double>(), 1) << " / "
              << fixed(1e12 * fit.at("ld_h").get<double>(), 1) << " | " << pole << " | "
              << fixed(100 * residual, 3) << "% | " << fixed(fit.at("condition"), 0) << " |\n";
    }

    std::ostringstream text;
    text << "# Small-signal fit\n\n"
         << "Generated by thread-pi lumped-report from the fits of " << options.run
         << ". Each two-port is swept by ngspice from 100 MHz to 40 GHz, 20 points a decade, with port 1 and then "
            "port 2 driven, and equations (1) to (5) of the semianalytical BSIM3v3 extraction, section II-A, are "
            "fitted jointly with a shared B.\n\n"
         << "## Extrinsic network\n\n" << proof.str() << "\n## Cells and nets\n\n"
         << "A cell's DC figures are the wiring resistance of its input and output pins from the extraction check, "
            "and a net's is the extracted resistance from its driver to the far load. No bound is set on the "
            "difference.\n\n"
         << "| two-port | ports | Rg (Ohm) | Rd (Ohm) | DC (Ohm) | fitted against DC | Lg / Ls / Ld (pH) | "
            "sqrt(B) / 2 pi (GHz) | largest residual | condition |\n"
         << "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
         << table.str();
    spice::write_text(options.csv, csv.str());
    spice::write_text(options.markdown, text.str());
    std::cout << text.str();

    auto problems = report::open_item_problems(liberty::read_open_items(options.pending),
                                               {judged, failing, {"flow:fit:z_parameters"}});
    report::throw_open_item_problems(problems, options.pending + " does not match the fits:");
}

Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<Options>();
    auto* command = app.add_subcommand("lumped-report", "fitted lumped elements beside the DC wiring resistance");
    command->add_option("--pending", options->pending, "open items")->required();
    command->add_option("--csv", options->csv, "table to write")->required();
    command->add_option("--markdown", options->markdown, "report to write")->required();
    command->add_option("--run", options->run, "the run that made the fits")->required();
    command->add_option("--checks", options->checks, "folder of extraction check results")->required();
    command->add_option("fits", options->fits, "results of thread-pi fit")->required();
    command->callback([options] { report(*options); });
}};

}

}
