#include "expect_error.hpp"
#include "netlist/spice_netlist.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace threadpi::netlist;

namespace {

Netlist read_text(const std::string& text) {
    std::istringstream input(text);
    return read_spice(input, "case.spice");
}

std::string error_of(const std::string& text) {
    try {
        read_text(text);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

const std::string magic_inverter =
    "* NGSPICE file created from inv.ext - technology: sky130A\n"
    "\n"
    ".subckt inv Y A VPWR VGND VPB VNB\n"
    "X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\n"
    "X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
    "R0 VGND VGND.t0 166.951\n"
    "R1 Y.n0 Y.t1 235.56\n"
    "R2 Y Y.t0 152.889\n"
    "R3 Y.n0 Y 1.55202\n"
    "R4 A A.t0 158.667\n"
    "R5 A A.t1 230.576\n"
    "R6 VPWR VPWR.t0 264.904\n"
    "R7 VPB VPB.t0 350.853\n"
    "R8 VNB VNB.t0 1612.5\n"
    "C0 VPB Y 0.01774f\n"
    "C1 Y.t1 VNB 0.0683f\n"
    ".ends\n";

const std::string kit_inverter =
    ".subckt inv A VGND VNB VPB VPWR Y\n"
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    ".ends\n";

Subcircuit single(const std::string& text) {
    return read_text(text).subcircuits.at(0);
}

}

TEST(NetlistNumber, Suffixes) {
    EXPECT_DOUBLE_EQ(parse_spice_number("0.5f"), 0.5e-15);
    EXPECT_DOUBLE_EQ(parse_spice_number("420000u"), 0.42);
    EXPECT_DOUBLE_EQ(parse_spice_number("1e+06u"), 1.0);
    EXPECT_DOUBLE_EQ(parse_spice_number("2.5meg"), 2.5e6);
    EXPECT_DOUBLE_EQ(parse_spice_number("2.5MEG"), 2.5e6);
    EXPECT_DOUBLE_EQ(parse_spice_number("40.0005"), 40.0005);
    EXPECT_DOUBLE_EQ(parse_spice_number("3p"), 3e-12);
    EXPECT_DOUBLE_EQ(parse_spice_number("3n"), 3e-9);
    EXPECT_DOUBLE_EQ(parse_spice_number("3M"), 3e-3);
    EXPECT_DOUBLE_EQ(parse_spice_number("3k"), 3e3);
    EXPECT_DOUBLE_EQ(parse_spice_number("3g"), 3e9);
    EXPECT_DOUBLE_EQ(parse_spice_number("3T"), 3e12);
    EXPECT_DOUBLE_EQ(parse_spice_number("2mil"), 50.8e-6);
    EXPECT_DOUBLE_EQ(parse_spice_number("-1.5e-3"), -1.5e-3);
    EXPECT_DOUBLE_EQ(parse_spice_number(".25"), 0.25);
}

TEST(NetlistNumber, UnitLettersIgnored) {
    EXPECT_DOUBLE_EQ(parse_spice_number("10pF"), 10e-12);
    EXPECT_DOUBLE_EQ(parse_spice_number("4.7kOhm"), 4.7e3);
    EXPECT_DOUBLE_EQ(parse_spice_number("5V"), 5.0);
    EXPECT_DOUBLE_EQ(parse_spice_number("2e"), 2.0);
}

TEST(NetlistNumber, GarbageThrows) {
    for (const char* text : {"abc", "", "k5", ".", "-", "1k5", "1.2.3", "1e3.5", "nan", "inf", " 1", "1 ", "1e999"})
        EXPECT_THROW(parse_spice_number(text), std::runtime_error) << "'" << text << "'";
}

TEST(NetlistRead, ContinuationAndComments) {
    auto netlist = read_text(
        "* title comment\n"
        ".SUBCKT cell A B\n"
        "+ C\n"
        "X1 A B $ inline comment\n"
        "* comment between a card and its continuation\n"
        "+ C model w = 1 l=0.15\n"
        "r1 A B r=10k\n"
        "C1 B C 1.5f $ load\n"
        "M1 C A 0 0 nmos w=1u l=0.15u\n"
        ".Ends cell\n");
    ASSERT_EQ(netlist.subcircuits.size(), 1u);
    const auto& cell = netlist.subcircuits[0];
    EXPECT_EQ(cell.name, "cell");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "C"}));
    ASSERT_EQ(cell.cards.size(), 4u);

    const auto& device = cell.cards[0];
    EXPECT_EQ(device.kind, 'x');
    EXPECT_EQ(device.nodes, (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(device.model, "model");
    ASSERT_EQ(device.params.size(), 2u);
    EXPECT_EQ(device.params[0], (std::pair<std::string, std::string>{"w", "1"}));
    EXPECT_EQ(device.params[1], (std::pair<std::string, std::string>{"l", "0.15"}));

    EXPECT_EQ(cell.cards[1].kind, 'r');
    EXPECT_EQ(cell.cards[1].value, "10k");
    EXPECT_TRUE(cell.cards[1].params.empty());
    EXPECT_EQ(cell.cards[2].kind, 'c');
    EXPECT_EQ(cell.cards[2].value, "1.5f");
    EXPECT_EQ(cell.cards[3].kind, 'm');
    EXPECT_EQ(cell.cards[3].nodes, (std::vector<std::string>{"C", "A", "0", "0"}));
    EXPECT_EQ(cell.cards[3].model, "nmos");
}

TEST(NetlistRead, DollarInsideNameIsKept) {
    auto cell = single(".subckt cell a$1 b\nR1 a$1 b 5\n.ends\n");
    EXPECT_EQ(cell.ports.front(), "a$1");
    EXPECT_EQ(cell.cards[0].nodes.front(), "a$1");
}

TEST(NetlistRead, BadCardNamesFileAndLine) {
    auto message = error_of(".subckt cell a b\nR1 a b 5\nR2 a 5\n.ends\n");
    EXPECT_NE(message.find("case.spice:3"), std::string::npos) << message;
    EXPECT_NE(message.find("R2"), std::string::npos) << message;

    EXPECT_NE(error_of(".subckt cell a b\nR1 a b abc\n.ends\n").find("case.spice:2"), std::string::npos);
    EXPECT_NE(error_of(".subckt cell a b\nC1 a b 1f c=2f\n.ends\n").find("case.spice:2"), std::string::npos);
    EXPECT_NE(error_of(".subckt cell a b c d\nM1 a b c nmos\n.ends\n").find("case.spice:2"), std::string::npos);
    EXPECT_NE(error_of(".subckt cell a b\nD1 a b diode\n.ends\n").find("case.spice:2"), std::string::npos);
    EXPECT_NE(error_of(".subckt cell a b\nX1 a w=1 b model\n.ends\n").find("case.spice:2"), std::string::npos);
    EXPECT_NE(error_of(".subckt cell a b\n.param w=1\n.ends\n").find("case.spice:2"), std::string::npos);
    EXPECT_NE(error_of("R1 a b 5\n").find("case.spice:1"), std::string::npos);
    EXPECT_NE(error_of("+ a b\n").find("case.spice:1"), std::string::npos);
}

TEST(NetlistRead, TruncatedSubcircuitThrows) {
    auto message = error_of("* header\n.subckt cell a b\nR1 a b 5\n");
    EXPECT_NE(message.find("case.spice:2"), std::string::npos) << message;
    EXPECT_NE(message.find("cell"), std::string::npos) << message;

    EXPECT_FALSE(error_of(".subckt one a\n.subckt two b\n.ends\n.ends\n").empty());
    EXPECT_FALSE(error_of(".ends\n").empty());
    EXPECT_FALSE(error_of(".subckt one a\n.ends two\n").empty());
}

TEST(NetlistRead, EmptyInputThrows) {
    EXPECT_FALSE(error_of("").empty());
    EXPECT_FALSE(error_of("* only a comment\n\n").empty());
}

TEST(NetlistRead, DuplicateSubcircuitThrows) {
    EXPECT_FALSE(error_of(".subckt cell a\n.ends\n.subckt cell a\n.ends\n").empty());
}

TEST(NetlistRead, MissingFileThrows) {
    EXPECT_THROW(read_spice_file("/nonexistent/nokit.spice"), std::runtime_error);
}

TEST(NetlistFind, MissingSubcircuitThrows) {
    auto netlist = read_text(kit_inverter);
    EXPECT_EQ(find_subcircuit(netlist, "inv").name, "inv");
    try {
        find_subcircuit(netlist, "nand2");
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("nand2"), std::string::npos);
    }
    EXPECT_THROW(find_subcircuit(netlist, "INV"), std::runtime_error);
}

