#include "report/reduction.hpp"

#include "reduce/proof.hpp"
#include "report/format.hpp"
#include "report/histogram.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::report {

namespace {

using reduce::Bound;
using reduce::Compared;
using reduce::error_pct;
using reduce::figure_classes;
using reduce::worst;

constexpr double histogram_low = -1, histogram_high = 1, histogram_width = 0.1;
constexpr double ceff_low = -15, ceff_high = 15, ceff_width = 1;
constexpr double residual_tolerance_ps = 1e-6;

const std::map<std::string, std::string> class_names{{"near_delay", "near-end delay"},
                                                     {"near_slew", "near-end slew"},
                                                     {"far_delay", "far-end delay"},
                                                     {"far_slew", "far-end slew"}};

const json& section(const json& result, const std::string& key) {
    if (!result.contains(key) || result.at(key).is_null())
        throw std::runtime_error("reduction result of " + result.value("net", std::string("an unnamed net")) +
                                 " has no " + key);
    return result.at(key);
}

std::string net_of(const json& result) {
    if (result.is_object() && result.contains("net") && result.at("net").is_string())
        return result.at("net").get<std::string>();
    return "an unnamed net";
}

const json& field(const json& node, const std::string& key) {
    if (!node.is_object() || !node.contains(key))
        throw std::runtime_error("no " + key);
    return node.at(key);
}

bool ceff_written(const json& result) {
    try {
        return field(result, "written").get<bool>();
    } catch (const std::exception& error) {
        throw std::runtime_error("ceff result of " + net_of(result) + ": " + error.what());
    }
}

// the body reads one written net; a garbled result fails naming the net and the section
template <typename Body>
void each_written(const std::vector<json>& results, const std::string& name, Body body) {
    for (const auto& result : results) {
        if (!ceff_written(result))
            continue;
        try {
            body(result);
        } catch (const std::exception& error) {
            throw std::runtime_error("ceff result of " + net_of(result) + ", " + name + ": " + error.what());
        }
    }
}

// a driver that is not in the written library has a reason and no points
bool has_points(const json& driver) {
    if (driver.contains("points"))
        return true;
    if (field(driver, "written").get<bool>())
        throw std::runtime_error(field(driver, "cell").get<std::string>() + " is written and has no points");
    field(driver, "reason").get<std::string>();
    return false;
}

template <typename Body>
void each_point(const json& result, Body body) {
    for (const auto& driver : field(result, "drivers"))
        if (has_points(driver))
            for (const auto& point : field(driver, "points"))
                body(field(driver, "cell").get<std::string>(), point);
}

std::string known_class(const json& kind) {
    auto name = kind.get<std::string>();
    const auto& classes = figure_classes();
    if (std::find(classes.begin(), classes.end(), name) == classes.end())
        throw std::runtime_error("unknown figure class " + name);
    return name;
}

Compared point_figure(const std::string& net, const std::string& driver, const json& point, const json& figure) {
    return {net,
            driver,
            field(point, "edge").get<std::string>(),
            field(figure, "pin").get<std::string>(),
            known_class(field(figure, "kind")),
            field(point, "slew_ns").get<double>() * 1e-9,
            field(point, "load_ff").get<double>() * 1e-15,
            field(figure, "ours_ps").get<double>() * 1e-12,
            field(figure, "full_ps").get<double>() * 1e-12};
}

std::string point_cells(const json& point) {
    return field(point, "edge").get<std::string>() + " | " + std::to_string(field(point, "point").get<int>());
}

std::string joined(const std::set<std::string>& nets) {
    std::string text;
    for (const auto& net : nets)
        text += (text.empty() ? "" : ", ") + net;
    return text;
}

std::string histogram_block(const std::vector<double>& values) {
    auto counts = histogram(values, ceff_low, ceff_high, ceff_width);
    std::ostringstream out;
    out << values.size() << " figures, median " << fixed(median(values), 2) << "%, "
        << counts.counts.front() + counts.counts.back() << " beyond " << fixed(ceff_high, 0)
        << "% either way; empty rows above the first figure and below the last are left out\n\n";

    out << "```\n" << trimmed_histogram_text(counts);
    out << "```\n\n";
    return out.str();
}

}

