#include "characterise/characterise.hpp"
#include "liberty/function.hpp"
#include "spice/deck.hpp"

#include "expect_error.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <stdexcept>

using namespace threadpi;

namespace {

// ebufn_4 cut down to a pull-up with its drain on Z's wiring and a pull-down with its source on
// the port, a gate on Z and the wiring between Z's nodes
const std::string cut_buffer =
    ".subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n"
    "Xup Z.t1 A up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "Xdown down A Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "Xgate VGND Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "Xtop VPWR TE_B up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "Xbottom down TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "R0 Z Z.t1 12.5\n"
    "C0 Z TE_B 1e-15\n"
    ".ends\n";

struct DisableRun {
    TempFolder folder;
    characterise::Inputs inputs;

    explicit DisableRun(const std::string& netlist) {
        const char* root = std::getenv("PDK_ROOT");
        if (!root)
            throw std::runtime_error("PDK_ROOT is not set");
        std::string kit = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd";
        inputs.cell = "sky130_fd_sc_hd__ebufn_4";
        inputs.kit_liberty = kit + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
        inputs.lef = kit + "/lef/sky130_fd_sc_hd.lef";
        inputs.netlist = folder.file("cell.sp", netlist);
        inputs.deck_template = std::string(THREADPI_SOURCE_DIR) + "/decks/delay.sp";
        inputs.disable_template = std::string(THREADPI_SOURCE_DIR) + "/decks/three_state_disable.sp";
        inputs.cache = folder.path("cache");
        inputs.fixed_grid[{"TE_B", "Z", "three_state_disable"}] = characterise::Grid{{1e-11}, {5.7039e-15}};
        inputs.probe = characterise::Inputs::Probe{"TE_B", "Z", false, "three_state_disable"};
    }

    // the one deck of the point, written and not yet run
    std::string pending() {
        auto outcome = characterise::characterise_cell(inputs);
        if (outcome.complete || outcome.pending.size() != 1)
            throw std::runtime_error("expected one deck to run");
        return outcome.pending.front();
    }

    // the arc's reason to be left out once the deck's output is there
    std::string failure(const std::string& output) {
        folder.file("cache/" + pending() + ".out", output);
        auto outcome = characterise::characterise_cell(inputs);
        if (!outcome.complete || outcome.cell.at("left_out").empty())
            throw std::runtime_error("the point was not left out");
        return outcome.cell.at("left_out").at(0).at("reason").get<std::string>();
    }
};

bool holds(const std::string& text, const std::string& line) {
    return text.find("\n" + line + "\n") != std::string::npos;
}

}

TEST(DeckTemplate, FillsEveryField) {
    EXPECT_EQ(spice::fill_template("v{a} x {b}", {{"a", "1"}, {"b", "two"}}), "v1 x two");
}

TEST(DeckTemplate, UnknownFieldThrows) {
    EXPECT_THROW(spice::fill_template("v{a} {c}", {{"a", "1"}}), std::runtime_error);
}

TEST(DeckTemplate, UnusedFieldThrows) {
    EXPECT_THROW(spice::fill_template("v{a}", {{"a", "1"}, {"b", "2"}}), std::runtime_error);
}

TEST(DeckTemplate, UnclosedFieldThrows) {
    EXPECT_THROW(spice::fill_template("v{a", {{"a", "1"}}), std::runtime_error);
}

// kit ramp: 0, 0.5 and 1 of the swing at 0, 0.4167 and 0.8333 ns for 0.5 ns
TEST(DeckEdge, RisingRampSpansSlewBetweenThresholds) {
    auto points = spice::edge_points({0, 0.4166667e-9, 0.8333333e-9}, {0, 0.5, 1}, 0.2, 0.8, 100e-12, 20e-12, 0, 1.8, true);
    ASSERT_EQ(points.size(), 3u);
    EXPECT_DOUBLE_EQ(points[0].first, 20e-12);
    EXPECT_NEAR(points[2].first - points[0].first, 100e-12 / 0.6, 1e-16);
    EXPECT_DOUBLE_EQ(points[0].second, 0);
    EXPECT_DOUBLE_EQ(points[2].second, 1.8);
}

