#include "report/cell_medians.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

using namespace threadpi;
using nlohmann::json;
using report::CellMedian;
using report::kit_errors;
using report::least;
using report::leave_out;
using report::median_error;

namespace {

// corners all differ, so a swapped axis or edge moves the figure
liberty::Table table(double base) {
    return {{1e-11, 1e-9}, {1e-15, 1e-13}, {{base, 2 * base}, {3 * base, 5 * base}}};
}

liberty::Arc kit_arc(const std::string& related, double rise, double fall, double rise_slew, double fall_slew) {
    liberty::Arc arc;
    arc.pin = "Y";
    arc.related_pin = related;
    arc.timing_type = "combinational";
    arc.cell_rise = table(rise);
    arc.cell_fall = table(fall);
    arc.rise_transition = table(rise_slew);
    arc.fall_transition = table(fall_slew);
    return arc;
}

json one_point(double slew, double load, double value) {
    return {{"index_1", {slew}}, {"index_2", {load}}, {"values", {{value}}}};
}

json result(const std::string& related, const std::string& name, double slew, double load, double value) {
    return {{"cell", "nokit_mux2i"},
            {"arcs", {{{"related_pin", related}, {"pin", "Y"}, {"tables", {{name, one_point(slew, load, value)}}}}}}};
}

}

TEST(CellMedians, ErrorAgainstTheKitOffTheGridInTheLastInterval) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    kit.arcs.push_back(kit_arc("A0", 1e-10, 7e-11, 4e-11, 3e-11));
    // three quarters along the slews, half along the loads: 3.375 times the first corner
    auto errors = kit_errors(result("A0", "cell_rise", 7.525e-10, 5.05e-14, 3.375e-10 * 1.1), kit).errors;
    ASSERT_EQ(errors.size(), 1u);
    EXPECT_NEAR(errors[0], 10.0, 1e-9);
    errors = kit_errors(result("A0", "fall_transition", 7.525e-10, 5.05e-14, 3e-11 * 3.375 * 0.8), kit).errors;
    EXPECT_NEAR(errors[0], -20.0, 1e-9);
}

TEST(CellMedians, SplitArcTakesTheGreaterGroupTableByTableInBothOrders) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto slow = kit_arc("S", 2e-10, 1e-10, 4e-11, 5e-11);
    auto fast = kit_arc("S", 1e-10, 2e-10, 6e-11, 7e-11);
    for (int order = 0; order < 2; ++order) {
        kit.arcs = order ? std::vector<liberty::Arc>{slow, fast} : std::vector<liberty::Arc>{fast, slow};
        // the slow group's delay, the fast group's greater transition
        EXPECT_NEAR(kit_errors(result("S", "cell_rise", 1e-11, 1e-15, 2e-10), kit).errors[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "rise_transition", 1e-11, 1e-15, 6e-11), kit).errors[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "cell_fall", 1e-11, 1e-15, 2e-10), kit).errors[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "fall_transition", 1e-11, 1e-15, 7e-11), kit).errors[0], 0, 1e-9);
    }
}

TEST(CellMedians, NegativeKitFigureCountsAndZeroHasNoShare) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto arc = kit_arc("A0", 1e-10, 1e-10, 1e-10, 1e-10);
    arc.cell_fall.values = {{-2e-11, 1e-10}, {0, 3e-10}};
    kit.arcs.push_back(arc);
    auto both = result("A0", "cell_fall", 1e-11, 1e-15, 5e-11);
    both["arcs"][0]["tables"]["cell_rise"] = one_point(1e-11, 1e-15, 1.1e-10);
    auto found = kit_errors(both, kit);
    EXPECT_EQ(found.without_share, 0u);
    // tables in name order: cell_fall against -20 ps, then cell_rise
    ASSERT_EQ(found.errors.size(), 2u);
    EXPECT_NEAR(found.errors[0], -350, 1e-9);
    EXPECT_NEAR(found.errors[1], 10, 1e-9);
    auto zero = result("A0", "cell_fall", 1e-9, 1e-15, 5e-11);
    zero["arcs"][0]["tables"]["cell_rise"] = one_point(1e-11, 1e-15, 1.1e-10);
    found = kit_errors(zero, kit);
    EXPECT_EQ(found.without_share, 1u);
    ASSERT_EQ(found.errors.size(), 1u);
    expect_error([&] { kit_errors(result("A0", "cell_fall", 1e-9, 1e-15, 5e-11), kit); },
                 "nokit_mux2i: no table entries with a figure other than zero in the kit");
}

