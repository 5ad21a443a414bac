#include "reduce/ceff_step.hpp"

#include "liberty/table.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/bench.hpp"
#include "reduce/network.hpp"
#include "reduce/reduction.hpp"
#include "spice/deck.hpp"
#include "spice/runs.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::reduce {

namespace {

constexpr double slope_step = 1e-3;              // share of the load either side
constexpr int near_samples = 20000;
constexpr double second_bound = 0.01;

std::string edge_word(bool rising) {
    return rising ? "rise" : "fall";
}

json crossings_json(const Crossings& crossings) {
    return {{"low", crossings.low * 1e12}, {"mid", crossings.mid * 1e12}, {"high", crossings.high * 1e12}};
}

json compared_json(const Compared& figure, const Bound& bound) {
    return {{"pin", figure.pin},
            {"kind", figure.kind},
            {"ours_ps", figure.reduced * 1e12},
            {"full_ps", figure.full * 1e12},
            {"error_pct", error_pct(figure)},
            {"within", bound.within(figure)}};
}

// a second figure against ngspice: within 1% of ngspice's own
json second_row(const std::string& name, double ours, double ngspice, bool& within) {
    bool row_within = std::abs(ours - ngspice) <= second_bound * std::abs(ngspice);
    within = within && row_within;
    return {{"figure", name}, {"ours", ours}, {"ngspice", ngspice}, {"difference_pct", 100 * (ours / ngspice - 1)},
            {"within", row_within}};
}

// the axes on which a point lies beyond the table, where bilinear extrapolates
json outside_grid(const liberty::Table& table, double slew, double load) {
    json axes = json::array();
    if (slew < table.index_1.front() || slew > table.index_1.back())
        axes.push_back("slew");
    if (load < table.index_2.front() || load > table.index_2.back())
        axes.push_back("load");
    return axes;
}

std::string joined(const std::vector<std::string>& parts, const std::string& separator) {
    std::string text;
    for (const auto& part : parts)
        text += (text.empty() ? "" : separator) + part;
    return text;
}

}

std::vector<LoadPin> parse_load_pins(const std::string& text, const std::string& source) {
    std::istringstream input(text);
    std::vector<LoadPin> pins;
    std::set<std::pair<std::string, std::string>> seen;
    int number = 0;
    for (std::string line; std::getline(input, line);) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields.size() != 4)
            throw std::runtime_error(source + ":" + std::to_string(number) +
                                     ": expected net, pin, cell and cell pin, found " + std::to_string(fields.size()) +
                                     " words");
        if (!seen.insert({fields[0], fields[1]}).second)
            throw std::runtime_error(source + ":" + std::to_string(number) + ": " + fields[0] + " " + fields[1] +
                                     " is loaded twice");
        pins.push_back({fields[0], fields[1], fields[2], fields[3]});
    }
    if (pins.empty())
        throw std::runtime_error(source + ": no load pins");
    return pins;
}

std::vector<LoadPin> read_load_pins(const std::string& path) {
    return parse_load_pins(spice::read_text(path), path);
}

DriverFit fit_from_tables(const DriverTables& tables, double slew, double load, const Levels& levels,
                          const std::string& where) {
    double delay = liberty::bilinear(tables.delay, slew, load);
    double transition = liberty::bilinear(tables.transition, slew, load);
    double step = slope_step * load;
    double slope = (liberty::bilinear(tables.transition, slew, load + step) -
                    liberty::bilinear(tables.transition, slew, load - step)) /
                   (2 * step) * tables.derate;
    return fit_driver(table_crossings(delay, transition, tables.derate, levels), slope, load, levels, where);
}

