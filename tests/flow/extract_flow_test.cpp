#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>

namespace fs = std::filesystem;
using namespace threadpi;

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
                        "/spice/sky130_fd_sc_hd.spice --rc " + folder + "/rc.sp --devices " + folder + "/devices.sp");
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
                       "/build/netlist/" + cell + ".sp --devices " + source + "/build/netlist/" + cell +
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
                       "/spice/sky130_fd_sc_hd.spice --rc " + folder + "/rc.sp --devices " + folder + "/devices.sp");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(input), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("has no .ends"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/rc.sp"));
}