std::string reduction_report(const std::vector<json>& results, const std::string& run) {
    if (results.empty())
        throw std::runtime_error("reduction report: no results");
    std::ostringstream out;
    out << "# Reduced nets\n\n";
    out << "Generated by thread-pi reduction-report from the reduce step of " << run
        << ". Each net's first three driving-point admittance moments give the pi of the compact equivalent circuit "
           "model, section 2.6, and each load its poles. The reduced model is held against the driver's RC view "
           "driving the full extracted net in ngspice, at points of input slew and far-end load that lie on no "
           "characterisation grid, to 5% or 2 ps, whichever is larger.\n\n";

    out << "## Pi of the wire alone\n\n";
    out << "| net | sections | c_near (fF) | r_pi (Ohm) | c_far (fF) | c_near + c_far (fF) | extracted (fF) | "
           "difference (fF) | moments against the ac sweep | written |\n";
    out << "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |\n";
    for (const auto& result : results) {
        const auto& pi = section(result, "wire_pi");
        std::string moments;
        for (const auto& row : section(result, "moment_check").at("rows"))
            moments += (moments.empty() ? "" : ", ") + row.at("moment").get<std::string>() + " " +
                       signed_fixed(row.at("difference_pct").get<double>(), 4) + "%";
        out << "| " << result.at("net").get<std::string>() << " | " << result.at("sections").get<int>() << " | "
            << fixed(pi.at("c_near_ff").get<double>(), 3) << " | " << fixed(pi.at("r_pi_ohm").get<double>(), 2) << " | "
            << fixed(pi.at("c_far_ff").get<double>(), 3) << " | " << fixed(pi.at("sum_ff").get<double>(), 3) << " | "
            << fixed(pi.at("extracted_ff").get<double>(), 3) << " | "
            << signed_fixed(pi.at("difference_ff").get<double>(), 4) << " | " << moments << " | "
            << (result.at("written").get<bool>() ? "yes" : "no") << " |\n";
    }

    out << "\n## Load poles of the wire alone\n\n";
    out << "| net | load | m1 (ps) | m2 (ps^2) | b2 (ps^2) | form | time constants (ps) |\n";
    out << "| --- | --- | ---: | ---: | ---: | --- | --- |\n";
    for (const auto& result : results)
        for (const auto& load : section(result, "wire_loads")) {
            std::string times;
            for (const auto& time : load.at("time_constants_ps"))
                times += (times.empty() ? "" : ", ") + fixed(time.get<double>(), 3);
            out << "| " << result.at("net").get<std::string>() << " | " << load.at("pin").get<std::string>() << " | "
                << fixed(load.at("m1_ps").get<double>(), 3) << " | " << fixed(load.at("m2_ps2").get<double>(), 3)
                << " | " << fixed(load.at("b2_ps2").get<double>(), 3) << " | " << load.at("form").get<std::string>()
                << " | " << times << " |\n";
        }

    out << "\n## Pole response against ngspice\n\n";
    out << "One point per net: the pi run's near end through each load's poles, computed here and simulated as "
           "buffered RC stages.\n\n";
    out << "| net | driver | load | threshold | computed (ps) | ngspice (ps) | difference (ps) | allowed (ps) |\n";
    out << "| --- | --- | --- | --- | ---: | ---: | ---: | ---: |\n";
    for (const auto& result : results) {
        const auto& check = section(result, "pole_check");
        for (const auto& row : check.at("rows"))
            out << "| " << result.at("net").get<std::string>() << " | " << check.at("driver").get<std::string>()
                << " | " << row.at("pin").get<std::string>() << " | " << row.at("level").get<std::string>() << " | "
                << fixed(row.at("computed_ps").get<double>(), 3) << " | " << fixed(row.at("ngspice_ps").get<double>(), 3)
                << " | " << signed_fixed(row.at("difference_ps").get<double>(), 4) << " | "
                << fixed(row.at("allowed_ps").get<double>(), 3) << " |\n";
    }

    // worst per net, driver and class
    out << "\n## Worst error at the unseen points\n\n";
    out << "| net | driver | class | worst error | reduced (ps) | full net (ps) | at | within |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | --- | --- |\n";
    std::map<std::string, std::vector<double>> errors;
    Bound bound;
    for (const auto& result : results) {
        std::map<std::pair<std::string, std::string>, std::vector<Compared>> groups;
        for (const auto& figure : section(section(result, "proof"), "figures")) {
            Compared compared{result.at("net"),
                              figure.at("driver"),
                              figure.at("edge"),
                              figure.at("pin"),
                              figure.at("kind"),
                              figure.at("slew_ns").get<double>() * 1e-9,
                              figure.at("load_ff").get<double>() * 1e-15,
                              figure.at("reduced_ps").get<double>() * 1e-12,
                              figure.at("full_ps").get<double>() * 1e-12};
            groups[{compared.driver, compared.kind}].push_back(compared);
            errors[compared.kind].push_back(error_pct(compared));
        }
        for (const auto& [key, figures] : groups) {
            const auto& worst_figure = figures[worst(figures, bound)];
            out << "| " << worst_figure.net << " | " << worst_figure.driver << " | " << worst_figure.kind << " | "
                << signed_fixed(error_pct(worst_figure), 2) << "% | " << fixed(worst_figure.reduced * 1e12, 2) << " | "
                << fixed(worst_figure.full * 1e12, 2) << " | " << worst_figure.edge << ", "
                << fixed(worst_figure.slew * 1e9, 4) << " ns, " << fixed(worst_figure.load * 1e15, 3) << " fF, "
                << worst_figure.pin << " | " << (bound.within(worst_figure) ? "yes" : "no") << " |\n";
        }
    }

    out << "\n## Error histograms\n\n";
    out << "Error of the reduced model against the full net, in percent of the full net's figure, over every net, "
           "driver, edge and point. The bins are 0.1% wide, and the outer rows hold "
           "everything beyond 1%, a fifth of the bound.\n\n";
    for (const auto& kind : figure_classes()) {
        auto found = errors.find(kind);
        if (found == errors.end())
            throw std::runtime_error("reduction report: no " + kind + " figures");
        out << "### " << kind << "\n\n";
        out << found->second.size() << " figures, median " << fixed(median(found->second), 2) << "%\n\n";
        out << "```\n"
            << histogram_text(histogram(found->second, histogram_low, histogram_high, histogram_width))
            << "```\n\n";
    }

    std::string left_out;
    for (const auto& result : results)
        if (!result.at("written").get<bool>())
            for (const auto& miss : result.at("misses"))
                left_out += "- " + result.at("net").get<std::string>() + ": " + miss.get<std::string>() + "\n";
    out << "## Nets left out\n\n" << (left_out.empty() ? "None.\n" : left_out);
    return out.str();
}

