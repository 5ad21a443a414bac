#include "extract/check_step.hpp"

#include "extract/drawn.hpp"
#include "extract/ext_file.hpp"
#include "extract/terminals.hpp"
#include "extract/wiring.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;
using nlohmann::json;

namespace threadpi::extract {

namespace {

constexpr double frequency = 1e6;
constexpr double probe_bias = 0.1;
constexpr double capacitance_bound_pct = 1;
constexpr double capacitance_floor = 0.01e-15;
constexpr double resistance_bound_pct = 0.1;
constexpr double hand_bound_pct = 5;
constexpr double extraction_share = 1e-3;
constexpr double library_view_bound = 0.01e-15;

struct Run {
    std::string key;
    bool missing = false;
    std::string failure;
    std::vector<spice::ResultRow> rows;
};

Run run_deck(const std::string& text, const CellCheckInputs& inputs, const std::vector<std::string>& names,
             const std::string& key_word) {
    Run run;
    run.key = spice::cache_key(text);
    fs::path cache(inputs.cache);
    auto output = cache / (run.key + ".out");
    if (fs::exists(cache / (run.key + ".err"))) {
        run.failure = "ngspice failed on deck " + (cache / (run.key + ".sp")).string();
        return run;
    }
    if (!fs::exists(output)) {
        spice::write_text((cache / (run.key + ".sp")).string(), text);
        run.missing = true;
        return run;
    }
    try {
        run.rows = spice::parse_results(spice::read_text(output.string()), {{key_word}}, names);
    } catch (const std::exception& error) {
        run.failure = std::string(error.what()) + " (" + output.string() + ")";
    }
    return run;
}

// every net but the probed one is held at 0 V and the cell is unpowered, so each coupling capacitor is
// seen whole and no channel conducts. a powered clkbuf_8 hid 30% of X through its on pull-down.
// the probed net sits at 0.1 V so that every device on it has a definite drain: at 0 V BSIM4 picks
// drain and source on rounding noise, which moved inv_1 Y by 2%
std::string capacitance_deck(const CellCheckInputs& inputs, const liberty::Header& header,
                             const std::vector<std::string>& nets, const std::string& probe, const std::string& stamp,
                             const std::string& models) {
    std::ostringstream grounds, rc_nodes, plain_nodes;
    for (std::size_t index = 0; index < nets.size(); ++index) {
        auto space = index ? " " : "";
        if (nets[index] == probe) {
            rc_nodes << space << "probe_rc";
            plain_nodes << space << "probe_plain";
            continue;
        }
        auto node = "net" + std::to_string(index);
        grounds << "v" << node << " " << node << " 0 0\n";
        rc_nodes << space << node;
        plain_nodes << space << node;
    }
    std::map<std::string, std::string> fields{
        {"cell", inputs.cell},
        {"pin", probe},
        {"stamp", stamp},
        {"models", models},
        {"corner", inputs.corner},
        {"probe_views", fs::absolute(inputs.probe_views).string()},
        {"temperature", spice::number(header.temperature)},
        {"options", "reltol=1e-6"},
        {"grounds", grounds.str()},
        {"rc_nodes", rc_nodes.str()},
        {"plain_nodes", plain_nodes.str()},
        {"frequency", spice::number(frequency)},
        {"bias", spice::number(probe_bias)},
    };
    return spice::fill_template(spice::read_text(inputs.capacitance_template), fields);
}

std::string resistance_deck(const CellCheckInputs& inputs, const netlist::Subcircuit& rc, const NetWiring& net,
                            const std::string& stamp) {
    std::vector<netlist::Card> resistors;
    for (const auto& card : rc.cards)
        if (card.kind == 'r' && netlist::net_of(card.nodes.at(0), rc.ports) == net.net)
            resistors.push_back(card);
    std::ostringstream cards, joins;
    for (const auto& card : resistors_reached(resistors, {net.net}))
        cards << card.name << " " << card.nodes[0] << " " << card.nodes[1] << " " << card.value << "\n";
    std::set<std::string> nodes;
    for (const auto& terminal : net.terminals)
        nodes.insert(terminal.node);
    int count = 0;
    for (const auto& node : nodes)
        joins << "vjoin" << count++ << " " << node << " 0 0\n";
    std::map<std::string, std::string> fields{
        {"cell", inputs.cell},
        {"net", net.net},
        {"resistors", cards.str()},
        {"joins", joins.str()},
        {"port", net.net},
        {"stamp", stamp},
    };
    return spice::fill_template(spice::read_text(inputs.resistance_template), fields);
}

// capacitors by net, a coupling capacitor on both of its nets; with dropped given, one
// whose two nodes lie on one net is listed there and left out
std::map<std::string, double> capacitance_by_net(const netlist::Subcircuit& view,
                                                 std::vector<netlist::DroppedCapacitor>* dropped) {
    std::map<std::string, double> nets;
    for (const auto& port : view.ports)
        nets[port];
    for (const auto& card : view.cards) {
        for (const auto& node : card.nodes)
            nets[netlist::net_of(node, view.ports)];
        if (card.kind != 'c')
            continue;
        if (card.nodes.size() != 2)
            throw std::runtime_error("capacitor " + card.name + " does not have 2 nodes");
        double value = netlist::parse_spice_number(card.value);
        auto first = netlist::net_of(card.nodes[0], view.ports), second = netlist::net_of(card.nodes[1], view.ports);
        if (first == second && dropped) {
            dropped->push_back({card, first});
            continue;
        }
        nets[first] += value;
        if (second != first)
            nets[second] += value;
    }
    return nets;
}

std::string femtofarads(double farads) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(4) << farads * 1e15 << " fF";
    return text.str();
}

std::string card_text(const netlist::Card& card) {
    std::string text = card.name;
    for (const auto& node : card.nodes)
        text += " " + node;
    text += " " + card.model;
    for (const auto& [key, value] : card.params)
        text += " " + key + "=" + value;
    return text;
}

void write_if_changed(const std::string& path, const std::string& text) {
    if (fs::exists(path) && spice::read_text(path) == text)
        return;
    spice::write_text(path, text);
}

}

