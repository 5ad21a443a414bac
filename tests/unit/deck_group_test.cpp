#include "characterise/characterise.hpp"
#include "spice/deck.hpp"

#include "expect_error.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

using namespace threadpi;
using characterise::DeckEdge;

namespace {

using Groups = std::vector<std::vector<std::size_t>>;

// nand2_1 cut down to its four devices, no wiring
const std::string cut_nand =
    ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n"
    "Xlow Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "Xfoot mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "Xleft Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "Xright Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    ".ends\n";

const std::string cut_inverter =
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
    "Xdown VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "Xup VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    ".ends\n";

// ebufn_4 cut down to one device a rail on Z and the two enable devices
const std::string cut_buffer =
    ".subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n"
    "Xup Z A up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "Xdown down A Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "Xtop VPWR TE_B up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "Xbottom down TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

std::string kit_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

struct CellRun {
    TempFolder folder;
    characterise::Inputs inputs;

    CellRun(const std::string& cell, const std::string& netlist) {
        std::string kit = kit_root() + "/sky130A/libs.ref/sky130_fd_sc_hd";
        inputs.cell = cell;
        inputs.kit_liberty = kit + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
        inputs.lef = kit + "/lef/sky130_fd_sc_hd.lef";
        inputs.netlist = folder.file("cell.sp", netlist);
        inputs.deck_template = std::string(THREADPI_SOURCE_DIR) + "/decks/delay.sp";
        inputs.enable_template = std::string(THREADPI_SOURCE_DIR) + "/decks/three_state_enable.sp";
        inputs.disable_template = std::string(THREADPI_SOURCE_DIR) + "/decks/three_state_disable.sp";
        inputs.cache = folder.path("cache");
    }

    std::vector<std::string> pending() {
        auto outcome = characterise::characterise_cell(inputs);
        if (outcome.complete)
            throw std::runtime_error("no deck left to run");
        return outcome.pending;
    }

    std::string deck(const std::string& key) const { return spice::read_text(folder.path("cache/" + key + ".sp")); }
    std::string output_path(const std::string& key) const { return folder.path("cache/" + key + ".out"); }
    void answer(const std::string& key, const std::string& output) { folder.file("cache/" + key + ".out", output); }
};

// nand2_1 at one slew and two loads on both arcs
struct NandRun : CellRun {
    NandRun() : CellRun("sky130_fd_sc_hd__nand2_1", cut_nand) {
        for (const char* related : {"A", "B"})
            inputs.fixed_grid[{related, "Y", "combinational"}] = characterise::Grid{{1e-11}, {5e-16, 1e-15}};
    }

    // the deck of the arc whose title holds fragment
    std::string key_of(const std::string& fragment) {
        for (const auto& key : pending())
            if (deck(key).find(fragment) != std::string::npos)
                return key;
        throw std::runtime_error("no deck titled " + fragment);
    }
};

// the deck without the stamp of its input files, which names every model file
std::string unstamped(const std::string& text) {
    std::istringstream lines(text);
    std::string line, kept;
    while (std::getline(lines, line))
        if (line.rfind("* input ", 0) != 0 && line.rfind("* ngspice ", 0) != 0)
            kept += line + "\n";
    return kept;
}

std::string title(const std::string& deck) {
    return deck.substr(0, deck.find('\n'));
}

std::size_t count(const std::string& text, const std::string& part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1))
        ++found;
    return found;
}

// the output of both edges of nand2_1's A to Y deck, rise first
const std::string both_edges =
    "Circuit: * thread-pi delay and transition\n"
    "edge rise\n"
    "result 1e-11 5e-16 delay=2.1e-11 transition=3.1e-11 charge=1e-15\n"
    "result 1e-11 1e-15 delay=2.2e-11 transition=3.2e-11 charge=1e-15\n"
    "edge fall\n"
    "result 1e-11 5e-16 delay=1.1e-11 transition=1.3e-11 charge=-2e-15\n"
    "result 1e-11 1e-15 delay=1.2e-11 transition=1.4e-11 charge=-2e-15\n";

// the reason the arc of the first left-out entry was left for
std::string reason(const characterise::Outcome& outcome) {
    if (!outcome.complete || outcome.cell.at("left_out").empty())
        throw std::runtime_error("nothing was left out");
    return outcome.cell.at("left_out").at(0).at("arc").get<std::string>() + ": " +
           outcome.cell.at("left_out").at(0).at("reason").get<std::string>();
}

}