TEST(DeckEdge, FallingRampStartsHigh) {
    auto points = spice::edge_points({0, 0.5, 1}, {0, 0.5, 1}, 0.2, 0.8, 60e-12, 0, 0, 1.8, false);
    EXPECT_DOUBLE_EQ(points.front().second, 1.8);
    EXPECT_DOUBLE_EQ(points.back().second, 0);
    EXPECT_NEAR(points.back().first, 100e-12, 1e-18);
}

// unequal thresholds tell a swapped edge: falling uses 1 - upper to 1 - lower
TEST(DeckEdge, FallingUsesMirroredThresholds) {
    auto points = spice::edge_points({0, 1}, {0, 1}, 0.1, 0.7, 60e-12, 0, 0, 1.0, false);
    EXPECT_NEAR(points.back().first, 100e-12, 1e-18);
    auto rising = spice::edge_points({0, 1}, {0, 1}, 0.1, 0.7, 60e-12, 0, 0, 1.0, true);
    EXPECT_NEAR(rising.back().first, 100e-12, 1e-18);
    auto shaped = spice::edge_points({0, 1, 3}, {0, 0.5, 1}, 0.1, 0.7, 100e-12, 0, 0, 1, true);
    auto shaped_fall = spice::edge_points({0, 1, 3}, {0, 0.5, 1}, 0.1, 0.7, 100e-12, 0, 0, 1, false);
    EXPECT_NE(shaped.back().first, shaped_fall.back().first);
}

TEST(DeckEdge, GarbledShapeThrows) {
    EXPECT_THROW(spice::edge_points({0, 1}, {0, 0.5, 1}, 0.2, 0.8, 1e-11, 0, 0, 1.8, true), std::runtime_error);
    EXPECT_THROW(spice::edge_points({0, 0}, {0, 1}, 0.2, 0.8, 1e-11, 0, 0, 1.8, true), std::runtime_error);
    EXPECT_THROW(spice::edge_points({0, 1}, {0, 1}, 0.2, 0.8, 0, 0, 0, 1.8, true), std::runtime_error);
}

TEST(DeckNumber, NotFiniteThrows) {
    EXPECT_THROW(spice::number(0.0 / 0.0), std::runtime_error);
    EXPECT_EQ(spice::number(5e-16), "5e-16");
}

TEST(LibertyFunction, Evaluates) {
    EXPECT_TRUE(liberty::evaluate("(A)", {{"A", true}}));
    EXPECT_FALSE(liberty::evaluate("(!A)", {{"A", true}}));
    EXPECT_TRUE(liberty::evaluate("(!A1_N&!A2_N) | (B1&B2)", {{"A1_N", true}, {"A2_N", false}, {"B1", true}, {"B2", true}}));
    EXPECT_FALSE(liberty::evaluate("A B'", {{"A", true}, {"B", true}}));
    EXPECT_TRUE(liberty::evaluate("A^B", {{"A", true}, {"B", false}}));
    EXPECT_FALSE(liberty::evaluate("A+B", {{"A", false}, {"B", false}}));
}

TEST(LibertyFunction, ListsInputs) {
    auto names = liberty::function_inputs("(!A1_N&!A2_N) | (B1&B2)");
    EXPECT_EQ(names, (std::vector<std::string>{"A1_N", "A2_N", "B1", "B2"}));
}

TEST(LibertyFunction, GarbledThrows) {
    EXPECT_THROW(liberty::evaluate("(A", {{"A", true}}), std::runtime_error);
    EXPECT_THROW(liberty::evaluate("A &", {{"A", true}}), std::runtime_error);
    EXPECT_THROW(liberty::evaluate("A", {}), std::runtime_error);
    EXPECT_THROW(liberty::evaluate("A # B", {{"A", true}, {"B", true}}), std::runtime_error);
}

