#include "report/lumped.hpp"

#include "fit/z_fit.hpp"
#include "report/format.hpp"
#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <iomanip>
#include <sstream>
#include <stdexcept>
#include <utility>

using nlohmann::json;

namespace threadpi::report {

namespace {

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

}

LumpedReport lumped_report(const std::vector<std::string>& fits, const std::string& checks, const std::string& run) {
    std::ostringstream csv, proof, table;
    csv << "two_port,kind,port1,port2,rg_ohm,rd_ohm,ls_ph,ld_ph,lg_ph,pole_ghz,largest_residual_pct,condition,"
           "dc_port1_ohm,dc_port2_ohm,dc_through_ohm,rg_vs_dc_pct,rd_vs_dc_pct,sum_vs_dc_pct,failure\n";
    LumpedReport lumped;
    lumped.verdicts.built = {"flow:fit:z_parameters"};
    auto& failing = lumped.verdicts.failing;

    for (const auto& path : fits) {
        auto result = spice::read_json(path);
        auto name = result.at("two_port").get<std::string>();
        auto kind = result.at("kind").get<std::string>();
        auto key = "flow:fit:" + name;
        lumped.verdicts.judged.insert(key);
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
        auto check_path = checks + "/" + name + ".json";
        if (kind == "cell") {
            auto check = spice::read_json(check_path);
            dc1 = pin_resistance(check, result.at("port1"), check_path);
            dc2 = pin_resistance(check, result.at("port2"), check_path);
        } else if (kind == "net") {
            through = load_resistance(spice::read_json(check_path), result.at("port2"), check_path);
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
         << "Generated by thread-pi lumped-report from the fits of " << run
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
    lumped.csv = csv.str();
    lumped.markdown = text.str();
    return lumped;
}

}
