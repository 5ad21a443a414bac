#include "liberty/arc_class.hpp"
#include "report/histogram.hpp"
#include "report/signoff_figures.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

using namespace threadpi::report;
using threadpi::liberty::arc_class;
using nlohmann::json;

namespace {

std::string case_file(const std::string& name) {
    return std::string(THREADPI_SOURCE_DIR) + "/tests/cases/signoff_figures/" + name;
}

json item(const std::string& name, double table_ps, const std::vector<double>& ngspice_ps) {
    return {{"name", name}, {"status", "pass"}, {"gate", true}, {"table_ps", table_ps}, {"ngspice_ps", ngspice_ps}};
}

json report(const std::vector<json>& items) {
    return {{"version", "1.6c"}, {"checks", {{"arcs", {{"status", "pass"}, {"items", items}}}}}};
}

const std::string fall_delay = "sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall";
const std::string rise_slew = "sky130_fd_sc_hd__inv_1/tt/slew/A-Y/rise";

DeckDifference only(const json& document) {
    auto differences = deck_differences(document, "test.json");
    if (differences.size() != 1)
        throw std::runtime_error("expected one grid-point item, got " + std::to_string(differences.size()));
    return differences.front();
}

std::vector<double> errors_of(const std::vector<ReferenceRow>& rows, const std::string& arc_class) {
    std::vector<double> errors;
    for (const auto& row : rows)
        if (row.arc_class == arc_class)
            errors.push_back(row.error_pct);
    return errors;
}

}

// 2.5% of 100 ps is 2.5 ps, above the 1 ps floor
TEST(SignoffFiguresDeck, PercentBoundJustPastFails) {
    auto difference = only(report({item(fall_delay, 97.49, {100})}));
    EXPECT_NEAR(difference.difference_ps, 2.51, 1e-9);
    EXPECT_NEAR(difference.allowed_ps, 2.5, 1e-12);
    EXPECT_FALSE(difference.within);
    expect_error([&] { require_within_bound({difference}); }, fall_delay);

    auto above = only(report({item(fall_delay, 102.51, {100})}));
    EXPECT_FALSE(above.within);
    expect_error([&] { require_within_bound({above}); }, "past the allowed value");
}

TEST(SignoffFiguresDeck, PercentBoundJustUnderPasses) {
    auto difference = only(report({item(fall_delay, 97.51, {100})}));
    EXPECT_NEAR(difference.difference_pct, 2.49, 1e-9);
    EXPECT_TRUE(difference.within);
    EXPECT_NO_THROW(require_within_bound({difference}));

    auto above = only(report({item(fall_delay, 102.49, {100})}));
    EXPECT_NEAR(above.difference_ps, -2.49, 1e-9);
    EXPECT_TRUE(above.within);
}

// 2.5% of 20 ps is 0.5 ps, so the 1 ps floor rules
TEST(SignoffFiguresDeck, FloorBoundJustPastFails) {
    auto difference = only(report({item(rise_slew, 18.99, {20})}));
    EXPECT_DOUBLE_EQ(difference.allowed_ps, 1.0);
    EXPECT_FALSE(difference.within);
    expect_error([&] { require_within_bound({difference}); }, rise_slew);
}

TEST(SignoffFiguresDeck, FloorBoundJustUnderPasses) {
    auto difference = only(report({item(rise_slew, 19.01, {20})}));
    EXPECT_DOUBLE_EQ(difference.allowed_ps, 1.0);
    EXPECT_TRUE(difference.within);
    EXPECT_NO_THROW(require_within_bound({difference}));
}

TEST(SignoffFiguresDeck, BoundsAreParameters) {
    auto differences = deck_differences(report({item(fall_delay, 97.49, {100})}), "test.json", 5, 2);
    ASSERT_EQ(differences.size(), 1u);
    EXPECT_DOUBLE_EQ(differences.front().allowed_ps, 5.0);
    EXPECT_TRUE(differences.front().within);
}

TEST(SignoffFiguresDeck, WorstOfUnequalInBothOrders) {
    auto small = item(fall_delay, 100.5, {100});
    auto large = item(rise_slew, 49, {50});
    EXPECT_EQ(worst_difference(deck_differences(report({small, large}), "test.json")).name, rise_slew);
    EXPECT_EQ(worst_difference(deck_differences(report({large, small}), "test.json")).name, rise_slew);
}

