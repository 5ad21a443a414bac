#include "expect_error.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/bench.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;
using namespace threadpi::reduce;

namespace {

const std::string decks = std::string(THREADPI_SOURCE_DIR) + "/decks/";

// the driver pin between the two loads in port order, three resistors
const std::string tee =
    ".subckt tee a drv b\n"
    "C0 drv 0 2f\n"
    "R1 drv mid 100\n"
    "C1 mid 0 10f\n"
    "R2 mid a 200\n"
    "C2 a 0 4f\n"
    "R3 mid b 300\n"
    "C3 b 0 6f\n"
    ".ends\n";

const std::string inverter = "sky130_fd_sc_hd__inv_1";

// every threshold differs between rise and fall, so a swapped edge shows
liberty::Header header() {
    liberty::Header header;
    header.voltage = 1.8;
    header.temperature = 25;
    header.time_scale = 1e-9;
    header.capacitance_scale = 1e-12;
    auto& thresholds = header.thresholds;
    thresholds.input_rise = 50;
    thresholds.input_fall = 40;
    thresholds.output_rise = 55;
    thresholds.output_fall = 45;
    thresholds.slew_lower_rise = 20;
    thresholds.slew_lower_fall = 30;
    thresholds.slew_upper_rise = 80;
    thresholds.slew_upper_fall = 70;
    thresholds.slew_derate = 1;

    // a straight ramp of 0.1 ns
    header.driver_waveform.slews = {0.1};
    header.driver_waveform.voltages = {0, 0.5, 1};
    header.driver_waveform.times = {{0, 0.05, 0.1}};
    return header;
}

Bench bench_in(const TempFolder& folder) {
    std::istringstream input(tee);
    auto net = netlist::read_spice(input, "tee.sp").subcircuits.at(0);
    Bench bench;
    bench.header = header();
    bench.models = folder.file("models.lib", ".lib tt\n.param corner_shift=0\n.endl tt\n");
    bench.corner = "tt";
    bench.version = "ngspice-45";
    bench.net_netlist = folder.file("tee.sp", tee);
    bench.ports = net.ports;
    bench.network = network_of(net, "drv");
    return bench;
}

Driver driver_in(const TempFolder& folder) {
    Driver driver;
    driver.cell = inverter;
    driver.netlist = folder.file("inv_1.sp", ".subckt " + inverter + " A VGND VNB VPB VPWR Y\n.ends\n");
    driver.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    driver.input = "A";
    driver.output = "Y";
    driver.inverting = true;
    driver.supplies = {{"VGND", 0}, {"VNB", 0}, {"VPB", 1.8}, {"VPWR", 1.8}};
    return driver;
}

// unequal slews, loads and pi elements, c_near apart from c_far
std::vector<Reduced> two_points() {
    Reduced first, second;
    first.point = {"tee", inverter, 60e-12, 3e-15};
    first.pi = {2e-15, 150, 9e-15};
    second.point = {"tee", inverter, 120e-12, 7e-15};
    second.pi = {4e-15, 250, 11e-15};
    return {first, second};
}

std::string stamp_of(const std::vector<std::string>& files) {
    std::string stamp;
    for (const auto& file : files)
        stamp += "* input " + spice::sha256_file(file) + " " + file + "\n";
    return stamp + "* ngspice ngspice-45\n";
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    for (std::string line; std::getline(input, line);)
        lines.push_back(line);
    return lines;
}

// block stands in text as consecutive lines
void expect_block(const std::string& text, const std::vector<std::string>& block) {
    auto lines = lines_of(text);
    for (std::size_t first = 0; first + block.size() <= lines.size(); ++first)
        if (std::equal(block.begin(), block.end(), lines.begin() + first))
            return;
    ADD_FAILURE() << "no block starting '" << block.front() << "' in\n" << text;
}

std::vector<std::string> measures(const std::string& node, const std::string& prefix, const std::string& low,
                                  const std::string& mid, const std::string& high, const std::string& edge) {
    return {"meas tran " + prefix + "_low when v(" + node + ")=" + low + " " + edge,
            "meas tran " + prefix + "_mid when v(" + node + ")=" + mid + " " + edge,
            "meas tran " + prefix + "_high when v(" + node + ")=" + high + " " + edge};
}

const std::string result_names =
    " t_in=$&t_in"
    " full_near_low=$&full_near_low full_near_mid=$&full_near_mid full_near_high=$&full_near_high"
    " pi_near_low=$&pi_near_low pi_near_mid=$&pi_near_mid pi_near_high=$&pi_near_high"
    " full_a_low=$&full_a_low full_a_mid=$&full_a_mid full_a_high=$&full_a_high"
    " full_b_low=$&full_b_low full_b_mid=$&full_b_mid full_b_high=$&full_b_high";

std::string rise_measures() {
    std::string text;
    for (const auto& [node, prefix] : std::vector<std::pair<std::string, std::string>>{
             {"near_full", "full_near"}, {"near_pi", "pi_near"}, {"full_a", "full_a"}, {"full_b", "full_b"}})
        for (const auto& line : measures(node, prefix, "0.36", "0.99", "1.44", "rise=1"))
            text += line + "\n";
    return text;
}

}