TEST(NetlistPorts, ReorderedToKitOrder) {
    auto extracted = single(magic_inverter);
    auto kit = single(kit_inverter);
    ASSERT_NE(extracted.ports, kit.ports);

    auto reordered = reorder_ports(extracted, kit.ports);
    EXPECT_EQ(reordered.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(reordered.cards.size(), extracted.cards.size());
    EXPECT_EQ(reordered.name, "inv");
}

TEST(NetlistPorts, DifferentSetsThrow) {
    auto extracted = single(magic_inverter);
    std::vector<std::string> missing_y{"A", "VGND", "VNB", "VPB", "VPWR"};
    std::vector<std::string> extra_z{"A", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"};
    std::vector<std::string> renamed{"A", "VGND", "VNB", "VPB", "VPWR", "X"};
    std::vector<std::string> repeated{"A", "VGND", "VNB", "VPB", "VPWR", "Y", "Y"};

    try {
        reorder_ports(extracted, missing_y);
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("Y"), std::string::npos) << error.what();
    }
    try {
        reorder_ports(extracted, extra_z);
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("Z"), std::string::npos) << error.what();
    }
    try {
        reorder_ports(extracted, renamed);
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("X"), std::string::npos) << message;
        EXPECT_NE(message.find("Y"), std::string::npos) << message;
    }
    EXPECT_THROW(reorder_ports(extracted, repeated), std::runtime_error);
}