TEST(DeckGroup, BothEdgesOfASideStateInOneDeck) {
    NandRun run;
    auto keys = run.pending();
    ASSERT_EQ(keys.size(), 2u);
    auto key = run.key_of("A to Y");
    std::string expected =
        "* thread-pi delay and transition: sky130_fd_sc_hd__nand2_1 A to Y, output rise and fall, side B=1\n"
        ".lib " + kit_root() + "/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".include " + run.inputs.netlist + "\n"
        ".temp 25\n"
        ".option method=gear reltol=1e-4\n"
        "\n"
        "vvgnd vgnd 0 0\n"
        "vvnb vnb 0 0\n"
        "vvpb vpb 0 1.8\n"
        "vvpwr vpwr 0 1.8\n"
        "\n"
        "vside_b b 0 1.8\n"
        "\n"
        "vin a 0 pwl(0 1.8 1 1.8)\n"
        "cload y 0 5e-16\n"
        "xdut a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand2_1\n"
        "\n"
        ".control\n"
        "set num_threads=1\n"
        "echo \"edge rise\"\n"
        "alter @vin[pwl] = [ 0 1.8 2e-11 1.8 2.83333331e-11 0.9 3.66666667e-11 0 1 0 ]\n"
        "let window = 1.2e-08\n"
        "foreach load 5e-16 1e-15\n"
        "  alter cload = $load\n"
        "  tran 5e-14 $&window 0 5e-13\n"
        "  meas tran delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n"
        "  meas tran transition trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n"
        "  meas tran charge integ i(vin) from=0 to=$&window\n"
        "  echo \"result 1e-11 $load delay=$&delay transition=$&transition charge=$&charge\"\n"
        "  let window = 3.66666667e-11 + 3 * (delay + transition)\n"
        "  destroy all\n"
        "end\n"
        "echo \"edge fall\"\n"
        "alter @vin[pwl] = [ 0 0 2e-11 0 2.83333331e-11 0.9 3.66666667e-11 1.8 1 1.8 ]\n"
        "let window = 1.2e-08\n"
        "foreach load 5e-16 1e-15\n"
        "  alter cload = $load\n"
        "  tran 5e-14 $&window 0 5e-13\n"
        "  meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"
        "  meas tran transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n"
        "  meas tran charge integ i(vin) from=0 to=$&window\n"
        "  echo \"result 1e-11 $load delay=$&delay transition=$&transition charge=$&charge\"\n"
        "  let window = 3.66666667e-11 + 3 * (delay + transition)\n"
        "  destroy all\n"
        "end\n"
        "\n"
        "quit\n"
        ".endc\n"
        ".end\n";
    EXPECT_EQ(unstamped(run.deck(key)), expected);
    EXPECT_EQ(title(run.deck(run.key_of("B to Y"))),
              "* thread-pi delay and transition: sky130_fd_sc_hd__nand2_1 B to Y, output rise and fall, side A=1");
}

TEST(DeckGroup, EachBlockStoresItsOwnEdge) {
    NandRun run;
    auto first = run.key_of("A to Y"), second = run.key_of("B to Y");
    run.answer(first, both_edges);
    run.answer(second, both_edges);
    auto outcome = characterise::characterise_cell(run.inputs);
    ASSERT_TRUE(outcome.complete);
    ASSERT_TRUE(outcome.cell.at("left_out").empty()) << outcome.cell.at("left_out").dump();
    EXPECT_EQ(outcome.cell.at("decks"), (std::vector<std::string>{first, second}));

    const auto& tables = outcome.cell.at("arcs").at(0).at("tables");
    EXPECT_EQ(outcome.cell.at("arcs").at(0).at("related_pin"), "A");
    EXPECT_EQ(tables.at("cell_rise").at("values"), (std::vector<std::vector<double>>{{2.1e-11, 2.2e-11}}));
    EXPECT_EQ(tables.at("cell_fall").at("values"), (std::vector<std::vector<double>>{{1.1e-11, 1.2e-11}}));
    EXPECT_EQ(tables.at("rise_transition").at("values"), (std::vector<std::vector<double>>{{3.1e-11, 3.2e-11}}));
    EXPECT_EQ(tables.at("fall_transition").at("values"), (std::vector<std::vector<double>>{{1.3e-11, 1.4e-11}}));

    // the rising output is the falling input
    const auto& pin = outcome.cell.at("pins").at(0);
    EXPECT_EQ(pin.at("name"), "A");
    EXPECT_NEAR(pin.at("fall_capacitance").get<double>(), 1e-15 / 1.8, 1e-27);
    EXPECT_NEAR(pin.at("rise_capacitance").get<double>(), 2e-15 / 1.8, 1e-27);
}

