#include "expect_error.hpp"
#include "extract/drawn.hpp"
#include "extract/ext_file.hpp"
#include "extract/hand.hpp"
#include "extract/scaling.hpp"
#include "extract/terminals.hpp"
#include "extract/wiring.hpp"
#include "liberty/pending.hpp"
#include "netlist/spice_netlist.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

using namespace threadpi;

namespace {

const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/extract/";

netlist::Subcircuit parse(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.spice").subcircuits.at(0);
}

netlist::Card resistor(const std::string& name, const std::string& first, const std::string& second,
                       const std::string& value) {
    netlist::Card card;
    card.kind = 'r';
    card.name = name;
    card.nodes = {first, second};
    card.value = value;
    return card;
}

// a buffer: first stage into net mid, second stage drives X
const std::string buffer =
    ".subckt buf A VGND VNB VPB VPWR X\n"
    "X0 mid.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.42 l=0.15\n"
    "X1 mid.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15\n"
    "X2 X.t0 mid.t2 VGND.t1 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.6 ps=6 w=0.42 l=0.15\n"
    "X3 VPWR.t1 mid.t3 X.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.7 pd=7 as=0.8 ps=8 w=1 l=0.15\n"
    "R0 A A.n0 100\n"
    "R1 A.n0 A.t0 50\n"
    "R2 A.n0 A.t1 50\n"
    "R3 mid.t0 mid.t1 20\n"
    "R4 mid.t1 mid.n0 30\n"
    "R5 mid.n0 mid.t2 60\n"
    "R6 mid.n0 mid.t3 60\n"
    "R7 X X.t0 10\n"
    "R8 X X.t1 40\n"
    "R9 VGND VGND.t0 5\n"
    "R10 VGND VGND.t1 5\n"
    "R11 VPWR VPWR.t0 5\n"
    "R12 VPWR VPWR.t1 5\n"
    "R13 VNB VNB.t0 1k\n"
    "R14 VNB VNB.t1 1k\n"
    "R15 VPB VPB.t0 1k\n"
    "R16 VPB VPB.t1 1k\n"
    "C0 X VGND 1f\n"
    "C1 X.t0 VNB 0.5f\n"
    "C2 A X 0.25f\n"
    "C3 mid.n0 VNB 2f\n"
    ".ends\n";

const std::string kit_buffer =
    ".subckt buf A VGND VNB VPB VPWR X\n"
    "X0 VGND A mid# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
    "X1 mid# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    "X2 X mid# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n"
    "X3 X mid# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    ".ends\n";

const extract::NetWiring& net_named(const std::vector<extract::NetWiring>& nets, const std::string& name) {
    auto found = std::find_if(nets.begin(), nets.end(), [&](const auto& net) { return net.net == name; });
    if (found == nets.end())
        throw std::runtime_error("no net " + name);
    return *found;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' in the case");
    return text.replace(at, from.size(), to);
}

std::string param(const netlist::Card& card, const std::string& key) {
    for (const auto& [name, value] : card.params)
        if (name == key)
            return value;
    return "";
}

}

TEST(ExtractResistance, SeriesAndParallel) {
    std::vector<netlist::Card> resistors{resistor("R0", "a", "b", "100"), resistor("R1", "b", "c", "300"),
                                         resistor("R2", "b", "d", "600")};
    EXPECT_NEAR(extract::resistance_between(resistors, {"a"}, {"c"}), 400, 1e-9);
    EXPECT_NEAR(extract::resistance_between(resistors, {"c"}, {"a"}), 400, 1e-9);
    // both ends of the branch joined: 100 + 300 || 600
    EXPECT_NEAR(extract::resistance_between(resistors, {"a"}, {"c", "d"}), 300, 1e-9);
    EXPECT_NEAR(extract::resistance_between(resistors, {"c", "d"}, {"a"}), 300, 1e-9);
    EXPECT_EQ(extract::resistance_between(resistors, {"a", "b"}, {"b"}), 0);
}

