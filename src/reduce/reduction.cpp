#include "reduce/reduction.hpp"

#include "liberty/pending.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/bench.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/runs.hpp"
#include "report/format.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::reduce {

namespace {

using report::fixed;

constexpr double sum_bound = 0.5e-15;
constexpr double moment_bound_pct = 1;
constexpr int series_terms = 6;
constexpr int sweep_points_per_decade = 20;
constexpr double sweep_decades = 3;
constexpr double pole_bound_share = 0.005;
constexpr double pole_bound_floor = 0.1e-12;
constexpr std::size_t least_points = 8;
constexpr double grid_share = 0.02;

const std::map<std::string, std::string> class_names{{"near_delay", "near-end delay"},
                                                     {"near_slew", "near-end slew"},
                                                     {"far_delay", "far-end delay"},
                                                     {"far_slew", "far-end slew"}};

std::string signed_pct(double value) {
    return (value >= 0 ? "+" : "") + fixed(value, 2) + "%";
}

std::string point_text(const Compared& figure) {
    return figure.driver + " " + figure.edge + ", slew " + spice::number(figure.slew * 1e9) + " ns, load " +
           spice::number(figure.load * 1e15) + " fF, pin " + figure.pin + ": " + fixed(figure.reduced * 1e12, 2) +
           " ps against " + fixed(figure.full * 1e12, 2) + " ps";
}

}

