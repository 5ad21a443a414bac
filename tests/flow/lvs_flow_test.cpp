#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;

namespace {

using namespace flow;

const std::string inv = "sky130_fd_sc_hd__inv_1";
const std::string buffer = "sky130_fd_sc_hd__clkbuf_8";

std::string cdl() {
    return pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl";
}

// the liberty step on characterisation results that make has built
std::string liberty(const std::string& folder, const std::vector<std::string>& cells) {
    auto command = tool + " liberty --kit-liberty " + pdk() +
                   "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib --pending " + folder +
                   "/pending --output " + folder + "/cells.lib --left-out " + folder + "/left_out.txt --lvs " + folder;
    for (const auto& cell : cells)
        command += " " + source + "/build/char/" + cell + ".json";
    return command;
}

// tcl/lvs.tcl in its own run folder
Outcome lvs(const std::string& folder, const std::string& cell, const std::string& devices,
            const std::string& schematic = cdl()) {
    return run("cd " + folder + " && CELL=" + cell + " DEVICES=" + devices + " CDL=" + schematic + " SETUP=" + source +
               "/tcl/netgen_setup.tcl LOG=" + folder + "/" + cell + ".log RESULT=" + folder + "/" + cell +
               ".result netgen -batch source " + source + "/tcl/lvs.tcl");
}

// inv_1's device view with the pfet width scaled
std::string scaled_width(const std::string& folder, const std::string& width) {
    auto text = spice::read_text(source + "/tests/cases/lvs/inv_1.lvs.sp");
    auto card = text.find("sky130_fd_pr__pfet_01v8_hvt");
    auto at = text.find(" w=1 ", card);
    if (card == std::string::npos || at == std::string::npos)
        throw std::runtime_error("inv_1 case has no pfet of w=1");
    text.replace(at, 5, " w=" + width + " ");
    auto path = folder + "/inv_1.lvs.sp";
    spice::write_text(path, text);
    return path;
}

}

TEST(LvsFlow, CleanViewMatches) {
    auto folder = scratch("lvs_flow_clean");
    auto outcome = lvs(folder, inv, source + "/tests/cases/lvs/inv_1.lvs.sp");
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(spice::read_text(folder + "/" + inv + ".result").substr(0, inv.size() + 6), inv + " pass\n");
}

// netgen's delta is the difference over the mean of the two widths
TEST(LvsFlow, WidthJustOverOnePercentFails) {
    auto folder = scratch("lvs_flow_over");
    auto outcome = lvs(folder, inv, scaled_width(folder, "1.011"));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    auto result = spice::read_text(folder + "/" + inv + ".result");
    EXPECT_EQ(result.rfind(inv + " fail\n", 0), 0u) << result;
    EXPECT_NE(result.find("w circuit1: 1.011   circuit2: 1   (delta=1.09%, cutoff=1%)"), std::string::npos) << result;
}

TEST(LvsFlow, WidthJustUnderOnePercentPasses) {
    auto folder = scratch("lvs_flow_under");
    auto outcome = lvs(folder, inv, scaled_width(folder, "1.009"));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(spice::read_text(folder + "/" + inv + ".result").rfind(inv + " pass\n", 0), 0u);
}

TEST(LvsFlow, MissingCdlFails) {
    auto folder = scratch("lvs_flow_cdl");
    auto outcome = lvs(folder, inv, source + "/tests/cases/lvs/inv_1.lvs.sp", folder + "/nokit.cdl");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("lvs.tcl: " + inv + ": no CDL " + folder + "/nokit.cdl"), std::string::npos)
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/" + inv + ".result"));
}

TEST(LvsFlow, GarbledDeviceViewFails) {
    auto folder = scratch("lvs_flow_garbled");
    auto input = source + "/tests/cases/lvs/garbled.lvs.sp";
    auto outcome = lvs(folder, inv, input);
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("lvs.tcl: device view " + input + ": netgen read it with: Missing .ENDS"),
              std::string::npos)
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/" + inv + ".result"));
}

TEST(LvsFlow, UnknownCellFails) {
    auto folder = scratch("lvs_flow_nokit");
    auto outcome = lvs(folder, "sky130_fd_sc_hd__nokit_1", source + "/tests/cases/lvs/inv_1.lvs.sp");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("sky130_fd_sc_hd__nokit_1: no subcircuit sky130_fd_sc_hd__nokit_1 in CDL"),
              std::string::npos)
        << outcome.output;
}

