#include "report/extraction.hpp"

#include "extract/ext_file.hpp"
#include "extract/wiring.hpp"
#include "report/format.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::report {

namespace {

constexpr double scaling_limit = 0.25;

std::string short_name(const std::string& cell) {
    const std::string prefix = "sky130_fd_sc_hd__";
    return cell.rfind(prefix, 0) == 0 ? cell.substr(prefix.size()) : cell;
}

}

ExtractionChecks read_extraction_checks(const std::vector<std::string>& paths) {
    ExtractionChecks checks;
    for (const auto& path : paths) {
        auto document = spice::read_json(path);
        if (document.contains("cell"))
            checks.cells.push_back(document);
        else if (document.contains("net"))
            checks.nets.push_back(document);
        else
            throw std::runtime_error(path + " is neither a cell nor a net check");
    }
    if (checks.cells.empty())
        throw std::runtime_error("no cell checks given");
    return checks;
}

std::vector<std::string> cell_failures(const json& cell) {
    std::vector<std::string> failures;
    for (const auto& check : cell.at("extraction"))
        if (!check.at("within").get<bool>())
            failures.push_back("capacitance of " + check.at("net").get<std::string>() + " is " +
                               fixed(check.at("netlist_ff"), 4) + " fF in the netlist against " +
                               fixed(check.at("extracted_ff"), 4) + " fF extracted");
    for (const auto& difference : cell.at("terminal_differences"))
        failures.push_back("terminals of " + difference.at("net").get<std::string>() + " differ from the PDK netlist");
    const auto& second = cell.at("second");
    for (const auto* kind : {"capacitance", "resistance"}) {
        const auto& figure = second.at(kind);
        if (figure.contains("failure"))
            failures.push_back(std::string(kind) + " run failed: " + figure.at("failure").get<std::string>());
        else if (!figure.at("within").get<bool>())
            failures.push_back(std::string(kind) + " of " + second.at("net").get<std::string>() +
                               " misses its ngspice run");
    }
    return failures;
}

std::vector<std::string> net_failures(const json& net) {
    std::vector<std::string> failures;
    auto sections = net.at("sections").get<std::size_t>();
    auto least = net.at("sections_least").get<std::size_t>();
    if (sections < least)
        failures.push_back(std::to_string(sections) + " sections in the netlist, drawn for at least " +
                           std::to_string(least));
    const auto& capacitance = net.at("capacitance");
    if (!capacitance.at("within").get<bool>())
        failures.push_back("capacitance " + fixed(capacitance.at("extracted_ff"), 3) + " fF against " +
                           fixed(capacitance.at("hand_ff"), 3) + " fF by hand and " +
                           fixed(capacitance.at("magic_ff"), 3) + " fF in magic's .ext");
    for (const auto& load : net.at("loads"))
        if (!load.at("within").get<bool>())
            failures.push_back("resistance to " + load.at("pin").get<std::string>() + " " +
                               fixed(load.at("difference_pct"), 2) + "% from the hand figure");
    if (failures.empty() && !net.at("within").get<bool>())
        failures.push_back("fails its check");
    return failures;
}

ExtractionJudgement judge_extraction(const ExtractionChecks& checks, const std::vector<std::string>& scaled) {
    ExtractionJudgement judgement;
    auto& judged = judgement.verdicts.judged;
    auto& failing = judgement.verdicts.failing;
    judgement.verdicts.built = {"flow:check:wiring_rc", "flow:check:drive_scaling", "flow:extract:port_node_resistors"};
    for (const auto& cell : checks.cells) {
        auto name = cell.at("cell").get<std::string>();
        auto key = "flow:check:wiring_rc:" + name;
        judged.insert(key);
        auto failures = cell_failures(cell);
        if (!failures.empty())
            failing[key] = failures.front();
    }
    for (const auto& net : checks.nets) {
        auto key = "flow:layout:" + net.at("net").get<std::string>();
        judged.insert(key);
        auto failures = net_failures(net);
        if (!failures.empty())
            failing[key] = failures.front();
    }

    std::vector<extract::Strength> strengths;
    for (const auto& name : scaled) {
        auto found = std::find_if(checks.cells.begin(), checks.cells.end(),
                                  [&](const json& cell) { return cell.at("cell") == name; });
        if (found == checks.cells.end())
            throw std::runtime_error("drive-strength cell " + name + " has no check result");
        auto output = found->at("second").at("net").get<std::string>();
        auto net = std::find_if(found->at("nets").begin(), found->at("nets").end(),
                                [&](const json& entry) { return entry.at("net") == output; });
        if (net == found->at("nets").end())
            throw std::runtime_error(name + " has no figures for its output " + output);
        strengths.push_back({name, net->at("diffusion_width_um").get<double>(), net->at("resistance_ohm").get<double>(),
                             net->at("capacitance_ff").get<double>()});
    }
    judgement.scaling = extract::drive_scaling(strengths, scaling_limit);
    for (const auto& figures : judgement.scaling.strengths) {
        auto key = "flow:check:drive_scaling:" + figures.strength.cell;
        judged.insert(key);
        if (!figures.within)
            failing[key] = "z' " + fixed(100 * figures.resistance_deviation, 1) + "%, c' " +
                           fixed(100 * figures.capacitance_deviation, 1) + "% from the median";
    }
    return judgement;
}