TEST(DeckGroup, MissingMarkerFailsTheWholeDeck) {
    NandRun run;
    auto first = run.key_of("A to Y"), second = run.key_of("B to Y");
    run.answer(first, "edge rise\n"
                      "result 1e-11 5e-16 delay=2.1e-11 transition=3.1e-11 charge=1e-15\n"
                      "result 1e-11 1e-15 delay=2.2e-11 transition=3.2e-11 charge=1e-15\n"
                      "result 1e-11 5e-16 delay=1.1e-11 transition=1.3e-11 charge=-2e-15\n"
                      "result 1e-11 1e-15 delay=1.2e-11 transition=1.4e-11 charge=-2e-15\n");
    run.answer(second, both_edges);
    auto outcome = characterise::characterise_cell(run.inputs);
    EXPECT_EQ(reason(outcome), "A to Y: sky130_fd_sc_hd__nand2_1: A to Y combinational, side B=1: deck " +
                                   run.output_path(first) + ": no marker of output fall");
    ASSERT_EQ(outcome.cell.at("arcs").size(), 1u);
    EXPECT_EQ(outcome.cell.at("arcs").at(0).at("related_pin"), "B");
    EXPECT_EQ(outcome.cell.at("decks"), (std::vector<std::string>{first, second}));
}

// the second block's parse names its own edge and the line as the file numbers it
TEST(DeckGroup, GarbledLineFailsNamingItsEdge) {
    NandRun run;
    auto first = run.key_of("A to Y");
    run.answer(first, "edge rise\n"
                      "result 1e-11 5e-16 delay=2.1e-11 transition=3.1e-11 charge=1e-15\n"
                      "result 1e-11 1e-15 delay=2.2e-11 transition=3.2e-11 charge=1e-15\n"
                      "edge fall\n"
                      "result 1e-11 5e-16 delay=1.1e-11 transition=1.3e-11 charge=-2e-15\n"
                      "result 1e-11 1e-15 delay=1.2e-11x transition=1.4e-11 charge=-2e-15\n");
    run.answer(run.key_of("B to Y"), both_edges);
    EXPECT_EQ(reason(characterise::characterise_cell(run.inputs)),
              "A to Y: sky130_fd_sc_hd__nand2_1: A to Y combinational, output fall, side B=1: ngspice output line 6 "
              "(result 1e-11 1e-15 delay=1.2e-11x transition=1.4e-11 charge=-2e-15): value of delay is not a finite "
              "number: \"1.2e-11x\" (" + run.output_path(first) + ")");
}

// each block must hold its own edge's count, so a line moved across the marker fails
TEST(DeckGroup, ResultLineMovedIntoTheOtherBlockFails) {
    NandRun run;
    auto first = run.key_of("A to Y");
    run.answer(first, "edge rise\n"
                      "result 1e-11 5e-16 delay=2.1e-11 transition=3.1e-11 charge=1e-15\n"
                      "edge fall\n"
                      "result 1e-11 1e-15 delay=2.2e-11 transition=3.2e-11 charge=1e-15\n"
                      "result 1e-11 5e-16 delay=1.1e-11 transition=1.3e-11 charge=-2e-15\n"
                      "result 1e-11 1e-15 delay=1.2e-11 transition=1.4e-11 charge=-2e-15\n");
    run.answer(run.key_of("B to Y"), both_edges);
    EXPECT_EQ(reason(characterise::characterise_cell(run.inputs)),
              "A to Y: sky130_fd_sc_hd__nand2_1: A to Y combinational, output rise, side B=1: ngspice output holds 1 "
              "result lines, 2 expected; the last is line 2 (result 1e-11 5e-16 delay=2.1e-11 transition=3.1e-11 "
              "charge=1e-15) (" + run.output_path(first) + ")");
}