// the extraction check's driver pin and total capacitance of the net
std::pair<std::string, double> checked_net(const std::string& path, const std::string& net) {
    auto check = spice::read_json(path);
    try {
        if (check.at("net").get<std::string>() != net)
            throw std::runtime_error("it checks " + check.at("net").get<std::string>() + ", not " + net);
        return {check.at("driver").get<std::string>(), check.at("capacitance").at("extracted_ff").get<double>() * 1e-15};
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

json pi_json(const Pi& pi) {
    return {{"c_near_ff", pi.c_near * 1e15}, {"r_pi_ohm", pi.r_pi}, {"c_far_ff", pi.c_far * 1e15}};
}

json poles_json(const std::string& pin, const Moments& moments, const Poles& poles) {
    json times = json::array();
    for (double time : poles.time_constants)
        times.push_back(time * 1e12);
    return {{"pin", pin},
            {"m1_ps", moments.m1.at(pin) * 1e12},
            {"m2_ps2", moments.m2.at(pin) * 1e24},
            {"b1_ps", poles.b1 * 1e12},
            {"b2_ps2", poles.b2 * 1e24},
            {"form", poles.two ? "two poles" : "one pole"},
            {"time_constants_ps", times}};
}

Bench make_bench(const Network& network, const netlist::Subcircuit& subcircuit, const std::string& netlist_path,
                 const liberty::Header& header, const std::string& corner) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    Bench bench;
    bench.header = header;
    bench.models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    bench.corner = corner;
    bench.version = spice::ngspice_version();
    bench.net_netlist = fs::absolute(netlist_path).string();
    bench.ports = subcircuit.ports;
    bench.network = network;
    return bench;
}

bool sum_within(double sum, double extracted) {
    return std::abs(sum - extracted) <= sum_bound;
}

bool moment_within(double graph, double ac) {
    return std::abs(ac / graph - 1) <= moment_bound_pct / 100;
}

double pole_allowance(double simulated) {
    return std::max(pole_bound_share * std::abs(simulated), pole_bound_floor);
}

Check check_moments(const Moments& wire, const SeriesFit& fit) {
    Check check;
    for (const auto& [name, graph, ac] : std::vector<std::tuple<std::string, double, double>>{
             {"y1", wire.y1, fit.y1}, {"y2", wire.y2, fit.y2}, {"y3", wire.y3, fit.y3}}) {
        double difference = 100 * (ac / graph - 1);
        bool within = moment_within(graph, ac);
        check.within = check.within && within;
        check.rows.push_back(
            {{"moment", name}, {"graph", graph}, {"ac", ac}, {"difference_pct", difference}, {"within", within}});
        if (!within)
            check.misses.push_back(name + " from the graph " + spice::number(graph) + " against " + spice::number(ac) +
                                   " from the ac sweep, " + signed_pct(difference) + ", past 1%");
    }
    return check;
}

Check check_poles(const std::vector<PoleCrossing>& crossings, double start) {
    Check check;
    for (const auto& crossing : crossings) {
        double computed = crossing.computed - start, simulated = crossing.simulated - start;
        double allowed = pole_allowance(simulated);
        bool within = std::abs(computed - simulated) <= allowed;
        check.within = check.within && within;
        check.rows.push_back({{"pin", crossing.pin}, {"level", crossing.level}, {"computed_ps", computed * 1e12},
                              {"ngspice_ps", simulated * 1e12}, {"difference_ps", (computed - simulated) * 1e12},
                              {"allowed_ps", allowed * 1e12}, {"within", within}});
        if (!within)
            check.misses.push_back("pole response at " + crossing.pin + " " + crossing.level + " threshold " +
                                   fixed(computed * 1e12, 3) + " ps here against " + fixed(simulated * 1e12, 3) +
                                   " ps in ngspice");
    }
    return check;
}

Check check_proof(const std::string& net, const std::vector<Compared>& figures, const Bound& bound) {
    Check check;
    for (const auto& kind : figure_classes()) {
        std::vector<Compared> own;
        for (const auto& figure : figures)
            if (figure.kind == kind)
                own.push_back(figure);
        if (own.empty())
            throw std::runtime_error(net + ": the proof has no " + class_names.at(kind) + " figure");
        const auto& worst_figure = own[worst(own, bound)];
        bool within = bound.within(worst_figure);
        check.within = check.within && within;
        check.rows.push_back({{"kind", kind}, {"driver", worst_figure.driver}, {"edge", worst_figure.edge},
                              {"pin", worst_figure.pin}, {"slew_ns", worst_figure.slew * 1e9},
                              {"load_ff", worst_figure.load * 1e15}, {"reduced_ps", worst_figure.reduced * 1e12},
                              {"full_ps", worst_figure.full * 1e12}, {"error_pct", error_pct(worst_figure)},
                              {"ratio", bound.ratio(worst_figure)}, {"within", within}});
        if (!within)
            check.misses.push_back(class_names.at(kind) + " " + signed_pct(error_pct(worst_figure)) + " (" +
                                   point_text(worst_figure) + "), past 5% or 2 ps");
    }
    return check;
}

DriverGrid driver_grid(const liberty::KitCell& kit, const liberty::Header& header) {
    DriverGrid grid;
    for (const auto& index : kit.timing) {
        for (double slew : refined_grid(index.slews))
            grid.slews.push_back(slew * header.time_scale);
        for (double load : refined_grid(index.loads))
            grid.loads.push_back(load * header.capacitance_scale);
    }
    return grid;
}

void require_cases(const std::string& source, const std::string& net, const std::string& cell,
                   const std::vector<Case>& cases, const DriverGrid& grid) {
    if (cases.size() < least_points)
        throw std::runtime_error(source + ": " + net + " and " + cell + " have " + std::to_string(cases.size()) +
                                 " cases, fewer than " + std::to_string(least_points));
    for (const auto& point : cases)
        if (near_grid(point.slew, grid.slews, grid_share) || near_grid(point.load, grid.loads, grid_share))
            throw std::runtime_error(source + ": " + net + " " + cell + " slew " + spice::number(point.slew * 1e9) +
                                     " ns, load " + spice::number(point.load * 1e15) +
                                     " fF lies on a characterisation grid");
}

void judge_listing(const std::string& net, const std::vector<std::string>& misses,
                   const std::vector<liberty::OpenItem>& items) {
    std::string key = "flow:reduce:" + net;
    bool listed = std::any_of(items.begin(), items.end(), [&](const liberty::OpenItem& item) { return item.key == key; });
    if (!misses.empty() && !listed) {
        std::string text = net + " misses and signoff/pending has no row " + key + ":";
        for (const auto& miss : misses)
            text += "\n  " + net + " misses: " + miss;
        throw std::runtime_error(text);
    }
    if (misses.empty() && listed)
        throw std::runtime_error(net + " holds every bound, so signoff/pending must drop its row " + key);
}

bool reduce_net(const Inputs& inputs) {
    auto subcircuit = netlist::read_subcircuit(inputs.netlist, inputs.net);
    auto [driver_pin, extracted] = checked_net(inputs.check, inputs.net);
    auto network = network_of(subcircuit, driver_pin);
    auto all_cases = read_cases(inputs.cases);
    if (inputs.drivers.empty())
        throw std::runtime_error(inputs.net + ": no driver cell given");

    auto bench = make_bench(network, subcircuit, inputs.netlist, liberty::read_header(inputs.kit_liberty), inputs.corner);

    spice::DeckRuns runs{inputs.cache, {}};
    json result{{"net", inputs.net}, {"netlist", inputs.netlist}, {"driver_pin", network.driver},
                {"loads", network.loads}, {"sections", network.resistors.size()}};
    std::vector<std::string> misses;

    // wire alone, through the same reduction as every case
    auto wire_model = reduced_at(network, Case{inputs.net, "", 0, 0});
    const auto& wire = wire_model.moments;
    const auto& wire_pi = wire_model.pi;
    double sum = wire_pi.c_near + wire_pi.c_far;
    bool sum_holds = sum_within(sum, extracted);
    result["moments"] = {{"y1_f", wire.y1}, {"y2_fs", wire.y2}, {"y3_fs2", wire.y3}};
    result["wire_pi"] = pi_json(wire_pi);
    result["wire_pi"]["sum_ff"] = sum * 1e15;
    result["wire_pi"]["extracted_ff"] = extracted * 1e15;
    result["wire_pi"]["difference_ff"] = (sum - extracted) * 1e15;
    result["wire_pi"]["within"] = sum_holds;
    if (!sum_holds)
        misses.push_back("c_near + c_far " + fixed(sum * 1e15, 3) + " fF against the extracted " +
                         fixed(extracted * 1e15, 3) + " fF, past 0.5 fF");
    result["wire_loads"] = json::array();
    for (const auto& load : network.loads)
        result["wire_loads"].push_back(poles_json(load, wire, wire_model.poles.at(load)));

    // moments against an ac sweep, a decade below the pi's own pole, where the
    // series converges fast
    double corner_hz = 1 / (2 * M_PI * wire.y3 / -wire.y2) / 10;
    auto admittance = admittance_deck(spice::read_text(inputs.admittance_template), bench,
                                      corner_hz / std::pow(10.0, sweep_decades), corner_hz, sweep_points_per_decade);
    bool complete = true;
    if (auto output = runs.output(admittance.text, inputs.net + " admittance sweep")) {
        auto rows = spice::parse_results(*output, admittance.keys, admittance.names);
        auto sweep = read_admittance(runs.wrdata(admittance.text, "admittance"));
        if (static_cast<double>(sweep.size()) != rows[0].values.at("points"))
            throw std::runtime_error(inputs.net + ": the admittance sweep holds " + std::to_string(sweep.size()) +
                                     " frequencies, ngspice reported " + spice::number(rows[0].values.at("points")));
        auto fit = series_fit(sweep, series_terms);
        auto check = check_moments(wire, fit);
        result["moment_check"] = {{"deck", runs.key(admittance.text)},
                                  {"start_hz", corner_hz / std::pow(10.0, sweep_decades)},
                                  {"stop_hz", corner_hz},
                                  {"terms", fit.terms},
                                  {"residual", fit.residual},
                                  {"rows", check.rows},
                                  {"within", check.within}};
        misses.insert(misses.end(), check.misses.begin(), check.misses.end());
    } else {
        complete = false;
    }

    // cases of this net, off every grid of their driver
    std::map<std::string, std::vector<Case>> cases;
    for (const auto& point : all_cases)
        if (point.net == inputs.net)
            cases[point.driver].push_back(point);
    for (const auto& [cell, own] : cases)
        if (std::none_of(inputs.drivers.begin(), inputs.drivers.end(),
                         [&](const auto& driver) { return driver.first == cell; }))
            throw std::runtime_error(inputs.cases + ": " + inputs.net + " has cases of " + cell +
                                     ", which is no driver of this step");

    std::vector<Compared> figures;
    json points_json = json::array();
    json pole_check;
    bool pole_tried = false;
    for (const auto& [cell, view] : inputs.drivers) {
        auto kit = liberty::read_cell(inputs.kit_liberty, cell);
        auto view_path = fs::absolute(view).string();
        auto driver = driver_of(cell, view_path, netlist::read_subcircuit(view, cell).ports, kit, bench.header);
        const auto& own = cases[cell];
        require_cases(inputs.cases, inputs.net, cell, own, driver_grid(kit, bench.header));

        std::vector<Reduced> reduced;
        for (const auto& point : own)
            reduced.push_back(reduced_at(network, point));

        for (bool rising : {true, false}) {
            auto deck = proof_deck(spice::read_text(inputs.proof_template), bench, driver, rising, reduced);
            auto output = runs.output(deck.text, inputs.net + " driven by " + cell);
            if (!output) {
                complete = false;
                continue;
            }
            auto rows = spice::parse_results(*output, deck.keys, deck.names);
            std::vector<Waveform> near_ends;
            for (std::size_t index = 0; index < reduced.size(); ++index)
                near_ends.push_back(read_near_end(runs.wrdata(deck.text, near_end_name(index))));
            auto own_figures = proof_figures(bench, driver, rising, reduced, rows, near_ends);
            figures.insert(figures.end(), own_figures.begin(), own_figures.end());

            for (std::size_t index = 0; index < reduced.size(); ++index) {
                json loads = json::array();
                for (const auto& load : network.loads)
                    loads.push_back(poles_json(load, reduced[index].moments, reduced[index].poles.at(load)));
                points_json.push_back({{"driver", cell}, {"edge", rising ? "rise" : "fall"}, {"point", index},
                                       {"slew_ns", reduced[index].point.slew * 1e9},
                                       {"load_ff", reduced[index].point.load * 1e15}, {"pi", pi_json(reduced[index].pi)},
                                       {"loads", loads}, {"deck", runs.key(deck.text)}});
            }

            // the pole response at one point, again in ngspice
            if (!pole_tried && rising) {
                pole_tried = true;
                const auto& near_end = near_ends.front();
                auto poles_deck = pole_deck(spice::read_text(inputs.pole_template), bench, near_end,
                                            reduced.front().poles, rising);
                auto pole_output = runs.output(poles_deck.text, inputs.net + " pole stages");
                if (!pole_output) {
                    complete = false;
                    continue;
                }
                auto pole_rows = spice::parse_results(*pole_output, poles_deck.keys, poles_deck.names);
                double start = rows.front().values.at("t_in");
                auto check = check_poles(
                    pole_crossings(bench, near_end, reduced.front().poles, rising, pole_rows.front()), start);
                pole_check = {{"driver", cell}, {"edge", "rise"}, {"point", 0}, {"deck", runs.key(poles_deck.text)},
                              {"rows", check.rows}, {"within", check.within}};
                misses.insert(misses.end(), check.misses.begin(), check.misses.end());
            }
        }
    }

    if (!complete) {
        runs.write_list(inputs.decks);
        std::cout << inputs.net << ": " << runs.pending.size() << " decks to run\n";
        return false;
    }
    runs.write_list(inputs.decks);
    if (!pole_check.contains("rows") || pole_check["rows"].empty())
        throw std::runtime_error(inputs.net + ": the pole response was compared with ngspice at no threshold");
    result["pole_check"] = pole_check;

    // the proof: worst error of each class against the bound
    Bound bound;
    json proof{{"bound", {{"share", bound.share}, {"floor_ps", bound.floor * 1e12}}}, {"points", points_json},
               {"figures", json::array()}};
    for (const auto& figure : figures)
        proof["figures"].push_back({{"driver", figure.driver}, {"edge", figure.edge}, {"pin", figure.pin},
                                    {"kind", figure.kind}, {"slew_ns", figure.slew * 1e9}, {"load_ff", figure.load * 1e15},
                                    {"reduced_ps", figure.reduced * 1e12}, {"full_ps", figure.full * 1e12},
                                    {"error_pct", error_pct(figure)}, {"within", bound.within(figure)}});
    auto proven = check_proof(inputs.net, figures, bound);
    proof["worst"] = proven.rows;
    proof["within"] = proven.within;
    result["proof"] = proof;
    misses.insert(misses.end(), proven.misses.begin(), proven.misses.end());

    // written only when every check holds
    result["misses"] = misses;
    result["written"] = misses.empty();
    if (misses.empty()) {
        result["model"]["pi"] = result["wire_pi"];
        result["model"]["loads"] = result["wire_loads"];
    }

    judge_listing(inputs.net, misses, liberty::read_open_items(inputs.pending));
    spice::write_text(inputs.output, result.dump(1) + "\n");
    for (const auto& worst_json : proof["worst"])
        std::cout << inputs.net << ": worst " << class_names.at(worst_json["kind"]) << " "
                  << signed_pct(worst_json["error_pct"].get<double>()) << " ("
                  << worst_json["driver"].get<std::string>() << " " << worst_json["edge"].get<std::string>() << ")\n";
    for (const auto& miss : misses)
        std::cout << inputs.net << " misses: " << miss << "\n";
    return true;
}

}
