#include "expect_error.hpp"
#include "liberty/table.hpp"
#include "reduce/ceff_step.hpp"
#include "reduce/response.hpp"
#include "spice/deck.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

namespace fs = std::filesystem;
using namespace threadpi;
using namespace threadpi::reduce;
using nlohmann::json;

namespace {

constexpr double fF = 1e-15, ps = 1e-12;
const Levels twenty_eighty{0.2, 0.5, 0.8};
const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/";

// delay d0 + m load + a slew, transition s0 + k load + b slew, with every corner apart
DriverTables linear_tables(double derate) {
    DriverTables tables;
    tables.derate = derate;
    std::vector<double> slews{10 * ps, 100 * ps, 400 * ps}, loads{1 * fF, 10 * fF, 50 * fF, 200 * fF};
    for (auto* table : {&tables.delay, &tables.transition}) {
        table->index_1 = slews;
        table->index_2 = loads;
        table->values.assign(slews.size(), std::vector<double>(loads.size()));
    }
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j) {
            tables.delay.values[i][j] = 20 * ps + 3000 * loads[j] + 0.3 * slews[i];
            tables.transition.values[i][j] = 15 * ps + 2.5 * 2000 * std::log(4.0) / derate * loads[j] + 0.1 * slews[i];
        }
    return tables;
}

std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// a 1 kOhm net of 20 and 100 fF, written by a reduce step that proved it at no point
CeffInputs pair_inputs(const TempFolder& folder, const std::string& loads, const std::string& pending) {
    CeffInputs inputs;
    inputs.net = "pair";
    inputs.netlist = folder.file("pair.spice", ".subckt pair a b\nC1 a 0 20f\nR1 a b 1k\nC2 b 0 100f\n.ends\n");
    inputs.check = folder.file("check.json", R"({"net": "pair", "driver": "a", "capacitance": {"extracted_ff": 120}})");
    inputs.reduction = folder.file("reduction.json", R"({"net": "pair", "written": true,
        "proof": {"points": [], "figures": []}})");
    inputs.liberty = cases + "liberty/cell_tables.lib";
    inputs.kit_liberty = kit_liberty();
    inputs.loads = folder.file("loads.txt", loads);
    inputs.drivers = {{"sky130_fd_sc_hd__nokit_1", folder.file("view.sp", "")}};
    inputs.lumped_template = inputs.charge_template = folder.file("template.sp", "");
    inputs.cache = folder.path("cache");
    inputs.decks = folder.path("decks");
    inputs.pending = folder.file("pending", pending);
    inputs.output = folder.path("pair.json");
    return inputs;
}

const std::string absent_driver = "flow:ceff:pair:sky130_fd_sc_hd__nokit_1  not in the written library\n";

}

TEST(CeffLoads, ReadsNetPinCellAndCellPin) {
    auto pins = parse_load_pins("# net pin cell cell_pin\nnet_long load cell_a A1_N  # a comment\n\n"
                                "net_branch load_trunk cell_b A\n",
                                "loads.txt");
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_EQ(pins[0].net, "net_long");
    EXPECT_EQ(pins[0].pin, "load");
    EXPECT_EQ(pins[0].cell, "cell_a");
    EXPECT_EQ(pins[0].cell_pin, "A1_N");
    EXPECT_EQ(pins[1].pin, "load_trunk");
}

TEST(CeffLoads, GarbledListsFail) {
    expect_error([] { parse_load_pins("net_long load cell_a\n", "loads.txt"); }, "loads.txt:1: expected net, pin");
    expect_error([] { parse_load_pins("net_long load cell_a A extra\n", "loads.txt"); }, "found 5 words");
    expect_error([] { parse_load_pins("net_long load a A\nnet_long load b B\n", "loads.txt"); },
                 "loads.txt:2: net_long load is loaded twice");
    expect_error([] { parse_load_pins("# only a comment\n", "loads.txt"); }, "loads.txt: no load pins");
    expect_error([] { read_load_pins("/nonexistent/loads.txt"); }, "/nonexistent/loads.txt");
}

