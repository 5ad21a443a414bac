#include "expect_error.hpp"
#include "extract/check_step.hpp"
#include "spice/deck.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

using namespace threadpi;

namespace {

const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/extract/";

netlist::Subcircuit parse(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.spice").subcircuits.at(0);
}

liberty::Pin pin(const std::string& name, const std::string& direction) {
    liberty::Pin entry;
    entry.name = name;
    entry.direction = direction;
    return entry;
}

const std::string inverter = "sky130_fd_sc_hd__inv_1";

// C0 couples A to Y, C1 Y to VGND and C2 A to VNB; the library and device views are
// written from it, with a card replaced where a case asks
const std::vector<std::string> rc_cards{
    "X0 Y.t0 A.t0 VGND.t0 VNB nfet ad=0.169 as=0.169 pd=1.82 ps=1.82 w=0.65 l=0.15",
    "R0 A A.t0 158.667",
    "R1 Y Y.t0 152.889",
    "R2 VGND VGND.t0 166.951",
    "C0 A Y.t0 0.05f",
    "C1 Y VGND.t0 0.4f",
    "C2 A.t0 VNB 0.25f",
};
const std::string library_device = "X0 Y A VGND VNB nfet ad=0.169 as=0.169 pd=1.82 ps=1.82 w=0.65 l=0.15";

std::string subcircuit_text(const std::vector<std::string>& cards) {
    std::string text = "* " + inverter + "\n.subckt " + inverter + " A Y VGND VNB\n";
    for (const auto& card : cards)
        text += card + "\n";
    return text + ".ends\n";
}

netlist::Subcircuit rc_view(const std::vector<std::string>& extra = {}) {
    auto cards = rc_cards;
    cards.insert(cards.end(), extra.begin(), extra.end());
    return parse(subcircuit_text(cards));
}

netlist::Subcircuit device_view() {
    return parse(subcircuit_text({library_device}));
}

std::string library_text(const std::string& c0, const std::string& c1, const std::string& c2) {
    return subcircuit_text({library_device, c0, c1, c2});
}

extract::LibraryViewCheck check_library(const TempFolder& folder, const std::string& text,
                                        const netlist::Subcircuit& rc = rc_view()) {
    return extract::check_library_view(inverter, rc, folder.file("library.sp", text), device_view());
}

extract::NetCheckInputs chain_inputs(const TempFolder& folder, const std::string& netlist) {
    return {"chain", cases + netlist, cases + "chain.ext", cases + "chain.geometry", cases + "mini.tech",
            folder.path("chain.json")};
}

}

TEST(ExtractCheckStep, OutputPinIsTheFirstOutput) {
    liberty::KitCell kit;
    kit.name = "sky130_fd_sc_hd__ha_1";
    kit.pins = {pin("A", "input"), pin("SUM", "output"), pin("B", "input"), pin("COUT", "output")};
    EXPECT_EQ(extract::output_pin(kit), "SUM");

    kit.pins = {pin("A", "input")};
    expect_error([&] { extract::output_pin(kit); }, "sky130_fd_sc_hd__ha_1: the kit gives no output pin");
}

// net a_20_10 reaches the devices as a_20_10# and through extresist nodes
// a_20_10.n1 and a_20_10.n2; net b has only the nodes b.n1 and b.n2
TEST(ExtractCheckStep, NetPortsPreferTheNetsOwnNameElseTheLeast) {
    std::vector<std::string> cards{"R0 a_20_10.n2 a_20_10# 5", "R1 a_20_10.n1 a_20_10.n2 5", "R2 b.n2 b.n1 5",
                                   "C0 Y b.n2 1f", "C1 A a_20_10.n1 1f"};
    for (bool reversed : {false, true}) {
        if (reversed)
            std::reverse(cards.begin(), cards.end());
        std::string text = ".subckt cell A Y\n";
        for (const auto& card : cards)
            text += card + "\n";
        auto probe = extract::with_net_ports(parse(text + ".ends\n"), "cell_probe", {"Y", "a_20_10", "b", "A"});
        EXPECT_EQ(probe.name, "cell_probe");
        EXPECT_EQ(probe.ports, (std::vector<std::string>{"Y", "a_20_10#", "b.n1", "A"}));
        EXPECT_EQ(probe.cards.size(), cards.size());
    }
}