TEST(NetlistDeviceView, SeriesResistorsShorted) {
    auto rc = single(
        ".subckt cell X VSS\n"
        "X1 X.t1 VSS nfet w=1\n"
        "R1 X X.n0 10\n"
        "R2 X.n0 X.t1 20\n"
        "C1 X.n0 VSS 1f\n"
        ".ends\n");
    auto devices = device_view(rc);
    EXPECT_EQ(devices.name, "cell");
    EXPECT_EQ(devices.ports, rc.ports);
    ASSERT_EQ(devices.cards.size(), 1u);
    EXPECT_EQ(devices.cards[0].name, "X1");
    EXPECT_EQ(devices.cards[0].nodes, (std::vector<std::string>{"X", "VSS"}));
    EXPECT_EQ(devices.cards[0].model, "nfet");
    ASSERT_EQ(devices.cards[0].params.size(), 1u);
}

TEST(NetlistDeviceView, InnerNetsNamedByBase) {
    auto rc = single(
        ".subckt cell A Y VSS\n"
        "X1 a_110_47.t3 A.t0 VSS nfet\n"
        "X2 Y a_110_47.t1 VSS nfet\n"
        "X3 a_20_5.t0 a_20_5.t0 VSS nfet\n"
        "R1 a_110_47.t3 a_110_47.n0 5\n"
        "R2 a_110_47.n0 a_110_47.t1 5\n"
        "R3 A A.t0 5\n"
        ".ends\n");
    auto devices = device_view(rc);
    ASSERT_EQ(devices.cards.size(), 3u);
    EXPECT_EQ(devices.cards[0].nodes, (std::vector<std::string>{"a_110_47", "A", "VSS"}));
    EXPECT_EQ(devices.cards[1].nodes, (std::vector<std::string>{"Y", "a_110_47", "VSS"}));
    EXPECT_EQ(devices.cards[2].nodes, (std::vector<std::string>{"a_20_5", "a_20_5", "VSS"}));
}

TEST(NetlistDeviceView, MagicInverter) {
    auto devices = device_view(single(magic_inverter));
    ASSERT_EQ(devices.cards.size(), 2u);
    EXPECT_EQ(devices.cards[0].nodes, (std::vector<std::string>{"Y", "A", "VGND", "VNB"}));
    EXPECT_EQ(devices.cards[1].nodes, (std::vector<std::string>{"Y", "A", "VPWR", "VPB"}));
}

