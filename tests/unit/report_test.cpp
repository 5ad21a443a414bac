#include "expect_error.hpp"
#include "report/lvs.hpp"
#include "report/open_items.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <set>
#include <string>
#include <vector>

using namespace threadpi;

namespace {

void expect_holds(const std::string& text, const std::string& part) {
    EXPECT_NE(text.find(part), std::string::npos) << "no '" << part << "' in\n" << text;
}

}

TEST(ReportOpenItems, ListAgainstChecks) {
    std::vector<report::OpenItem> items{{"flow:layout:net_long", "misses"},
                                        {"flow:check:drive_scaling", "not built yet"},
                                        {"flow:other", "kept"}};
    report::Verdicts verdicts{{"flow:layout:net_long", "flow:layout:net_short"},
                              {{"flow:layout:net_short", "5.1% off"}},
                              {"flow:check:drive_scaling"}};
    EXPECT_EQ(report::open_item_problems(items, verdicts),
              (std::vector<std::string>{"flow:layout:net_long is listed but passes",
                                        "flow:check:drive_scaling says the check is not built, but it ran",
                                        "flow:layout:net_short fails and is not listed: 5.1% off"}));
    EXPECT_TRUE(report::open_item_problems({{"flow:layout:net_short", "5.1% off"}},
                                           {{"flow:layout:net_short"}, {{"flow:layout:net_short", "5.1% off"}}, {}})
                    .empty());

    report::throw_open_item_problems({}, "nothing to say");
    expect_error([] { report::throw_open_item_problems({"one", "two"}, "pending:"); }, "pending:\n  one\n  two");
}

namespace {

const std::string lvs_summary =
    "Subcircuit summary:\n"
    "Circuit 1: CELL                            |Circuit 2: CELL                            \n"
    "-------------------------------------------|-------------------------------------------\n"
    "sky130_fd_pr__nfet_01v8 (1)                |nfet_01v8 (1)                              \n"
    "sky130_fd_pr__pfet_01v8_hvt (1)            |pfet_01v8_hvt (1)                          \n"
    "Number of devices: 2                       |Number of devices: 2                       \n"
    "Number of nets: 6                          |Number of nets: 6                          \n"
    "---------------------------------------------------------------------------------------\n";

std::string lvs_file(const TempFolder& folder, const std::string& cell, bool matched) {
    return folder.file(cell + ".result", cell + (matched ? " pass\n" : " fail\n") + lvs_summary +
                                             (matched ? "Netlists match uniquely.\n" : "Netlists do not match.\n") +
                                             "Final result: Circuits match uniquely.\n");
}

}

TEST(LvsReport, TableConsoleAndVerdicts) {
    TempFolder folder;
    auto lvs = report::lvs_report({lvs_file(folder, "sky130_fd_sc_hd__inv_1", true),
                                   lvs_file(folder, "sky130_fd_sc_hd__inv_2", false)},
                                  "a test run");
    expect_holds(lvs.markdown, "from netgen's comparisons of the device views in a test run.\n");
    expect_holds(lvs.markdown, "| sky130_fd_sc_hd__inv_1 | pass | 2 | 2 |  |\n");
    expect_holds(lvs.markdown, "| sky130_fd_sc_hd__inv_2 | fail | 2 | 2 | Netlists do not match.; Final result: "
                               "Circuits match uniquely. |\n");
    EXPECT_EQ(lvs.console.substr(0, lvs.console.find('\n') + 1), "sky130_fd_sc_hd__inv_2: fail\n");
    expect_holds(lvs.console, "Netlists do not match.\n");
    EXPECT_EQ(lvs.console.substr(lvs.console.rfind('\n', lvs.console.size() - 2) + 1),
              "lvs: 1 of 2 cells match the kit CDL\n");
    EXPECT_EQ(lvs.verdicts.judged,
              (std::set<std::string>{"flow:lvs:sky130_fd_sc_hd__inv_1", "flow:lvs:sky130_fd_sc_hd__inv_2"}));
    EXPECT_EQ(lvs.verdicts.failing.size(), 1u);
    EXPECT_EQ(lvs.verdicts.failing.count("flow:lvs:sky130_fd_sc_hd__inv_2"), 1u);
}

TEST(LvsReport, CellWithTwoResultsFails) {
    TempFolder folder;
    auto path = lvs_file(folder, "sky130_fd_sc_hd__inv_1", true);
    expect_error([&] { report::lvs_report({path, path}, "run"); }, "sky130_fd_sc_hd__inv_1 has two lvs results");
    expect_error([&] { report::lvs_report({folder.path("sky130_fd_sc_hd__inv_4.result")}, "run"); }, "no lvs result");
}