TEST(ReduceDeck, ProofDeckOfARisingOutput) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto driver = driver_in(folder);
    auto deck = proof_deck(spice::read_text(decks + "reduced_net.sp"), bench, driver, true, two_points());

    // the inverter's input falls, timed from 30% to 70% of the ramp
    std::string expected =
        "* thread-pi reduced net against the full rc net: tee driven by " + inverter + ", output rise\n" +
        stamp_of({driver.netlist, bench.models, bench.net_netlist}) +
        ".lib " + bench.models + " tt\n"
        ".include " + driver.netlist + "\n"
        ".include " + bench.net_netlist + "\n"
        ".temp 25\n"
        ".option method=gear reltol=1e-4\n"
        "\n"
        "vvgnd vgnd 0 0\n"
        "vvnb vnb 0 0\n"
        "vvpb vpb 0 1.8\n"
        "vvpwr vpwr 0 1.8\n"
        "\n"
        "vin in 0 pwl(0 1.8 1 1.8)\n"
        "\n"
        "* driver into the full net\n"
        "xfull in vgnd vnb vpb vpwr near_full " + inverter + "\n"
        "xnet full_a near_full full_b tee\n"
        "cl_a full_a 0 3e-15\n"
        "cl_b full_b 0 3e-15\n"
        "\n"
        "* driver into the pi\n"
        "xpi in vgnd vnb vpb vpwr near_pi " + inverter + "\n"
        "cnear near_pi 0 2e-15\n"
        "rpi near_pi far_pi 150\n"
        "cfar far_pi 0 9e-15\n"
        "\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "* point 0: slew 0.06 ns, load 3 fF\n"
        "alter @vin[pwl] = [ 0 1.8 2e-11 1.8 9.5e-11 0.9 1.7e-10 0 1 0 ]\n"
        "alter cnear = 2e-15\n"
        "alter rpi = 150\n"
        "alter cfar = 9e-15\n"
        "alter cl_a = 3e-15\n"
        "alter cl_b = 3e-15\n"
        "tran 3e-13 6.17e-09 0 3e-12\n"
        "meas tran t_in when v(in)=0.72 fall=1\n" +
        rise_measures() +
        "wrdata near0.wrdata v(near_pi)\n"
        "echo \"result 0" + result_names + "\"\n"
        "destroy all\n"
        "* point 1: slew 0.12 ns, load 7 fF\n"
        "alter @vin[pwl] = [ 0 1.8 2e-11 1.8 1.7e-10 0.9 3.2e-10 0 1 0 ]\n"
        "alter cnear = 4e-15\n"
        "alter rpi = 250\n"
        "alter cfar = 1.1e-14\n"
        "alter cl_a = 7e-15\n"
        "alter cl_b = 7e-15\n"
        "tran 5e-13 6.32e-09 0 5e-12\n"
        "meas tran t_in when v(in)=0.72 fall=1\n" +
        rise_measures() +
        "wrdata near1.wrdata v(near_pi)\n"
        "echo \"result 1" + result_names + "\"\n"
        "destroy all\n"
        "\n"
        "quit\n"
        ".endc\n"
        ".end\n";
    EXPECT_EQ(deck.text, expected);

    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"0"}, {"1"}}));
    EXPECT_EQ(deck.names,
              (std::vector<std::string>{"t_in", "full_near_low", "full_near_mid", "full_near_high", "pi_near_low",
                                        "pi_near_mid", "pi_near_high", "full_a_low", "full_a_mid", "full_a_high",
                                        "full_b_low", "full_b_mid", "full_b_high"}));
}