std::string output_pin(const liberty::KitCell& kit) {
    for (const auto& pin : kit.pins)
        if (pin.direction == "output")
            return pin.name;
    throw std::runtime_error(kit.name + ": the kit gives no output pin");
}

netlist::Subcircuit with_net_ports(const netlist::Subcircuit& subcircuit, const std::string& name,
                                   const std::vector<std::string>& nets) {
    std::map<std::string, std::string> chosen;
    for (const auto& card : subcircuit.cards)
        for (const auto& node : card.nodes) {
            auto net = kit_net_name(netlist::net_of(node, subcircuit.ports));
            auto& entry = chosen[net];
            bool exact = kit_net_name(node) == net;
            if (entry.empty() || exact || (kit_net_name(entry) != net && node < entry))
                entry = node;
        }
    for (const auto& port : subcircuit.ports)
        chosen[port] = port;
    if (chosen.size() != nets.size())
        throw std::runtime_error(subcircuit.name + " has " + std::to_string(chosen.size()) + " nets, the rc view " +
                                 std::to_string(nets.size()));
    netlist::Subcircuit probe = subcircuit;
    probe.name = name;
    probe.ports.clear();
    for (const auto& net : nets) {
        auto found = chosen.find(net);
        if (found == chosen.end())
            throw std::runtime_error(subcircuit.name + " has no net " + net);
        probe.ports.push_back(found->second);
    }
    return probe;
}