TEST(CellMedians, ArcMissingFromTheKitFails) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    kit.arcs.push_back(kit_arc("A0", 1e-10, 1e-10, 1e-10, 1e-10));
    expect_error([&] { kit_errors(result("A1", "cell_rise", 1e-11, 1e-15, 1e-10), kit); },
                 "nokit_mux2i: the kit has no combinational arc from A1 to Y");
    expect_error([&] { kit_errors(result("A0", "cell_rose", 1e-11, 1e-15, 1e-10), kit); }, "cell_rose");
    auto ragged = result("A0", "cell_rise", 1e-11, 1e-15, 1e-10);
    ragged["arcs"][0]["tables"]["cell_rise"]["values"] = json::array();
    expect_error([&] { kit_errors(ragged, kit); }, "rows differ from index_1");
}

TEST(CellMedians, MedianOfMagnitudes) {
    EXPECT_DOUBLE_EQ(median_error({-12, 3, 5}), 5);
    EXPECT_DOUBLE_EQ(median_error({-12, -9, 3}), 9);
    EXPECT_DOUBLE_EQ(median_error({-4, 2}), 3);
    expect_error([] { median_error({}); }, "median of no values");
}

TEST(CellMedians, HoldingLibraryLeavesNothingOut) {
    EXPECT_TRUE(leave_out({{"a", {20, 20, 20}}, {"b", {1, 1, 1, 1, 1}}}, 10).empty());
}

TEST(CellMedians, MissingLibraryLeavesTheFurthestFirst) {
    // without a, the pooled median is 10.5, just past the bound
    std::map<std::string, std::vector<double>> errors{
        {"a", {-30, 30, 30}}, {"b", {10.5, 10.5}}, {"c", {1, 2}}, {"d", {11, 12}}};
    EXPECT_EQ(leave_out(errors, 10), (std::vector<std::string>{"a", "d"}));
    errors = {{"a", {1, 2}}, {"b", {30, 30, 30}}, {"c", {11, 11}}};
    EXPECT_EQ(leave_out(errors, 10), (std::vector<std::string>{"b"}));
    EXPECT_TRUE(leave_out({{"a", {10, 10}}}, 10).empty());
    expect_error([] { leave_out({{"a", {11, 11}}}, 10); }, "every cell left out");
}

TEST(CellMedians, LeastPicksTheSmallestInBothOrders) {
    std::vector<CellMedian> medians{{"inv_1", 10, 0, 12.6, 8.0, 9.0}, {"inv_2", 10, 0, 7.1, 4.0, 8.0}};
    EXPECT_EQ(least(medians, {"inv_1", "inv_2"}).cell, "inv_2");
    EXPECT_EQ(least(medians, {"inv_2", "inv_1"}).cell, "inv_2");
    medians[0].rc_pct = 5;
    EXPECT_EQ(least(medians, {"inv_1", "inv_2"}).cell, "inv_1");
    EXPECT_EQ(least(medians, {"inv_2", "inv_1"}).cell, "inv_1");
    expect_error([&] { least(medians, {"inv_1", "nokit_inv"}); }, "candidate nokit_inv was not characterised");
}

namespace {

// buf holds the sample's median down; inv_a and inv_b each hold it alone, inv_a with more
// room, while inv_c and nand_a leave with any inverter
const std::map<std::string, std::vector<double>> sample_errors{
    {"buf", {1, 2, 3, 4}},      {"inv_a", {11, 12}},       {"inv_b", {11, 13, 14}},
    {"inv_c", {30, 30, 30, 30}}, {"nand_a", {20, 20, 20}}, {"nand_b", {25, 25, 25}}};

std::vector<CellMedian> sample_medians() {
    std::vector<CellMedian> medians;
    for (const auto& [cell, errors] : sample_errors)
        medians.push_back({cell, errors.size(), 0, median_error(errors), 0, 0});
    return medians;
}

}