TEST(ReduceDeck, ProofDeckOfAFallingOutput) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto deck = proof_deck(spice::read_text(decks + "reduced_net.sp"), bench, driver_in(folder), false, two_points());

    EXPECT_NE(deck.text.find("output fall\n"), std::string::npos);
    expect_block(deck.text, {"vin in 0 pwl(0 0 1 0)"});

    // the inverter's input rises, timed from 20% to 80% of the ramp
    expect_block(deck.text, {"* point 0: slew 0.06 ns, load 3 fF",
                             "alter @vin[pwl] = [ 0 0 2e-11 0 7e-11 0.9 1.2e-10 1.8 1 1.8 ]",
                             "alter cnear = 2e-15", "alter rpi = 150", "alter cfar = 9e-15", "alter cl_a = 3e-15",
                             "alter cl_b = 3e-15", "tran 3e-13 6.12e-09 0 3e-12", "meas tran t_in when v(in)=0.9 rise=1"});
    expect_block(deck.text, {"* point 1: slew 0.12 ns, load 7 fF",
                             "alter @vin[pwl] = [ 0 0 2e-11 0 1.2e-10 0.9 2.2e-10 1.8 1 1.8 ]",
                             "alter cnear = 4e-15", "alter rpi = 250", "alter cfar = 1.1e-14", "alter cl_a = 7e-15",
                             "alter cl_b = 7e-15", "tran 5e-13 6.22e-09 0 5e-12", "meas tran t_in when v(in)=0.9 rise=1"});
    expect_block(deck.text, measures("near_full", "full_near", "0.54", "0.81", "1.26", "fall=1"));
    expect_block(deck.text, measures("near_pi", "pi_near", "0.54", "0.81", "1.26", "fall=1"));
    expect_block(deck.text, measures("full_b", "full_b", "0.54", "0.81", "1.26", "fall=1"));
}

TEST(ReduceDeck, ProofDeckNeedsPoints) {
    TempFolder folder;
    auto bench = bench_in(folder);
    expect_error([&] { proof_deck(spice::read_text(decks + "reduced_net.sp"), bench, driver_in(folder), true, {}); },
                 "tee: no points for " + inverter);
}

TEST(ReduceDeck, AdmittanceDeckSweepsFromStartToStop) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto deck = admittance_deck(spice::read_text(decks + "net_admittance.sp"), bench, 2.5e6, 2.5e9, 20);
    std::string expected = "* thread-pi driving-point admittance of tee, load pins open\n" +
                           stamp_of({bench.net_netlist}) +
                           ".include " + bench.net_netlist + "\n"
                           "\n"
                           "vdrv drv 0 dc 0 ac 1\n"
                           "xnet open_0 drv open_1 tee\n"
                           "\n"
                           ".control\n"
                           "set num_threads=1\n"
                           "set wr_singlescale\n"
                           "set wr_vecnames\n"
                           "ac dec 20 2500000 2.5e+09\n"
                           "wrdata admittance.wrdata v(drv) i(vdrv)\n"
                           "let points = length(frequency)\n"
                           "echo \"result sweep points=$&points\"\n"
                           "quit\n"
                           ".endc\n"
                           ".end\n";
    EXPECT_EQ(deck.text, expected);
    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"sweep"}}));
    EXPECT_EQ(deck.names, (std::vector<std::string>{"points"}));
}

