#include "reduce/bench.hpp"

#include "liberty/function.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

constexpr double edge_start = 20e-12;
constexpr double settle_window = 6e-9;
constexpr double largest_step = 5e-12;
constexpr double pole_step = 0.1e-12;
// charge deck times run this far behind the input crossing; ngspice echoes six
// digits, so its mid times resolve to 10 fs
constexpr double charge_origin = 1e-9;
constexpr int charge_steps = 200;

// output thresholds of one edge in volts; slews run from the first to the second
struct EdgeVolts {
    double low = 0, mid = 0, high = 0;
};

EdgeVolts output_levels(const liberty::Header& header, bool rising) {
    const auto& thresholds = header.thresholds;
    double vdd = header.voltage;
    return {vdd * (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100,
            vdd * (rising ? thresholds.output_rise : thresholds.output_fall) / 100,
            vdd * (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100};
}

double input_level(const liberty::Header& header, bool rising) {
    return header.voltage * (rising ? header.thresholds.input_rise : header.thresholds.input_fall) / 100;
}

std::string word(bool rising) {
    return rising ? "rise=1" : "fall=1";
}

std::string head_stamp(const std::string& head, const std::string& version) {
    auto stamp = spice::input_stamp(spice::resolved_inputs(head, "."), version);
    if (!stamp.empty() && stamp.back() == '\n')
        stamp.pop_back();
    return stamp;
}

std::string load_node(const std::string& pin) {
    return "full_" + spice::node_name(pin);
}

std::string femto(double farads) {
    return spice::number(farads * 1e15) + " fF";
}

// a share of the swing from the rail that the edge leaves, in volts
double share_volts(const liberty::Header& header, bool rising, double share) {
    return header.voltage * (rising ? share : 1 - share);
}

std::string edge_name(bool rising) {
    return rising ? "rise" : "fall";
}

std::string joined(const std::vector<std::string>& words) {
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

double value_of(const spice::ResultRow& row, const std::string& name, const std::string& where) {
    auto found = row.values.find(name);
    if (found == row.values.end() || !std::isfinite(found->second))
        throw std::runtime_error(where + " gives no " + name);
    return found->second;
}

// the slower of the two modes of a ramp's resistor and the pi
double slowest_constant(const Ramp& ramp, const Pi& pi) {
    double sum = 1 / (ramp.rd * pi.c_near) + 1 / (pi.r_pi * pi.c_near) + 1 / (pi.r_pi * pi.c_far);
    double product = 1 / (ramp.rd * pi.c_near * pi.r_pi * pi.c_far);
    return 2 / (sum - std::sqrt(sum * sum - 4 * product));
}

// slew between the two slew thresholds, whichever the edge crosses first
double slew_of(double low, double high, bool rising, double derate) {
    return (rising ? high - low : low - high) / derate;
}

}

Driver driver_of(const std::string& cell, const std::string& netlist_path, const std::vector<std::string>& ports,
                 const liberty::KitCell& kit, const liberty::Header& header) {
    Driver driver;
    driver.cell = cell;
    driver.netlist = netlist_path;
    driver.ports = ports;
    std::vector<const liberty::Pin*> inputs, outputs;
    for (const auto& pin : kit.pins)
        (pin.direction == "input" ? inputs : outputs).push_back(&pin);
    if (inputs.size() != 1 || outputs.size() != 1)
        throw std::runtime_error(cell + ": a driver has one input and one output, the kit gives " +
                                 std::to_string(inputs.size()) + " and " + std::to_string(outputs.size()));
    driver.input = inputs.front()->name;
    driver.output = outputs.front()->name;
    const auto& function = outputs.front()->function;
    bool high = liberty::evaluate(function, {{driver.input, true}});
    bool low = liberty::evaluate(function, {{driver.input, false}});
    if (high == low)
        throw std::runtime_error(cell + ": " + driver.output + " does not follow " + driver.input);
    driver.inverting = !high;

    std::set<std::string> known{driver.input, driver.output};
    for (const auto& pg : kit.pg_pins) {
        driver.supplies.emplace_back(pg.name, liberty::voltage_of(header, pg.voltage_name));
        known.insert(pg.name);
    }
    for (const auto& port : ports)
        if (!known.count(port))
            throw std::runtime_error(cell + ": port " + port + " of " + netlist_path + " is no pin of the kit cell");
    for (const auto& name : known)
        if (std::find(ports.begin(), ports.end(), name) == ports.end())
            throw std::runtime_error(cell + ": pin " + name + " is no port of " + netlist_path);
    return driver;
}

Reduced reduced_at(const Network& network, const Case& point) {
    std::map<std::string, double> added;
    for (const auto& load : network.loads)
        added[load] = point.load;
    Reduced reduced;
    reduced.point = point;
    reduced.moments = moments_of(network, added);
    reduced.pi = pi_of(reduced.moments);
    for (const auto& load : network.loads)
        reduced.poles[load] = poles_of(reduced.moments.m1.at(load), reduced.moments.m2.at(load));
    return reduced;
}

Deck proof_deck(const std::string& template_text, const Bench& bench, const Driver& driver, bool output_rising,
                const std::vector<Reduced>& points) {
    if (points.empty())
        throw std::runtime_error(bench.network.name + ": no points for " + driver.cell);
    const auto& header = bench.header;
    const auto& network = bench.network;
    bool input_rising = driver.inverting ? !output_rising : output_rising;
    auto levels = output_levels(header, output_rising);
    double vdd = header.voltage;

    auto driver_nodes = [&](const std::string& output) {
        std::string nodes;
        for (const auto& port : driver.ports)
            nodes += (nodes.empty() ? "" : " ") +
                     (port == driver.input ? std::string("in") : port == driver.output ? output : spice::node_name(port));
        return nodes;
    };
    std::ostringstream supplies, net_nodes, loads;
    for (const auto& [pin, volts] : driver.supplies)
        supplies << "v" << spice::node_name(pin) << " " << spice::node_name(pin) << " 0 " << spice::number(volts) << "\n";
    for (const auto& port : bench.ports)
        net_nodes << (net_nodes.tellp() > 0 ? " " : "") << (port == network.driver ? "near_full" : load_node(port));
    for (const auto& load : network.loads)
        loads << "cl_" << spice::node_name(load) << " " << load_node(load) << " 0 " << spice::number(points.front().point.load)
              << "\n";

    // crossings of one node at the output thresholds
    std::vector<std::string> names{"t_in"};
    auto crossings = [&](std::ostream& text, const std::string& prefix, const std::string& node) {
        for (const auto& [suffix, volts] : std::vector<std::pair<std::string, double>>{
                 {"low", levels.low}, {"mid", levels.mid}, {"high", levels.high}}) {
            text << "meas tran " << prefix << "_" << suffix << " when v(" << node << ")=" << spice::number(volts) << " "
                 << word(output_rising) << "\n";
        }
    };
    std::vector<std::pair<std::string, std::string>> measured{{"full_near", "near_full"}, {"pi_near", "near_pi"}};
    for (const auto& load : network.loads)
        measured.emplace_back(load_node(load), load_node(load));
    for (const auto& [prefix, node] : measured)
        for (const char* suffix : {"_low", "_mid", "_high"})
            names.push_back(prefix + suffix);

    std::ostringstream text;
    Deck deck;
    for (std::size_t index = 0; index < points.size(); ++index) {
        const auto& reduced = points[index];
        auto edge = liberty::input_edge(header, reduced.point.slew, edge_start, input_rising);
        double step = std::min(largest_step, reduced.point.slew / 20);
        text << "* point " << index << ": slew " << spice::number(reduced.point.slew * 1e9) << " ns, load "
             << femto(reduced.point.load) << "\n";
        text << "alter @vin[pwl] = [ 0 " << spice::number(input_rising ? 0 : vdd);
        for (const auto& [time, volts] : edge)
            text << " " << spice::number(time) << " " << spice::number(volts);
        text << " 1 " << spice::number(input_rising ? vdd : 0) << " ]\n";
        text << "alter cnear = " << spice::number(reduced.pi.c_near) << "\n";
        text << "alter rpi = " << spice::number(reduced.pi.r_pi) << "\n";
        text << "alter cfar = " << spice::number(reduced.pi.c_far) << "\n";
        for (const auto& load : network.loads)
            text << "alter cl_" << spice::node_name(load) << " = " << spice::number(reduced.point.load) << "\n";
        text << "tran " << spice::number(step / 10) << " " << spice::number(edge.back().first + settle_window) << " 0 "
             << spice::number(step) << "\n";
        text << "meas tran t_in when v(in)=" << spice::number(input_level(header, input_rising)) << " "
             << word(input_rising) << "\n";
        for (const auto& [prefix, node] : measured)
            crossings(text, prefix, node);
        text << "wrdata " << near_end_name(index) << ".wrdata v(near_pi)\n";
        text << "echo \"result " << index;
        for (const auto& name : names)
            text << " " << name << "=$&" << name;
        text << "\"\n";
        text << "destroy all\n";
        deck.keys.push_back({std::to_string(index)});
    }
    deck.names = names;

    std::string head = ".lib " + bench.models + " " + bench.corner + "\n.include " + driver.netlist + "\n.include " +
                       bench.net_netlist + "\n";
    std::map<std::string, std::string> fields{
        {"net", network.name},
        {"driver", driver.cell},
        {"edge", output_rising ? "rise" : "fall"},
        {"stamp", head_stamp(head, bench.version)},
        {"models", bench.models},
        {"corner", bench.corner},
        {"driver_netlist", driver.netlist},
        {"net_netlist", bench.net_netlist},
        {"temperature", spice::number(header.temperature)},
        {"options", "method=gear reltol=1e-4"},
        {"supplies", supplies.str()},
        {"start_volts", spice::number(input_rising ? 0 : vdd)},
        {"full_driver_nodes", driver_nodes("near_full")},
        {"net_nodes", net_nodes.str()},
        {"loads", loads.str()},
        {"pi_driver_nodes", driver_nodes("near_pi")},
        {"c_near", spice::number(points.front().pi.c_near)},
        {"r_pi", spice::number(points.front().pi.r_pi)},
        {"c_far", spice::number(points.front().pi.c_far)},
        {"points", text.str()},
    };
    deck.text = spice::fill_template(template_text, fields);
    return deck;
}

std::string near_end_name(std::size_t point) {
    return "near" + std::to_string(point);
}

Waveform read_near_end(const std::string& path) {
    auto columns = spice::read_wrdata_columns(path, {"time", "v(near_pi)"});
    return {columns[0], columns[1]};
}

std::vector<Compared> proof_figures(const Bench& bench, const Driver& driver, bool output_rising,
                                    const std::vector<Reduced>& points, const std::vector<spice::ResultRow>& rows,
                                    const std::vector<Waveform>& near_ends) {
    if (rows.size() != points.size() || near_ends.size() != points.size())
        throw std::runtime_error(bench.network.name + ": " + std::to_string(points.size()) + " points, " +
                                 std::to_string(rows.size()) + " results and " + std::to_string(near_ends.size()) +
                                 " near-end waveforms");
    auto levels = output_levels(bench.header, output_rising);
    double derate = bench.header.thresholds.slew_derate;
    std::string edge = output_rising ? "rise" : "fall";

    std::vector<Compared> figures;
    for (std::size_t index = 0; index < points.size(); ++index) {
        const auto& reduced = points[index];
        const auto& values = rows[index].values;
        double start = values.at("t_in");
        auto figure = [&](const std::string& pin, const std::string& kind, double ours, double full) {
            figures.push_back({bench.network.name, driver.cell, edge, pin, kind, reduced.point.slew, reduced.point.load,
                               ours, full});
        };

        figure(bench.network.driver, "near_delay", values.at("pi_near_mid") - start, values.at("full_near_mid") - start);
        figure(bench.network.driver, "near_slew",
               slew_of(values.at("pi_near_low"), values.at("pi_near_high"), output_rising, derate),
               slew_of(values.at("full_near_low"), values.at("full_near_high"), output_rising, derate));

        for (const auto& load : bench.network.loads) {
            auto far = filtered(near_ends[index], reduced.poles.at(load));
            auto prefix = load_node(load);
            figure(load, "far_delay", crossing(far, levels.mid, output_rising) - start, values.at(prefix + "_mid") - start);
            figure(load, "far_slew",
                   slew_of(crossing(far, levels.low, output_rising), crossing(far, levels.high, output_rising),
                           output_rising, derate),
                   slew_of(values.at(prefix + "_low"), values.at(prefix + "_high"), output_rising, derate));
        }
    }
    for (const auto& compared : figures)
        if (!(compared.full > 0) || !(compared.reduced > 0))
            throw std::runtime_error(compared.net + ": " + compared.kind + " at " + compared.pin + " is not positive (" +
                                     driver.cell + ", slew " + spice::number(compared.slew * 1e9) + " ns)");
    return figures;
}

Deck admittance_deck(const std::string& template_text, const Bench& bench, double start, double stop,
                     int points_per_decade) {
    std::ostringstream nodes;
    int open = 0;
    for (const auto& port : bench.ports)
        nodes << (nodes.tellp() > 0 ? " " : "") << (port == bench.network.driver ? "drv" : "open_" + std::to_string(open++));
    std::map<std::string, std::string> fields{
        {"net", bench.network.name},
        {"stamp", head_stamp(".include " + bench.net_netlist + "\n", bench.version)},
        {"net_netlist", bench.net_netlist},
        {"nodes", nodes.str()},
        {"points_per_decade", std::to_string(points_per_decade)},
        {"start", spice::number(start)},
        {"stop", spice::number(stop)},
    };
    return {spice::fill_template(template_text, fields), {{"sweep"}}, {"points"}};
}

std::vector<AdmittanceSample> read_admittance(const std::string& path) {
    auto columns = spice::read_wrdata_columns(path, {"frequency", "v(drv)", "v(drv)", "i(vdrv)", "i(vdrv)"});
    std::vector<AdmittanceSample> sweep;
    for (std::size_t row = 0; row < columns[0].size(); ++row) {
        std::complex<double> volts(columns[1][row], columns[2][row]);
        // the source's current flows into its positive node, out of the net
        std::complex<double> into(-columns[3][row], -columns[4][row]);
        if (std::abs(volts) == 0)
            throw std::runtime_error(path + ": zero driving-point voltage at row " + std::to_string(row + 1));
        sweep.push_back({columns[0][row], into / volts});
    }
    return sweep;
}

Deck pole_deck(const std::string& template_text, const Bench& bench, const Waveform& near_end,
               const std::map<std::string, Poles>& poles, bool output_rising) {
    if (near_end.times.size() < 2 || near_end.times.size() != near_end.volts.size())
        throw std::runtime_error(bench.network.name + ": garbled near-end waveform for the pole deck");
    auto levels = output_levels(bench.header, output_rising);
    std::ostringstream source, stages, measures;
    source << "vnear near 0 pwl(";
    for (std::size_t i = 0; i < near_end.times.size(); ++i)
        source << (i % 4 == 0 ? "\n+" : "") << " " << spice::number(near_end.times[i]) << " "
               << spice::number(near_end.volts[i]);
    source << " )";

    Deck deck;
    deck.keys = {{"poles"}};
    for (const auto& [pin, load] : poles) {
        std::string node = spice::node_name(pin), previous = "near";
        for (std::size_t stage = 0; stage < load.time_constants.size(); ++stage) {
            auto suffix = node + "_" + std::to_string(stage + 1);
            stages << "e_" << suffix << " b_" << suffix << " 0 " << previous << " 0 1\n"
                   << "r_" << suffix << " b_" << suffix << " s_" << suffix << " 1k\n"
                   << "c_" << suffix << " s_" << suffix << " 0 " << spice::number(load.time_constants[stage] / 1e3)
                   << "\n";
            previous = "s_" + suffix;
        }
        for (const auto& [level, volts] : std::vector<std::pair<std::string, double>>{
                 {"low", levels.low}, {"mid", levels.mid}, {"high", levels.high}}) {
            auto name = "far_" + node + "_" + level;
            measures << "meas tran " << name << " when v(" << previous << ")=" << spice::number(volts) << " "
                     << word(output_rising) << "\n";
            deck.names.push_back(name);
        }
    }
    std::ostringstream echo;
    echo << "echo \"result poles";
    for (const auto& name : deck.names)
        echo << " " << name << "=$&" << name;
    echo << "\"";

    std::map<std::string, std::string> fields{
        {"net", bench.network.name},
        {"edge", output_rising ? "rise" : "fall"},
        {"stamp", head_stamp("", bench.version)},
        {"source", source.str()},
        {"stages", stages.str()},
        {"step", spice::number(pole_step)},
        {"stop", spice::number(near_end.times.back())},
        {"measures", measures.str() + echo.str()},
    };
    deck.text = spice::fill_template(template_text, fields);
    return deck;
}

std::vector<PoleCrossing> pole_crossings(const Bench& bench, const Waveform& near_end,
                                         const std::map<std::string, Poles>& poles, bool output_rising,
                                         const spice::ResultRow& row) {
    auto levels = output_levels(bench.header, output_rising);
    std::vector<PoleCrossing> crossings;
    for (const auto& [pin, load] : poles) {
        auto far = filtered(near_end, load);
        for (const auto& [level, volts] : std::vector<std::pair<std::string, double>>{
                 {"low", levels.low}, {"mid", levels.mid}, {"high", levels.high}})
            crossings.push_back({pin, level, crossing(far, volts, output_rising),
                                 row.values.at("far_" + spice::node_name(pin) + "_" + level)});
    }
    return crossings;
}

Deck lumped_deck(const std::string& template_text, const Bench& bench, const Driver& driver, bool output_rising,
                 double slew, double load) {
    const auto& header = bench.header;
    std::string where = bench.network.name + ": the lumped deck of " + driver.cell;
    if (!(slew > 0) || !std::isfinite(slew) || !(load > 0) || !std::isfinite(load))
        throw std::runtime_error(where + " needs a positive slew and load, not " + shown(slew) + " s and " +
                                 shown(load) + " F");
    bool input_rising = driver.inverting ? !output_rising : output_rising;
    auto levels = edge_levels(header, output_rising);
    double vdd = header.voltage;

    // supplies and the input edge
    std::ostringstream supplies, input, nodes;
    for (const auto& [pin, volts] : driver.supplies)
        supplies << "v" << spice::node_name(pin) << " " << spice::node_name(pin) << " 0 " << spice::number(volts) << "\n";
    auto edge = liberty::input_edge(header, slew, edge_start, input_rising);
    input << "0 " << spice::number(input_rising ? 0 : vdd);
    for (const auto& [time, volts] : edge)
        input << " " << spice::number(time) << " " << spice::number(volts);
    input << " 1 " << spice::number(input_rising ? vdd : 0);
    for (const auto& port : driver.ports)
        nodes << (nodes.tellp() > 0 ? " " : "")
              << (port == driver.input ? std::string("in") : port == driver.output ? "out" : spice::node_name(port));

    // input crossing, then the output at each level; the keys carry the driver
    // and edge so that the reader can name and check them
    Deck deck;
    deck.keys = {{"lumped", driver.cell, edge_name(output_rising)}};
    deck.names = {"t_in"};
    std::ostringstream measures;
    measures << "meas tran t_in when v(in)=" << spice::number(input_level(header, input_rising)) << " "
             << word(input_rising) << "\n";
    for (const auto& [level, share] :
         std::vector<std::pair<std::string, double>>{{"low", levels.low}, {"mid", levels.mid}, {"high", levels.high}}) {
        measures << "meas tran out_" << level << " when v(out)="
                 << spice::number(share_volts(header, output_rising, share)) << " " << word(output_rising) << "\n";
        deck.names.push_back("out_" + level);
    }
    measures << "echo \"result " << joined(deck.keys.front());
    for (const auto& name : deck.names)
        measures << " " << name << "=$&" << name;
    measures << "\"";

    double step = std::min(largest_step, slew / 20);
    std::string head = ".lib " + bench.models + " " + bench.corner + "\n.include " + driver.netlist + "\n";
    std::map<std::string, std::string> fields{
        {"net", bench.network.name},
        {"driver", driver.cell},
        {"edge", edge_name(output_rising)},
        {"slew", spice::number(slew * 1e9) + " ns"},
        {"load", femto(load)},
        {"stamp", head_stamp(head, bench.version)},
        {"models", bench.models},
        {"corner", bench.corner},
        {"driver_netlist", driver.netlist},
        {"temperature", spice::number(header.temperature)},
        {"options", "method=gear reltol=1e-4"},
        {"supplies", supplies.str()},
        {"input", input.str()},
        {"driver_nodes", nodes.str()},
        {"farads", spice::number(load)},
        {"step", spice::number(step / 10)},
        {"stop", spice::number(edge.back().first + settle_window)},
        {"largest_step", spice::number(step)},
        {"measures", measures.str()},
    };
    deck.text = spice::fill_template(template_text, fields);
    return deck;
}

Crossings lumped_crossings_of(const Bench& bench, bool output_rising, const spice::ResultRow& row) {
    const auto& keys = row.keys;
    if (keys.size() != 3 || keys[0] != "lumped" || keys[2] != edge_name(output_rising))
        throw std::runtime_error(bench.network.name + ": result keys \"" + joined(keys) + "\" are no lumped run of a " +
                                 (output_rising ? "rising" : "falling") + " output");
    std::string where = bench.network.name + ": the lumped run of " + keys[1];
    double start = value_of(row, "t_in", where);
    Crossings crossings{value_of(row, "out_low", where) - start, value_of(row, "out_mid", where) - start,
                        value_of(row, "out_high", where) - start};
    if (!(crossings.low < crossings.mid && crossings.mid < crossings.high))
        throw std::runtime_error(where + " crosses its levels out of order: low, mid and high at " +
                                 spice::number(crossings.low * 1e12) + ", " + spice::number(crossings.mid * 1e12) +
                                 " and " + spice::number(crossings.high * 1e12) + " ps");
    return crossings;
}

Deck charge_deck(const std::string& template_text, const Bench& bench, const Ramp& ramp, const Pi& pi,
                 bool output_rising) {
    const auto& header = bench.header;
    std::string where = bench.network.name + ": the charge deck";
    bool finite = true;
    for (double value : {ramp.t0, ramp.dt, ramp.rd, pi.c_near, pi.r_pi, pi.c_far})
        finite = finite && std::isfinite(value);
    if (!finite || !(ramp.dt > 0) || !(ramp.rd > 0) || !(pi.c_near > 0) || !(pi.r_pi > 0) || !(pi.c_far > 0))
        throw std::runtime_error(where + " needs a finite t0 and a finite positive dt, rd and pi, not t0 " +
                                 shown(ramp.t0) + " s, dt " + shown(ramp.dt) + " s, rd " + shown(ramp.rd) +
                                 " Ohm and pi " + shown(pi.c_near) + " F, " + shown(pi.r_pi) + " Ohm, " +
                                 shown(pi.c_far) + " F");
    if (!(charge_origin + ramp.t0 > 0))
        throw std::runtime_error(where + ": the ramp starts at " + spice::number(ramp.t0) + " s, before the origin " +
                                 spice::number(-charge_origin) + " s");
    double mid = edge_levels(header, output_rising).mid;
    double start_volts = output_rising ? 0 : header.voltage, end_volts = header.voltage - start_volts;
    double begin = charge_origin + ramp.t0;

    std::ostringstream source;
    source << "0 " << spice::number(start_volts) << " " << spice::number(begin) << " " << spice::number(start_volts)
           << " " << spice::number(begin + ramp.dt) << " " << spice::number(end_volts);

    // the near end's step response behind the ramp is a distribution whose mean
    // is rd (c_near + c_far), so by markov's bound it passes mid within that
    // mean over 1 - mid after the ramp ends; the stop doubles this
    // the step follows the ramp and the slow mode; the fast mode of a short net
    // lasts femtoseconds, which ngspice's own step control resolves
    double step = std::min(ramp.dt, slowest_constant(ramp, pi)) / charge_steps;
    double stop = begin + ramp.dt + 2 * ramp.rd * (pi.c_near + pi.c_far) / (1 - mid);

    Deck deck;
    deck.keys = {{"charge", edge_name(output_rising)}};
    deck.names = {"near_mid", "delivered"};
    std::ostringstream measures;
    measures << "meas tran near_mid when v(near)=" << spice::number(share_volts(header, output_rising, mid)) << " "
             << word(output_rising) << "\n"
             << "meas tran delivered integ i(vsrc) from=0 to=$&near_mid\n"
             << "echo \"result " << joined(deck.keys.front()) << " near_mid=$&near_mid delivered=$&delivered\"";

    std::map<std::string, std::string> fields{
        {"net", bench.network.name},
        {"edge", edge_name(output_rising)},
        {"stamp", head_stamp("", bench.version)},
        {"origin", spice::number(charge_origin)},
        {"source", source.str()},
        {"rd", spice::number(ramp.rd)},
        {"c_near", spice::number(pi.c_near)},
        {"r_pi", spice::number(pi.r_pi)},
        {"c_far", spice::number(pi.c_far)},
        {"step", spice::number(step)},
        {"stop", spice::number(stop)},
        {"measures", measures.str()},
    };
    deck.text = spice::fill_template(template_text, fields);
    return deck;
}

ChargeRun charge_of(const Bench& bench, const spice::ResultRow& row) {
    const auto& keys = row.keys;
    if (keys.size() != 2 || keys[0] != "charge" || (keys[1] != "rise" && keys[1] != "fall"))
        throw std::runtime_error(bench.network.name + ": result keys \"" + joined(keys) + "\" are no charge run");
    std::string where = bench.network.name + ": the charge run of a " + (keys[1] == "rise" ? "rising" : "falling") +
                        " output";

    // ngspice counts a source's current into its positive node, so the charge
    // that a rising edge delivers reads negative
    ChargeRun run;
    run.mid_time = value_of(row, "near_mid", where) - charge_origin;
    run.charge = (keys[1] == "rise" ? -1 : 1) * value_of(row, "delivered", where);
    if (!(run.charge > 0))
        throw std::runtime_error(where + " delivers " + spice::number(run.charge) + " C up to its mid crossing");
    return run;
}

}