TEST(CellMedians, LibraryOfKeepsWhatHolds) {
    auto library = report::library_of(sample_errors, {"buf", "inv_a", "nand_a"}, 10);
    EXPECT_EQ(library.left, (std::vector<std::string>{"nand_a"}));
    EXPECT_EQ(library.kept, (std::vector<std::string>{"buf", "inv_a"}));
    EXPECT_DOUBLE_EQ(library.median_pct, 3.5);
    expect_error([] { report::library_of(sample_errors, {"buf", "nokit_inv"}, 10); }, "nokit_inv was not characterised");
}

TEST(CellMedians, ChoiceStaysInTheLibraryWithTheMostRoomInBothOrders) {
    report::Library full{{"buf", "inv_a", "inv_b"}, {}, 0};
    for (const auto& candidates : {std::vector<std::string>{"inv_a", "inv_b"}, std::vector<std::string>{"inv_b", "inv_a"}}) {
        auto weighed = report::weigh(sample_errors, {"buf", "inv_b", "nand_a"}, candidates, full, 10);
        ASSERT_EQ(weighed.size(), 2u);
        for (const auto& one : weighed)
            EXPECT_TRUE(one.kept && one.kept_in_full) << one.cell;
        EXPECT_EQ(report::choose(weighed, sample_medians()), "inv_a");
    }
    // inv_c leaves, so inv_b is chosen although inv_c's library keeps a lower median
    auto weighed = report::weigh(sample_errors, {"buf", "inv_b", "nand_a"}, {"inv_c", "inv_b"}, full, 10);
    EXPECT_FALSE(weighed[0].kept);
    EXPECT_EQ(report::choose(weighed, sample_medians()), "inv_b");
}

TEST(CellMedians, ChoiceMustStayInTheFullLibraryTooInBothOrders) {
    // inv_a gives the sample more room, but the full library leaves it out
    report::Library full{{"buf", "inv_b"}, {"inv_a"}, 0};
    for (const auto& candidates : {std::vector<std::string>{"inv_a", "inv_b"}, std::vector<std::string>{"inv_b", "inv_a"}}) {
        auto weighed = report::weigh(sample_errors, {"buf", "inv_b", "nand_a"}, candidates, full, 10);
        EXPECT_EQ(report::choose(weighed, sample_medians()), "inv_b");
    }
}

TEST(CellMedians, NoCandidateStaysTakesTheLeastOwnMedianInBothOrders) {
    report::Library full{{"buf", "inv_a", "nand_a", "nand_b"}, {}, 0};
    for (const auto& candidates :
         {std::vector<std::string>{"nand_a", "nand_b"}, std::vector<std::string>{"nand_b", "nand_a"}}) {
        auto weighed = report::weigh(sample_errors, {"buf", "inv_a", "nand_b"}, candidates, full, 10);
        for (const auto& one : weighed)
            EXPECT_FALSE(one.kept) << one.cell;
        EXPECT_EQ(report::choose(weighed, sample_medians()), "nand_a");
    }
}