TEST(ReduceDeck, PoleDeckStagesEachLoad) {
    TempFolder folder;
    auto bench = bench_in(folder);
    Waveform near_end{{0, 10e-12, 20e-12, 30e-12, 40e-12}, {0, 0.45, 0.9, 1.35, 1.8}};
    std::map<std::string, Poles> poles;
    poles["a"].time_constants = {10e-12};
    poles["b"].two = true;
    poles["b"].time_constants = {20e-12, 5e-12};

    auto deck = pole_deck(spice::read_text(decks + "pole_response.sp"), bench, near_end, poles, true);
    std::string expected = "* thread-pi load poles of tee as buffered rc stages, output rise\n"
                           "* ngspice ngspice-45\n"
                           "vnear near 0 pwl(\n"
                           "+ 0 0 1e-11 0.45 2e-11 0.9 3e-11 1.35\n"
                           "+ 4e-11 1.8 )\n"
                           "\n"
                           "e_a_1 b_a_1 0 near 0 1\n"
                           "r_a_1 b_a_1 s_a_1 1k\n"
                           "c_a_1 s_a_1 0 1e-14\n"
                           "e_b_1 b_b_1 0 near 0 1\n"
                           "r_b_1 b_b_1 s_b_1 1k\n"
                           "c_b_1 s_b_1 0 2e-14\n"
                           "e_b_2 b_b_2 0 s_b_1 0 1\n"
                           "r_b_2 b_b_2 s_b_2 1k\n"
                           "c_b_2 s_b_2 0 5e-15\n"
                           "\n"
                           ".control\n"
                           "set num_threads=1\n"
                           "tran 1e-13 4e-11 0 1e-13\n"
                           "meas tran far_a_low when v(s_a_1)=0.36 rise=1\n"
                           "meas tran far_a_mid when v(s_a_1)=0.99 rise=1\n"
                           "meas tran far_a_high when v(s_a_1)=1.44 rise=1\n"
                           "meas tran far_b_low when v(s_b_2)=0.36 rise=1\n"
                           "meas tran far_b_mid when v(s_b_2)=0.99 rise=1\n"
                           "meas tran far_b_high when v(s_b_2)=1.44 rise=1\n"
                           "echo \"result poles far_a_low=$&far_a_low far_a_mid=$&far_a_mid far_a_high=$&far_a_high"
                           " far_b_low=$&far_b_low far_b_mid=$&far_b_mid far_b_high=$&far_b_high\"\n"
                           "quit\n"
                           ".endc\n"
                           ".end\n";
    EXPECT_EQ(deck.text, expected);
    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"poles"}}));

    auto falling = pole_deck(spice::read_text(decks + "pole_response.sp"), bench, near_end, poles, false);
    EXPECT_NE(falling.text.find("output fall\n"), std::string::npos);
    expect_block(falling.text, measures("s_a_1", "far_a", "0.54", "0.81", "1.26", "fall=1"));
    expect_block(falling.text, measures("s_b_2", "far_b", "0.54", "0.81", "1.26", "fall=1"));

    Waveform garbled{{0, 10e-12}, {0}};
    expect_error([&] { pole_deck(spice::read_text(decks + "pole_response.sp"), bench, garbled, poles, true); },
                 "tee: garbled near-end waveform");
}

