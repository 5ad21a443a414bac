#include "netlist/spice_netlist.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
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