TEST(DeckGroup, FailureBeforeTheFirstMarkerFailsTheDeck) {
    NandRun run;
    auto first = run.key_of("A to Y");
    run.answer(first, "Error: no such model\n" + both_edges);
    run.answer(run.key_of("B to Y"), both_edges);
    EXPECT_EQ(reason(characterise::characterise_cell(run.inputs)),
              "A to Y: sky130_fd_sc_hd__nand2_1: A to Y combinational, side B=1: deck " + run.output_path(first) +
                  " line 1: ngspice failed before the first edge: Error: no such model");
}

TEST(DeckGroup, SplitKeepsTheFileLines) {
    auto blocks = characterise::edge_blocks("head\nedge fall\nresult 1\nedge rise\r\nresult 2\n", {"fall", "rise"},
                                            "d.out");
    ASSERT_EQ(blocks.size(), 2u);
    EXPECT_EQ(blocks[0], "head\nedge fall\nresult 1\n\n\n");
    EXPECT_EQ(blocks[1], "\n\n\nedge rise\r\nresult 2\n");
    EXPECT_EQ(characterise::edge_blocks("edge rise\nresult 1", {"rise"}, "d.out"),
              (std::vector<std::string>{"edge rise\nresult 1\n"}));
}

TEST(DeckGroup, SplitFailsNamingDeckAndEdge) {
    using characterise::edge_blocks;
    std::vector<std::string> words{"rise", "fall"};
    expect_error([&] { edge_blocks("edge rise\nresult 1\n", words, "d.out"); }, "deck d.out: no marker of output fall");
    expect_error([&] { edge_blocks("Circuit: inv\nDone\n", words, "d.out"); }, "deck d.out: no marker of output rise");
    expect_error([&] { edge_blocks("", words, "d.out"); }, "deck d.out: no marker of output rise");
    expect_error([&] { edge_blocks("edge rise\nedge fall\nedge rise\n", words, "d.out"); },
                 "deck d.out line 3: marker of output rise repeated");
    expect_error([&] { edge_blocks("edge rise\nedge fall\nedge fall\n", words, "d.out"); },
                 "deck d.out line 3: marker of output fall repeated");
    expect_error([&] { edge_blocks("x\nedge fall\nedge rise\n", words, "d.out"); },
                 "deck d.out line 2: marker of output fall before that of output rise");
    expect_error([&] { edge_blocks("warning\n result 1e-11 5e-16 delay=1\nedge rise\nedge fall\n", words, "d.out"); },
                 "deck d.out line 2: result line before the marker of output rise");
    expect_error([&] { edge_blocks("edge rise\nedge high\n", words, "d.out"); },
                 "deck d.out line 2: marker \"edge high\" names no output edge of the deck");
    expect_error([&] { edge_blocks("edge rise\nedge fall now\n", words, "d.out"); },
                 "deck d.out line 2: marker \"edge fall now\" names no output edge of the deck");
    expect_error([&] { edge_blocks("edge\n", words, "d.out"); },
                 "deck d.out line 1: marker \"edge\" names no output edge of the deck");
    expect_error([&] { edge_blocks("edge rise\n", {}, "d.out"); }, "deck d.out: no edge to cut the output at");
}

TEST(DeckGroup, EdgesOfOneSideStateShareADeck) {
    std::vector<DeckEdge> edges{{{{"B", true}}, true, true}, {{{"B", true}}, false, true}};
    EXPECT_EQ(characterise::deck_groups("combinational", edges), (Groups{{0, 1}}));
}

TEST(DeckGroup, EdgeWithoutMissingPointsLeavesAOneEdgeDeck) {
    std::vector<DeckEdge> edges{{{{"B", true}}, true, false}, {{{"B", true}}, false, true}};
    EXPECT_EQ(characterise::deck_groups("combinational", edges), (Groups{{1}}));
    edges[0].missing = true;
    edges[1].missing = false;
    EXPECT_EQ(characterise::deck_groups("combinational", edges), (Groups{{0}}));
    edges[0].missing = false;
    EXPECT_EQ(characterise::deck_groups("combinational", edges), Groups{});
}