TEST(ExtractResistance, FailsWithoutPath) {
    std::vector<netlist::Card> resistors{resistor("R0", "a", "b", "100"), resistor("R1", "c", "d", "100")};
    expect_error([&] { extract::resistance_between(resistors, {"a"}, {"d"}); }, "no resistive path from a to d");
    std::vector<netlist::Card> negative{resistor("R0", "a", "b", "-5")};
    expect_error([&] { extract::resistance_between(negative, {"a"}, {"b"}); }, "not a positive number");
}

TEST(ExtractWiring, NetFigures) {
    auto nets = extract::wiring_of(parse(buffer));
    ASSERT_EQ(nets.size(), 7u);

    // port to both terminals joined: 10 || 40
    const auto& x = net_named(nets, "X");
    EXPECT_TRUE(x.port);
    EXPECT_NEAR(x.resistance, 8, 1e-9);
    EXPECT_EQ(x.resistance_path, "port to every terminal");
    EXPECT_NEAR(x.capacitance, 1.75e-15, 1e-24);
    EXPECT_NEAR(x.diffusion_width, 1.42, 1e-12);

    // coupling counted on both nets
    EXPECT_NEAR(net_named(nets, "A").capacitance, 0.25e-15, 1e-24);
    EXPECT_NEAR(net_named(nets, "A").resistance, 100 + 25, 1e-9);
    EXPECT_NEAR(net_named(nets, "VNB").capacitance, 2.5e-15, 1e-24);

    // internal net: drains t0, t1 to gates t2, t3: 30 + 60 || 60
    const auto& mid = net_named(nets, "mid");
    EXPECT_FALSE(mid.port);
    EXPECT_EQ(mid.resistance_path, "drains and sources to gates");
    EXPECT_NEAR(mid.resistance, 60, 1e-9);
    EXPECT_EQ(mid.terminals.size(), 4u);
}

TEST(ExtractWiring, FailsOnOpenTerminal) {
    auto text = replaced(buffer, "R8 X X.t1 40", "R8 X.n5 X.t1 40");
    expect_error([&] { extract::wiring_of(parse(text)); }, "terminal X.t1 of net X is not reached");
}

TEST(ExtractWiring, FailsOnResistorAcrossNets) {
    auto text = replaced(buffer, "R7 X X.t0 10", "R7 X A.n0 10");
    expect_error([&] { extract::wiring_of(parse(text)); }, "resistor R7 joins nets X and A");
}

TEST(ExtractWiring, FailsOnUnconnectedPort) {
    auto text = replaced(buffer, "VPWR X\n", "VPWR X SPARE\n");
    expect_error([&] { extract::wiring_of(parse(text)); }, "port SPARE is not connected");
}

// X labelled again beyond X.t0, and a VGND label that extresist gave no node
TEST(ExtractWiring, RenamedLabelsFromThePort) {
    auto text = replaced(buffer, "R7 X X.t0 10\n", "R7 X X.t0 10\nR17 X.t0 X.label2 6\n");
    auto labels = extract::label_resistances(parse(text), {{"X", "X.label2"}, {"VGND", "VGND.label2"}});
    ASSERT_EQ(labels.size(), 2u);
    EXPECT_TRUE(labels[0].node);
    EXPECT_NEAR(labels[0].resistance, 16, 1e-9);
    EXPECT_FALSE(labels[1].node);
    EXPECT_EQ(extract::pin_of_label("X.label12"), "X");
    EXPECT_EQ(extract::pin_of_label("X.t0"), "");
    expect_error([&] { extract::label_resistances(parse(text), {{"Q", "Q.label2"}}); }, "Q, which is no port");
}

TEST(ExtractTerminals, EqualToKitAcrossSwappedDrains) {
    auto devices = netlist::device_view(parse(buffer));
    EXPECT_TRUE(extract::compare_terminals(devices, parse(kit_buffer)).empty());
}

