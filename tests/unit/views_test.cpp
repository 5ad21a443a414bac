#include "characterise/views.hpp"

#include "expect_error.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace threadpi;
using characterise::net_of;
using characterise::require_same_devices;
using characterise::restored_view;

namespace {

const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/characterise/";
const std::string inverter = "sky130_fd_sc_hd__inv_1";

// net A is X0's gate and X1's drain, net Y the other way round; C0 couples the two, and C4 lies
// between two nodes of Y
const std::string pair_text =
    ".subckt pair A Y VSS\n"
    "X0 Y.t0 A.t0 VSS VSS nfet w=0.65 l=0.15\n"
    "X1 A.t1 Y.t1 VSS VSS nfet w=0.42 l=0.15\n"
    "R0 A A.n0 10\n"
    "R1 A.n0 A.t0 20\n"
    "R2 A.n0 A.t1 30\n"
    "R3 Y Y.t0 40\n"
    "R4 Y.t1 Y 50\n"
    "C0 A.n0 Y 1f\n"
    "C1 A.t0 VSS 2f\n"
    "C2 Y.t1 VSS 3f\n"
    "C3 VSS A 4f\n"
    "C4 Y.t0 Y.t1 5f\n"
    ".ends\n";

netlist::Subcircuit parsed(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.spice").subcircuits.at(0);
}

netlist::Subcircuit inverter_rc() {
    return netlist::read_subcircuit(cases + "inv_1.sp", inverter);
}

netlist::Subcircuit inverter_devices() {
    return netlist::read_subcircuit(cases + "inv_1.lvs.sp", inverter);
}

std::vector<std::string> names_of(const netlist::Subcircuit& view, char kind) {
    std::vector<std::string> names;
    for (const auto& card : view.cards)
        if (card.kind == kind)
            names.push_back(card.name);
    return names;
}

const netlist::Card& card_named(const netlist::Subcircuit& view, const std::string& name) {
    auto found = std::find_if(view.cards.begin(), view.cards.end(),
                              [&](const netlist::Card& card) { return card.name == name; });
    if (found == view.cards.end())
        throw std::runtime_error(view.name + " has no card " + name);
    return *found;
}

netlist::Card& device_named(netlist::Subcircuit& view, const std::string& name) {
    auto found = std::find_if(view.cards.begin(), view.cards.end(),
                              [&](const netlist::Card& card) { return card.name == name; });
    if (found == view.cards.end())
        throw std::runtime_error(view.name + " has no card " + name);
    return *found;
}

void set_parameter(netlist::Card& card, const std::string& key, const std::string& value) {
    for (auto& param : card.params)
        if (param.first == key)
            param.second = value;
}

using Nodes = std::vector<std::string>;

characterise::ViewOf rc_of(const netlist::Subcircuit& view) {
    return {view, "rc", "rc"};
}

characterise::ViewOf device_of(const netlist::Subcircuit& view) {
    return {view, "device", ""};
}

}

TEST(ViewsNet, TextBeforeFirstDot) {
    EXPECT_EQ(net_of("Y.t0"), "Y");
    EXPECT_EQ(net_of("VGND.n12"), "VGND");
    EXPECT_EQ(net_of("a_27_47#.t1"), "a_27_47#");
    EXPECT_EQ(net_of("a_27_47#"), "a_27_47#");
    EXPECT_EQ(net_of("A"), "A");
}