// rd from the transition's slope: 2000 Ohm by construction, whatever the derate
TEST(CeffTables, FitOffTheGridInBothAxes) {
    for (double derate : {1.0, 0.5}) {
        auto tables = linear_tables(derate);
        const double slew = 250 * ps, load = 120 * fF;   // last interval of both axes
        auto fit = fit_from_tables(tables, slew, load, twenty_eighty, "net_long cell rise point 0");
        EXPECT_NEAR(fit.ramp.rd, 2.5 * 2000, 1e-6) << derate;
        double delay = 20 * ps + 3000 * load + 0.3 * slew;
        double span = (15 * ps + 2.5 * 2000 * std::log(4.0) / derate * load + 0.1 * slew) * derate;
        EXPECT_NEAR(fit.table.mid, delay, 1e-6 * ps);
        EXPECT_NEAR(fit.table.high - fit.table.low, span, 1e-6 * ps);
        EXPECT_NEAR(fit.model.mid, delay, 1e-6 * ps);
        EXPECT_EQ(fit.load, load);
    }
}

// both intervals either side of a grid value give the same slope here, so a
// fit on the grid value equals the limit from either side
TEST(CeffTables, FitOnAGridValue) {
    auto tables = linear_tables(1);
    auto on = fit_from_tables(tables, 100 * ps, 50 * fF, twenty_eighty, "on");
    auto beside = fit_from_tables(tables, 100 * ps, 50 * fF * (1 + 1e-9), twenty_eighty, "beside");
    EXPECT_NEAR(on.ramp.rd, beside.ramp.rd, 1e-6);
    EXPECT_NEAR(on.ramp.dt, beside.ramp.dt, 1e-3 * ps);
}

// across a grid value where the slope halves, rd follows each
// interval's slope outside 0.1% of it and their mean on it, with no jump between
TEST(CeffTables, SlopeAcrossAGridValueOfTwoSlopes) {
    auto tables = linear_tables(1);
    const double upper = 0.5 * 2.5 * 2000 * std::log(4.0);
    for (std::size_t i = 0; i < tables.transition.index_1.size(); ++i) {
        auto& row = tables.transition.values[i];
        row[3] = row[2] + upper * (200 * fF - 50 * fF);
    }
    auto rd_at = [&](double load) { return fit_from_tables(tables, 100 * ps, load, twenty_eighty, "grid").ramp.rd; };
    EXPECT_NEAR(rd_at(50 * fF * 0.998), 5000, 1e-6);
    EXPECT_NEAR(rd_at(50 * fF * 1.002), 2500, 1e-6);
    EXPECT_NEAR(rd_at(50 * fF), 3750, 1e-6);
    // three quarters of the window below the grid value
    EXPECT_NEAR(rd_at(50 * fF * 0.9995), 4375, 1);
}

