#include "extract/ext_file.hpp"
#include "extract/wiring.hpp"
#include "netlist/spice_netlist.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <filesystem>
#include <map>
#include <string>

namespace fs = std::filesystem;
using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

std::string extract_and_prepare(const std::string& cell, const std::string& folder) {
    auto kit = pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd";
    auto extracted = run("cd " + folder + " && CELL=" + cell + " MAG=" + kit + "/mag/" + cell + ".mag OUT=" + folder +
                         "/out.spice magic -dnull -noconsole -rcfile " + pdk() +
                         "/sky130A/libs.tech/magic/sky130A.magicrc " + source + "/tcl/extract.tcl");
    if (extracted.status != 0)
        throw std::runtime_error("magic failed: " + extracted.output);
    auto prepared = run(tool + " prepare --cell " + cell + " --extracted " + folder + "/out.spice --kit " + kit +
                        "/spice/sky130_fd_sc_hd.spice --capacitance " + folder + "/capacitance.sp --rc " + folder +
                        "/rc.sp --devices " + folder + "/devices.sp");
    if (prepared.status != 0)
        throw std::runtime_error("prepare failed: " + prepared.output);
    return spice::read_text(folder + "/rc.sp");
}

}

// magic orders coupling capacitors differently on each run
TEST(ExtractFlow, TwoExtractionsGiveEqualViews) {
    auto first = extract_and_prepare("sky130_fd_sc_hd__clkbuf_8", scratch("extract_flow_first"));
    auto second = extract_and_prepare("sky130_fd_sc_hd__clkbuf_8", scratch("extract_flow_second"));
    EXPECT_GT(first.size(), 1000u);
    EXPECT_EQ(first, second);
}

TEST(ExtractFlow, MissingLayoutFails) {
    auto outcome = run("make -C " + source + " --no-print-directory build/extract/sky130_fd_sc_hd__nokit_1.spice");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("sky130_fd_sc_hd__nokit_1: no layout"), std::string::npos) << outcome.output;
}

TEST(ExtractFlow, MissingMagicFails) {
    auto outcome = run("env PATH=/usr/bin:/bin make -C " + source +
                       " --no-print-directory build/extract/sky130_fd_sc_hd__nokit_2.spice");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("sky130_fd_sc_hd__nokit_2: magic is not on PATH"), std::string::npos)
        << outcome.output;
}

