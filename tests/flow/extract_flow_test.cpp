#include "spice/deck.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <string>

namespace fs = std::filesystem;
using namespace threadpi;

namespace {

const std::string source = THREADPI_SOURCE_DIR;
const std::string tool = source + "/build/cmake/thread-pi";

struct Outcome {
    int status = 0;
    std::string output;
};

Outcome run(const std::string& command) {
    Outcome outcome;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run " + command);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        outcome.output += buffer;
    int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}

std::string scratch(const std::string& name) {
    auto folder = fs::path(::testing::TempDir()) / ("extract_flow_" + name);
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

std::string pdk() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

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
    auto first = extract_and_prepare("sky130_fd_sc_hd__clkbuf_8", scratch("first"));
    auto second = extract_and_prepare("sky130_fd_sc_hd__clkbuf_8", scratch("second"));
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
    auto folder = scratch("ngspice");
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
    auto folder = scratch("garbled");
    auto kit = pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd";
    auto input = source + "/tests/cases/extract/garbled.spice";
    auto outcome = run(tool + " prepare --cell sky130_fd_sc_hd__inv_1 --extracted " + input + " --kit " + kit +
                       "/spice/sky130_fd_sc_hd.spice --rc " + folder + "/rc.sp --devices " + folder + "/devices.sp");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(input), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("has no .ends"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/rc.sp"));
}