// sides met in the order of the edges, each deck's edges in that order too
TEST(DeckGroup, SideStatesApartInTheOrderOfTheEdges) {
    std::vector<DeckEdge> edges{{{{"S", false}}, false, true},
                                {{{"S", true}}, true, true},
                                {{{"S", false}}, true, true},
                                {{{"S", true}}, false, true},
                                {{{"S", true}, {"T", false}}, true, true}};
    EXPECT_EQ(characterise::deck_groups("combinational", edges), (Groups{{0, 2}, {1, 3}, {4}}));
}

TEST(DeckGroup, EnableAndDisableEdgesRunAlone) {
    std::vector<DeckEdge> edges{{{{"A", true}}, true, true}, {{{"A", true}}, false, true}};
    EXPECT_EQ(characterise::deck_groups("three_state_enable", edges), (Groups{{0}, {1}}));
    EXPECT_EQ(characterise::deck_groups("three_state_disable", edges), (Groups{{0}, {1}}));
}

TEST(DeckGroup, OneEdgeTwiceInASideStateThrows) {
    std::vector<DeckEdge> edges{{{{"B", true}}, false, true}, {{{"B", true}}, false, true}};
    expect_error([&] { characterise::deck_groups("combinational", edges); },
                 "two edges of output fall with side B=1 in one deck");
}

// A to Z shares one deck, the enable and disable arcs keep one a side state and edge
TEST(DeckGroup, ThreeStateArcsKeepADeckAnEdge) {
    CellRun run("sky130_fd_sc_hd__ebufn_4", cut_buffer);
    run.inputs.fixed_grid[{"A", "Z", "combinational"}] = characterise::Grid{{1e-11}, {5e-16}};
    run.inputs.fixed_grid[{"TE_B", "Z", "three_state_enable"}] = characterise::Grid{{1e-11}, {5e-16}};
    run.inputs.fixed_grid[{"TE_B", "Z", "three_state_disable"}] = characterise::Grid{{1e-11}, {5.7039e-15}};
    std::vector<std::string> titles, markers;
    for (const auto& key : run.pending()) {
        auto deck = run.deck(key);
        titles.push_back(title(deck));
        markers.push_back(std::to_string(count(deck, "echo \"edge ")));
    }
    EXPECT_EQ(titles, (std::vector<std::string>{
                          "* thread-pi delay and transition: sky130_fd_sc_hd__ebufn_4 A to Z, output rise and fall, "
                          "side TE_B=0",
                          "* thread-pi three-state enable: sky130_fd_sc_hd__ebufn_4 TE_B to Z, output fall, side A=0",
                          "* thread-pi three-state enable: sky130_fd_sc_hd__ebufn_4 TE_B to Z, output rise, side A=1",
                          "* thread-pi three-state disable: sky130_fd_sc_hd__ebufn_4 TE_B to Z, output rise, side A=0",
                          "* thread-pi three-state disable: sky130_fd_sc_hd__ebufn_4 TE_B to Z, output fall, side A=1",
                      }));
    EXPECT_EQ(markers, (std::vector<std::string>{"2", "0", "0", "0", "0"}));
}

// the wiring shift's probe runs one edge, which keeps its marker
TEST(DeckGroup, ProbeRunsOneEdgeDeck) {
    NandRun run;
    run.inputs.probe = characterise::Inputs::Probe{"A", "Y", false};
    auto keys = run.pending();
    ASSERT_EQ(keys.size(), 1u);
    auto deck = run.deck(keys.front());
    EXPECT_EQ(title(deck), "* thread-pi delay and transition: sky130_fd_sc_hd__nand2_1 A to Y, output fall, side B=1");
    EXPECT_EQ(count(deck, "echo \"edge "), 1u);
    EXPECT_EQ(count(deck, "\necho \"edge fall\"\nalter @vin[pwl] = [ 0 0 "), 1u);

    run.answer(keys.front(), "edge fall\n"
                             "result 1e-11 5e-16 delay=1.1e-11 transition=1.3e-11 charge=-2e-15\n"
                             "result 1e-11 1e-15 delay=1.2e-11 transition=1.4e-11 charge=-2e-15\n");
    auto outcome = characterise::characterise_cell(run.inputs);
    ASSERT_TRUE(outcome.complete);
    EXPECT_EQ(outcome.cell.at("arcs").at(0).at("tables").at("cell_fall").at("values"),
              (std::vector<std::vector<double>>{{1.1e-11, 1.2e-11}}));
    EXPECT_FALSE(outcome.cell.at("arcs").at(0).at("tables").contains("cell_rise"));
}