TEST(ExtractCheckStep, NetPortsMustMatchTheNets) {
    auto subcircuit = parse(".subckt cell A Y\nR0 A Y 5\nC0 a_20_10# 0 1f\n.ends\n");
    expect_error([&] { extract::with_net_ports(subcircuit, "probe", {"A", "Y"}); }, "cell has 4 nets, the rc view 2");
    expect_error([&] { extract::with_net_ports(subcircuit, "probe", {"A", "Y", "0", "b"}); }, "cell has no net b");
}

TEST(ExtractCheckStep, DrawnChainAgainstItsHandFigures) {
    TempFolder folder;
    extract::check_net(chain_inputs(folder, "chain.spice"));
    auto result = spice::read_json(folder.path("chain.json"));
    EXPECT_EQ(result.at("driver"), "drv");
    EXPECT_EQ(result.at("sections"), 4);
    EXPECT_EQ(result.at("sections_least"), 4);
    EXPECT_NEAR(result.at("capacitance").at("extracted_ff").get<double>(), 1.706344, 1e-9);
    EXPECT_NEAR(result.at("capacitance").at("magic_ff").get<double>(), 1.70634, 1e-9);
    ASSERT_EQ(result.at("loads").size(), 1u);
    EXPECT_EQ(result.at("loads")[0].at("pin"), "load");
    EXPECT_NEAR(result.at("loads")[0].at("extracted_ohm").get<double>(), 17.85716, 1e-9);
    EXPECT_TRUE(result.at("within").get<bool>());

    // the same wire in one section fewer than drawn
    extract::check_net(chain_inputs(folder, "chain_fewer.spice"));
    auto fewer = spice::read_json(folder.path("chain.json"));
    EXPECT_EQ(fewer.at("sections"), 3);
    EXPECT_TRUE(fewer.at("capacitance").at("within").get<bool>());
    EXPECT_FALSE(fewer.at("within").get<bool>());
}

TEST(ExtractCheckStep, DrawnNetWithoutItsSubcircuitFails) {
    TempFolder folder;
    auto inputs = chain_inputs(folder, "chain.spice");
    inputs.net = "branch";
    expect_error([&] { extract::check_net(inputs); }, cases + "chain.spice: ");
    inputs = chain_inputs(folder, "chain.spice");
    inputs.ext = folder.path("absent.ext");
    expect_error([&] { extract::check_net(inputs); }, "absent.ext");
}

TEST(ExtractLibraryView, EqualViewsPass) {
    TempFolder folder;
    auto check = check_library(folder, library_text("C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f"));
    EXPECT_EQ(check.nets, 4u);
    EXPECT_EQ(check.largest_difference, 0.0);
    EXPECT_EQ(check.largest_difference_net, "A");
    EXPECT_TRUE(check.dropped.empty());
    EXPECT_EQ(check.resistors, 0u);
    EXPECT_EQ(check.devices, 1u);
}

TEST(ExtractLibraryView, LostCapacitorFailsNamingTheNet) {
    TempFolder folder;
    auto text = subcircuit_text({library_device, "C0 A Y 0.05f", "C2 A VNB 0.25f"});
    expect_error([&] { check_library(folder, text); },
                 inverter + ": library view, net VGND: 0.0000 fF against 0.4000 fF in the rc view, more than "
                            "0.0100 fF apart");
}

TEST(ExtractLibraryView, KeptResistorFails) {
    TempFolder folder;
    auto text = subcircuit_text({library_device, "C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f", "R1 Y Y.t0 152.889"});
    expect_error([&] { check_library(folder, text); }, inverter + ": library view, net Y: resistor R1 remains");
}

TEST(ExtractLibraryView, DeviceOfAnotherWidthFails) {
    TempFolder folder;
    auto text = subcircuit_text({"X0 Y A VGND VNB nfet ad=0.169 as=0.169 pd=1.82 ps=1.82 w=1.3 l=0.15",
                                 "C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f"});
    expect_error([&] { check_library(folder, text); },
                 inverter + ": library view, device X0: X0 Y A VGND VNB nfet ad=0.169 as=0.169 pd=1.82 ps=1.82 "
                            "w=1.3 l=0.15 against " + library_device + " in the device view");

    auto missing = library_text("C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f");
    missing.replace(missing.find(library_device), library_device.size(), "X1 Y A VGND VNB nfet w=0.65 l=0.15");
    expect_error([&] { check_library(folder, missing); }, inverter + ": library view, device X1: not in the device view");

    auto lost = subcircuit_text({"C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f"});
    expect_error([&] { check_library(folder, lost); },
                 inverter + ": library view, device X0: missing, the device view holds it");
}