TEST(ExtractTerminals, WidthChangeDiffers) {
    auto devices = netlist::device_view(parse(buffer));
    auto kit = replaced(kit_buffer, "X2 X mid# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u",
                        "X2 X mid# VGND VNB sky130_fd_pr__nfet_01v8 w=430000u");
    auto differences = extract::compare_terminals(devices, parse(kit));
    ASSERT_EQ(differences.size(), 4u);
    std::vector<std::string> nets;
    for (const auto& difference : differences)
        nets.push_back(difference.net);
    EXPECT_EQ(nets, (std::vector<std::string>{"VGND", "VNB", "X", "mid"}));
    EXPECT_EQ(differences[2].only_extracted, (std::vector<std::string>{"sky130_fd_pr__nfet_01v8 d w=420n l=150n"}));
    EXPECT_EQ(differences[2].only_kit, (std::vector<std::string>{"sky130_fd_pr__nfet_01v8 d w=430n l=150n"}));
}

TEST(ExtractTerminals, PlainTakesGeometryByNet) {
    auto devices = netlist::device_view(parse(buffer));
    auto plain = extract::plain_with_geometry(parse(kit_buffer), devices);
    EXPECT_EQ(plain.name, "buf_plain");

    // kit X0 has drain VGND, the extraction drain mid: the areas follow the nets
    const auto& first = plain.cards.at(0);
    EXPECT_EQ(param(first, "ad"), "0.2");
    EXPECT_EQ(param(first, "pd"), "2");
    EXPECT_EQ(param(first, "as"), "0.1");
    EXPECT_EQ(param(first, "ps"), "1");

    // kit X1 in the extraction's order
    const auto& second = plain.cards.at(1);
    EXPECT_EQ(param(second, "ad"), "0.3");
    EXPECT_EQ(param(second, "as"), "0.4");
}

TEST(ExtractTerminals, PlainFailsOnMissingDevice) {
    auto devices = netlist::device_view(parse(buffer));
    auto kit = replaced(kit_buffer, "X3 X mid# VPWR", "X3 X A VPWR");
    expect_error([&] { extract::plain_with_geometry(parse(kit), devices); }, "kit device X3");
}

TEST(ExtractCanonical, CapacitorOrderDoesNotMatter) {
    auto shuffled = replaced(buffer, "C0 X VGND 1f\nC1 X.t0 VNB 0.5f\n", "C1 X.t0 VNB 0.5f\nC0 X VGND 1f\n");
    std::ostringstream first, second;
    netlist::write_spice(first, netlist::canonical_order(parse(buffer)), "view");
    netlist::write_spice(second, netlist::canonical_order(parse(shuffled)), "view");
    EXPECT_NE(first.str(), std::string());
    EXPECT_EQ(first.str(), second.str());
}

TEST(ExtractScaling, WorkedCaseOfTheTestStructure) {
    // substrate-effects test structure, section VI: 7.63 mOhm m over 300 um
    EXPECT_NEAR(extract::bulk_impedance(7.63e-3, 300e-6), 25.4, 0.05);
    expect_error([] { extract::bulk_impedance(7.63e-3, 0); }, "width must be positive");
}

TEST(ExtractScaling, LimitJustInsideAndJustPast) {
    // coefficients 100, 100, 100 and the one under test: median 100 while it stays above 100
    auto scale = [](double coefficient) {
        std::vector<extract::Strength> strengths;
        for (int index = 0; index < 3; ++index)
            strengths.push_back({"s" + std::to_string(index), 1, 100, 1e-15});
        strengths.push_back({"test", 1, coefficient, 1e-15});
        return extract::drive_scaling(strengths, 0.25);
    };
    EXPECT_TRUE(scale(124.9).strengths.back().within);
    EXPECT_FALSE(scale(125.1).strengths.back().within);
    EXPECT_NEAR(scale(125.1).strengths.back().resistance_deviation, 0.251, 1e-12);
}

TEST(ExtractScaling, WorstInBothOrders) {
    // high is 60% off in z', mid 50% off in c'
    std::vector<extract::Strength> strengths{{"low", 1, 100, 1e-15}, {"mid", 2, 50, 1e-15},
                                             {"high", 4, 40, 4e-15}, {"other", 8, 12.5, 8e-15}};
    auto forward = extract::drive_scaling(strengths, 0.25);
    EXPECT_EQ(forward.strengths[forward.worst].strength.cell, "high");
    std::reverse(strengths.begin(), strengths.end());
    auto backward = extract::drive_scaling(strengths, 0.25);
    EXPECT_EQ(backward.strengths[backward.worst].strength.cell, "high");
    EXPECT_NEAR(backward.resistance_median, 100, 1e-9);
    EXPECT_NEAR(backward.capacitance_median, 1e-15, 1e-27);
}

