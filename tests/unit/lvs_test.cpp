#include "extract/lvs.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <fstream>
#include <string>

using namespace threadpi::extract;

namespace {

const std::string summary =
    "Subcircuit summary:\n"
    "Circuit 1: sky130_fd_sc_hd__ebufn_4        |Circuit 2: sky130_fd_sc_hd__ebufn_4        \n"
    "-------------------------------------------|-------------------------------------------\n"
    "sky130_fd_pr__pfet_01v8_hvt (10->4)        |pfet_01v8_hvt (10->4)                      \n"
    "sky130_fd_pr__nfet_01v8 (10->4)            |nfet_01v8 (10->4)                          \n"
    "Number of devices: 8                       |Number of devices: 8                       \n"
    "Number of nets: 11                         |Number of nets: 11                         \n"
    "---------------------------------------------------------------------------------------\n";

const std::string length_error =
    "Netlists match uniquely with property errors.\n"
    "sky130_fd_pr__nfet_01v8:8 vs. nfet_01v8:MN0:\n"
    " l circuit1: 0.3   circuit2: 0.15   (delta=66.7%, cutoff=1%)\n"
    "Final result: Circuits match uniquely.\n"
    "Property errors were found.\n";

std::string written(const std::string& name, const std::string& text) {
    auto path = testing::TempDir() + name;
    std::ofstream(path) << text;
    return path;
}

}

TEST(Lvs, PassCountsFingersAndMergedDevices) {
    auto result = parse_lvs_result("sky130_fd_sc_hd__ebufn_4 pass\n" + summary +
                                       "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n",
                                   "case");
    EXPECT_EQ(result.cell, "sky130_fd_sc_hd__ebufn_4");
    EXPECT_TRUE(result.matched);
    EXPECT_EQ(result.extracted_devices, 20);
    EXPECT_EQ(result.merged_devices, 8);
}

TEST(Lvs, PropertyErrorNamesDevicePairAndValues) {
    auto result = parse_lvs_result("sky130_fd_sc_hd__ebufn_4 fail\n" + summary + length_error, "case");
    EXPECT_FALSE(result.matched);
    EXPECT_EQ(lvs_mismatch(result),
              "sky130_fd_pr__nfet_01v8:8 vs. nfet_01v8:MN0: l circuit1: 0.3 circuit2: 0.15 (delta=66.7%, cutoff=1%)");
}

TEST(Lvs, TopologyMismatchKeepsNetgenLines) {
    auto result = parse_lvs_result("sky130_fd_sc_hd__inv_1 fail\n" + summary +
                                       "Netlists do not match.\nVGND                |VPWR **Mismatch**\n"
                                       "Final result: Top level cell failed pin matching.\n",
                                   "case");
    EXPECT_EQ(lvs_mismatch(result), "Netlists do not match.; VGND |VPWR **Mismatch**; "
                                    "Final result: Top level cell failed pin matching.");
}

TEST(Lvs, GarbledResultsFail) {
    expect_error([] { parse_lvs_result("", "empty"); }, "empty: empty lvs result");
    expect_error([] { parse_lvs_result("sky130_fd_sc_hd__inv_1 passed\n" + summary, "word"); },
                 "word: first line is not");
    expect_error([] { parse_lvs_result("sky130_fd_sc_hd__inv_1 pass extra\n" + summary, "extra"); },
                 "extra: first line is not");
    expect_error([] { parse_lvs_result("sky130_fd_sc_hd__inv_1 pass\nFinal result: Circuits match uniquely.\n", "bare"); },
                 "bare: no netgen subcircuit summary");
    expect_error([] { parse_lvs_result("sky130_fd_sc_hd__inv_1 pass\nSubcircuit summary:\n", "counts"); },
                 "counts: no device counts");
}

TEST(Lvs, MatchWithUnequalDeviceCountsFails) {
    auto text = summary;
    text.replace(text.rfind("Number of devices: 8"), 20, "Number of devices: 9");
    expect_error([&] { parse_lvs_result("sky130_fd_sc_hd__ebufn_4 pass\n" + text, "unequal"); },
                 "unequal: a match with 8 and 9 devices");
}

TEST(Lvs, FileMustBeNamedAfterItsCell) {
    expect_error([] { read_lvs_result(testing::TempDir() + "no_such.result"); }, "no lvs result");
    auto path = written("sky130_fd_sc_hd__inv_1.result", "sky130_fd_sc_hd__inv_2 pass\n" + summary);
    expect_error([&] { read_lvs_result(path); }, "holds the result of sky130_fd_sc_hd__inv_2");
}