std::string extraction_csv(const ExtractionChecks& checks) {
    std::ostringstream csv;
    csv << "source,net,kind,terminals,capacitance_ff,resistance_ohm,resistance_path,second_figure,"
           "second_value,difference_pct\n";
    for (const auto& cell : checks.cells) {
        const auto& second = cell.at("second");
        for (const auto& net : cell.at("nets")) {
            csv << cell.at("cell").get<std::string>() << "," << net.at("net").get<std::string>() << ","
                << (net.at("port").get<bool>() ? "port" : "internal") << "," << net.at("terminals") << ","
                << fixed(net.at("capacitance_ff"), 5) << "," << fixed(net.at("resistance_ohm"), 3) << ","
                << net.at("resistance_path").get<std::string>() << ",";
            if (net.at("net") == second.at("net") && !second.at("capacitance").contains("failure") &&
                !second.at("resistance").contains("failure")) {
                double capacitance = second.at("capacitance").at("ngspice_ff");
                csv << "ngspice ac capacitance ff and dc resistance ohm," << fixed(capacitance, 5) << " "
                    << fixed(second.at("resistance").at("ngspice_ohm"), 3) << ","
                    << fixed(100 * (capacitance / net.at("capacitance_ff").get<double>() - 1), 4) << "\n";
            } else {
                csv << ",,\n";
            }
        }
    }
    for (const auto& net : checks.nets) {
        for (const auto& load : net.at("loads"))
            csv << net.at("net").get<std::string>() << "," << net.at("net").get<std::string>() << ",drawn,"
                << net.at("sections") << "," << fixed(net.at("capacitance").at("extracted_ff"), 5) << ","
                << fixed(load.at("extracted_ohm"), 3) << ",driver to " << load.at("pin").get<std::string>()
                << ",hand resistance ohm," << fixed(load.at("hand_ohm"), 3) << ","
                << fixed(load.at("difference_pct"), 4) << "\n";
    }
    return csv.str();
}