TEST(ExtractScaling, FailsOnTooFewOrZero) {
    expect_error([] { extract::drive_scaling({{"one", 1, 1, 1e-15}}, 0.25); }, "two strengths or more");
    expect_error([] { extract::drive_scaling({{"one", 1, 1, 1e-15}, {"two", 0, 1, 1e-15}}, 0.25); },
                 "two: output width");
}

TEST(ExtractHand, TechnologyReader) {
    auto technology = extract::read_technology(cases + "mini.tech");
    EXPECT_DOUBLE_EQ(technology.sheet_resistance.at("metal1"), 0.125);
    EXPECT_DOUBLE_EQ(technology.sheet_resistance.at("locali"), 12.8);
    EXPECT_DOUBLE_EQ(technology.contact_resistance.at("via1"), 4.5);
    EXPECT_DOUBLE_EQ(technology.contact_resistance.at("viali"), 9.3);
    EXPECT_DOUBLE_EQ(technology.area_capacitance.at("metal2"), 17.5e-18);
    // the fringe to locali is not the fringe to substrate
    EXPECT_DOUBLE_EQ(technology.fringe_capacitance.at("metal1"), 40.57e-18);
    EXPECT_EQ(technology.type("m2c"), "via1");
    // poly sits on the active plane and is named through an alias, so the type word must file its capacitance
    ASSERT_EQ(technology.area_capacitance.count("poly"), 1u);
    EXPECT_DOUBLE_EQ(technology.area_capacitance.at(technology.type("p")), 106.13e-18);
    EXPECT_DOUBLE_EQ(technology.area_capacitance.at(technology.type("pc")), 106.13e-18);
}

TEST(ExtractHand, PdkTechnologyFile) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr);
    auto technology = extract::read_technology(std::string(root) + "/sky130A/libs.tech/magic/sky130A.tech");
    EXPECT_DOUBLE_EQ(technology.sheet_resistance.at("metal1"), 0.125);
    EXPECT_DOUBLE_EQ(technology.area_capacitance.at("metal1"), 25.78e-18);
    EXPECT_DOUBLE_EQ(technology.fringe_capacitance.at("metal1"), 40.57e-18);
    EXPECT_DOUBLE_EQ(technology.contact_resistance.at(technology.type("mcon")), 9.3);
    ASSERT_EQ(technology.area_capacitance.count("poly"), 1u);
    EXPECT_DOUBLE_EQ(technology.area_capacitance.at("poly"), 106.13e-18);
}

TEST(ExtractHand, BranchByHand) {
    auto figures = extract::hand_figures(extract::read_geometry(cases + "branch.geometry"),
                                         extract::read_technology(cases + "mini.tech"));
    // 20 / 0.14 squares, two via1 cuts, 100 / 0.14 squares; the side arm 10 / 0.28 squares
    EXPECT_NEAR(figures.resistance.at("far"), 17.857142857 + 2.25 + 89.285714286, 1e-6);
    EXPECT_NEAR(figures.resistance.at("side"), 17.857142857 + 4.464285714, 1e-6);
    EXPECT_NEAR(figures.capacitance, 10.4202196e-15, 1e-22);
}

TEST(ExtractHand, FailsOnBadGeometry) {
    auto technology = extract::read_technology(cases + "mini.tech");
    expect_error([&] { extract::hand_figures(extract::read_geometry(cases + "loop.geometry"), technology); },
                 "do not form a tree");
    expect_error([] { extract::read_geometry(cases + "garbled.geometry"); }, "'ten' is not a number");
    expect_error([] { extract::read_geometry(cases + "no_driver.geometry"); }, "one driver pin");
    expect_error([] { extract::read_geometry(cases + "missing.geometry"); }, "cannot read geometry");
    expect_error([] { extract::read_technology(cases + "nokit.tech"); }, "cannot read technology file");
}