TEST(ExtractLibraryView, BoundOfOneHundredthFemtofarad) {
    TempFolder folder;
    expect_error([&] { check_library(folder, library_text("C0 A Y 0.05f", "C1 Y VGND 0.411f", "C2 A VNB 0.25f")); },
                 inverter + ": library view, net VGND: 0.4110 fF against 0.4000 fF in the rc view");
    expect_error([&] { check_library(folder, library_text("C0 A Y 0.05f", "C1 Y VGND 0.389f", "C2 A VNB 0.25f")); },
                 inverter + ": library view, net VGND: 0.3890 fF against 0.4000 fF in the rc view");

    auto check = check_library(folder, library_text("C0 A Y 0.05f", "C1 Y VGND 0.409f", "C2 A VNB 0.25f"));
    EXPECT_NEAR(check.largest_difference * 1e15, 0.009, 1e-9);
    check = check_library(folder, library_text("C0 A Y 0.05f", "C1 Y VGND 0.391f", "C2 A VNB 0.25f"));
    EXPECT_NEAR(check.largest_difference * 1e15, -0.009, 1e-9);
}

// nets in order A, VGND, VNB, Y; A lies furthest off in the first case and Y in the second
TEST(ExtractLibraryView, LargestDifferenceInBothOrders) {
    TempFolder folder;
    auto first = check_library(folder, library_text("C0 A Y 0.046f", "C1 Y VGND 0.401f", "C2 A VNB 0.246f"));
    EXPECT_NEAR(first.largest_difference * 1e15, -0.008, 1e-9);
    EXPECT_EQ(first.largest_difference_net, "A");

    auto second = check_library(folder, library_text("C0 A Y 0.054f", "C1 Y VGND 0.404f", "C2 A VNB 0.25f"));
    EXPECT_NEAR(second.largest_difference * 1e15, 0.008, 1e-9);
    EXPECT_EQ(second.largest_difference_net, "Y");
}

TEST(ExtractLibraryView, CapacitorWithinOneNetIsDroppedAndListed) {
    TempFolder folder;
    auto rc = rc_view({"C3 Y Y.t0 0.03f"});
    auto check = check_library(folder, library_text("C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f"), rc);
    ASSERT_EQ(check.dropped.size(), 1u);
    EXPECT_EQ(check.dropped[0].card.name, "C3");
    EXPECT_EQ(check.dropped[0].card.nodes, (std::vector<std::string>{"Y", "Y.t0"}));
    EXPECT_EQ(check.dropped[0].net, "Y");
    EXPECT_EQ(check.largest_difference, 0.0);

    // the same capacitor kept on the merged node
    auto kept = subcircuit_text({library_device, "C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f", "C3 Y Y 0.03f"});
    expect_error([&] { check_library(folder, kept, rc); },
                 inverter + ": library view, net Y: 0.4800 fF against 0.4500 fF in the rc view");

    // the prepare step's own view of it
    std::vector<netlist::DroppedCapacitor> dropped;
    auto view = netlist::capacitance_view(rc, dropped);
    auto path = folder.path("prepared.sp");
    netlist::write_spice_file(path, view, "prepared", {netlist::dropped_note(dropped.at(0))});
    auto prepared = extract::check_library_view(inverter, rc, path, netlist::device_view(rc));
    EXPECT_EQ(prepared.nets, 4u);
    EXPECT_EQ(prepared.devices, 1u);
    EXPECT_EQ(prepared.dropped.size(), 1u);
    EXPECT_EQ(prepared.largest_difference, 0.0);
}

TEST(ExtractLibraryView, MissingOrGarbledViewFails) {
    TempFolder folder;
    auto absent = folder.path("absent.sp");
    expect_error([&] { extract::check_library_view(inverter, rc_view(), absent, device_view()); },
                 inverter + ": library view, cannot open netlist " + absent);

    auto garbled = subcircuit_text({library_device, "C0 A Y 0.05f", "R1 Y 152.889", "C1 Y VGND 0.4f", "C2 A VNB 0.25f"});
    expect_error([&] { check_library(folder, garbled); },
                 inverter + ": library view, " + folder.path("library.sp") + ":5: card R1 needs 2 nodes and one value");
    auto unparsable = subcircuit_text({library_device, "R1 Y Y.t0 15x2", "C0 A Y 0.05f", "C1 Y VGND 0.4f", "C2 A VNB 0.25f"});
    expect_error([&] { check_library(folder, unparsable); },
                 folder.path("library.sp") + ":4: card R1 has value '15x2' that is not a number");
}