TEST(CellMedians, ReportNamesTheChoiceAndTheSample) {
    report::MedianInputs inputs;
    inputs.run = "a test run";
    inputs.cells = sample_medians();
    inputs.cells[1].device_pct = 4.5;
    inputs.cells[1].plain_pct = 3.5;
    inputs.rc_errors = sample_errors;
    inputs.families = {{"inverter", {"inv_a", "inv_b"}}};
    inputs.sample = {"buf", "inv_b", "nand_a"};
    auto text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| inv_a | 2 | 0 | 11.5% | 4.5% | 3.5% |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("With every cell above written, the library median over all 19 entries is 20.0% by this "
                        "count, against a bound of 10%. It misses, so these cells are left out, furthest first, until "
                        "it holds: inv_c, nand_b, nand_a, inv_b. The rest hold 3.5%.\n"),
              std::string::npos)
        << text;
    // the library of every cell keeps buf and inv_a only
    EXPECT_NE(text.find("| inverter | inv_a | 11.5% | 4.5% | 3.5% | 3.5% | nand_a | kept | yes |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| inverter | inv_b | 13.0% | 0.0% | 0.0% | 4.0% | nand_a | left out |  |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("The CI sample (buf, inv_b, nand_a) keeps buf, inv_b with a library median of 4.0% by this "
                        "count, and leaves out nand_a.\n"),
              std::string::npos)
        << text;

    inputs.signoff_pct = 9.5;
    inputs.signoff_source = "report.json";
    inputs.written = {"buf", "inv_a", "inv_b", "inv_c", "nand_a", "nand_b"};
    inputs.signoff_cells = {{"buf", 2.4}, {"inv_a", 11.4}, {"inv_b", 13.1}, {"inv_c", 30}, {"nand_a", 20}};
    expect_error([&] { report::cell_medians_report(inputs); }, "report.json has no entries of nand_b");
    inputs.signoff_cells["nand_b"] = 24.9;
    text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| nand_b | 3 | 0 | 25.0% | 0.0% | 0.0% | 24.9% |\n"), std::string::npos) << text;

    // a left-out cell has no figures of signoff's, and must have none
    inputs.written = {"buf", "inv_a", "inv_b", "inv_c", "nand_a"};
    expect_error([&] { report::cell_medians_report(inputs); },
                 "report.json has entries of nand_b, which the written library leaves out");
    inputs.signoff_cells.erase("nand_b");
    text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| nand_b | 3 | 0 | 25.0% | 0.0% | 0.0% | left out |\n"), std::string::npos) << text;

    // a written cell that no result characterises
    inputs.written.push_back("nokit_inv");
    expect_error([&] { report::cell_medians_report(inputs); },
                 "the written library holds nokit_inv, which no result here characterises");
    EXPECT_NE(text.find("signoff's library median of the written library (buf, inv_a, inv_b, inv_c, nand_a) "
                        "is 9.50% (report.json).\n"),
              std::string::npos)
        << text;
}

// enable and disable arcs of one pin each against the kit group of their own type,
// and a scalar zero transition counted without a share
TEST(CellMedians, ThreeStateArcsPairByTimingType) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto enable = kit_arc("S", 1e-10, 1e-10, 4e-11, 4e-11);
    enable.timing_type = "three_state_enable";
    auto disable = kit_arc("S", 4e-11, 4e-11, 0, 0);
    disable.timing_type = "three_state_disable";
    for (int order = 0; order < 2; ++order) {
        kit.arcs = order ? std::vector<liberty::Arc>{enable, disable} : std::vector<liberty::Arc>{disable, enable};
        json arcs = json::array();
        arcs.push_back({{"related_pin", "S"}, {"pin", "Y"}, {"timing_type", "three_state_enable"},
                        {"tables", {{"cell_rise", one_point(1e-11, 1e-15, 1.1e-10)}}}});
        arcs.push_back({{"related_pin", "S"}, {"pin", "Y"}, {"timing_type", "three_state_disable"},
                        {"tables", {{"cell_rise", one_point(1e-11, 1e-15, 3e-11)},
                                    {"rise_transition", {{"values", {{0.0}}}}}}}});
        auto found = kit_errors(json{{"cell", "nokit_mux2i"}, {"arcs", arcs}}, kit, true);
        ASSERT_EQ(found.errors.size(), 2u);
        EXPECT_NEAR(found.errors[0], 10, 1e-9);
        EXPECT_NEAR(found.errors[1], -25, 1e-9);
        EXPECT_EQ(found.without_share, 1u);
        // the library's count leaves the disable arc out, as signoff's reference check does
        auto counted = kit_errors(json{{"cell", "nokit_mux2i"}, {"arcs", arcs}}, kit);
        ASSERT_EQ(counted.errors.size(), 1u);
        EXPECT_NEAR(counted.errors[0], 10, 1e-9);
        EXPECT_EQ(counted.without_share, 0u);
    }
    kit.arcs = {enable};
    json lone{{"cell", "nokit_mux2i"},
              {"arcs", {{{"related_pin", "S"}, {"pin", "Y"}, {"timing_type", "three_state_disable"},
                         {"tables", {{"cell_rise", one_point(1e-11, 1e-15, 3e-11)}}}}}}};
    expect_error([&] { kit_errors(lone, kit, true); }, "the kit has no three_state_disable arc from S to Y");
}