// the devices' channel currents saved before the run and summed into the output, each signed by
// its far terminal, and every disable measurement on that sum
TEST(DisableDeck, TimesTheSummedChannelCurrent) {
    DisableRun run(cut_buffer);
    auto key = run.pending();
    auto text = spice::read_text(run.folder.path("cache/" + key + ".sp"));
    EXPECT_TRUE(holds(text, "save all @m.xdut.xup.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xdown.msky130_fd_pr__nfet_01v8[id]"))
        << text;
    EXPECT_TRUE(holds(text, "let drive = ((v(xdut.up) gt v(xdut.z.t1)) - (v(xdut.up) lt v(xdut.z.t1))) * "
                            "@m.xdut.xup.msky130_fd_pr__pfet_01v8_hvt[id] + ((v(xdut.down) gt v(z)) - "
                            "(v(xdut.down) lt v(z))) * @m.xdut.xdown.msky130_fd_pr__nfet_01v8[id]"))
        << text;
    EXPECT_TRUE(holds(text, "meas tran current find drive at=2e-11")) << text;
    EXPECT_TRUE(holds(text, "let target = 0.1 * current")) << text;
    EXPECT_TRUE(holds(text, "meas tran delay trig v(te_b) val=0.9 rise=1 targ drive val=$&target cross=last")) << text;
    EXPECT_TRUE(holds(text, "meas tran tail find drive at=1.03616667e-09")) << text;
    EXPECT_TRUE(holds(text, "vhold z 0 1.62")) << text;
    EXPECT_EQ(text.find("i(vhold)"), std::string::npos) << text;
    EXPECT_EQ(text.find("alterparam"), std::string::npos) << text;
    EXPECT_EQ(text.find("\nreset"), std::string::npos) << text;
}

TEST(DisableDeck, PinWithoutADeviceFailsNamingCellAndPin) {
    DisableRun run(".subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n"
                   "Xgate VGND Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                   "C0 Z TE_B 1e-15\n"
                   ".ends\n");
    expect_error([&] { run.pending(); }, "sky130_fd_sc_hd__ebufn_4: no device has its drain or source on pin Z");
}

// ngspice leaves out a vector that names no device, and the sum of it fails the point
TEST(DisableDeck, MissingDeviceCurrentFailsThePoint) {
    DisableRun run(cut_buffer);
    auto reason = run.failure(
        "point 1e-11 5.7039e-15\n"
        "Warning from checkvalid: vector @m.xdut.xup.msky130_fd_pr__pfet_01v8_hvt[id] is not available or has zero length.\n"
        "Error: RHS \"((v(xdut.up) gt v(xdut.z.t1)) ...\" invalid\n"
        "result 1e-11 5.7039e-15 delay=2.6e-11 current=7.5e-05 tail=1e-09 charge=-1.2e-14\n");
    EXPECT_NE(reason.find("TE_B to Z three_state_disable, output fall, side A=1, at slew and load 1e-11 5.7039e-15: "
                          "ngspice output line 3 shows a failure: Error: RHS"),
              std::string::npos)
        << reason;
}

TEST(DisableDeck, GarbledDeviceCurrentFailsThePoint) {
    DisableRun garbled(cut_buffer);
    auto reason = garbled.failure("point 1e-11 5.7039e-15\n"
                                  "result 1e-11 5.7039e-15 delay=2.6e-11 current=7.5e-05x tail=1e-09 charge=-1.2e-14\n");
    EXPECT_NE(reason.find("value of current is not a finite number: \"7.5e-05x\""), std::string::npos) << reason;

    DisableRun absent(cut_buffer);
    reason = absent.failure("point 1e-11 5.7039e-15\n"
                            "result 1e-11 5.7039e-15 delay=2.6e-11 tail=1e-09 charge=-1.2e-14\n");
    EXPECT_NE(reason.find("name current is missing"), std::string::npos) << reason;

    // a sum that flows out of an output driven high is a device signed the wrong way
    DisableRun reversed(cut_buffer);
    reason = reversed.failure("point 1e-11 5.7039e-15\n"
                              "result 1e-11 5.7039e-15 delay=2.6e-11 current=-7.5e-05 tail=1e-09 charge=-1.2e-14\n");
    EXPECT_NE(reason.find("the output devices carry -7.50e-05 A into the output before the edge, against its high rail"),
              std::string::npos)
        << reason;
}
