#include "netlist/spice_netlist.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <fstream>
#include <map>
#include <string>
#include <tuple>

using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string inverter = "sky130_fd_sc_hd__inv_1";

// the wiring-shift command as make runs it for inv_1; an empty value drops the option, "flag" gives
// it alone
std::string shift_command(const std::string& folder, std::map<std::string, std::string> changed = {}) {
    std::map<std::string, std::string> inputs{
        {"--cell", inverter},
        {"--capacitance", "build/char/" + inverter + ".json"},
        {"--rc", "build/char/" + inverter + ".rc.json"},
        {"--device", "build/char/" + inverter + ".device.json"},
        {"--plain", "build/char/" + inverter + ".plain.json"},
        {"--capacitance-view", "build/netlist/" + inverter + ".sp"},
        {"--rc-view", "build/netlist/" + inverter + ".rc.sp"},
        {"--device-view", "build/netlist/" + inverter + ".lvs.sp"},
        {"--per-net", "flag"},
        {"--kit-liberty", pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"},
        {"--lef", pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"},
        {"--template", "decks/delay.sp"},
        {"--cache", "build/cache"},
        {"--restored", folder + "/restored"},
        {"--decks", folder + "/decks"},
        {"--output", folder + "/shift.json"},
    };
    for (const auto& [option, value] : changed)
        inputs[option] = value;
    std::string command = "cd " + source + " && " + tool + " wiring-shift";
    for (const auto& [option, value] : inputs)
        if (value == "flag")
            command += " " + option;
        else if (!value.empty())
            command += " " + option + " " + value;
    return command;
}

// a copy of a build file with one text replaced
std::string changed_copy(const std::string& from, const std::string& to, const std::string& old_text,
                         const std::string& new_text) {
    auto text = spice::read_text(source + "/" + from);
    auto at = text.find(old_text);
    if (at == std::string::npos)
        throw std::runtime_error(from + " holds no '" + old_text + "'");
    text.replace(at, old_text.size(), new_text);
    spice::write_text(to, text);
    return to;
}

void expect_failure(const Outcome& outcome, const std::string& fragment) {
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(fragment), std::string::npos) << outcome.output;
}

}

TEST(ShiftFlow, DeviceViewWithAnotherWidthFails) {
    auto folder = scratch("shift_width");
    auto view = changed_copy("build/netlist/" + inverter + ".lvs.sp", folder + "/inv_1.lvs.sp", " w=1 ", " w=1.1 ");
    expect_failure(run(shift_command(folder, {{"--device-view", view}})),
                   inverter + ": device X1 differs between the rc and device views, parameter w is 1 against 1.1");
}

TEST(ShiftFlow, CapacitanceViewWithAnotherWidthFails) {
    auto folder = scratch("shift_capacitance_width");
    auto view = changed_copy("build/netlist/" + inverter + ".sp", folder + "/inv_1.sp", " w=0.65 ", " w=0.7 ");
    expect_failure(run(shift_command(folder, {{"--capacitance-view", view}})),
                   inverter + ": device X0 differs between the rc and capacitance views, parameter w is 0.65 against 0.7");
}

TEST(ShiftFlow, MissingPlainResultFails) {
    auto folder = scratch("shift_missing");
    expect_failure(run(shift_command(folder, {{"--plain", folder + "/absent.plain.json"}})),
                   inverter + ": the plain netlist result: cannot read " + folder + "/absent.plain.json");
}

TEST(ShiftFlow, DeviceWithoutPlainFails) {
    auto folder = scratch("shift_device_alone");
    expect_failure(run(shift_command(folder, {{"--plain", ""}})),
                   inverter + ": the device view result is given without the plain netlist result");
    expect_failure(run(shift_command(folder, {{"--device", ""}})),
                   inverter + ": the plain netlist result is given without the device view result");
}

TEST(ShiftFlow, GarbledResultFails) {
    auto folder = scratch("shift_garbled");
    auto plain = spice::read_json(source + "/build/char/" + inverter + ".plain.json");
    plain["arcs"][0]["tables"].erase("rise_transition");
    spice::write_text(folder + "/garbled.plain.json", plain.dump());
    expect_failure(run(shift_command(folder, {{"--plain", folder + "/garbled.plain.json"}})),
                   inverter + ": the plain netlist result: ");

    spice::write_text(folder + "/cut.rc.json", spice::read_text(source + "/build/char/" + inverter + ".rc.json").substr(0, 200));
    expect_failure(run(shift_command(folder, {{"--rc", folder + "/cut.rc.json"}})), inverter + ": the RC view result: ");
}

TEST(ShiftFlow, OtherGridResultFails) {
    auto folder = scratch("shift_other_grid");
    auto rc = spice::read_json(source + "/build/char/" + inverter + ".rc.json");
    auto& loads = rc["arcs"][0]["tables"]["cell_fall"]["index_2"];
    loads[1] = loads[1].get<double>() * 1.01;
    spice::write_text(folder + "/other.rc.json", rc.dump());
    expect_failure(run(shift_command(folder, {{"--rc", folder + "/other.rc.json"}})),
                   inverter + ": cell_fall of A to Y lies on another grid in the RC view result");
}