// the written entry is the greatest over the side states, so the fast state's run is not its figure
TEST(SignoffFiguresDeck, GreatestRunFirst) {
    auto difference = only(report({item(fall_delay, 100, {104, 97})}));
    EXPECT_DOUBLE_EQ(difference.ngspice_ps, 104);
    EXPECT_DOUBLE_EQ(difference.difference_ps, 4);
    EXPECT_FALSE(difference.within);
}

TEST(SignoffFiguresDeck, GreatestRunSecond) {
    auto difference = only(report({item(fall_delay, 100, {97, 104})}));
    EXPECT_DOUBLE_EQ(difference.ngspice_ps, 104);
    EXPECT_DOUBLE_EQ(difference.difference_ps, 4);
    EXPECT_FALSE(difference.within);
}

// a slow side state that the table holds, beside a fast one far below it
TEST(SignoffFiguresDeck, FastSideStateIsNotTheTablesFigure) {
    auto difference = only(report({item(fall_delay, 194.775, {164.856, 194.675})}));
    EXPECT_DOUBLE_EQ(difference.ngspice_ps, 194.675);
    EXPECT_TRUE(difference.within);
}

TEST(SignoffFiguresDeck, BetweenItemIgnored) {
    auto between = item(fall_delay + "/between", 50, {100});
    auto differences = deck_differences(report({between, item(rise_slew, 50, {50.1})}), "test.json");
    ASSERT_EQ(differences.size(), 1u);
    EXPECT_EQ(differences.front().name, rise_slew);
    EXPECT_NO_THROW(require_within_bound(differences));
}