TEST(ViewsRestore, OneNetOfPair) {
    auto rc = parsed(pair_text);
    auto restored = restored_view(rc, "A");

    EXPECT_EQ(restored.name, "pair");
    EXPECT_EQ(restored.ports, rc.ports);
    EXPECT_EQ(names_of(restored, 'x'), (Nodes{"X0", "X1"}));
    EXPECT_EQ(names_of(restored, 'r'), (Nodes{"R0", "R1", "R2"}));
    // C4 joins two nodes of Y, which merge
    EXPECT_EQ(names_of(restored, 'c'), (Nodes{"C0", "C1", "C2", "C3"}));

    EXPECT_EQ(card_named(restored, "X0").nodes, (Nodes{"Y", "A.t0", "VSS", "VSS"}));
    EXPECT_EQ(card_named(restored, "X1").nodes, (Nodes{"A.t1", "Y", "VSS", "VSS"}));
    EXPECT_EQ(card_named(restored, "C0").nodes, (Nodes{"A.n0", "Y"}));
    EXPECT_EQ(card_named(restored, "C1").nodes, (Nodes{"A.t0", "VSS"}));
    EXPECT_EQ(card_named(restored, "C2").nodes, (Nodes{"Y", "VSS"}));
    EXPECT_EQ(card_named(restored, "C2").value, "3f");
    EXPECT_EQ(card_named(restored, "R1").nodes, (Nodes{"A.n0", "A.t0"}));
    EXPECT_EQ(card_named(restored, "R1").value, "20");
    EXPECT_EQ(card_named(restored, "X0").params, card_named(rc, "X0").params);
}

TEST(ViewsRestore, OtherNetOfPair) {
    auto rc = parsed(pair_text);
    auto restored = restored_view(rc, "Y");

    EXPECT_EQ(names_of(restored, 'x'), (Nodes{"X0", "X1"}));
    EXPECT_EQ(names_of(restored, 'r'), (Nodes{"R3", "R4"}));
    EXPECT_EQ(names_of(restored, 'c'), (Nodes{"C0", "C1", "C2", "C3", "C4"}));

    EXPECT_EQ(card_named(restored, "X0").nodes, (Nodes{"Y.t0", "A", "VSS", "VSS"}));
    EXPECT_EQ(card_named(restored, "X1").nodes, (Nodes{"A", "Y.t1", "VSS", "VSS"}));
    EXPECT_EQ(card_named(restored, "C0").nodes, (Nodes{"A", "Y"}));
    EXPECT_EQ(card_named(restored, "C1").nodes, (Nodes{"A", "VSS"}));
    EXPECT_EQ(card_named(restored, "C4").nodes, (Nodes{"Y.t0", "Y.t1"}));
    EXPECT_EQ(card_named(restored, "R4").nodes, (Nodes{"Y.t1", "Y"}));
}

// a net with no resistor gives the capacitance view itself
TEST(ViewsRestore, NetWithoutResistors) {
    auto restored = restored_view(parsed(pair_text), "VSS");
    EXPECT_TRUE(names_of(restored, 'r').empty());
    EXPECT_EQ(names_of(restored, 'c'), (Nodes{"C0", "C1", "C2", "C3"}));
    EXPECT_EQ(card_named(restored, "X1").nodes, (Nodes{"A", "Y", "VSS", "VSS"}));
    EXPECT_EQ(card_named(restored, "C0").nodes, (Nodes{"A", "Y"}));
}

TEST(ViewsRestore, CardOrderKept) {
    auto restored = restored_view(parsed(pair_text), "A");
    std::vector<std::string> order;
    for (const auto& card : restored.cards)
        order.push_back(card.name);
    EXPECT_EQ(order, (Nodes{"X0", "X1", "R0", "R1", "R2", "C0", "C1", "C2", "C3"}));
}

TEST(ViewsRestore, InverterOutput) {
    auto restored = restored_view(inverter_rc(), "Y");

    EXPECT_EQ(names_of(restored, 'r'), (Nodes{"R1", "R2", "R3", "R4"}));
    EXPECT_EQ(names_of(restored, 'c').size(), 24u);
    EXPECT_EQ(card_named(restored, "X0").nodes, (Nodes{"Y.t0", "A", "VGND", "VNB"}));
    EXPECT_EQ(card_named(restored, "X1").nodes, (Nodes{"Y.t1", "A", "VPWR", "VPB"}));
    EXPECT_EQ(card_named(restored, "C21").nodes, (Nodes{"Y.n0", "VNB"}));
    EXPECT_EQ(card_named(restored, "C4").nodes, (Nodes{"A", "Y"}));
    EXPECT_EQ(card_named(restored, "C5").nodes, (Nodes{"A", "VNB"}));
    EXPECT_EQ(card_named(restored, "C19").nodes, (Nodes{"VPWR", "VNB"}));
    EXPECT_EQ(card_named(restored, "C19").value, "4.13738e-17");
}