namespace {

// answers a delay deck as ngspice would, with figures from a formula of the edge, slew and load;
// the delay bends with the slew, so the grid is refined
std::string simulated(const std::string& deck) {
    std::istringstream lines(deck);
    std::ostringstream output;
    output.precision(12);
    std::string line, edge;
    std::vector<std::string> loads;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "echo" && second.rfind("\"edge", 0) == 0) {
            words >> edge;
            edge.pop_back();
            output << "edge " << edge << "\n";
        } else if (first == "foreach") {
            loads.clear();
            for (std::string load; words >> load;)
                loads.push_back(load);
        } else if (first == "echo" && second == "\"result") {
            std::string slew_text;
            words >> slew_text;
            double slew = std::stod(slew_text);
            bool rising = edge == "rise";
            for (const auto& load_text : loads) {
                double load = std::stod(load_text);
                output << "result " << slew_text << " " << load_text
                       << " delay=" << (rising ? 8e-12 : 6e-12) + 0.4 * slew + 2e9 * slew * slew + 4e3 * load
                       << " transition=" << 1e-11 + 0.2 * slew + 6e3 * load
                       << " charge=" << (rising ? 2e-15 : -2e-15) << "\n";
            }
        }
    }
    return output.str();
}

}

// inv_1 has one side state, so a round runs one deck where it ran one an edge
TEST(DeckGroup, InverterRunsOneDeckARound) {
    CellRun run("sky130_fd_sc_hd__inv_1", cut_inverter);
    std::vector<std::string> ran;
    characterise::Outcome outcome;
    std::vector<std::size_t> per_round;
    for (int round = 0; round < 6; ++round) {
        outcome = characterise::characterise_cell(run.inputs);
        if (outcome.complete)
            break;
        per_round.push_back(outcome.pending.size());
        for (const auto& key : outcome.pending) {
            auto deck = run.deck(key);
            ASSERT_EQ(count(deck, "echo \"edge rise\""), 1u) << title(deck);
            ASSERT_EQ(count(deck, "echo \"edge fall\""), 1u) << title(deck);
            run.answer(key, simulated(deck));
            ran.push_back(key);
        }
    }
    ASSERT_TRUE(outcome.complete);
    EXPECT_EQ(per_round, (std::vector<std::size_t>{1, 1, 1}));
    EXPECT_EQ(outcome.cell.at("decks"), ran);
    ASSERT_TRUE(outcome.cell.at("left_out").empty()) << outcome.cell.at("left_out").dump();
    const auto& grid = outcome.cell.at("grids").at(0);
    EXPECT_EQ(grid.at("refinements"), 2);
    EXPECT_EQ(grid.at("slews"), 14);
    EXPECT_EQ(grid.at("loads"), 25);
}

// the kit's load index of ebufn_4 Z, whose first value holds the kit's own Z capacitance
TEST(PinLoad, IndexStartsAtThePinAndTheSmallestLoad) {
    std::vector<double> kit{5.7039e-15, 6.58256e-15, 9.00533e-15, 2.2494e-13};
    auto moved = characterise::load_index(kit, 9.071e-15);
    ASSERT_EQ(moved.size(), kit.size());
    EXPECT_DOUBLE_EQ(characterise::smallest_load, 0.5e-15);
    EXPECT_NEAR(moved.front(), 9.571e-15, 1e-24);
    for (std::size_t i = 0; i < kit.size(); ++i)
        EXPECT_NEAR(moved[i] - moved.front(), kit[i] - kit.front(), 1e-24) << i;
    EXPECT_EQ(characterise::load_index(kit, 0), kit);
    expect_error([] { characterise::load_index({}, 9e-15); }, "an empty load index");
}

namespace {

// ebufn_4's A to Z, rising, at one slew and the given loads of the whole net
struct BufferLoadRun : CellRun {
    explicit BufferLoadRun(std::vector<double> loads, double pin_capacitance)
        : CellRun("sky130_fd_sc_hd__ebufn_4", cut_buffer) {
        inputs.fixed_grid[{"A", "Z", "combinational"}] = characterise::Grid{{1e-11}, loads, pin_capacitance};
        inputs.probe = characterise::Inputs::Probe{"A", "Z", true};
    }
};

}