TEST(CeffCalculate, FiguresOfEachPinAndKind) {
    auto tables = linear_tables(0.5);
    Pi pi{20 * fF, 800, 100 * fF};
    Poles one;
    one.b1 = 90 * ps;
    one.time_constants = {90 * ps};
    std::map<std::pair<std::string, std::string>, double> full{
        {{"drv", "near_delay"}, 200 * ps}, {{"drv", "near_slew"}, 300 * ps},
        {{"load", "far_delay"}, 290 * ps}, {{"load", "far_slew"}, 380 * ps}};
    auto calculated = calculate("net_long", "cell_a", "drv", true, 60 * ps, 30 * fF, pi, {{"load", one}}, full, tables,
                                twenty_eighty, "net_long cell_a rise point 0");
    ASSERT_EQ(calculated.figures.size(), 4u);
    std::map<std::pair<std::string, std::string>, Compared> by;
    for (const auto& figure : calculated.figures)
        by[{figure.pin, figure.kind}] = figure;
    for (const auto& [key, value] : full)
        EXPECT_EQ(by.at(key).full, value) << key.first << " " << key.second;

    // near end from the fitted driver into the pi, slew divided by the derate
    PiDrive drive(calculated.solve.fit.ramp, pi);
    EXPECT_NEAR(by.at({"drv", "near_delay"}).reduced, drive.near_crossing(0.5), 1e-3 * ps);
    EXPECT_NEAR(by.at({"drv", "near_slew"}).reduced, (drive.near_crossing(0.8) - drive.near_crossing(0.2)) / 0.5,
                2e-3 * ps);
    EXPECT_GT(by.at({"load", "far_delay"}).reduced, by.at({"drv", "near_delay"}).reduced);

    // far end through the load's pole, its slew divided by the derate too
    auto far = filtered(drive.near_waveform(20000), one);
    EXPECT_NEAR(by.at({"load", "far_delay"}).reduced, crossing(far, 0.5, true), 1e-3 * ps);
    EXPECT_NEAR(by.at({"load", "far_slew"}).reduced,
                (crossing(far, 0.8, true) - crossing(far, 0.2, true)) / 0.5, 2e-3 * ps);
    EXPECT_GT(by.at({"load", "far_slew"}).reduced, by.at({"drv", "near_slew"}).reduced);
    EXPECT_EQ(by.at({"drv", "near_delay"}).edge, "rise");

    // the single-ceff figures are the tables at ceff
    ASSERT_EQ(calculated.single.size(), 2u);
    EXPECT_NEAR(calculated.single[0].reduced, liberty::bilinear(tables.delay, 60 * ps, calculated.solve.ceff), 1e-18);
    EXPECT_NEAR(calculated.single[1].reduced, liberty::bilinear(tables.transition, 60 * ps, calculated.solve.ceff),
                1e-18);
    EXPECT_EQ(calculated.single[1].full, 300 * ps);

    full.erase({"load", "far_slew"});
    expect_error([&] { calculate("net_long", "cell_a", "drv", true, 60 * ps, 30 * fF, pi, {{"load", one}}, full, tables,
                                 twenty_eighty, "net_long cell_a rise point 0"); },
                 "net_long cell_a rise point 0: the reduce step gives no ngspice far_slew at load");

    // the near end is the net's driver pin, not whatever pin the figures name
    full = {{{"drv", "near_delay"}, 200 * ps}, {{"drv", "near_slew"}, 300 * ps},
            {{"load", "far_delay"}, 290 * ps}, {{"load", "far_slew"}, 380 * ps}};
    expect_error([&] { calculate("net_long", "cell_a", "load", true, 60 * ps, 30 * fF, pi, {{"load", one}}, full, tables,
                                 twenty_eighty, "net_long cell_a rise point 0"); },
                 "the reduce step gives no ngspice near_delay at load");
}

TEST(CeffListing, OpenItemsAndTheListAgree) {
    std::vector<std::pair<std::string, std::string>> open{{"load_pins", "cell_b not written"}};
    std::vector<liberty::OpenItem> listed{{"flow:ceff:net_long:load_pins", "cell_b not written"},
                                          {"flow:ceff:net_short:cell_a", "misses"}};
    judge_ceff_listing("net_long", open, listed);
    expect_error([&] { judge_ceff_listing("net_long", open, {}); },
                 "no row flow:ceff:net_long:load_pins: cell_b not written");
    expect_error([&] { judge_ceff_listing("net_short", {}, listed); },
                 "flow:ceff:net_short:cell_a holds, so signoff/pending must drop its row");
}

TEST(CeffListing, RowsOfOneCellSetCountForItAlone) {
    std::vector<std::pair<std::string, std::string>> open{{"cell_a", "cell_a left out of the full library"}};
    std::vector<liberty::OpenItem> listed{{"flow-full:ceff:net_long:cell_a", "left out"}};
    judge_ceff_listing("net_long", open, listed, "full");
    expect_error([&] { judge_ceff_listing("net_long", open, listed, "ci"); },
                 "no row flow:ceff:net_long:cell_a: cell_a left out of the full library");
    expect_error([&] { judge_ceff_listing("net_long", {}, listed, "full"); },
                 "flow-full:ceff:net_long:cell_a holds, so signoff/pending must drop its row");
    judge_ceff_listing("net_long", {}, listed, "ci");
    listed.push_back({"flow:ceff:net_long:cell_a", "misses"});
    expect_error([&] { judge_ceff_listing("net_long", open, listed, "full"); }, "lists an item that another row lists");
}