TEST(ViewsRestore, InverterSupply) {
    auto rc = inverter_rc();
    rc.cards.push_back(parsed(".subckt x VPWR\nC24 VPWR VPWR.t0 1f\n.ends\n").cards.at(0));

    // one net's resistors back, every capacitor kept, one that merges dropped
    auto restored = restored_view(rc, "A");
    EXPECT_EQ(names_of(restored, 'r'), (Nodes{"R6", "R7", "R8"}));
    EXPECT_EQ(names_of(restored, 'c').size(), 24u);
    EXPECT_EQ(card_named(restored, "X0").nodes, (Nodes{"Y", "A.t0", "VGND", "VNB"}));
    EXPECT_EQ(card_named(restored, "X1").nodes, (Nodes{"Y", "A.t1", "VPWR", "VPB"}));
    EXPECT_EQ(card_named(restored, "C19").nodes, (Nodes{"VPWR", "VNB"}));
    EXPECT_THROW(card_named(restored, "C24"), std::runtime_error);

    auto supply = restored_view(rc, "VPWR");
    EXPECT_EQ(names_of(supply, 'r'), (Nodes{"R5"}));
    EXPECT_EQ(names_of(supply, 'c').size(), 25u);
    EXPECT_EQ(card_named(supply, "C24").nodes, (Nodes{"VPWR", "VPWR.t0"}));
    EXPECT_EQ(card_named(supply, "X1").nodes, (Nodes{"Y", "A", "VPWR.t0", "VPB"}));
    EXPECT_EQ(card_named(supply, "C5").nodes, (Nodes{"A", "VNB"}));
}

TEST(ViewsRestore, KeepsTheDevicesOfTheDeviceView) {
    for (const std::string net : {"A", "Y", "VGND", "VNB", "VPB", "VPWR"}) {
        auto restored = restored_view(inverter_rc(), net);
        EXPECT_NO_THROW(require_same_devices({restored, "restored", "rc"}, {inverter_devices(), "device", ""})) << net;
    }
}

TEST(ViewsRestore, WrittenAndReadBack) {
    TempFolder folder;
    auto restored = restored_view(inverter_rc(), "Y");
    auto path = folder.path("inv_1_Y.sp");
    netlist::write_spice_file(path, restored, inverter + " capacitance view with the resistors of Y put back");

    auto again = netlist::read_subcircuit(path, inverter);
    EXPECT_EQ(again.ports, restored.ports);
    ASSERT_EQ(again.cards.size(), restored.cards.size());
    for (std::size_t index = 0; index < restored.cards.size(); ++index) {
        EXPECT_EQ(again.cards[index].name, restored.cards[index].name);
        EXPECT_EQ(again.cards[index].nodes, restored.cards[index].nodes);
        EXPECT_EQ(again.cards[index].model, restored.cards[index].model);
        EXPECT_EQ(again.cards[index].value, restored.cards[index].value);
        EXPECT_EQ(again.cards[index].params, restored.cards[index].params);
    }
}

TEST(ViewsRestore, NetNotInView) {
    expect_error([] { restored_view(inverter_rc(), "Z"); }, inverter + ": net Z has no node");
    expect_error([] { restored_view(parsed(pair_text), "VDD"); }, "pair: net VDD");
}

TEST(ViewsRestore, ResistorBetweenNets) {
    auto rc = parsed(pair_text);
    rc.cards.push_back(parsed(".subckt x A Y\nR5 A.n0 Y.t1 5\n.ends\n").cards.at(0));
    expect_error([&] { restored_view(rc, "A"); }, "pair: resistor R5 joins nets A and Y");
    expect_error([&] { restored_view(rc, "VSS"); }, "pair: resistor R5 joins nets A and Y");
}

TEST(ViewsRestore, UnknownCardKind) {
    auto rc = parsed(pair_text);
    rc.cards.push_back(parsed(".subckt x A Y\nL1 A.n0 A 1n\n.ends\n").cards.at(0));
    expect_error([&] { restored_view(rc, "A"); }, "pair: card L1");
}