LibraryViewCheck check_library_view(const std::string& cell, const netlist::Subcircuit& rc,
                                    const std::string& library_view, const netlist::Subcircuit& devices) {
    auto miss = [&](const std::string& what) { return std::runtime_error(cell + ": library view, " + what); };
    netlist::Subcircuit library;
    try {
        library = netlist::read_subcircuit(library_view, cell);
    } catch (const std::exception& error) {
        throw miss(error.what());
    }

    LibraryViewCheck check;
    for (const auto& card : library.cards)
        if (card.kind == 'r')
            throw miss("net " + netlist::net_of(card.nodes.at(0), library.ports) + ": resistor " + card.name +
                       " remains");

    // capacitance of every net
    std::map<std::string, double> held, kept;
    try {
        held = capacitance_by_net(rc, &check.dropped);
    } catch (const std::exception& error) {
        throw std::runtime_error(cell + ": rc view, " + error.what());
    }
    try {
        kept = capacitance_by_net(library, nullptr);
    } catch (const std::exception& error) {
        throw miss(error.what());
    }
    std::set<std::string> nets;
    for (const auto* sums : {&held, &kept})
        for (const auto& [net, value] : *sums)
            nets.insert(net);
    for (const auto& net : nets) {
        double difference = kept[net] - held[net];
        if (std::abs(difference) > library_view_bound)
            throw miss("net " + net + ": " + femtofarads(kept[net]) + " against " + femtofarads(held[net]) +
                       " in the rc view, more than " + femtofarads(library_view_bound) + " apart");
        if (check.largest_difference_net.empty() || std::abs(difference) > std::abs(check.largest_difference)) {
            check.largest_difference = difference;
            check.largest_difference_net = net;
        }
    }
    check.nets = nets.size();

    // devices card by card
    std::map<std::string, const netlist::Card*> expected;
    for (const auto& card : devices.cards)
        if (card.kind != 'r' && card.kind != 'c' && !expected.emplace(card.name, &card).second)
            throw std::runtime_error(cell + ": device view, device " + card.name + " is listed twice");
    std::set<std::string> seen;
    for (const auto& card : library.cards) {
        if (card.kind == 'r' || card.kind == 'c')
            continue;
        auto found = expected.find(card.name);
        if (found == expected.end())
            throw miss("device " + card.name + ": not in the device view");
        if (!seen.insert(card.name).second)
            throw miss("device " + card.name + ": listed twice");
        const auto& other = *found->second;
        if (card.model != other.model || card.nodes != other.nodes || card.params != other.params)
            throw miss("device " + card.name + ": " + card_text(card) + " against " + card_text(other) +
                       " in the device view");
        ++check.devices;
    }
    for (const auto& [name, card] : expected)
        if (!seen.count(name))
            throw miss("device " + name + ": missing, the device view holds it");
    return check;
}