TEST(NetlistDeviceView, ShortBetweenPortsThrows) {
    auto rc = single(
        ".subckt cell A Y VSS\n"
        "X1 Y A.t0 VSS nfet\n"
        "R1 A A.t0 5\n"
        "R2 A.t0 Y.n1 5\n"
        "R3 Y.n1 Y 5\n"
        ".ends\n");
    try {
        device_view(rc);
        FAIL() << "no throw";
    } catch (const std::runtime_error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("A"), std::string::npos) << message;
        EXPECT_NE(message.find("Y"), std::string::npos) << message;
    }
}

TEST(NetlistDeviceView, JoinedInnerNetsThrow) {
    auto rc = single(
        ".subckt cell A\n"
        "X1 a_1.t0 a_2.t0 A nfet\n"
        "R1 a_1.t0 a_2.t0 5\n"
        ".ends\n");
    EXPECT_THROW(device_view(rc), std::runtime_error);
}

namespace {

// Y carries a second label joined by a resistor, X reaches its drain through a chain,
// a_110_47 has no port, C4 couples Y to a_110_47 and C5 lies within Y
const std::string labelled_cell =
    ".subckt cell A Y X VSS\n"
    "X0 Y.t0 A.t0 VSS VSS nfet ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\n"
    "X1 X.t1 a_110_47.t3 VSS VSS nfet ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n"
    "X2 a_110_47.t1 Y.label2 VSS VSS nfet w=0.42 l=0.15\n"
    "R0 Y Y.label2 18.92\n"
    "R1 Y.label2 Y.t0 152.889\n"
    "R2 X X.n0 10\n"
    "R3 X.n0 X.n1 20\n"
    "R4 X.n1 X.t1 30\n"
    "R5 a_110_47.t3 a_110_47.n0 5\n"
    "R6 a_110_47.n0 a_110_47.t1 5\n"
    "R7 A A.t0 158.667\n"
    "C0 Y.label2 VSS 0.2f\n"
    "C1 X.n0 VSS 0.1f\n"
    "C2 a_110_47.n0 VSS 0.07f\n"
    "C3 A.t0 X.n1 0.011f\n"
    "C4 Y.t0 a_110_47.n0 0.05f\n"
    "C5 Y.label2 Y.t0 0.03f\n"
    ".ends\n";

Subcircuit capacitances_of(const std::string& text, std::vector<DroppedCapacitor>& dropped) {
    return capacitance_view(read_text(text).subcircuits.at(0), dropped);
}

const Card& card_named(const Subcircuit& subcircuit, const std::string& name) {
    for (const auto& card : subcircuit.cards)
        if (card.name == name)
            return card;
    throw std::runtime_error("no card " + name + " in " + subcircuit.name);
}

}

TEST(NetlistCapacitanceView, ResistorsShortedCapacitorsRenamed) {
    std::vector<DroppedCapacitor> dropped;
    auto view = capacitances_of(labelled_cell, dropped);
    EXPECT_EQ(view.name, "cell");
    EXPECT_EQ(view.ports, (std::vector<std::string>{"A", "Y", "X", "VSS"}));

    std::vector<std::string> names;
    for (const auto& card : view.cards)
        names.push_back(card.name);
    EXPECT_EQ(names, (std::vector<std::string>{"X0", "X1", "X2", "C0", "C1", "C2", "C3", "C4"}));

    // two labels of one port
    EXPECT_EQ(card_named(view, "X0").nodes, (std::vector<std::string>{"Y", "A", "VSS", "VSS"}));
    EXPECT_EQ(card_named(view, "C0").nodes, (std::vector<std::string>{"Y", "VSS"}));
    EXPECT_EQ(card_named(view, "X2").nodes, (std::vector<std::string>{"a_110_47", "Y", "VSS", "VSS"}));

    // a chain into a drain, with the diffusion geometry as written
    const auto& chained = card_named(view, "X1");
    EXPECT_EQ(chained.nodes, (std::vector<std::string>{"X", "a_110_47", "VSS", "VSS"}));
    EXPECT_EQ(chained.model, "nfet");
    EXPECT_EQ(chained.params, (std::vector<std::pair<std::string, std::string>>{
                                  {"ad", "0.26"}, {"pd", "2.52"}, {"as", "0.26"}, {"ps", "2.52"}, {"w", "1"}, {"l", "0.15"}}));
    EXPECT_EQ(card_named(view, "C1").nodes, (std::vector<std::string>{"X", "VSS"}));

    // a net without a port, and coupling between nets
    EXPECT_EQ(card_named(view, "C2").nodes, (std::vector<std::string>{"a_110_47", "VSS"}));
    EXPECT_EQ(card_named(view, "C3").nodes, (std::vector<std::string>{"A", "X"}));
    EXPECT_EQ(card_named(view, "C3").value, "0.011f");
    EXPECT_EQ(card_named(view, "C4").nodes, (std::vector<std::string>{"Y", "a_110_47"}));
    EXPECT_EQ(card_named(view, "C4").value, "0.05f");

    // within one net
    ASSERT_EQ(dropped.size(), 1u);
    EXPECT_EQ(dropped[0].card.name, "C5");
    EXPECT_EQ(dropped[0].card.nodes, (std::vector<std::string>{"Y.label2", "Y.t0"}));
    EXPECT_EQ(dropped[0].card.value, "0.03f");
    EXPECT_EQ(dropped[0].net, "Y");
    EXPECT_EQ(dropped_note(dropped[0]), "dropped C5 Y.label2 Y.t0 0.03f on net Y");
}