std::string extraction_markdown(const ExtractionChecks& checks, const ExtractionJudgement& judgement,
                                const std::string& run) {
    const auto& scaling = judgement.scaling;
    std::ostringstream text;
    text << "Generated by `thread-pi extraction-report` from " << run << ".\n\n";
    text << "# Extraction figures\n\n";
    text << "Each cell was extracted from the PDK layout by Magic with extresist. Wiring capacitance is the sum of the "
            "extracted capacitors on a net, a coupling capacitor counted on both of its nets. Wiring resistance is "
            "taken from the port to every device terminal of the net joined (internal nets: from the drains and "
            "sources to the gates), by a DC solve of the resistor network. Each net's capacitance in the netlist "
            "must equal, within 0.1%, the node and coupling capacitance in magic's .ext before extresist ran.\n\n";

    text << "## Cells\n\n";
    text << "| cell | nets | C against magic's .ext, worst net | terminals against the PDK netlist | largest wiring R, Ohm (pin) | largest wiring C, fF (pin) |\n";
    text << "| --- | ---: | --- | --- | --- | --- |\n";
    for (const auto& cell : checks.cells) {
        std::vector<extract::NetWiring> wiring;
        std::set<std::string> signals;
        for (const auto& net : cell.at("nets")) {
            extract::NetWiring entry;
            entry.net = net.at("net");
            entry.resistance = net.at("resistance_ohm");
            entry.capacitance = net.at("capacitance_ff");
            wiring.push_back(entry);
            if (net.at("signal").get<bool>())
                signals.insert(entry.net);
        }
        auto extremes = extract::largest_on_pins(wiring, signals);

        std::vector<extract::CapacitanceCheck> against_ext;
        for (const auto& check : cell.at("extraction"))
            against_ext.push_back(
                {check.at("net"), check.at("netlist_ff"), check.at("extracted_ff"), check.at("within")});
        const auto& furthest = extract::furthest_from_ext(against_ext);
        auto differences = cell.at("terminal_differences").size();
        text << "| " << short_name(cell.at("cell")) << " | " << cell.at("nets").size() << " | "
             << fixed(100 * extract::share_from_ext(furthest), 4) << "% (" << furthest.net << ") | "
             << (differences ? std::to_string(differences) + " nets differ" : std::string("equal")) << " | "
             << fixed(extremes.resistance, 1) << " (" << extremes.resistance_pin << ") | "
             << fixed(extremes.capacitance, 3) << " (" << extremes.capacitance_pin << ") |\n";
    }

    text << "\n## Pin labels\n\n";
    text << "A kit pin often carries several labels of its name, and ext2spice merged every node that extresist named "
            "after a port, which shorted the resistors between them. The extract step keeps the first label of each "
            "pin, in the order of the .mag file, as the port and renames the others PIN.labelN, N the label's place "
            "among the pin's labels, so that each keeps a node of its own. The table gives the resistance from the "
            "port to each renamed label. A label on which extresist placed no node (the rectangle labels of the "
            "supply rails) is listed apart.\n\n";
    text << "| cell | pin | R from the port to each renamed label, Ohm | labels without a node |\n";
    text << "| --- | --- | --- | --- |\n";
    for (const auto& cell : checks.cells) {
        if (!cell.contains("labels"))
            throw std::runtime_error(cell.at("cell").get<std::string>() + " has no pin labels in its check result");
        std::map<std::string, std::map<int, json>> pins;
        for (const auto& label : cell.at("labels")) {
            auto pin = label.at("pin").get<std::string>(), name = label.at("label").get<std::string>();
            pins[pin][std::stoi(name.substr(pin.size() + std::string(".label").size()))] = label;
        }
        for (const auto& [pin, labels] : pins) {
            std::string measured, missing;
            for (const auto& [place, label] : labels) {
                auto name = "label" + std::to_string(place);
                if (label.at("node").get<bool>())
                    measured += (measured.empty() ? "" : ", ") + name + " " + fixed(label.at("resistance_ohm"), 2);
                else
                    missing += (missing.empty() ? "" : ", ") + name;
            }
            text << "| " << short_name(cell.at("cell")) << " | " << pin << " | " << measured << " | " << missing
                 << " |\n";
        }
    }

    text << "\n## Library view\n\n";
    text << "The written library is characterised on the capacitance view, which keeps every capacitor and the "
            "devices' diffusion geometry with every resistor shorted. The check step holds each net's capacitor sum "
            "on it to the RC view's within 0.01 fF, a coupling capacitor counted on both nets. The RC view's sum "
            "leaves out a capacitor whose two nodes lie on one net, because the capacitance view drops it, and the "
            "table lists each such capacitor. No resistor may remain, and every device must equal the device view's "
            "in model, nodes and parameters. A miss stops the check step, so every cell below passed.\n\n";
    text << "| cell | nets | largest difference, fF (net) | dropped capacitors | devices |\n";
    text << "| --- | ---: | --- | --- | ---: |\n";
    for (const auto& cell : checks.cells) {
        if (!cell.contains("library_view"))
            throw std::runtime_error(cell.at("cell").get<std::string>() +
                                     " has no library view figures in its check result");
        const auto& library = cell.at("library_view");
        std::string dropped;
        for (const auto& capacitor : library.at("dropped"))
            dropped += (dropped.empty() ? "" : ", ") + capacitor.at("name").get<std::string>() + " " +
                       fixed(capacitor.at("capacitance_ff"), 4) + " fF on " + capacitor.at("net").get<std::string>();
        text << "| " << short_name(cell.at("cell")) << " | " << library.at("nets") << " | "
             << signed_fixed(library.at("largest_difference_ff"), 4) << " ("
             << library.at("largest_difference_net").get<std::string>() << ") | "
             << (dropped.empty() ? std::string("none") : dropped) << " | " << library.at("devices") << " |\n";
    }

    text << "\n## Second simulation\n\n";
    text << "One net of each cell, its first output, is simulated again. The capacitance is Im(Y)/w at 1 MHz of the "
            "unpowered RC view minus that of the PDK netlist with the extracted diffusion geometry, every other net "
            "held at 0 V. The resistance is an ngspice DC run of the net's resistors with its device terminals "
            "joined. The bounds are 1% (or 0.01 fF) and 0.1%.\n\n";
    text << "| cell | net | C, fF | C ngspice, fF | R, Ohm | R ngspice, Ohm | within |\n";
    text << "| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
    for (const auto& cell : checks.cells) {
        const auto& second = cell.at("second");
        const auto& capacitance = second.at("capacitance");
        const auto& resistance = second.at("resistance");
        text << "| " << short_name(cell.at("cell")) << " | " << second.at("net").get<std::string>() << " | ";
        if (capacitance.contains("failure") || resistance.contains("failure")) {
            text << "| | | | run failed |\n";
            continue;
        }
        text << fixed(capacitance.at("graph_ff"), 4) << " | " << fixed(capacitance.at("ngspice_ff"), 4) << " | "
             << fixed(resistance.at("graph_ohm"), 3) << " | " << fixed(resistance.at("ngspice_ohm"), 3) << " | "
             << (capacitance.at("within").get<bool>() && resistance.at("within").get<bool>() ? "yes" : "no")
             << " |\n";
    }

    text << "\n## Drive-strength scaling\n\n";
    text << "Following the bulk-resistance coefficient of the substrate-effects test structure (section IV, "
            "equation (2), and section VI, Z = z'/W), each strength's output net gives z' = R W and c' = C / W, "
            "with W the summed width of the transistors whose drain or source is on the output. Each must lie "
            "within 25% of its median over the strengths.\n\n";
    text << "| cell | W, um | R, Ohm | C, fF | z', Ohm um | c', fF/um | z' from median | c' from median | within |\n";
    text << "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |\n";
    for (const auto& figures : scaling.strengths)
        text << "| " << short_name(figures.strength.cell) << " | " << fixed(figures.strength.width, 2) << " | "
             << fixed(figures.strength.resistance, 2) << " | " << fixed(figures.strength.capacitance, 3) << " | "
             << fixed(figures.resistance_coefficient, 1) << " | " << fixed(figures.capacitance_coefficient, 4)
             << " | " << fixed(100 * figures.resistance_deviation, 1) << "% | "
             << fixed(100 * figures.capacitance_deviation, 1) << "% | " << (figures.within ? "yes" : "no")
             << " |\n";
    text << "\nMedians: z' " << fixed(scaling.resistance_median, 1) << " Ohm um, c' "
         << fixed(scaling.capacitance_median, 4) << " fF/um. Furthest from its median: "
         << short_name(scaling.strengths[scaling.worst].strength.cell) << ".\n";

    if (!checks.nets.empty()) {
        text << "\n## Test nets\n\n";
        text << "Each net is drawn in pieces by layout/nets.tcl and extracted alone. Its sections are the resistors "
                "of the written netlist, and they must be at least as many as its geometry file states. The hand "
                "figures come from the drawn wires and vias with the sheet resistance, contact resistance, area and "
                "fringe capacitance of the technology file's default extraction style, and must agree within 5%.\n\n";
        text << "| net | sections | at least | load | R, Ohm | R by hand, Ohm | C, fF | C by hand, fF | within |\n";
        text << "| --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | --- |\n";
        for (const auto& net : checks.nets)
            for (const auto& load : net.at("loads"))
                text << "| " << net.at("net").get<std::string>() << " | " << net.at("sections") << " | "
                     << net.at("sections_least") << " | " << load.at("pin").get<std::string>() << " | "
                     << fixed(load.at("extracted_ohm"), 2) << " | " << fixed(load.at("hand_ohm"), 2) << " | "
                     << fixed(net.at("capacitance").at("extracted_ff"), 3) << " | "
                     << fixed(net.at("capacitance").at("hand_ff"), 3) << " | "
                     << (net.at("sections") >= net.at("sections_least") && load.at("within").get<bool>() &&
                                 net.at("capacitance").at("within").get<bool>()
                             ? "yes"
                             : "no")
                     << " |\n";
    }

    if (!judgement.verdicts.failing.empty()) {
        text << "\n## Misses\n\n| key | reason |\n| --- | --- |\n";
        for (const auto& [key, reason] : judgement.verdicts.failing)
            text << "| " << key << " | " << reason << " |\n";
    }

    return text.str();
}

}