bool check_cell(const CellCheckInputs& inputs) {
    auto rc = netlist::read_subcircuit(inputs.netlist, inputs.cell);
    auto devices = netlist::read_subcircuit(inputs.devices, inputs.cell);
    auto library = check_library_view(inputs.cell, rc, inputs.library_view, devices);
    auto kit = netlist::read_subcircuit(inputs.kit, inputs.cell);
    auto header = liberty::read_header(inputs.kit_liberty);
    auto kit_cell = liberty::read_cell(inputs.kit_liberty, inputs.cell);

    std::vector<NetWiring> wiring;
    try {
        wiring = wiring_of(rc);
    } catch (const std::exception& error) {
        throw std::runtime_error(inputs.netlist + ": " + error.what());
    }
    auto differences = compare_terminals(devices, kit);

    // each renamed pin label against its port
    std::vector<std::pair<std::string, std::string>> renamed;
    for (const auto& label : read_renamed_labels(inputs.ext))
        renamed.emplace_back(label.pin, label.label);
    std::vector<LabelResistance> labels;
    try {
        labels = label_resistances(rc, renamed);
    } catch (const std::exception& error) {
        throw std::runtime_error(inputs.netlist + ": " + error.what());
    }

    // the written netlist against the capacitance magic extracted
    std::map<std::string, double> held;
    for (const auto& net : wiring)
        held[net.net] = net.capacitance;
    auto against_ext = check_against_ext(held, read_ext_capacitance(inputs.ext), extraction_share);

    std::vector<std::string> nets;
    for (const auto& net : wiring)
        nets.push_back(net.net);
    if (differences.empty()) {
        std::ostringstream probe_text;
        netlist::write_spice(probe_text, with_net_ports(rc, inputs.cell + "_rc_probe", nets),
                             inputs.cell + " rc view with a node of every net as a port");
        netlist::write_spice(probe_text,
                             with_net_ports(plain_with_geometry(kit, devices), inputs.cell + "_plain_probe", nets),
                             inputs.cell + " kit netlist with the extracted diffusion geometry, a node of every net as a port");
        write_if_changed(inputs.probe_views, probe_text.str());
    }

    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    std::string models = std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    auto version = spice::ngspice_version();
    std::string stamp;
    if (differences.empty()) {
        auto resolved = spice::resolved_inputs(".lib " + models + " " + inputs.corner + "\n.include " +
                                                   fs::absolute(inputs.probe_views).string() + "\n",
                                               ".");
        stamp = spice::input_stamp(resolved, version);
        if (!stamp.empty() && stamp.back() == '\n')
            stamp.pop_back();
    }
    fs::create_directories(inputs.cache);

    auto probe = output_pin(kit_cell);
    const NetWiring* probed = nullptr;
    for (const auto& net : wiring)
        if (net.net == probe)
            probed = &net;
    if (!probed)
        throw std::runtime_error(inputs.cell + ": the rc view has no net " + probe);

    // the plain netlist takes the extracted geometry device by device, so it needs equal terminals
    Run capacitance;
    if (differences.empty())
        capacitance = run_deck(capacitance_deck(inputs, header, nets, probe, stamp, models), inputs, {"rc", "plain"},
                               "ac");
    else
        capacitance.failure = "not run, because the device terminals differ from the PDK netlist";
    auto resistance = run_deck(resistance_deck(inputs, rc, *probed, spice::input_stamp({}, version)), inputs,
                               {"resistance"}, "dc");

    std::ofstream list(inputs.decks);
    for (const auto* run : {&capacitance, &resistance})
        if (run->missing)
            list << run->key << "\n";
    if (!list)
        throw std::runtime_error("cannot write " + inputs.decks);
    list.close();
    if (capacitance.missing || resistance.missing) {
        std::cout << inputs.cell << ": extraction check decks to run\n";
        return false;
    }

    json result;
    result["cell"] = inputs.cell;
    result["netlist"] = inputs.netlist;
    result["nets"] = json::array();
    std::set<std::string> signal_pins;
    for (const auto& pin : kit_cell.pins)
        signal_pins.insert(pin.name);
    for (const auto& net : wiring) {
        json entry{{"net", net.net},
                   {"port", net.port},
                   {"signal", signal_pins.count(net.net) > 0},
                   {"terminals", net.terminals.size()},
                   {"capacitance_ff", net.capacitance * 1e15},
                   {"resistance_ohm", net.resistance},
                   {"resistance_path", net.resistance_path},
                   {"diffusion_width_um", net.diffusion_width}};
        for (const auto& difference : differences)
            if (difference.net == net.net)
                entry["terminal_difference"] = {{"only_extracted", difference.only_extracted},
                                                {"only_kit", difference.only_kit}};
        result["nets"].push_back(entry);
    }
    result["labels"] = json::array();
    for (const auto& label : labels) {
        json entry{{"pin", label.pin}, {"label", label.label}, {"node", label.node}};
        if (label.node)
            entry["resistance_ohm"] = label.resistance;
        result["labels"].push_back(entry);
    }
    result["extraction"] = json::array();
    for (const auto& check : against_ext)
        result["extraction"].push_back({{"net", check.net},
                                        {"netlist_ff", check.netlist * 1e15},
                                        {"extracted_ff", check.extracted * 1e15},
                                        {"within", check.within}});
    result["terminal_differences"] = json::array();
    for (const auto& difference : differences)
        result["terminal_differences"].push_back({{"net", difference.net},
                                                  {"only_extracted", difference.only_extracted},
                                                  {"only_kit", difference.only_kit}});

    json second{{"net", probe}};
    if (!capacitance.failure.empty()) {
        second["capacitance"] = {{"failure", capacitance.failure}};
    } else {
        double rc_value = capacitance.rows.at(0).values.at("rc"), plain_value = capacitance.rows.at(0).values.at("plain");
        double wiring_value = rc_value - plain_value;
        double allowed = std::max(capacitance_bound_pct / 100 * probed->capacitance, capacitance_floor);
        second["capacitance"] = {{"rc_view_ff", rc_value * 1e15},
                                 {"plain_ff", plain_value * 1e15},
                                 {"ngspice_ff", wiring_value * 1e15},
                                 {"graph_ff", probed->capacitance * 1e15},
                                 {"allowed_ff", allowed * 1e15},
                                 {"within", std::abs(wiring_value - probed->capacitance) <= allowed}};
    }
    if (!resistance.failure.empty()) {
        second["resistance"] = {{"failure", resistance.failure}};
    } else {
        double value = resistance.rows.at(0).values.at("resistance");
        double allowed = resistance_bound_pct / 100 * probed->resistance;
        second["resistance"] = {{"ngspice_ohm", value},
                                {"graph_ohm", probed->resistance},
                                {"allowed_ohm", allowed},
                                {"within", std::abs(value - probed->resistance) <= allowed}};
    }
    result["second"] = second;

    json dropped = json::array();
    for (const auto& capacitor : library.dropped)
        dropped.push_back({{"name", capacitor.card.name},
                           {"nodes", capacitor.card.nodes},
                           {"value", capacitor.card.value},
                           {"capacitance_ff", netlist::parse_spice_number(capacitor.card.value) * 1e15},
                           {"net", capacitor.net}});
    result["library_view"] = {{"netlist", inputs.library_view},
                              {"nets", library.nets},
                              {"bound_ff", library_view_bound * 1e15},
                              {"largest_difference_ff", library.largest_difference * 1e15},
                              {"largest_difference_net", library.largest_difference_net},
                              {"dropped", dropped},
                              {"resistors", library.resistors},
                              {"devices", library.devices}};

    spice::write_text(inputs.output, result.dump(1) + "\n");
    std::cout << inputs.cell << ": " << wiring.size() << " nets checked, " << differences.size()
              << " differ from the kit netlist\n";
    std::cout << inputs.cell << ": library view within " << femtofarads(library_view_bound) << " on " << library.nets
              << " nets, largest " << femtofarads(library.largest_difference) << " on "
              << library.largest_difference_net << ", " << library.dropped.size() << " capacitors dropped, "
              << library.devices << " devices equal\n";
    return true;
}

