#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <fstream>
#include <map>
#include <string>

using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string inverter = "sky130_fd_sc_hd__inv_1";

// the wiring-shift command as make runs it for inv_1, with some inputs replaced
std::string shift_command(const std::string& folder, std::map<std::string, std::string> changed = {}) {
    std::map<std::string, std::string> inputs{
        {"--cell", inverter},
        {"--rc", "build/char/" + inverter + ".json"},
        {"--device", "build/char/" + inverter + ".device.json"},
        {"--plain", "build/char/" + inverter + ".plain.json"},
        {"--rc-view", "build/netlist/" + inverter + ".sp"},
        {"--device-view", "build/netlist/" + inverter + ".lvs.sp"},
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
        command += " " + option + " " + value;
    return command;
}

}

TEST(ShiftFlow, DeviceViewWithAnotherWidthFails) {
    auto folder = scratch("shift_width");
    auto text = spice::read_text(source + "/build/netlist/" + inverter + ".lvs.sp");
    auto at = text.find(" w=1 ");
    ASSERT_NE(at, std::string::npos) << text;
    text.replace(at, 5, " w=1.1 ");
    spice::write_text(folder + "/inv_1.lvs.sp", text);
    auto outcome = run(shift_command(folder, {{"--device-view", folder + "/inv_1.lvs.sp"}}));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(inverter + ": device X1 differs"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("parameter w is 1 against 1.1"), std::string::npos) << outcome.output;
}

TEST(ShiftFlow, MissingPlainResultFails) {
    auto folder = scratch("shift_missing");
    auto outcome = run(shift_command(folder, {{"--plain", folder + "/absent.plain.json"}}));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(inverter), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("absent.plain.json"), std::string::npos) << outcome.output;
}

TEST(ShiftFlow, MissingPlainNetlistFails) {
    auto folder = scratch("shift_no_netlist");
    auto outcome = run("cd " + source + " && " + tool + " characterise --cell " + inverter + " --kit-liberty " + pdk() +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --lef " + pdk() +
                       "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef --netlist " + folder +
                       "/absent.spice --template decks/delay.sp --grid-from build/char/" + inverter +
                       ".json --cache build/cache --decks " + folder + "/decks --output " + folder + "/plain.json");
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(inverter + ": cannot open netlist " + folder + "/absent.spice"), std::string::npos)
        << outcome.output;
}

TEST(ShiftFlow, GarbledResultFails) {
    auto folder = scratch("shift_garbled");
    auto plain = spice::read_json(source + "/build/char/" + inverter + ".plain.json");
    plain["arcs"][0]["tables"].erase("rise_transition");
    spice::write_text(folder + "/garbled.plain.json", plain.dump());
    auto outcome = run(shift_command(folder, {{"--plain", folder + "/garbled.plain.json"}}));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find(inverter + ": the plain netlist result"), std::string::npos) << outcome.output;
}

// every wired net of the cell is put back alone at the largest shift
TEST(ShiftFlow, EveryWiredNetCarriesItsPart) {
    auto result = spice::read_json(source + "/build/shift/" + inverter + ".json");
    std::map<std::string, double> parts;
    for (const auto& net : result.at("carried"))
        parts[net.at("net").get<std::string>()] = net.at("carried_ps").get<double>();
    for (const char* net : {"A", "Y", "VPWR", "VGND", "VPB", "VNB"})
        EXPECT_TRUE(parts.count(net)) << net;
    EXPECT_GT(result.at("largest").at("wiring_ps").get<double>(), 0);
}