TEST(LvsFlow, MissingNetgenFails) {
    auto folder = scratch("lvs_flow_netgen");
    auto outcome = run("env PATH=/usr/bin:/bin make -C " + source + " --no-print-directory LVS_DIR=" + folder + " " +
                       folder + "/" + inv + ".result");
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find(inv + ": netgen is not on PATH"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/" + inv + ".result"));
}

// a mismatch that signoff/pending does not list fails the step with netgen's lines
TEST(LvsFlow, UnlistedMismatchFailsReport) {
    auto folder = scratch("lvs_flow_report");
    lvs(folder, inv, scaled_width(folder, "1.5"));
    spice::write_text(folder + "/pending", "flow:fit:z_parameters  not built yet\n");
    auto outcome = run(tool + " lvs-report --pending " + folder + "/pending --markdown " + folder +
                       "/lvs.md --run test " + folder + "/" + inv + ".result");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(" w circuit1: 1.5   circuit2: 1   (delta=40%, cutoff=1%)"), std::string::npos)
        << outcome.output;
    EXPECT_NE(outcome.output.find("flow:lvs:" + inv + " fails and is not listed"), std::string::npos)
        << outcome.output;

    spice::write_text(folder + "/pending", "flow:lvs:" + inv + "  pfet width 1.5 against 1\n");
    outcome = run(tool + " lvs-report --pending " + folder + "/pending --markdown " + folder + "/lvs.md --run test " +
                  folder + "/" + inv + ".result");
    EXPECT_EQ(outcome.status, 0) << outcome.output;
}

TEST(LvsFlow, ListedCellThatPassesFailsReport) {
    auto folder = scratch("lvs_flow_listed");
    lvs(folder, inv, source + "/tests/cases/lvs/inv_1.lvs.sp");
    spice::write_text(folder + "/pending", "flow:lvs:" + inv + "  an old mismatch\n");
    auto outcome = run(tool + " lvs-report --pending " + folder + "/pending --markdown " + folder +
                       "/lvs.md --run test " + folder + "/" + inv + ".result");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("flow:lvs:" + inv + " is listed but passes"), std::string::npos) << outcome.output;
}

// a cell that fails lvs stays out of the library; one without a result stops the step
TEST(LvsFlow, LibraryLeavesOutFailedCell) {
    auto folder = scratch("lvs_flow_library");
    lvs(folder, inv, scaled_width(folder, "1.5"));
    fs::copy_file(source + "/build/lvs/" + buffer + ".result", folder + "/" + buffer + ".result");
    spice::write_text(folder + "/pending", "flow:lvs:" + inv + "  pfet width 1.5 against 1\n");
    auto command = liberty(folder, {inv, buffer});
    auto outcome = run(command);
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    auto library = spice::read_text(folder + "/cells.lib");
    EXPECT_EQ(library.find("cell (\"" + inv + "\")"), std::string::npos);
    EXPECT_NE(library.find("cell (\"" + buffer + "\")"), std::string::npos);
    EXPECT_NE(spice::read_text(folder + "/left_out.txt")
                  .find("thread-pi:liberty:" + inv + "/tt/present  lvs against the kit CDL: "
                        "sky130_fd_pr__pfet_01v8_hvt:1 vs. pfet_01v8_hvt:MIP1: w circuit1: 1.5"),
              std::string::npos);

    fs::remove(folder + "/" + inv + ".result");
    outcome = run(command);
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("no lvs result " + folder + "/" + inv + ".result"), std::string::npos)
        << outcome.output;
}

// a library of no cell would pass as an empty one, so the step fails and drops the earlier library
TEST(LvsFlow, LibraryOfNoCellFails) {
    auto folder = scratch("lvs_flow_no_cell");
    spice::write_text(folder + "/cells.lib", "library (earlier) {\n}\n");
    spice::write_text(folder + "/pending", "thread-pi:liberty:" + inv + "/tt/present  left out\nthread-pi:liberty:" +
                                               buffer + "/tt/present  left out\n");
    auto outcome = run(liberty(folder, {inv, buffer}));
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(folder + "/cells.lib: no cell to write, all 2 left out (" + folder + "/left_out.txt)"),
              std::string::npos)
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/cells.lib"));

    lvs(folder, inv, scaled_width(folder, "1.5"));
    spice::write_text(folder + "/pending", "flow:lvs:" + inv + "  pfet width 1.5 against 1\n");
    outcome = run(liberty(folder, {inv}));
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("no cell to write, all 1 left out"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/cells.lib"));
}