std::string ceff_report(const std::vector<json>& results, const std::string& run) {
    if (results.empty())
        throw std::runtime_error("ceff report: no results");
    std::set<std::string> nets;
    for (const auto& result : results)
        if (!nets.insert(net_of(result)).second)
            throw std::runtime_error("ceff report: two results of " + net_of(result));

    std::ostringstream out;
    out << "# Delay calculation through Ceff\n\n";
    out << "Generated by thread-pi reduction-report from the ceff step of " << run
        << ". At each unseen point of the reduce step, the driver is fitted to the written library's tables as a "
           "ramp behind a resistor, and Ceff is the lumped load that takes as much charge from it as the pi does up "
           "to the near end's mid crossing. The fitted driver into the pi, and each load's poles beyond it, give the "
           "project's own near- and far-end figures, held against the reduce step's ngspice runs of the full net to "
           "5% or 2 ps, whichever is larger.\n\n";

    std::string left_out;
    for (const auto& result : results)
        if (!ceff_written(result)) {
            try {
                left_out += "| " + field(result, "net").get<std::string>() + " | " +
                            field(result, "reason").get<std::string>() + " |\n";
            } catch (const std::exception& error) {
                throw std::runtime_error("ceff result of " + net_of(result) + ", nets left out: " + error.what());
            }
        }
    if (!left_out.empty())
        out << "These nets have no ceff figures.\n\n| net | reason |\n| --- | --- |\n" << left_out << "\n";

    out << "## Effective capacitance\n\n";
    out << "Ceff against the pi's total capacitance at each point, found by bracketed secant between c_near and "
           "c_near + c_far. Its share falls where r_pi shields c_far from the driver.\n\n";
    out << "| net | driver | edge | point | slew (ns) | far-end load (fF) | c_near + c_far (fF) | Ceff (fF) | "
           "Ceff / (c_near + c_far) | secant steps |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
    each_written(results, "effective capacitance", [&](const json& result) {
        auto net = field(result, "net").get<std::string>();
        each_point(result, [&](const std::string& driver, const json& point) {
            const auto& pi = field(point, "pi");
            double total = field(pi, "c_near_ff").get<double>() + field(pi, "c_far_ff").get<double>();
            double ceff = field(point, "ceff_ff").get<double>();
            out << "| " << net << " | " << driver << " | " << point_cells(point) << " | "
                << fixed(field(point, "slew_ns").get<double>(), 4) << " | "
                << fixed(field(point, "load_ff").get<double>(), 3) << " | " << fixed(total, 3) << " | "
                << fixed(ceff, 3) << " | " << fixed(ceff / total, 3) << " | " << field(point, "steps").get<int>()
                << " |\n";
        });
    });

    out << "\n## Fitted driver\n\n";
    out << "The driver at Ceff as a ramp from t0 over dt behind rd. The fit meets the table's mid crossing and its "
           "low-to-high span exactly, so the residuals at the low and high crossings are equal, and the table gives "
           "one residual for both, the model less the table.\n\n";
    out << "| net | driver | edge | point | t0 (ps) | dt (ps) | rd (Ohm) | residual at low and high (ps) |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
    each_written(results, "fitted driver", [&](const json& result) {
        auto net = field(result, "net").get<std::string>();
        each_point(result, [&](const std::string& driver, const json& point) {
            const auto& ramp = field(point, "ramp");
            const auto& residual = field(point, "residual_ps");
            double low = field(residual, "low").get<double>(), high = field(residual, "high").get<double>();
            if (std::abs(low - high) > residual_tolerance_ps)
                throw std::runtime_error(driver + " " + field(point, "edge").get<std::string>() + " point " +
                                         std::to_string(field(point, "point").get<int>()) + ": residuals " + signed_fixed(low, 6) +
                                         " ps at low and " + signed_fixed(high, 6) + " ps at high differ");
            out << "| " << net << " | " << driver << " | " << point_cells(point) << " | "
                << fixed(field(ramp, "t0_ps").get<double>(), 2) << " | " << fixed(field(ramp, "dt_ps").get<double>(), 2)
                << " | " << fixed(field(ramp, "rd_ohm").get<double>(), 1) << " | " << signed_fixed(low, 3) << " |\n";
        });
    });

    out << "\n## Pi with load pins\n\n";
    out << "The pi of each net with the input capacitance of its load cells' pins from the written library. It is "
           "open while a load cell is missing from that library.\n\n";
    out << "| net | load pins | c_near (fF) | r_pi (Ohm) | c_far (fF) |\n";
    out << "| --- | --- | ---: | ---: | ---: |\n";
    each_written(results, "pi with load pins", [&](const json& result) {
        const auto& loads = field(result, "load_pins");
        out << "| " << field(result, "net").get<std::string>() << " | ";
        if (field(loads, "written").get<bool>()) {
            std::string pins;
            for (const auto& pin : field(loads, "pins"))
                pins += (pins.empty() ? "" : ", ") + field(pin, "pin").get<std::string>() + " on " +
                        field(pin, "cell").get<std::string>() + " " + field(pin, "cell_pin").get<std::string>() +
                        " " + fixed(field(pin, "capacitance_ff").get<double>(), 3) + " fF";
            if (pins.empty())
                throw std::runtime_error("no load pins");
            const auto& pi = field(loads, "pi");
            out << pins << " | " << fixed(field(pi, "c_near_ff").get<double>(), 3) << " | "
                << fixed(field(pi, "r_pi_ohm").get<double>(), 2) << " | "
                << fixed(field(pi, "c_far_ff").get<double>(), 3) << " |\n";
        } else {
            std::string missing;
            for (const auto& cell : field(loads, "missing"))
                missing += (missing.empty() ? "" : ", ") + cell.get<std::string>();
            if (missing.empty())
                throw std::runtime_error("open with no missing cell");
            out << "open, " << missing << " missing | open | open | open |\n";
        }
    });

    out << "\n## The project's delay calculation at the unseen points\n\n";
    out << "The worst error of each class per net and driver, against 5% or 2 ps. A driver whose classes all hold "
           "is written, and one with a miss is left out and stands among the open items.\n\n";
    out << "| net | driver | class | worst error | ours (ps) | full net (ps) | at | within | driver |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | --- | --- | --- |\n";
    std::map<std::string, std::vector<double>> errors;
    std::string absent;
    Bound bound;
    each_written(results, "delay calculation", [&](const json& result) {
        auto net = field(result, "net").get<std::string>();
        for (const auto& driver : field(result, "drivers")) {
            auto cell = field(driver, "cell").get<std::string>();
            if (!has_points(driver)) {
                absent += "| " + net + " | " + cell + " | " + field(driver, "reason").get<std::string>() + " |\n";
                continue;
            }
            auto verdict = field(driver, "written").get<bool>() ? "written" : "left out";
            std::map<std::string, std::vector<std::pair<Compared, int>>> classes;
            for (const auto& point : field(driver, "points"))
                for (const auto& figure : field(point, "figures")) {
                    auto compared = point_figure(net, cell, point, figure);
                    classes[compared.kind].push_back({compared, field(point, "point").get<int>()});
                    errors[compared.kind].push_back(error_pct(compared));
                }
            for (const auto& kind : figure_classes()) {
                auto found = classes.find(kind);
                if (found == classes.end())
                    throw std::runtime_error(cell + " has no " + class_names.at(kind) + " figure");
                std::vector<Compared> figures;
                for (const auto& [figure, index] : found->second)
                    figures.push_back(figure);
                auto at = worst(figures, bound);
                const auto& figure = figures[at];
                out << "| " << net << " | " << cell << " | " << class_names.at(kind) << " | "
                    << signed_fixed(error_pct(figure), 2) << "% | " << fixed(figure.reduced * 1e12, 2) << " | "
                    << fixed(figure.full * 1e12, 2) << " | " << figure.edge << " point "
                    << found->second[at].second << ", " << fixed(figure.slew * 1e9, 4) << " ns, "
                    << fixed(figure.load * 1e15, 3) << " fF, " << figure.pin << " | "
                    << (bound.within(figure) ? "yes" : "no") << " | " << verdict << " |\n";
            }
        }
    });
    if (!absent.empty())
        out << "\nThese drivers have no figures.\n\n| net | driver | reason |\n| --- | --- | --- |\n" << absent;

    out << "\nThe error of every point of every net, in percent of the full net's figure. The bins are 1% wide, and "
           "the outer rows hold everything beyond 15%, three times the bound.\n\n";
    for (const auto& kind : figure_classes()) {
        auto found = errors.find(kind);
        if (found == errors.end())
            throw std::runtime_error("ceff report: no " + class_names.at(kind) + " figures");
        out << "### " << class_names.at(kind) << "\n\n" << histogram_block(found->second);
    }

    out << "## Single-Ceff figures\n\n";
    out << "The written table read at Ceff, taken as the near end, against the same ngspice figure of the full net. "
           "These figures gate nothing, because OpenSTA computes its own Ceff, and the table at one Ceff cannot carry "
           "the near end's long tail on a resistive net.\n\n";
    each_written(results, "single-Ceff figures", [&](const json& result) {
        auto net = field(result, "net").get<std::string>();
        const auto& single = field(result, "single");
        for (const auto& driver : field(result, "drivers")) {
            if (!has_points(driver))
                continue;
            auto cell = field(driver, "cell").get<std::string>();
            for (const std::string kind : {"near_delay", "near_slew"}) {
                std::vector<double> values;
                for (const auto& figure : single)
                    if (field(figure, "driver").get<std::string>() == cell &&
                        known_class(field(figure, "kind")) == kind)
                        values.push_back(error_pct({net, cell, field(figure, "edge").get<std::string>(), "", kind,
                                                    field(figure, "slew_ns").get<double>() * 1e-9,
                                                    field(figure, "load_ff").get<double>() * 1e-15,
                                                    field(figure, "table_ps").get<double>() * 1e-12,
                                                    field(figure, "full_ps").get<double>() * 1e-12}));
                if (values.empty())
                    throw std::runtime_error(cell + " has no single-Ceff " + class_names.at(kind) + " figure");
                out << "### " << net << ", " << cell << ", " << class_names.at(kind) << "\n\n"
                    << histogram_block(values);
            }
        }
    });

    out << "## Second figures\n\n";
    out << "At one point per net, the driver cell into a lumped Ceff and the fitted driver into the pi, each run in "
           "ngspice, against the figures computed here, to 1%.\n\n";
    out << "| net | driver | edge | point | Ceff (fF) | figure | ours | ngspice | difference | within |\n";
    out << "| --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: | --- |\n";
    std::string without;
    each_written(results, "second figures", [&](const json& result) {
        auto net = field(result, "net").get<std::string>();
        const auto& second = field(result, "second");
        if (second.is_null()) {
            without += (without.empty() ? "" : ", ") + net;
            return;
        }
        const auto& rows = field(second, "rows");
        if (rows.empty())
            throw std::runtime_error("no rows");
        for (const auto& row : rows)
            out << "| " << net << " | " << field(second, "driver").get<std::string>() << " | "
                << point_cells(second) << " | " << fixed(field(second, "ceff_ff").get<double>(), 3) << " | "
                << field(row, "figure").get<std::string>() << " | " << fixed(field(row, "ours").get<double>(), 3)
                << " | " << fixed(field(row, "ngspice").get<double>(), 3) << " | "
                << signed_fixed(field(row, "difference_pct").get<double>(), 3) << "% | "
                << (field(row, "within").get<bool>() ? "yes" : "no") << " |\n";
    });
    if (!without.empty())
        out << "\nThere are no second figures of " << without << ".\n";

    std::string open;
    each_written(results, "open items", [&](const json& result) {
        for (const auto& item : field(result, "open"))
            open += "| " + field(item, "key").get<std::string>() + " | " + field(item, "reason").get<std::string>() +
                    " |\n";
    });
    out << "\n## Open items of the ceff step\n\n";
    if (open.empty())
        out << "None.\n";
    else
        out << "| key | reason |\n| --- | --- |\n" << open;
    return out.str();
}