// the deck's capacitor is the load less the pin's own capacitance, and each point is
// stored under the load of the index
TEST(PinLoad, DeckCapacitorLeavesOutThePin) {
    BufferLoadRun run({9.571e-15, 2e-14}, 9.071e-15);
    auto keys = run.pending();
    ASSERT_EQ(keys.size(), 1u);
    auto deck = run.deck(keys.front());
    EXPECT_EQ(count(deck, "\ncload z 0 5e-16\n"), 1u) << deck;
    EXPECT_EQ(count(deck, "\nforeach load 5e-16 1.0929e-14\n"), 1u) << deck;

    run.answer(keys.front(), "edge rise\n"
                             "result 1e-11 5e-16 delay=3.1e-11 transition=4.1e-11 charge=1e-15\n"
                             "result 1e-11 1.0929e-14 delay=6.2e-11 transition=9.3e-11 charge=1e-15\n");
    auto outcome = characterise::characterise_cell(run.inputs);
    ASSERT_TRUE(outcome.complete);
    const auto& arc = outcome.cell.at("arcs").at(0);
    EXPECT_EQ(arc.at("pin_capacitance").get<double>(), 9.071e-15);
    EXPECT_EQ(arc.at("tables").at("cell_rise").at("index_2"), (std::vector<double>{9.571e-15, 2e-14}));
    EXPECT_EQ(arc.at("tables").at("cell_rise").at("values"), (std::vector<std::vector<double>>{{3.1e-11, 6.2e-11}}));
}

// a result line keyed by the load of the index rather than the deck's capacitor is not the deck's
TEST(PinLoad, ResultUnderTheIndexLoadFails) {
    BufferLoadRun run({9.571e-15, 2e-14}, 9.071e-15);
    auto keys = run.pending();
    run.answer(keys.front(), "edge rise\n"
                             "result 1e-11 9.571e-15 delay=3.1e-11 transition=4.1e-11 charge=1e-15\n"
                             "result 1e-11 2e-14 delay=6.2e-11 transition=9.3e-11 charge=1e-15\n");
    EXPECT_NE(reason(characterise::characterise_cell(run.inputs)).find("A to Z"), std::string::npos);
}

TEST(PinLoad, LoadMustLieAboveThePin) {
    BufferLoadRun above({9.071e-15 + 1e-20}, 9.071e-15);
    EXPECT_EQ(count(above.deck(above.pending().front()), "\nforeach load 1e-20\n"), 1u);
    BufferLoadRun at({9.071e-15}, 9.071e-15);
    expect_error([&] { at.pending(); }, "load 9.071e-15 of A to Z is not above the pin's own capacitance 9.071e-15");
}

// a three-state output's index needs its capacitance, and no other pin takes one
TEST(PinLoad, ThreeStateOutputNeedsItsCapacitance) {
    CellRun run("sky130_fd_sc_hd__ebufn_4", cut_buffer);
    expect_error([&] { run.pending(); },
                 "sky130_fd_sc_hd__ebufn_4: three-state output Z needs its driver-off capacitance");
    run.inputs.pin_capacitance["A"] = 2e-15;
    expect_error([&] { run.pending(); }, "A is no three-state output, so it takes no capacitance");
    run.inputs.pin_capacitance.clear();
    for (double wrong : {0.0, -1e-15, std::nan("")}) {
        run.inputs.pin_capacitance["Z"] = wrong;
        expect_error([&] { run.pending(); }, "the capacitance of Z is not a positive figure");
    }
    NandRun nand;
    nand.inputs.pin_capacitance["Y"] = 1e-15;
    expect_error([&] { nand.pending(); }, "Y is no three-state output");
}

// a fixed grid brings its own capacitance, and another one given with it fails
TEST(PinLoad, FixedGridKeepsItsOwnCapacitance) {
    BufferLoadRun run({9.571e-15}, 9.071e-15);
    run.inputs.pin_capacitance["Z"] = 9.071e-15;
    EXPECT_EQ(count(run.deck(run.pending().front()), "\ncload z 0 5e-16\n"), 1u);
    run.inputs.pin_capacitance["Z"] = 9.0e-15;
    expect_error([&] { run.pending(); }, "Z is given another capacitance than the fixed grid's");
}