Calculated calculate(const std::string& net, const std::string& driver, const std::string& driver_pin, bool rising,
                     double slew, double load, const Pi& pi, const std::map<std::string, Poles>& poles,
                     const std::map<std::pair<std::string, std::string>, double>& full, const DriverTables& tables,
                     const Levels& levels, const std::string& where) {
    Calculated calculated;
    calculated.solve = solve_ceff(
        [&](double trial) { return fit_from_tables(tables, slew, trial, levels, where); }, pi, levels, where);
    const auto& solve = calculated.solve;

    auto ngspice = [&](const std::string& pin, const std::string& kind) {
        auto found = full.find({pin, kind});
        if (found == full.end())
            throw std::runtime_error(where + ": the reduce step gives no ngspice " + kind + " at " + pin);
        return found->second;
    };
    auto compared = [&](std::vector<Compared>& into, const std::string& pin, const std::string& kind, double ours) {
        into.push_back({net, driver, edge_word(rising), pin, kind, slew, load, ours, ngspice(pin, kind)});
    };
    // near end: the fitted driver into the pi
    PiDrive drive(solve.fit.ramp, pi);
    double low = drive.near_crossing(levels.low), high = drive.near_crossing(levels.high);
    compared(calculated.figures, driver_pin, "near_delay", drive.near_crossing(levels.mid));
    compared(calculated.figures, driver_pin, "near_slew", (high - low) / tables.derate);

    // far ends through each load's poles
    auto near_end = drive.near_waveform(near_samples);
    for (const auto& [pin, load_poles] : poles) {
        auto far = filtered(near_end, load_poles);
        double far_low = crossing(far, levels.low, true), far_high = crossing(far, levels.high, true);
        compared(calculated.figures, pin, "far_delay", crossing(far, levels.mid, true));
        compared(calculated.figures, pin, "far_slew", (far_high - far_low) / tables.derate);
    }

    // the table read at Ceff
    compared(calculated.single, driver_pin, "near_delay", liberty::bilinear(tables.delay, slew, solve.ceff));
    compared(calculated.single, driver_pin, "near_slew", liberty::bilinear(tables.transition, slew, solve.ceff));
    return calculated;
}

void judge_ceff_listing(const std::string& net, const std::vector<std::pair<std::string, std::string>>& open,
                        const std::vector<liberty::OpenItem>& items, const std::string& cell_set) {
    // flow:ceff: rows hold for every cell set, flow-SET:ceff: rows for that set alone
    std::vector<std::string> prefixes{"flow:ceff:" + net + ":"};
    if (!cell_set.empty())
        prefixes.push_back("flow-" + cell_set + ":ceff:" + net + ":");

    std::string problems;
    std::map<std::string, std::string> listed;
    for (const auto& item : items)
        for (const auto& prefix : prefixes)
            if (item.key.rfind(prefix, 0) == 0 && !listed.emplace(item.key.substr(prefix.size()), item.key).second)
                problems += "\n  " + item.key + " lists an item that another row lists";

    std::set<std::string> expected;
    for (const auto& [item, reason] : open) {
        expected.insert(item);
        if (!listed.count(item))
            problems += "\n  signoff/pending has no row " + prefixes.front() + item + ": " + reason;
    }
    for (const auto& [item, key] : listed)
        if (!expected.count(item))
            problems += "\n  " + key + " holds, so signoff/pending must drop its row";
    if (!problems.empty())
        throw std::runtime_error(net + ": the ceff step's open items and signoff/pending differ:" + problems);
}