TEST(SignoffFiguresDeck, OtherItemsWithoutTableSkipped) {
    json capacitance = {{"name", "sky130_fd_sc_hd__inv_1/tt/capacitance/A"}, {"status", "pass"}};
    auto differences = deck_differences(report({capacitance, item(rise_slew, 50, {50.1})}), "test.json");
    ASSERT_EQ(differences.size(), 1u);
    EXPECT_EQ(differences.front().cell, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(differences.front().corner, "tt");
    EXPECT_EQ(differences.front().kind, "slew");
    EXPECT_EQ(differences.front().arc, "A-Y");
    EXPECT_EQ(differences.front().edge, "rise");
}

TEST(SignoffFiguresDeck, NoGridPointItemThrows) {
    auto between = item(fall_delay + "/between", 50, {50});
    expect_error([&] { deck_differences(report({between}), "test.json"); }, "no grid-point");
    expect_error([&] { deck_differences(report({}), "test.json"); }, "no grid-point");
}

TEST(SignoffFiguresDeck, MissingArcsThrows) {
    expect_error([] { deck_differences(read_report(case_file("no_arcs.json")), "no_arcs.json"); },
                 "no checks.arcs");
}

TEST(SignoffFiguresDeck, GarbledJsonThrows) {
    expect_error([] { read_report(case_file("garbled.json")); }, "garbled.json: not valid JSON");
}

TEST(SignoffFiguresDeck, MissingFileThrows) {
    expect_error([] { read_report(case_file("absent.json")); }, "absent.json");
}

TEST(SignoffFiguresDeck, ItemWithoutNgspiceThrows) {
    json bare = {{"name", fall_delay}, {"table_ps", 57.8}};
    expect_error([&] { deck_differences(report({bare}), "test.json"); }, fall_delay + ": no ngspice_ps");

    expect_error([] { deck_differences(report({item(fall_delay, 57.8, {})}), "test.json"); },
                 "ngspice_ps is empty");

    json text = item(fall_delay, 57.8, {57.6});
    text["ngspice_ps"] = json::array({"57.6"});
    expect_error([&] { deck_differences(report({text}), "test.json"); }, "ngspice_ps[0] is not a number");
}

TEST(SignoffFiguresDeck, DelayWithoutTableThrows) {
    json bare = {{"name", fall_delay}, {"ngspice_ps", {57.6}}};
    expect_error([&] { deck_differences(report({bare}), "test.json"); }, "no table_ps");
}

TEST(SignoffFiguresDeck, UnknownKindWithTableThrows) {
    auto setup = item("sky130_fd_sc_hd__dfxtp_1/tt/setup/CLK-D/rise", 80, {81});
    expect_error([&] { deck_differences(report({setup}), "test.json"); }, "kind 'setup'");
}

TEST(SignoffFiguresHistogram, MedianOfKnownValues) {
    auto rows = read_reference(case_file("known.csv"));
    ASSERT_EQ(rows.size(), 11u);
    EXPECT_NEAR(median(errors_of(rows, "combinational delay")), 2, 1e-9);
    EXPECT_NEAR(median(errors_of(rows, "transition")), 0, 1e-9);
    EXPECT_NEAR(median(errors_of(rows, "clock-to-Q")), 50, 1e-9);
    EXPECT_NEAR(median(errors_of(rows, "setup")), -25, 1e-9);
    EXPECT_NEAR(median(errors_of(rows, "hold")), -25, 1e-9);
    EXPECT_NEAR(median(errors_of(rows, "three-state enable")), -10, 1e-9);
    EXPECT_NEAR(median(errors_of(rows, "three-state disable")), 20, 1e-9);
    EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
    expect_error([] { median({}); }, "no values");
}

TEST(SignoffFiguresHistogram, ValueOnEdgeGoesUp) {
    auto coarse = histogram({-5, 0, -50, 50, -50.001, 49.999}, -50, 50, 5);
    ASSERT_EQ(coarse.counts.size(), 22u);
    EXPECT_EQ(coarse.counts[0], 1u);             // -50.001
    EXPECT_EQ(coarse.counts[1], 1u);             // [-50, -45) holds -50
    EXPECT_EQ(coarse.counts[10], 1u);            // [-5, 0) holds -5
    EXPECT_EQ(coarse.counts[11], 1u);            // [0, 5) holds 0
    EXPECT_EQ(coarse.counts[20], 1u);            // [45, 50) holds 49.999
    EXPECT_EQ(coarse.counts[21], 1u);            // 50 is over

    auto fine = histogram({0.5, -4.5, 4.5, 0.49999}, -5, 5, 0.5);
    ASSERT_EQ(fine.counts.size(), 22u);
    EXPECT_EQ(fine.counts[12], 1u);              // [0.5, 1)
    EXPECT_EQ(fine.counts[11], 1u);              // [0, 0.5)
    EXPECT_EQ(fine.counts[2], 1u);               // [-4.5, -4)
    EXPECT_EQ(fine.counts[20], 1u);              // [4.5, 5)
}

TEST(SignoffFiguresHistogram, TextRows) {
    auto text = histogram_text(histogram({-1, -2, 3}, -5, 5, 5));
    EXPECT_EQ(text,
              "  (-inf, -5)      0\n"
              "  [-5, 0)     ##  2\n"
              "  [0, 5)      #   1\n"
              "  [5, inf)        0\n");
}

TEST(SignoffFiguresHistogram, BinsMustFitRange) {
    expect_error([] { histogram({1}, -5, 5, 3); }, "whole number of bins");
    expect_error([] { histogram({1}, 5, -5, 1); }, "low < high");
}

TEST(SignoffFiguresReference, GarbledNumberThrows) {
    expect_error([] { read_reference(case_file("garbled_number.csv")); }, "garbled_number.csv:2: own_ps");
}

TEST(SignoffFiguresReference, MissingColumnThrows) {
    expect_error([] { read_reference(case_file("missing_column.csv")); }, "no column kit_ps");
    expect_error([] { read_reference(case_file("short_row.csv")); }, "short_row.csv:3: 6 fields");
}

TEST(SignoffFiguresReference, UnknownTimingTypeThrows) {
    expect_error([] { read_reference(case_file("unknown_timing_type.csv")); },
                 "unknown_timing_type.csv:2: table cell_rise with timing_type clear");
    expect_error([] { arc_class("cell_rise", "setup_rising"); }, "timing_type setup_rising");
}

TEST(SignoffFiguresReference, ZeroKitThrows) {
    expect_error([] { read_reference(case_file("zero_kit.csv")); }, "zero_kit.csv:2: kit_ps is 0");
}

TEST(SignoffFiguresReference, HeaderOnlyThrows) {
    expect_error([] { read_reference(case_file("header_only.csv")); }, "no rows");
    expect_error([] { read_reference(case_file("absent.csv")); }, "absent.csv");
}

TEST(SignoffFiguresReport, CutDownRun) {
    auto figures = signoff_figures(case_file("report.json"), case_file("reference.csv"));
    ASSERT_EQ(figures.differences.size(), 4u);
    EXPECT_NO_THROW(require_within_bound(figures.differences));
    EXPECT_NE(figures.text.find("| sky130_fd_sc_hd__clkbuf_8 | A-X/fall | delay | 150.685 | 150.691 | 0.006 |"),
              std::string::npos);
    EXPECT_NE(figures.text.find("### combinational delay\n\n2 grid points"), std::string::npos);
    EXPECT_NE(figures.text.find("### transition\n\n6 entries"), std::string::npos);
    EXPECT_EQ(figures.text.find("clock-to-Q"), std::string::npos);
    EXPECT_EQ(figures.text.find("/between"), std::string::npos);
}

TEST(SignoffFiguresReport, ItemMissingFromReferenceThrows) {
    expect_error([] { signoff_figures(case_file("report.json"), case_file("known.csv")); },
                 "has no cell_fall rows for sky130_fd_sc_hd__clkbuf_8 A-X");
}

// signoff names ebufn_4's enable arc TE_B-Z~neg, and its reference rows stand under TE_B-Z
TEST(SignoffFiguresReport, SenseLabelledArcTakesItsPinsRows) {
    auto folder = std::string(::testing::TempDir()) + "/signoff_figures_sense";
    std::filesystem::create_directories(folder);
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream(folder + "/" + name) << text;
        return folder + "/" + name;
    };
    auto enable = "sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/fall";
    auto path = write("report.json", report({item(enable, 100.0, {100.5})}).dump());
    const std::string head = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";
    const std::string enable_row = "sky130_fd_sc_hd__ebufn_4,TE_B-Z,three_state_enable,cell_fall,0 0,110,100\n";
    auto figures = signoff_figures(path, write("enable.csv", head + enable_row));
    ASSERT_EQ(figures.differences.size(), 1u);
    EXPECT_NE(figures.text.find("### three-state enable\n\n1 grid points"), std::string::npos) << figures.text;

    // the pins alone must not reach another timing group's rows of the same table
    const std::string disable_row = "sky130_fd_sc_hd__ebufn_4,TE_B-Z,three_state_disable,cell_fall,0 0,40,42\n";
    auto both = write("both.csv", head + enable_row + disable_row);
    expect_error([&] { signoff_figures(path, both); }, "fall in more than one class");
    auto other = write("other.csv", head + "sky130_fd_sc_hd__ebufn_4,A-Z,combinational,cell_fall,0 0,110,100\n");
    expect_error([&] { signoff_figures(path, other); }, "has no cell_fall rows for sky130_fd_sc_hd__ebufn_4 TE_B-Z~neg");
}