TEST(ReduceDeck, LumpedDeckOfARisingOutput) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto driver = driver_in(folder);
    auto deck = lumped_deck(spice::read_text(decks + "ceff_lumped.sp"), bench, driver, true, 60e-12, 20e-15);

    // the inverter's input falls, as in the proof deck's first point
    std::string expected =
        "* thread-pi " + inverter + " into a lumped load for tee: slew 0.06 ns, load 20 fF, output rise\n" +
        stamp_of({driver.netlist, bench.models}) +
        ".lib " + bench.models + " tt\n"
        ".include " + driver.netlist + "\n"
        ".temp 25\n"
        ".option method=gear reltol=1e-4\n"
        "\n"
        "vvgnd vgnd 0 0\n"
        "vvnb vnb 0 0\n"
        "vvpb vpb 0 1.8\n"
        "vvpwr vpwr 0 1.8\n"
        "\n"
        "vin in 0 pwl(0 1.8 2e-11 1.8 9.5e-11 0.9 1.7e-10 0 1 0)\n"
        "\n"
        "xdriver in vgnd vnb vpb vpwr out " + inverter + "\n"
        "cload out 0 2e-14\n"
        "\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 3e-13 6.17e-09 0 3e-12\n"
        "meas tran t_in when v(in)=0.72 fall=1\n"
        "meas tran out_low when v(out)=0.36 rise=1\n"
        "meas tran out_mid when v(out)=0.99 rise=1\n"
        "meas tran out_high when v(out)=1.44 rise=1\n"
        "echo \"result lumped " + inverter + " rise t_in=$&t_in out_low=$&out_low out_mid=$&out_mid"
        " out_high=$&out_high\"\n"
        "quit\n"
        ".endc\n"
        ".end\n";
    EXPECT_EQ(deck.text, expected);
    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"lumped", inverter, "rise"}}));
    EXPECT_EQ(deck.names, (std::vector<std::string>{"t_in", "out_low", "out_mid", "out_high"}));
}

// the low level is the first that a falling output crosses, at 70% of the supply
TEST(ReduceDeck, LumpedDeckOfAFallingOutput) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto deck = lumped_deck(spice::read_text(decks + "ceff_lumped.sp"), bench, driver_in(folder), false, 120e-12,
                            7e-15);

    EXPECT_NE(deck.text.find("load 7 fF, output fall\n"), std::string::npos) << deck.text;
    expect_block(deck.text, {"vin in 0 pwl(0 0 2e-11 0 1.2e-10 0.9 2.2e-10 1.8 1 1.8)"});
    expect_block(deck.text, {"cload out 0 7e-15"});
    expect_block(deck.text, {"tran 5e-13 6.22e-09 0 5e-12", "meas tran t_in when v(in)=0.9 rise=1",
                             "meas tran out_low when v(out)=1.26 fall=1", "meas tran out_mid when v(out)=0.81 fall=1",
                             "meas tran out_high when v(out)=0.54 fall=1"});
    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"lumped", inverter, "fall"}}));
}

TEST(ReduceDeck, LumpedDeckNeedsASlewAndLoad) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto text = spice::read_text(decks + "ceff_lumped.sp");
    expect_error([&] { lumped_deck(text, bench, driver_in(folder), true, 60e-12, 0); },
                 "tee: the lumped deck of " + inverter + " needs a positive slew and load");
    expect_error([&] { lumped_deck(text, bench, driver_in(folder), true, -1e-12, 20e-15); },
                 "tee: the lumped deck of " + inverter + " needs a positive slew and load");
}

TEST(ReduceDeck, LumpedCrossingsFromTheInputCrossing) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto deck = lumped_deck(spice::read_text(decks + "ceff_lumped.sp"), bench, driver_in(folder), true, 60e-12, 20e-15);
    auto rows = spice::parse_results("result lumped " + inverter +
                                         " rise t_in=1.2E-10 out_low=1.7E-10 out_mid=2.2E-10 out_high=2.8E-10\n",
                                     deck.keys, deck.names);
    auto crossings = lumped_crossings_of(bench, true, rows.at(0));
    EXPECT_NEAR(crossings.low, 50e-12, 1e-18);
    EXPECT_NEAR(crossings.mid, 100e-12, 1e-18);
    EXPECT_NEAR(crossings.high, 160e-12, 1e-18);
}