std::string swap_section(const std::string& log_text, const std::string& log_path) {
    const std::string mark = "net_long misses: ";
    std::vector<std::string> misses;
    std::istringstream lines(log_text);
    for (std::string line; std::getline(lines, line);) {
        auto at = line.find(mark);
        if (at != std::string::npos)
            misses.push_back(line.substr(at + mark.size()));
    }
    if (std::none_of(misses.begin(), misses.end(),
                     [](const std::string& miss) { return miss.rfind("far-end delay ", 0) == 0; }))
        throw std::runtime_error(log_path + " holds no far-end delay miss of net_long");

    std::ostringstream out;
    out << "## Swap of c_near and c_far on net_long\n\n";
    out << "The planted fault pi_swap_net_long exchanges c_near and c_far of net_long in every pi that the reduce "
           "step computes. signoff's run of it (" << log_path << ") printed these worst errors at the unseen points:\n\n";
    for (const auto& miss : misses)
        out << "- " << miss << "\n";
    return out.str();
}

std::string reduction_markdown(const ReductionSources& sources, const std::string& run) {
    std::vector<json> results;
    for (const auto& path : sources.results)
        results.push_back(spice::read_json(path));
    auto text = reduction_report(results, run);
    if (!sources.fault_log.empty())
        text += "\n" + swap_section(spice::read_text(sources.fault_log), sources.fault_log);
    if (sources.ceffs.empty())
        return text;

    // a result without a net stands under its path
    std::vector<json> ceffs;
    std::set<std::string> reduced, calculated;
    for (const auto& path : sources.ceffs) {
        ceffs.push_back(spice::read_json(path));
        calculated.insert(ceffs.back().value("net", path));
    }
    for (std::size_t k = 0; k < results.size(); ++k)
        reduced.insert(results[k].value("net", sources.results[k]));
    if (reduced != calculated)
        throw std::runtime_error("the ceff results are of " + joined(calculated) + ", the reduce results of " +
                                 joined(reduced));
    return text + "\n" + ceff_report(ceffs, run);
}

}