namespace {

const std::string enable_rise = "sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/rise";
const std::vector<threadpi::liberty::OpenItem> z_row{{"sky130_fd_sc_hd__ebufn_4/tt/*-Z*", "tool: a made-up reason"}};

}

// an item that a 'tool:' row holds is run on another load than its entry, so its difference
// is kept but not held, whether signoff passed it or not; an item outside the row is held
TEST(SignoffFiguresDeck, ItemOnAToolRowIsNotHeld) {
    auto held = deck_differences(report({item(enable_rise, 509, {555.4})}), "test.json", 2.5, 1.0, z_row);
    ASSERT_EQ(held.size(), 1u);
    EXPECT_FALSE(held.front().within);
    EXPECT_EQ(held.front().tool, "tool: a made-up reason");
    EXPECT_NO_THROW(require_within_bound(held));

    auto outside = deck_differences(report({item(fall_delay, 90, {100})}), "test.json", 2.5, 1.0, z_row);
    EXPECT_EQ(outside.front().tool, "");
    expect_error([&] { require_within_bound(outside); }, fall_delay);
}

// the nearest item to its bound is taken among the held ones, in both orders
TEST(SignoffFiguresDeck, WorstLeavesOutToolItemsInBothOrders) {
    auto tool = item(enable_rise, 509, {555.4});
    auto small = item(fall_delay, 100.5, {100});
    EXPECT_EQ(worst_difference(deck_differences(report({tool, small}), "test.json", 2.5, 1.0, z_row)).name, fall_delay);
    EXPECT_EQ(worst_difference(deck_differences(report({small, tool}), "test.json", 2.5, 1.0, z_row)).name, fall_delay);
    expect_error([&] { worst_difference(deck_differences(report({tool}), "test.json", 2.5, 1.0, z_row)); },
                 "no deck difference to rank");
}