TEST(NetlistCapacitanceView, DevicesAsInTheDeviceView) {
    std::vector<DroppedCapacitor> dropped;
    auto view = capacitances_of(labelled_cell, dropped);
    auto devices = device_view(single(labelled_cell));
    ASSERT_EQ(devices.cards.size(), 3u);
    for (const auto& device : devices.cards) {
        const auto& kept = card_named(view, device.name);
        EXPECT_EQ(kept.nodes, device.nodes) << device.name;
        EXPECT_EQ(kept.model, device.model) << device.name;
        EXPECT_EQ(kept.params, device.params) << device.name;
    }
}

TEST(NetlistCapacitanceView, NothingDroppedBetweenNets) {
    std::vector<DroppedCapacitor> dropped;
    auto view = capacitances_of(magic_inverter, dropped);
    EXPECT_TRUE(dropped.empty());
    ASSERT_EQ(view.cards.size(), 4u);
    EXPECT_EQ(view.cards[2].nodes, (std::vector<std::string>{"VPB", "Y"}));
    EXPECT_EQ(view.cards[3].nodes, (std::vector<std::string>{"Y", "VNB"}));
    EXPECT_EQ(view.cards[3].value, "0.0683f");
}

TEST(NetlistCapacitanceView, GarbledResistorFailsNamingIt) {
    EXPECT_NE(error_of(".subckt cell Y VSS\nR3 Y Y.n0 Y.t0 5\n.ends\n").find("case.spice:2: card R3 needs 2 nodes"),
              std::string::npos);
    EXPECT_NE(error_of(".subckt cell Y VSS\nR3 Y Y.n0 5x5\n.ends\n")
                  .find("case.spice:2: card R3 has value '5x5' that is not a number"),
              std::string::npos);

    auto three_nodes = single(labelled_cell);
    for (auto& card : three_nodes.cards)
        if (card.name == "R3")
            card.nodes.push_back("X.t1");
    std::vector<DroppedCapacitor> dropped;
    expect_error([&] { capacitance_view(three_nodes, dropped); }, "resistor R3 in cell does not have 2 nodes");
    expect_error([&] { device_view(three_nodes); }, "resistor R3 in cell does not have 2 nodes");

    auto unparsable = single(labelled_cell);
    for (auto& card : unparsable.cards)
        if (card.name == "R3")
            card.value = "2x0";
    expect_error([&] { capacitance_view(unparsable, dropped); },
                 "resistor R3 in cell has value '2x0' that is not a number");
    expect_error([&] { device_view(unparsable); }, "resistor R3 in cell has value '2x0' that is not a number");
    EXPECT_TRUE(dropped.empty());

    auto bad_capacitor = single(labelled_cell);
    for (auto& card : bad_capacitor.cards)
        if (card.name == "C2")
            card.value = "0.07q7";
    expect_error([&] { capacitance_view(bad_capacitor, dropped); },
                 "capacitor C2 in cell has value '0.07q7' that is not a number");
}