TEST(ExtractHand, SectionsLine) {
    EXPECT_EQ(extract::read_geometry(cases + "chain.geometry").sections, 4);
    EXPECT_EQ(extract::read_geometry(cases + "branch.geometry").sections, 3);
    expect_error([] { extract::read_geometry(cases + "sections_garbled.geometry"); },
                 cases + "sections_garbled.geometry:2: 'four' is not a number");
    expect_error([] { extract::read_geometry(cases + "sections_missing.geometry"); },
                 cases + "sections_missing.geometry gives no sections line");
}

TEST(ExtractHand, PiecesKeepTheWholeWire) {
    auto figures = extract::hand_figures(extract::read_geometry(cases + "chain.geometry"),
                                         extract::read_technology(cases + "mini.tech"));
    // 20 / 0.14 squares; area and fringe of one 20 by 0.14 um strip, no edges at the joints
    EXPECT_NEAR(figures.resistance.at("load"), 17.857142857, 1e-6);
    EXPECT_NEAR(figures.capacitance, (25.78 * 20 * 0.14 + 40.57 * 2 * 20.14) * 1e-18, 1e-24);
}

TEST(ExtractDrawn, SectionsAgainstTheDrawing) {
    auto geometry = extract::read_geometry(cases + "chain.geometry");
    auto technology = extract::read_technology(cases + "mini.tech");
    auto drawn = [&](const std::string& file) {
        auto netlist = netlist::read_spice_file(cases + file);
        return extract::drawn_net(netlist::find_subcircuit(netlist, "chain"), geometry, technology);
    };

    auto exact = drawn("chain.spice");
    EXPECT_EQ(exact.sections, 4u);
    EXPECT_EQ(exact.least_sections, 4u);
    EXPECT_TRUE(extract::enough_sections(exact));

    // the same total in one section fewer
    auto fewer = drawn("chain_fewer.spice");
    EXPECT_EQ(fewer.sections, 3u);
    EXPECT_FALSE(extract::enough_sections(fewer));
    ASSERT_EQ(fewer.loads.size(), 1u);
    EXPECT_NEAR(fewer.loads[0].extracted, exact.loads[0].extracted, 1e-3);
    EXPECT_NEAR(fewer.capacitance, exact.capacitance, 1e-21);
}

TEST(ExtractDrawn, FigureBesideHand) {
    auto subcircuit = parse(".subckt branch drv far side\nR0 drv tap 17.857\nR1 tap far 91.5\nR2 tap side 4.464\n"
                            "C0 tap 0 5f\nC1 far 0 5.4f\n.ends\n");
    auto drawn = extract::drawn_net(subcircuit, extract::read_geometry(cases + "branch.geometry"),
                                    extract::read_technology(cases + "mini.tech"));
    EXPECT_EQ(drawn.driver, "drv");
    EXPECT_NEAR(drawn.capacitance, 10.4e-15, 1e-24);
    ASSERT_EQ(drawn.loads.size(), 2u);
    EXPECT_EQ(drawn.loads[0].pin, "far");
    EXPECT_NEAR(drawn.loads[0].extracted, 109.357, 1e-9);
}

TEST(ExtractDrawn, FailsWithoutPort) {
    auto subcircuit = parse(".subckt branch\nR0 drv tap 17.857\n.ends\n");
    expect_error([&] { extract::drawn_net(subcircuit, extract::read_geometry(cases + "branch.geometry"),
                                          extract::read_technology(cases + "mini.tech")); },
                 "net branch has no port");
}

TEST(ExtractOpenItems, RowWithoutReasonFails) {
    auto path = ::testing::TempDir() + "/pending";
    std::ofstream(path) << "# comment\nflow:layout:net_long\n";
    expect_error([&] { liberty::read_open_items(path); }, ":2: flow:layout:net_long gives no reason");
    expect_error([] { liberty::read_open_items("/nonexistent/pending"); }, "cannot read");
}