TEST(ReduceDeck, GarbledLumpedRowFails) {
    TempFolder folder;
    auto bench = bench_in(folder);
    spice::ResultRow row{{"lumped", inverter, "rise"},
                         {{"t_in", 1.2e-10}, {"out_low", 1.7e-10}, {"out_mid", 2.2e-10}, {"out_high", 2.8e-10}}};

    auto missing = row;
    missing.values.erase("out_mid");
    expect_error([&] { lumped_crossings_of(bench, true, missing); },
                 "tee: the lumped run of " + inverter + " gives no out_mid");

    auto swapped = row;
    swapped.values["out_low"] = 2.5e-10;
    expect_error([&] { lumped_crossings_of(bench, true, swapped); },
                 "tee: the lumped run of " + inverter + " crosses its levels out of order: low, mid and high at 130, "
                 "100 and 160 ps");

    expect_error([&] { lumped_crossings_of(bench, false, row); },
                 "tee: result keys \"lumped " + inverter + " rise\" are no lumped run of a falling output");
    auto keyless = row;
    keyless.keys.clear();
    expect_error([&] { lumped_crossings_of(bench, true, keyless); },
                 "tee: result keys \"\" are no lumped run of a rising output");
}

// a ramp that starts 10 ps before the input crossing, so the origin must shift it
TEST(ReduceDeck, ChargeDeckOfARisingOutput) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto deck = charge_deck(spice::read_text(decks + "ceff_charge.sp"), bench, Ramp{-10e-12, 37e-12, 1200},
                            Pi{25e-15, 820, 138e-15}, true);

    // the ramp of 37 ps, shorter than the slow mode of 297.3 ps, sets the step, and the
    // stop lies 2 rd (c_near + c_far) / (1 - 0.55) after the ramp
    std::string expected = "* thread-pi ramp behind a resistor into the pi of tee, output rise\n"
                           "* ngspice ngspice-45\n"
                           "* the input's threshold crossing lies at 1e-09 s\n"
                           "vsrc src 0 pwl(0 0 9.9e-10 0 1.027e-09 1.8)\n"
                           "rd src near 1200\n"
                           "cnear near 0 2.5e-14\n"
                           "rpi near far 820\n"
                           "cfar far 0 1.38e-13\n"
                           "\n"
                           ".control\n"
                           "set num_threads=1\n"
                           "tran 1.85e-13 1.89633333e-09 0 1.85e-13\n"
                           "meas tran near_mid when v(near)=0.99 rise=1\n"
                           "meas tran delivered integ i(vsrc) from=0 to=$&near_mid\n"
                           "echo \"result charge rise near_mid=$&near_mid delivered=$&delivered\"\n"
                           "quit\n"
                           ".endc\n"
                           ".end\n";
    EXPECT_EQ(deck.text, expected);
    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"charge", "rise"}}));
    EXPECT_EQ(deck.names, (std::vector<std::string>{"near_mid", "delivered"}));
}

// a ramp of 4 ps sets the step
TEST(ReduceDeck, ChargeDeckOfAFallingOutput) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto deck = charge_deck(spice::read_text(decks + "ceff_charge.sp"), bench, Ramp{-10e-12, 4e-12, 1200},
                            Pi{25e-15, 820, 138e-15}, false);
    EXPECT_NE(deck.text.find("of tee, output fall\n"), std::string::npos) << deck.text;
    expect_block(deck.text, {"* the input's threshold crossing lies at 1e-09 s",
                             "vsrc src 0 pwl(0 1.8 9.9e-10 1.8 9.94e-10 0)", "rd src near 1200",
                             "cnear near 0 2.5e-14", "rpi near far 820", "cfar far 0 1.38e-13"});
    expect_block(deck.text, {"tran 2e-14 1.86333333e-09 0 2e-14", "meas tran near_mid when v(near)=0.81 fall=1",
                             "meas tran delivered integ i(vsrc) from=0 to=$&near_mid",
                             "echo \"result charge fall near_mid=$&near_mid delivered=$&delivered\""});
    EXPECT_EQ(deck.keys, (std::vector<std::vector<std::string>>{{"charge", "fall"}}));
}