TEST(ViewsSameDevices, InverterViewsAgree) {
    EXPECT_NO_THROW(require_same_devices(rc_of(inverter_rc()), device_of(inverter_devices())));
}

TEST(ViewsSameDevices, WithinTolerance) {
    auto devices = inverter_devices();
    set_parameter(device_named(devices, "X1"), "w", "1.0000005");
    set_parameter(device_named(devices, "X0"), "l", "150000u");
    EXPECT_NO_THROW(require_same_devices(rc_of(inverter_rc()), device_of(devices)));
}

TEST(ViewsSameDevices, ChangedWidth) {
    auto devices = inverter_devices();
    set_parameter(device_named(devices, "X1"), "w", "1.1");
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); },
                 inverter + ": device X1 differs between the rc and device views, parameter w is 1 against 1.1");
}

TEST(ViewsSameDevices, MissingDevice) {
    auto devices = inverter_devices();
    devices.cards.erase(devices.cards.begin());
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); },
                 inverter + ": the rc view holds 2 devices and the device view 1, X0 is missing");
}

TEST(ViewsSameDevices, TerminalOnAnotherNet) {
    auto devices = inverter_devices();
    device_named(devices, "X0").nodes[2] = "VPWR";
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); },
                 inverter + ": device X0 differs between the rc and device views, terminal 3 on net VGND against VPWR");
}

TEST(ViewsSameDevices, ParameterMissingOrGarbled) {
    auto devices = inverter_devices();
    device_named(devices, "X0").params.pop_back();
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); }, "parameter l is missing from the device view");

    devices = inverter_devices();
    set_parameter(device_named(devices, "X1"), "pd", "wide");
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); },
                 inverter + ": device X1 in the device view has pd='wide', which is not a number");
}

TEST(ViewsSameDevices, ModelAndCell) {
    auto devices = inverter_devices();
    device_named(devices, "X1").model = "sky130_fd_pr__pfet_01v8";
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); },
                 "model sky130_fd_pr__pfet_01v8_hvt against sky130_fd_pr__pfet_01v8");

    devices = inverter_devices();
    devices.name = "sky130_fd_sc_hd__inv_2";
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); }, "device view of sky130_fd_sc_hd__inv_2");
}

TEST(ViewsSameDevices, WiringInDeviceView) {
    auto rc = inverter_rc();
    auto devices = inverter_devices();
    devices.cards.push_back(card_named(rc, "R2"));
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), device_of(devices)); },
                 inverter + ": the device view holds card R2, which is not a device");
}

TEST(ViewsSameDevices, CapacitanceView) {
    auto capacitance = inverter_rc();
    capacitance.cards.erase(std::remove_if(capacitance.cards.begin(), capacitance.cards.end(),
                                           [](const netlist::Card& card) { return card.kind == 'r'; }),
                            capacitance.cards.end());
    for (auto& card : capacitance.cards)
        for (auto& node : card.nodes)
            node = net_of(node);
    characterise::ViewOf view{capacitance, "capacitance", "c"};
    EXPECT_NO_THROW(require_same_devices(rc_of(inverter_rc()), view));

    auto wider = capacitance;
    set_parameter(device_named(wider, "X0"), "w", "0.66");
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), {wider, "capacitance", "c"}); },
                 inverter + ": device X0 differs between the rc and capacitance views, parameter w is 0.65 against 0.66");

    auto with_resistor = capacitance;
    with_resistor.cards.push_back(card_named(inverter_rc(), "R2"));
    expect_error([&] { require_same_devices(rc_of(inverter_rc()), {with_resistor, "capacitance", "c"}); },
                 inverter + ": the capacitance view holds card R2, which is neither a device nor a capacitor");

    auto with_inductor = inverter_rc();
    with_inductor.cards.push_back(parsed(".subckt x A\nL1 A.n0 A 1n\n.ends\n").cards.at(0));
    expect_error([&] { require_same_devices(rc_of(with_inductor), view); },
                 inverter + ": the rc view holds card L1, which is neither a device, a resistor nor a capacitor");

    // capacitors are no devices in the device view
    expect_error([&] { require_same_devices(view, device_of(capacitance)); },
                 inverter + ": the device view holds card C0, which is not a device");
}