void check_net(const NetCheckInputs& inputs) {
    auto netlist = netlist::read_spice_file(inputs.netlist);
    netlist::Subcircuit subcircuit;
    try {
        subcircuit = netlist::find_subcircuit(netlist, inputs.net);
    } catch (const std::exception& error) {
        throw std::runtime_error(inputs.netlist + ": " + error.what());
    }
    auto drawn = drawn_net(subcircuit, read_geometry(inputs.geometry), read_technology(inputs.technology));

    // every node of the .ext is this one net
    double extracted = 0;
    for (const auto& [name, value] : read_ext_capacitance(inputs.ext).nets)
        extracted += value;
    auto against_ext =
        check_against_ext({{inputs.net, drawn.capacitance}}, {"", {{inputs.net, extracted}}}, extraction_share);

    double capacitance_difference = difference_pct(drawn.capacitance, drawn.hand_capacitance);
    bool capacitance_within = std::abs(capacitance_difference) <= hand_bound_pct && against_ext.at(0).within;
    bool within = capacitance_within && enough_sections(drawn);
    json result{{"net", inputs.net}, {"netlist", inputs.netlist}, {"driver", drawn.driver},
                {"sections", drawn.sections}, {"sections_least", drawn.least_sections},
                {"bound_pct", hand_bound_pct}};
    result["capacitance"] = {{"extracted_ff", drawn.capacitance * 1e15},
                             {"hand_ff", drawn.hand_capacitance * 1e15},
                             {"difference_pct", capacitance_difference},
                             {"magic_ff", extracted * 1e15},
                             {"within", capacitance_within}};
    result["loads"] = json::array();
    for (const auto& load : drawn.loads) {
        double difference = difference_pct(load.extracted, load.hand);
        bool load_within = std::abs(difference) <= hand_bound_pct;
        within = within && load_within;
        result["loads"].push_back({{"pin", load.pin},
                                   {"extracted_ohm", load.extracted},
                                   {"hand_ohm", load.hand},
                                   {"difference_pct", difference},
                                   {"within", load_within}});
    }
    result["within"] = within;

    spice::write_text(inputs.output, result.dump(1) + "\n");
    std::cout << inputs.net << ": " << drawn.sections << " sections against at least " << drawn.least_sections
              << ", " << drawn.capacitance * 1e15 << " fF against " << drawn.hand_capacitance * 1e15 << " fF by hand\n";
}

}