TEST(NetlistCapacitanceView, WrittenFileReadBack) {
    TempFolder folder;
    std::vector<DroppedCapacitor> dropped;
    auto view = capacitances_of(labelled_cell, dropped);
    auto path = folder.path("cell.sp");
    write_spice_file(path, view, "cell capacitance view", {dropped_note(dropped.at(0))});

    std::ifstream input(path);
    std::string text((std::istreambuf_iterator<char>(input)), std::istreambuf_iterator<char>());
    EXPECT_EQ(text.rfind("* cell capacitance view\n* dropped C5 Y.label2 Y.t0 0.03f on net Y\n.subckt cell A Y X VSS\n", 0),
              0u)
        << text;
    EXPECT_NE(text.find("\nC4 Y a_110_47 0.05f\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("\nR"), std::string::npos) << text;

    auto again = read_subcircuit(path, "cell");
    EXPECT_EQ(again.ports, view.ports);
    ASSERT_EQ(again.cards.size(), view.cards.size());
    for (std::size_t index = 0; index < view.cards.size(); ++index) {
        EXPECT_EQ(again.cards[index].name, view.cards[index].name);
        EXPECT_EQ(again.cards[index].nodes, view.cards[index].nodes);
        EXPECT_EQ(again.cards[index].model, view.cards[index].model);
        EXPECT_EQ(again.cards[index].value, view.cards[index].value);
        EXPECT_EQ(again.cards[index].params, view.cards[index].params);
    }
}

TEST(NetlistWrite, RoundTripKeepsText) {
    auto original = single(
        ".subckt cell A Y\n"
        "X0 Y.t0 A.t0 sky130_fd_pr__nfet_01v8 ad=0.169 w=0.65 l=0.15\n"
        "R0 A A.t0 158.667\n"
        "C0 A Y 0.0476f\n"
        "M1 Y A 0 0 nmos w=1e+06u\n"
        ".ends\n");
    std::ostringstream written;
    write_spice(written, original, "cell rc view");
    EXPECT_EQ(written.str().rfind("* cell rc view\n.subckt cell A Y\n", 0), 0u) << written.str();

    auto again = single(written.str());
    ASSERT_EQ(again.cards.size(), original.cards.size());
    for (std::size_t index = 0; index < original.cards.size(); ++index) {
        EXPECT_EQ(again.cards[index].name, original.cards[index].name);
        EXPECT_EQ(again.cards[index].nodes, original.cards[index].nodes);
        EXPECT_EQ(again.cards[index].model, original.cards[index].model);
        EXPECT_EQ(again.cards[index].value, original.cards[index].value);
        EXPECT_EQ(again.cards[index].params, original.cards[index].params);
    }
    EXPECT_NE(written.str().find("R0 A A.t0 158.667\n"), std::string::npos);
    EXPECT_NE(written.str().find("C0 A Y 0.0476f\n"), std::string::npos);
}

TEST(NetlistKit, FindsInverterPorts) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    auto netlist = read_spice_file(std::string(pdk_root) +
                                   "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    const auto& inverter = find_subcircuit(netlist, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(inverter.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(inverter.cards.size(), 2u);
}

TEST(NetlistRead, InductorAndTransconductance) {
    auto netlist = read_text(".subckt two p1 p2\nlg p1 g 205p\ngm d s g s 20m\n.ends\n");
    const auto& cards = netlist.subcircuits.at(0).cards;
    ASSERT_EQ(cards.size(), 2u);
    EXPECT_EQ(cards[0].kind, 'l');
    EXPECT_DOUBLE_EQ(parse_spice_number(cards[0].value), 205e-12);
    EXPECT_EQ(cards[1].kind, 'g');
    EXPECT_EQ(cards[1].nodes, (std::vector<std::string>{"d", "s", "g", "s"}));
    EXPECT_EQ(cards[1].value, "20m");
    EXPECT_NE(error_of(".subckt two p1 p2\ngm d s g 20m\n.ends\n").find("needs 4 nodes and a transconductance"),
              std::string::npos);
    EXPECT_NE(error_of(".subckt two p1 p2\ngm d s g s x\n.ends\n").find("not a number"), std::string::npos);
}