bool ceff_net(const CeffInputs& inputs) {
    const auto& net = inputs.net;
    auto reduction = spice::read_json(inputs.reduction);
    json result{{"net", net}, {"reduction", inputs.reduction}};
    std::vector<std::pair<std::string, std::string>> open;
    auto items = liberty::read_open_items(inputs.pending);
    try {
        if (reduction.at("net").get<std::string>() != net)
            throw std::runtime_error("it reduces " + reduction.at("net").get<std::string>() + ", not " + net);
        reduction.at("written").get<bool>();
        reduction.at("proof").at("points").size();
    } catch (const std::exception& error) {
        throw std::runtime_error(inputs.reduction + ": " + error.what());
    }
    if (!reduction["written"].get<bool>()) {
        result["written"] = false;
        result["reason"] = "the reduce step left the net out";
        judge_ceff_listing(net, open, items, inputs.cell_set);
        spice::write_text(inputs.output, result.dump(1) + "\n");
        std::cout << net << ": left out by the reduce step\n";
        return true;
    }

    auto subcircuit = netlist::read_subcircuit(inputs.netlist, net);
    auto [driver_pin, extracted] = checked_net(inputs.check, net);
    auto network = network_of(subcircuit, driver_pin);
    auto header = liberty::read_header(inputs.kit_liberty);
    auto cells = liberty::cell_names(inputs.liberty);
    auto written = [&](const std::string& cell) { return std::find(cells.begin(), cells.end(), cell) != cells.end(); };

    // the pi with the load pins on their nodes
    std::map<std::string, LoadPin> loaded;
    for (const auto& pin : read_load_pins(inputs.loads))
        if (pin.net == net) {
            if (std::find(network.loads.begin(), network.loads.end(), pin.pin) == network.loads.end())
                throw std::runtime_error(inputs.loads + ": " + pin.pin + " is no load pin of " + net);
            loaded[pin.pin] = pin;
        }
    for (const auto& pin : network.loads)
        if (!loaded.count(pin))
            throw std::runtime_error(inputs.loads + ": no cell loads " + net + " " + pin);
    std::vector<std::string> missing;
    for (const auto& [pin, load] : loaded)
        if (!written(load.cell) && std::find(missing.begin(), missing.end(), load.cell) == missing.end())
            missing.push_back(load.cell);
    json pins_json = json::array();
    if (missing.empty()) {
        std::map<std::string, double> added;
        for (const auto& [pin, load] : loaded) {
            auto tables = liberty::read_cell_tables(inputs.liberty, load.cell, header);
            auto input = std::find_if(tables.inputs.begin(), tables.inputs.end(),
                                      [&](const liberty::InputPin& cell_pin) { return cell_pin.name == load.cell_pin; });
            if (input == tables.inputs.end())
                throw std::runtime_error(inputs.liberty + ": " + load.cell + " has no input pin " + load.cell_pin);
            added[pin] = input->capacitance;
            pins_json.push_back({{"pin", pin}, {"cell", load.cell}, {"cell_pin", load.cell_pin},
                                 {"capacitance_ff", added[pin] * 1e15}});
        }
        auto moments = moments_of(network, added);
        auto pi = pi_of(moments);
        json loads_json = json::array();
        for (const auto& pin : network.loads)
            loads_json.push_back(poles_json(pin, moments, poles_of(moments.m1.at(pin), moments.m2.at(pin))));
        result["load_pins"] = {{"written", true}, {"pins", pins_json}, {"pi", pi_json(pi)}, {"loads", loads_json}};
    } else {
        result["load_pins"] = {{"written", false}, {"missing", missing}};
        open.push_back({"load_pins", joined(missing, ", ") + " not in the written library, so the pi with load pins is open"});
    }

    // the reduce step's ngspice figures of the full net, by point
    std::map<std::tuple<std::string, std::string, double, double>, std::map<std::pair<std::string, std::string>, double>>
        full;
    for (const auto& figure : reduction.at("proof").at("figures"))
        full[{figure.at("driver").get<std::string>(), figure.at("edge").get<std::string>(),
              figure.at("slew_ns").get<double>(), figure.at("load_ff").get<double>()}]
            [{figure.at("pin").get<std::string>(), figure.at("kind").get<std::string>()}] =
                figure.at("full_ps").get<double>() * 1e-12;

    // every point of the reduce step belongs to a driver of this step
    for (const auto& point : reduction.at("proof").at("points")) {
        auto cell = point.at("driver").get<std::string>();
        if (std::none_of(inputs.drivers.begin(), inputs.drivers.end(),
                         [&](const auto& driver) { return driver.first == cell; }))
            throw std::runtime_error(inputs.reduction + " holds points of " + cell + ", which is no driver of this step");
    }

    Bound bound;
    json drivers_json = json::array();
    std::vector<Compared> single_all;
    struct Second {
        std::string cell;
        Driver driver;
        double slew = 0, load = 0;
        Pi pi;
        CeffSolve solve;
        int point = 0;
    };
    std::vector<Second> seconds;
    for (const auto& [cell, view] : inputs.drivers) {
        if (!written(cell)) {
            open.push_back({cell, cell + " is not in the written library, so its ceff figures are open"});
            drivers_json.push_back({{"cell", cell}, {"written", false}, {"reason", "not in the written library"}});
            continue;
        }
        auto tables = liberty::read_cell_tables(inputs.liberty, cell, header);
        if (tables.arcs.size() != 1)
            throw std::runtime_error(cell + ": a driver has one timing arc, the written library gives " +
                                     std::to_string(tables.arcs.size()));
        const auto& arc = tables.arcs.front();

        json points_json = json::array();
        std::vector<Compared> figures;
        for (const auto& point : reduction.at("proof").at("points")) {
            if (point.at("driver").get<std::string>() != cell)
                continue;
            auto edge = point.at("edge").get<std::string>();
            bool rising = edge == "rise";
            double slew_ns = point.at("slew_ns").get<double>(), load_ff = point.at("load_ff").get<double>();
            int index = point.at("point").get<int>();
            auto where = net + " " + cell + " " + edge + " point " + std::to_string(index) + " (slew " +
                         spice::number(slew_ns) + " ns, load " + spice::number(load_ff) + " fF)";

            // the same pi as the reduce step's at this point
            auto reduced = reduced_at(network, Case{net, cell, slew_ns * 1e-9, load_ff * 1e-15});
            const auto& stored = point.at("pi");
            for (auto [name, ours, theirs] :
                 {std::tuple{"c_near", reduced.pi.c_near * 1e15, stored.at("c_near_ff").get<double>()},
                  {"c_far", reduced.pi.c_far * 1e15, stored.at("c_far_ff").get<double>()},
                  {"r_pi", reduced.pi.r_pi, stored.at("r_pi_ohm").get<double>()}})
                if (std::abs(ours / theirs - 1) > 1e-9)
                    throw std::runtime_error(where + ": " + name + " " + spice::number(ours) + " here against " +
                                             spice::number(theirs) + " in " + inputs.reduction);

            DriverTables driver_tables{rising ? arc.cell_rise : arc.cell_fall,
                                       rising ? arc.rise_transition : arc.fall_transition,
                                       header.thresholds.slew_derate};
            auto found = full.find({cell, edge, slew_ns, load_ff});
            if (found == full.end())
                throw std::runtime_error(where + ": " + inputs.reduction + " holds no figures of this point");
            auto levels = edge_levels(header, rising);
            auto calculated = calculate(net, cell, network.driver, rising, slew_ns * 1e-9, load_ff * 1e-15, reduced.pi,
                                        reduced.poles, found->second, driver_tables, levels, where);
            figures.insert(figures.end(), calculated.figures.begin(), calculated.figures.end());
            single_all.insert(single_all.end(), calculated.single.begin(), calculated.single.end());

            const auto& solve = calculated.solve;
            json iterates = json::array();
            for (double iterate : solve.iterates)
                iterates.push_back(iterate * 1e15);
            json figures_json = json::array(), single_json = json::array();
            for (const auto& figure : calculated.figures)
                figures_json.push_back(compared_json(figure, bound));
            for (const auto& figure : calculated.single)
                single_json.push_back(compared_json(figure, bound));
            const auto& fit = solve.fit;
            points_json.push_back(
                {{"edge", edge}, {"point", index}, {"slew_ns", slew_ns}, {"load_ff", load_ff},
                 {"pi", pi_json(reduced.pi)}, {"ceff_ff", solve.ceff * 1e15}, {"steps", solve.steps},
                 {"iterates_ff", iterates},
                 {"ramp", {{"t0_ps", fit.ramp.t0 * 1e12}, {"dt_ps", fit.ramp.dt * 1e12}, {"rd_ohm", fit.ramp.rd}}},
                 {"table_ps", crossings_json(fit.table)}, {"model_ps", crossings_json(fit.model)},
                 {"residual_ps", {{"low", (fit.model.low - fit.table.low) * 1e12},
                                  {"mid", (fit.model.mid - fit.table.mid) * 1e12},
                                  {"high", (fit.model.high - fit.table.high) * 1e12}}},
                 {"charge_ff", {{"pi", solve.pi_charge * 1e15}, {"lumped", solve.lumped_charge * 1e15}}},
                 {"outside_grid", outside_grid(driver_tables.delay, slew_ns * 1e-9, solve.ceff)},
                 {"figures", figures_json}, {"single", single_json}});
            if (seconds.empty() && rising) {
                auto kit = liberty::read_cell(inputs.liberty, cell);
                auto view_path = fs::absolute(view).string();
                seconds.push_back({cell, driver_of(cell, view_path, netlist::read_subcircuit(view, cell).ports, kit, header),
                                   slew_ns * 1e-9, load_ff * 1e-15, reduced.pi, solve, index});
            }
        }
        if (figures.empty())
            throw std::runtime_error(inputs.reduction + ": no point of " + net + " driven by " + cell);

        auto proof = check_proof(net, figures, bound);
        json driver_json{{"cell", cell}, {"written", proof.within}, {"worst", proof.rows}, {"points", points_json}};
        if (!proof.within) {
            driver_json["misses"] = proof.misses;
            open.push_back({cell, "misses: " + joined(proof.misses, "; ")});
        }
        drivers_json.push_back(driver_json);
    }
    result["drivers"] = drivers_json;

    // single-ceff figures, reported and gating nothing
    json single_json = json::array();
    for (const auto& figure : single_all)
        single_json.push_back({{"driver", figure.driver}, {"edge", figure.edge}, {"kind", figure.kind},
                               {"slew_ns", figure.slew * 1e9}, {"load_ff", figure.load * 1e15},
                               {"table_ps", figure.reduced * 1e12}, {"full_ps", figure.full * 1e12},
                               {"error_pct", error_pct(figure)}});
    result["single"] = single_json;

    // second figures at one point: the cell into a lumped ceff, the fitted driver into the pi
    spice::DeckRuns runs{inputs.cache, {}};
    bool complete = true;
    if (!seconds.empty()) {
        const auto& second = seconds.front();
        auto bench = make_bench(network, subcircuit, inputs.netlist, header);
        auto lumped = lumped_deck(spice::read_text(inputs.lumped_template), bench, second.driver, true, second.slew,
                                  second.solve.ceff);
        auto charge = charge_deck(spice::read_text(inputs.charge_template), bench, second.solve.fit.ramp, second.pi, true);
        auto lumped_output = runs.output(lumped.text, net + " " + second.cell + " into a lumped Ceff");
        auto charge_output = runs.output(charge.text, net + " fitted driver into the pi");
        if (lumped_output && charge_output) {
            bool within = true;
            auto lumped_row = spice::parse_results(*lumped_output, lumped.keys, lumped.names).front();
            auto ngspice = lumped_crossings_of(bench, true, lumped_row);
            const auto& model = second.solve.fit.model;
            auto charge_run = charge_of(bench, spice::parse_results(*charge_output, charge.keys, charge.names).front());
            json rows = json::array();
            rows.push_back(second_row("low crossing ps", model.low * 1e12, ngspice.low * 1e12, within));
            rows.push_back(second_row("mid crossing ps", model.mid * 1e12, ngspice.mid * 1e12, within));
            rows.push_back(second_row("high crossing ps", model.high * 1e12, ngspice.high * 1e12, within));
            rows.push_back(second_row("pi charge fC", second.solve.pi_charge * header.voltage * 1e15,
                                      charge_run.charge * 1e15, within));
            rows.push_back(second_row("pi near-end mid ps", second.solve.mid_time * 1e12, charge_run.mid_time * 1e12,
                                      within));
            result["second"] = {{"driver", second.cell}, {"edge", "rise"}, {"point", second.point},
                                {"ceff_ff", second.solve.ceff * 1e15}, {"lumped_deck", runs.key(lumped.text)},
                                {"charge_deck", runs.key(charge.text)}, {"rows", rows}, {"within", within}};
            if (!within) {
                std::vector<std::string> off;
                for (const auto& row : rows)
                    if (!row.at("within").get<bool>())
                        off.push_back(row.at("figure").get<std::string>() + " " +
                                      spice::number(row.at("ours").get<double>()) + " against " +
                                      spice::number(row.at("ngspice").get<double>()) + " in ngspice");
                open.push_back({"second", "misses 1%: " + joined(off, "; ")});
            }
        } else {
            complete = false;
        }
    } else {
        result["second"] = nullptr;
    }
    runs.write_list(inputs.decks);
    if (!complete) {
        std::cout << net << ": " << runs.pending.size() << " decks to run\n";
        return false;
    }

    json open_json = json::array();
    for (const auto& [item, reason] : open)
        open_json.push_back({{"key", "flow:ceff:" + net + ":" + item}, {"reason", reason}});
    result["open"] = open_json;
    result["written"] = true;
    judge_ceff_listing(net, open, items, inputs.cell_set);
    spice::write_text(inputs.output, result.dump(1) + "\n");
    for (const auto& driver : result["drivers"])
        for (const auto& worst : driver.value("worst", json::array()))
            std::cout << net << " " << driver["cell"].get<std::string>() << ": worst " << worst["kind"].get<std::string>()
                      << " " << std::showpos << std::fixed << std::setprecision(2) << worst["error_pct"].get<double>()
                      << std::noshowpos << std::defaultfloat << "%\n";
    for (const auto& [item, reason] : open)
        std::cout << net << " open: " << item << ": " << reason << "\n";
    return true;
}

}