// a row's * runs over slashes, so one pattern holds every delay and slew item into Z and no capacitance item
TEST(SignoffFiguresDeck, ToolRowPatterns) {
    using threadpi::liberty::item_matches;
    const std::string pattern = z_row.front().key;
    EXPECT_TRUE(item_matches(pattern, enable_rise));
    EXPECT_TRUE(item_matches(pattern, "sky130_fd_sc_hd__ebufn_4/tt/slew/A-Z/fall"));
    EXPECT_FALSE(item_matches(pattern, "sky130_fd_sc_hd__ebufn_4/tt/capacitance/TE_B"));
    EXPECT_FALSE(item_matches(pattern, "sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall"));
}

namespace {

std::string pending_file(const std::string& folder, const std::string& text) {
    std::filesystem::create_directories(folder);
    std::ofstream(folder + "/pending") << text;
    return folder + "/pending";
}

}

// rows of every variant and of this one, 'tool:' rows of the arcs check alone
TEST(SignoffFiguresDeck, ToolRowsOfTheCheckAndVariant) {
    auto path = pending_file(std::string(::testing::TempDir()) + "/signoff_figures_rows",
                             "# a comment\n"
                             "thread-pi:arcs:a/*  tool: of every variant\n"
                             "thread-pi-ci:arcs:b/*  tool: of the CI set\n"
                             "thread-pi-full:arcs:c/*  tool: of the full set\n"
                             "thread-pi:arcs:d/*  misses by 30%\n"
                             "thread-pi:reference:e  tool: another check\n");
    auto rows = threadpi::liberty::tool_rows(path, "arcs", "thread-pi-ci");
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].key, "a/*");
    EXPECT_EQ(rows[1].key, "b/*");
    EXPECT_EQ(rows[1].reason, "tool: of the CI set");
    EXPECT_EQ(threadpi::liberty::tool_rows(path, "arcs", "thread-pi-full").at(1).key, "c/*");

    auto bare = pending_file(std::string(::testing::TempDir()) + "/signoff_figures_bare", "thread-pi:arcs:a/*\n");
    expect_error([&] { threadpi::liberty::tool_rows(bare, "arcs", "thread-pi-ci"); }, "gives no reason");
    expect_error([] { threadpi::liberty::tool_rows("/nonexistent/pending", "arcs", "thread-pi-ci"); }, "cannot read");
}

// the report counts the held items and names the ones on a 'tool:' row, read from the list under the
// report's name; a report without a name cannot be matched to the list
TEST(SignoffFiguresReport, ToolItemsNamedApart) {
    auto folder = std::string(::testing::TempDir()) + "/signoff_figures_tool";
    std::filesystem::create_directories(folder);
    auto path = folder + "/report.json";
    auto document = report({item("sky130_fd_sc_hd__ebufn_4/tt/delay/TE_B-Z~neg/fall", 100.0, {100.5}),
                            item("sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall", 100.0, {100.5}),
                            item(enable_rise, 509, {555.4})});
    document["name"] = "thread-pi-ci";
    std::ofstream(path) << document.dump();
    auto reference = folder + "/reference.csv";
    std::ofstream(reference) << "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                "sky130_fd_sc_hd__ebufn_4,TE_B-Z,three_state_enable,cell_fall,0 0,110,100\n"
                                "sky130_fd_sc_hd__ebufn_4,TE_B-Z,three_state_enable,cell_rise,0 0,110,100\n"
                                "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,0 0,110,100\n";
    auto pending = pending_file(folder, "thread-pi:arcs:sky130_fd_sc_hd__ebufn_4/tt/*-Z*  tool: a made-up reason\n");
    auto figures = signoff_figures(path, reference, pending);
    EXPECT_NE(figures.text.find("| 509.000 | 555.400 | 46.400 | 8.35 | 13.885 | not held, tool: row |"),
              std::string::npos)
        << figures.text;
    EXPECT_NE(figures.text.find("1 grid points held, 0 past the allowed difference. Nearest its bound: "
                                "sky130_fd_sc_hd__inv_1/tt/delay/A-Y/fall"),
              std::string::npos)
        << figures.text;
    EXPECT_NE(figures.text.find("2 grid points stand on a 'tool:' row of signoff/pending"), std::string::npos);
    EXPECT_NE(figures.text.find("### combinational delay\n\n1 grid points"), std::string::npos) << figures.text;
    auto deck_part = figures.text.substr(0, figures.text.find("## Error against the kit's tables"));
    EXPECT_EQ(deck_part.find("### three-state enable"), std::string::npos) << figures.text;
    EXPECT_NO_THROW(require_within_bound(figures.differences));

    document.erase("name");
    std::ofstream(path) << document.dump();
    expect_error([&] { signoff_figures(path, reference, pending); }, "the report has no name");
}