// a ramp of 1 ns is longer than the slow mode of 297.3 ps, which sets the step; the
// femtosecond fast mode of a short net does not
TEST(ReduceDeck, ChargeDeckStepFollowsTheSlowMode) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto text = spice::read_text(decks + "ceff_charge.sp");
    auto deck = charge_deck(text, bench, Ramp{0, 1e-9, 1200}, Pi{25e-15, 820, 138e-15}, true);
    EXPECT_NE(deck.text.find("tran 1.48671439e-12 "), std::string::npos) << deck.text;
    deck = charge_deck(text, bench, Ramp{0, 80e-12, 1000}, Pi{0.33e-15, 9, 1.38e-15}, true);
    EXPECT_NE(deck.text.find("tran 8.60018572e-15 "), std::string::npos) << deck.text;
}

TEST(ReduceDeck, ChargeDeckNeedsARampAfterTheOrigin) {
    TempFolder folder;
    auto bench = bench_in(folder);
    auto text = spice::read_text(decks + "ceff_charge.sp");
    Pi pi{25e-15, 820, 138e-15};
    expect_error([&] { charge_deck(text, bench, Ramp{-1.5e-9, 37e-12, 1200}, pi, true); },
                 "tee: the charge deck: the ramp starts at -1.5e-09 s, before the origin -1e-09 s");
    expect_error([&] { charge_deck(text, bench, Ramp{0, 0, 1200}, pi, true); },
                 "tee: the charge deck needs a finite t0 and a finite positive dt, rd and pi");
    expect_error([&] { charge_deck(text, bench, Ramp{0, 37e-12, 1200}, Pi{25e-15, 820, 0}, true); },
                 "tee: the charge deck needs a finite t0 and a finite positive dt, rd and pi");
}

// the source's current is negative while it charges the pi and positive while it discharges it
TEST(ReduceDeck, ChargeRunFromTheOrigin) {
    TempFolder folder;
    auto bench = bench_in(folder);
    Pi pi{25e-15, 820, 138e-15};
    auto text = spice::read_text(decks + "ceff_charge.sp");

    auto rising = charge_deck(text, bench, Ramp{-10e-12, 37e-12, 1200}, pi, true);
    auto run = charge_of(bench, spice::parse_results("result charge rise near_mid=1.08443E-09 delivered=-7.06869E-14\n",
                                                     rising.keys, rising.names)
                                    .at(0));
    EXPECT_NEAR(run.mid_time, 84.43e-12, 1e-18);
    EXPECT_DOUBLE_EQ(run.charge, 7.06869e-14);

    auto falling = charge_deck(text, bench, Ramp{-10e-12, 37e-12, 1200}, pi, false);
    run = charge_of(bench, spice::parse_results("result charge fall near_mid=1.06E-09 delivered=5.1E-14\n",
                                                falling.keys, falling.names)
                               .at(0));
    EXPECT_NEAR(run.mid_time, 60e-12, 1e-18);
    EXPECT_DOUBLE_EQ(run.charge, 5.1e-14);
}

TEST(ReduceDeck, GarbledChargeRowFails) {
    TempFolder folder;
    auto bench = bench_in(folder);
    spice::ResultRow row{{"charge", "rise"}, {{"near_mid", 1.08443e-9}, {"delivered", -7.06869e-14}}};

    auto missing = row;
    missing.values.erase("delivered");
    expect_error([&] { charge_of(bench, missing); }, "tee: the charge run of a rising output gives no delivered");

    auto swapped = row;
    swapped.keys = {"charge", "fall"};
    expect_error([&] { charge_of(bench, swapped); },
                 "tee: the charge run of a falling output delivers -7.06869e-14 C up to its mid crossing");

    auto garbled = row;
    garbled.keys = {"charge", "up"};
    expect_error([&] { charge_of(bench, garbled); }, "tee: result keys \"charge up\" are no charge run");
}