TEST(ExtractFlow, MissingNgspiceFails) {
    auto folder = scratch("extract_flow_ngspice");
    auto cell = std::string("sky130_fd_sc_hd__inv_1");
    auto kit = pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd";
    auto outcome = run("env PATH=/usr/bin:/bin " + tool + " check --cell " + cell + " --netlist " + source +
                       "/build/netlist/" + cell + ".rc.sp --library-view " + source + "/build/netlist/" + cell +
                       ".sp --devices " + source + "/build/netlist/" + cell +
                       ".lvs.sp --ext " + source + "/build/extract/" + cell + ".ext --kit " + kit + "/spice/sky130_fd_sc_hd.spice --kit-liberty " + kit +
                       "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --capacitance-template " + source +
                       "/decks/pin_capacitance.sp --resistance-template " + source +
                       "/decks/net_resistance.sp --probe-views " + folder + "/probe.sp --cache " + folder +
                       "/cache --decks " + folder + "/decks --output " + folder + "/check.json");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(cell + ": ngspice -v failed"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/check.json"));
}

TEST(ExtractFlow, GarbledNetlistFails) {
    auto folder = scratch("extract_flow_garbled");
    auto kit = pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd";
    auto input = source + "/tests/cases/extract/garbled.spice";
    auto outcome = run(tool + " prepare --cell sky130_fd_sc_hd__inv_1 --extracted " + input + " --kit " + kit +
                       "/spice/sky130_fd_sc_hd.spice --capacitance " + folder + "/capacitance.sp --rc " + folder +
                       "/rc.sp --devices " + folder + "/devices.sp");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(input), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("has no .ends"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/rc.sp"));
}

// a wire of four sections as drawn, and the same wire and total in three
TEST(ExtractFlow, CheckNetCountsSections) {
    auto folder = scratch("extract_flow_sections");
    auto cases = source + "/tests/cases/extract/";
    auto check = [&](const std::string& netlist) {
        auto output = folder + "/" + netlist + ".json";
        auto outcome = run(tool + " check-net --net chain --netlist " + cases + netlist + ".spice --ext " + cases +
                           "chain.ext --geometry " + cases + "chain.geometry --technology " + cases +
                           "mini.tech --output " + output);
        EXPECT_EQ(outcome.status, 0) << outcome.output;
        return json::parse(spice::read_text(output));
    };

    auto exact = check("chain");
    EXPECT_EQ(exact.at("sections"), 4);
    EXPECT_EQ(exact.at("sections_least"), 4);
    EXPECT_TRUE(exact.at("within").get<bool>());

    auto fewer = check("chain_fewer");
    EXPECT_EQ(fewer.at("sections"), 3);
    EXPECT_EQ(fewer.at("sections_least"), 4);
    EXPECT_TRUE(fewer.at("capacitance").at("within").get<bool>());
    EXPECT_TRUE(fewer.at("loads").at(0).at("within").get<bool>());
    EXPECT_FALSE(fewer.at("within").get<bool>());
}

// the drawn nets as make check left them; sections and driver-to-load R are
// counted again on the written netlist
TEST(ExtractFlow, DrawnNetsHoldTheirSections) {
    struct Expected {
        std::string net;
        std::size_t sections;
        std::map<std::string, double> hand_ohm;
        double hand_ff;
    };
    const std::vector<Expected> nets{
        {"net_short", 4, {{"load", 17.857}}, 1.706},
        {"net_branch", 14, {{"load_trunk", 187.879}, {"load_branch", 98.593}}, 22.131},
        {"net_long", 30, {{"load", 1374.182}}, 127.313},
    };
    for (const auto& expected : nets) {
        SCOPED_TRACE(expected.net);
        auto path = source + "/build/check/" + expected.net + ".json";
        ASSERT_TRUE(fs::exists(path)) << path << " is missing; make check writes it";
        auto result = json::parse(spice::read_text(path));

        auto netlist = netlist::read_spice_file(source + "/build/extract/" + expected.net + ".spice");
        std::vector<netlist::Card> resistors;
        for (const auto& card : netlist::find_subcircuit(netlist, expected.net).cards)
            if (card.kind == 'r')
                resistors.push_back(card);
        EXPECT_EQ(result.at("sections").get<std::size_t>(), resistors.size());
        EXPECT_EQ(result.at("sections_least").get<std::size_t>(), expected.sections);
        EXPECT_GE(resistors.size(), expected.sections);

        const auto& loads = result.at("loads");
        ASSERT_EQ(loads.size(), expected.hand_ohm.size());
        for (const auto& load : loads) {
            auto pin = load.at("pin").get<std::string>();
            double hand = load.at("hand_ohm");
            double extracted = extract::resistance_between(resistors, {result.at("driver").get<std::string>()}, {pin});
            EXPECT_NEAR(hand, expected.hand_ohm.at(pin), 1e-3) << pin;
            EXPECT_NEAR(load.at("extracted_ohm").get<double>(), extracted, 1e-6 * hand) << pin;
            EXPECT_LE(std::abs(extracted / hand - 1), 0.05) << pin << ": " << extracted << " Ohm";
        }

        double hand = result.at("capacitance").at("hand_ff");
        EXPECT_NEAR(hand, expected.hand_ff, 1e-3);
        EXPECT_LE(std::abs(result.at("capacitance").at("extracted_ff").get<double>() / hand - 1), 0.05);
        EXPECT_TRUE(result.at("within").get<bool>());
    }
}

// a wire with a label of its pin at each end, and a second label of VNB that magic would name the
// substrate after. 19.86 um of 0.14 um met1 at 0.125 Ohm a square lie between the two P labels' corners
TEST(ExtractFlow, PinLabelsKeepTheirResistor) {
    auto folder = scratch("extract_flow_labels");
    auto outcome = run("cd " + folder + " && CELL=label_pair MAG=" + source + "/tests/cases/extract/label_pair.mag OUT=" +
                       folder + "/out.spice magic -dnull -noconsole -rcfile " + pdk() +
                       "/sky130A/libs.tech/magic/sky130A.magicrc " + source + "/tcl/extract.tcl");
    ASSERT_EQ(outcome.status, 0) << outcome.output;

    auto cell = netlist::find_subcircuit(netlist::read_spice_file(folder + "/out.spice"), "label_pair");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"P", "VNB"}));
    std::vector<netlist::Card> resistors;
    for (const auto& card : cell.cards)
        if (card.kind == 'r' && netlist::net_of(card.nodes.at(0), cell.ports) == "P")
            resistors.push_back(card);
    ASSERT_FALSE(resistors.empty());
    EXPECT_NEAR(extract::resistance_between(resistors, {"P"}, {"P.label2"}), 19.86 / 0.14 * 0.125, 0.01 * 17.73);

    auto ext = spice::read_text(folder + "/out.ext");
    EXPECT_NE(ext.find("\nsubstrate \"VNB\" 0 0 0 0 pw "), std::string::npos) << ext;
    auto labels = extract::read_renamed_labels(folder + "/out.ext");
    ASSERT_EQ(labels.size(), 2u);
    EXPECT_EQ(labels[0].pin + " " + labels[0].label, "P P.label2");
    EXPECT_EQ(labels[1].pin + " " + labels[1].label, "VNB VNB.label2");
}