// the load cell is written, the driver is not: the pi with load pins carries
// A's 2.1 fF, and the driver's figures are open
TEST(CeffStep, DriverAbsentFromTheWrittenLibrary) {
    TempFolder folder;
    auto inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", "");
    expect_error([&] { ceff_net(inputs); }, "no row flow:ceff:pair:sky130_fd_sc_hd__nokit_1");

    inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", absent_driver);
    EXPECT_TRUE(ceff_net(inputs));
    auto result = spice::read_json(inputs.output);
    const auto& pi = result.at("load_pins").at("pi");
    EXPECT_NEAR(pi.at("c_near_ff").get<double>() + pi.at("c_far_ff").get<double>(), 122.1, 1e-9);
    EXPECT_NEAR(result.at("load_pins").at("pins").at(0).at("capacitance_ff").get<double>(), 2.1, 1e-12);
    EXPECT_FALSE(result.at("drivers").at(0).at("written").get<bool>());
    EXPECT_TRUE(result.at("second").is_null());
}

TEST(CeffStep, LoadCellAbsentFromTheWrittenLibrary) {
    TempFolder folder;
    auto inputs = pair_inputs(folder, "pair b sky130_fd_sc_hd__nokit_2 A\n", absent_driver);
    expect_error([&] { ceff_net(inputs); }, "no row flow:ceff:pair:load_pins: sky130_fd_sc_hd__nokit_2 not in");

    inputs = pair_inputs(folder, "pair b sky130_fd_sc_hd__nokit_2 A\n",
                         absent_driver + "flow:ceff:pair:load_pins  sky130_fd_sc_hd__nokit_2 is not written\n");
    EXPECT_TRUE(ceff_net(inputs));
    EXPECT_FALSE(spice::read_json(inputs.output).at("load_pins").at("written").get<bool>());
}

TEST(CeffStep, MissingOrGarbledInputsFail) {
    TempFolder folder;
    auto inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", absent_driver);
    inputs.liberty = folder.file("none", "") + ".lib";
    expect_error([&] { ceff_net(inputs); }, inputs.liberty);

    inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", absent_driver);
    inputs.loads = folder.file("other_loads.txt", "pair c nokit_nand2 A\n");
    expect_error([&] { ceff_net(inputs); }, "c is no load pin of pair");
    inputs.loads = folder.file("no_loads.txt", "net_long load nokit_nand2 A\n");
    expect_error([&] { ceff_net(inputs); }, "no cell loads pair b");
    inputs.loads = folder.file("bad_pin.txt", "pair b nokit_nand2 Q\n");
    expect_error([&] { ceff_net(inputs); }, "nokit_nand2 has no input pin Q");

    inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", absent_driver);
    inputs.reduction = folder.file("other.json", R"({"net": "net_long", "written": true, "proof": {"points": []}})");
    expect_error([&] { ceff_net(inputs); }, "it reduces net_long, not pair");
    inputs.reduction = folder.file("garbled.json", R"({"net": "pair"})");
    expect_error([&] { ceff_net(inputs); }, "garbled.json");
}

// a point of a driver that the step is not given fails, rather than going unread
TEST(CeffStep, PointOfAnotherDriverFails) {
    TempFolder folder;
    auto inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", absent_driver);
    inputs.reduction = folder.file("other_driver.json", R"({"net": "pair", "written": true,
        "proof": {"points": [{"driver": "sky130_fd_sc_hd__nokit_9", "edge": "rise", "point": 0,
                              "slew_ns": 0.1, "load_ff": 5}], "figures": []}})");
    expect_error([&] { ceff_net(inputs); }, "holds points of sky130_fd_sc_hd__nokit_9, which is no driver of this step");
}

// a net that the reduce step left out has no ceff figures and needs no row of its own
TEST(CeffStep, NetLeftOutByTheReduceStep) {
    TempFolder folder;
    auto inputs = pair_inputs(folder, "pair b nokit_nand2 A\n", "");
    inputs.reduction = folder.file("left_out.json", R"({"net": "pair", "written": false, "proof": {"points": []}})");
    EXPECT_TRUE(ceff_net(inputs));
    auto result = spice::read_json(inputs.output);
    EXPECT_FALSE(result.at("written").get<bool>());
}