TEST(ExtractExt, NodeAndCouplingCapacitance) {
    auto extracted = extract::read_ext_capacitance(cases + "cell.ext");
    EXPECT_EQ(extracted.substrate, "VNB");
    EXPECT_EQ(extracted.nets.size(), 4u);
    EXPECT_NEAR(extracted.nets.at("Y"), 125e-18, 1e-27);
    EXPECT_NEAR(extracted.nets.at("VGND"), 220e-18, 1e-27);
    EXPECT_NEAR(extracted.nets.at("A"), 55e-18, 1e-27);
    EXPECT_NEAR(extracted.nets.at("a_110_47"), 37e-18, 1e-27);
}

TEST(ExtractExt, FailsOnGarbledOrMissing) {
    expect_error([] { extract::read_ext_capacitance(cases + "garbled.ext"); }, "garbled.ext:2: '1OO' is not a number");
    expect_error([] { extract::read_ext_capacitance(cases + "no_scale.ext"); }, "has no scale line");
    expect_error([] { extract::read_ext_capacitance(cases + "nokit.ext"); }, "cannot read extraction");
}

TEST(ExtractExt, LimitJustInsideAndJustPastBothWays) {
    extract::ExtCapacitance extracted{"VNB", {{"Y", 1000e-18}}};
    auto within = [&](double held) {
        return extract::check_against_ext({{"Y", held}, {"VNB", 5e-15}}, extracted, 1e-3).at(0).within;
    };
    EXPECT_TRUE(within(1000.99e-18));
    EXPECT_FALSE(within(1001.01e-18));
    EXPECT_TRUE(within(999.01e-18));
    EXPECT_FALSE(within(998.99e-18));
}

TEST(ExtractExt, NetOnOneSideOnly) {
    extract::ExtCapacitance extracted{"VNB", {{"Y", 1e-15}, {"lost", 1e-16}}};
    auto checks = extract::check_against_ext({{"Y", 1e-15}, {"extra", 2e-16}}, extracted, 1e-3);
    ASSERT_EQ(checks.size(), 3u);
    EXPECT_EQ(checks[0].net, "Y");
    EXPECT_TRUE(checks[0].within);
    EXPECT_EQ(checks[1].net, "extra");
    EXPECT_FALSE(checks[1].within);
    EXPECT_EQ(checks[2].net, "lost");
    EXPECT_FALSE(checks[2].within);
}

TEST(ExtractExt, FurthestInBothOrders) {
    std::vector<extract::CapacitanceCheck> checks{
        {"near", 1.0001e-15, 1e-15, true}, {"far", 1.3e-15, 1e-15, false}, {"under", 0.8e-15, 1e-15, false}};
    EXPECT_EQ(extract::furthest_from_ext(checks).net, "far");
    std::reverse(checks.begin(), checks.end());
    EXPECT_EQ(extract::furthest_from_ext(checks).net, "far");
    checks.push_back({"lost", 1e-18, 0, false});
    EXPECT_EQ(extract::furthest_from_ext(checks).net, "lost");
    expect_error([] { extract::furthest_from_ext({}); }, "no capacitance checks");
}

TEST(ExtractWiring, LargestOnPinsInBothOrders) {
    std::vector<extract::NetWiring> nets(4);
    nets[0].net = "A", nets[0].resistance = 250, nets[0].capacitance = 0.4e-15;
    nets[1].net = "Y", nets[1].resistance = 90, nets[1].capacitance = 0.7e-15;
    nets[2].net = "mid", nets[2].resistance = 900, nets[2].capacitance = 9e-15;
    nets[3].net = "B", nets[3].resistance = 260, nets[3].capacitance = 0.3e-15;
    for (int pass = 0; pass < 2; ++pass) {
        auto extremes = extract::largest_on_pins(nets, {"A", "B", "Y"});
        EXPECT_EQ(extremes.resistance_pin, "B");
        EXPECT_EQ(extremes.resistance, 260);
        EXPECT_EQ(extremes.capacitance_pin, "Y");
        std::reverse(nets.begin(), nets.end());
    }
    expect_error([&] { extract::largest_on_pins(nets, {"Z"}); }, "no net is one of the pins");
}