// a view run with another capacitor behind each load of the same index is another grid too
TEST(ShiftFlow, OtherPinCapacitanceFails) {
    auto folder = scratch("shift_pin_capacitance");
    for (const auto& [option, view, name] : {std::tuple<std::string, std::string, std::string>{"--rc", "rc", "RC view"},
                                             {"--plain", "plain", "plain netlist"}}) {
        auto result = spice::read_json(source + "/build/char/" + inverter + "." + view + ".json");
        result["arcs"][0]["pin_capacitance"] = 1e-15;
        spice::write_text(folder + "/pin." + view + ".json", result.dump());
        expect_failure(run(shift_command(folder, {{option, folder + "/pin." + view + ".json"}})),
                       inverter + ": A to Y holds another capacitance of its pin in the " + name);
    }
}

TEST(ShiftFlow, MissingPlainNetlistFails) {
    auto folder = scratch("shift_no_netlist");
    auto outcome = run("cd " + source + " && " + tool + " characterise --cell " + inverter + " --kit-liberty " + pdk() +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --lef " + pdk() +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --netlist " + folder +
                       "/absent.spice --template decks/delay.sp --grid-from build/char/" + inverter +
                       ".json --cache build/cache --decks " + folder + "/decks --output " + folder + "/plain.json");
    expect_failure(outcome, inverter + ": cannot open netlist " + folder + "/absent.spice");
}

// a CI cell without the device view and the plain netlist: the resistance part alone, and no deck to run
TEST(ShiftFlow, ResistancePartAlone) {
    auto folder = scratch("shift_resistance_alone");
    auto outcome = run(shift_command(folder, {{"--device", ""}, {"--plain", ""}, {"--device-view", ""}, {"--per-net", ""}}));
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(spice::read_text(folder + "/decks"), "");
    auto alone = spice::read_json(folder + "/shift.json");
    auto whole = spice::read_json(source + "/build/shift/" + inverter + ".json");
    EXPECT_EQ(alone.at("parts"), (json{"resistance"}));
    EXPECT_TRUE(alone.at("per_net").is_null());
    EXPECT_EQ(alone.at("largest"), [&] {
        auto top = whole.at("largest");
        for (const char* key : {"device_view_ps", "plain_ps", "junction_ps", "junction_pct", "capacitance_ps",
                                "capacitance_pct"})
            top.erase(key);
        return top;
    }());
    EXPECT_EQ(alone.at("points").size(), whole.at("points").size());
}

// every net with resistors is put back alone at the largest resistance part
TEST(ShiftFlow, EveryNetWithResistorsCarriesItsShare) {
    auto result = spice::read_json(source + "/build/shift/" + inverter + ".json");
    EXPECT_EQ(result.at("parts"), (json{"junction", "capacitance", "resistance"}));
    const auto& top = result.at("largest");
    double whole = top.at("resistance_ps").get<double>();
    EXPECT_GT(whole, 0);
    EXPECT_NEAR(whole, top.at("rc_view_ps").get<double>() - top.at("capacitance_view_ps").get<double>(), 1e-9);

    const auto& split = result.at("per_net");
    std::map<std::string, double> shares, sums;
    for (const auto& net : split.at("nets")) {
        auto name = net.at("net").get<std::string>();
        double share = net.at("share_ps").get<double>();
        shares[name] = share;
        sums[net.at("group").get<std::string>()] += share;
        EXPECT_NEAR(share, net.at("restored_ps").get<double>() - split.at("reference_ps").get<double>(), 1e-9) << name;

        // the restored view holds the resistors of its own net alone
        auto view = netlist::read_subcircuit(source + "/" + net.at("view").get<std::string>(), inverter);
        std::size_t resistors = 0;
        for (const auto& card : view.cards)
            if (card.kind == 'r') {
                ++resistors;
                EXPECT_EQ(netlist::net_of(card.nodes.at(0), view.ports), name) << card.name;
            }
        EXPECT_GT(resistors, 0u) << name;
    }
    EXPECT_EQ(shares.size(), 6u);
    for (const char* net : {"A", "Y", "VPWR", "VGND", "VPB", "VNB"})
        EXPECT_TRUE(shares.count(net)) << net;
    for (const char* group : {"supply", "signal", "body"})
        EXPECT_NEAR(split.at("sums").at(std::string(group) + "_ps").get<double>(), sums[group], 1e-9) << group;
    EXPECT_NEAR(sums["supply"], shares["VPWR"] + shares["VGND"], 1e-9);
    EXPECT_NEAR(sums["signal"], shares["A"] + shares["Y"], 1e-9);
}
