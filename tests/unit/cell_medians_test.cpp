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
    auto errors = kit_errors(result("A0", "cell_rise", 7.525e-10, 5.05e-14, 3.375e-10 * 1.1), kit);
    ASSERT_EQ(errors.size(), 1u);
    EXPECT_NEAR(errors[0], 10.0, 1e-9);
    errors = kit_errors(result("A0", "fall_transition", 7.525e-10, 5.05e-14, 3e-11 * 3.375 * 0.8), kit);
    EXPECT_NEAR(errors[0], -20.0, 1e-9);
}

TEST(CellMedians, SplitArcTakesTheSlowerGroupInBothOrders) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto slow = kit_arc("S", 2e-10, 1e-10, 4e-11, 5e-11);
    auto fast = kit_arc("S", 1e-10, 2e-10, 6e-11, 7e-11);
    for (int order = 0; order < 2; ++order) {
        kit.arcs = order ? std::vector<liberty::Arc>{slow, fast} : std::vector<liberty::Arc>{fast, slow};
        // rising output: the slow group's delay and its own transition
        EXPECT_NEAR(kit_errors(result("S", "cell_rise", 1e-11, 1e-15, 2e-10), kit)[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "rise_transition", 1e-11, 1e-15, 4e-11), kit)[0], 0, 1e-9);
        // falling output: the other group is slower
        EXPECT_NEAR(kit_errors(result("S", "cell_fall", 1e-11, 1e-15, 2e-10), kit)[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "fall_transition", 1e-11, 1e-15, 7e-11), kit)[0], 0, 1e-9);
    }
}

TEST(CellMedians, ArcMissingFromTheKitFails) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    kit.arcs.push_back(kit_arc("A0", 1e-10, 1e-10, 1e-10, 1e-10));
    expect_error([&] { kit_errors(result("A1", "cell_rise", 1e-11, 1e-15, 1e-10), kit); },
                 "nokit_mux2i: the kit has no arc from A1 to Y");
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
    std::vector<CellMedian> medians{{"inv_1", 10, 12.6, 9.0}, {"inv_2", 10, 7.1, 8.0}};
    EXPECT_EQ(least(medians, {"inv_1", "inv_2"}).cell, "inv_2");
    EXPECT_EQ(least(medians, {"inv_2", "inv_1"}).cell, "inv_2");
    medians[0].rc_pct = 5;
    EXPECT_EQ(least(medians, {"inv_1", "inv_2"}).cell, "inv_1");
    EXPECT_EQ(least(medians, {"inv_2", "inv_1"}).cell, "inv_1");
    expect_error([&] { least(medians, {"inv_1", "nokit_inv"}); }, "candidate nokit_inv was not characterised");
}

TEST(CellMedians, ReportNamesTheChoiceAndTheSample) {
    report::MedianInputs inputs;
    inputs.run = "a test run";
    inputs.cells = {{"inv_1", 3, 12.0, 9.0}, {"inv_2", 3, 4.0, 3.0}, {"nand2_1", 3, 21.0, 19.0}};
    inputs.rc_errors = {{"inv_1", {12, -12, 3}}, {"inv_2", {4, 1, -5}}, {"nand2_1", {20, 21, -22}}};
    inputs.families = {{"inverter", {"inv_1", "inv_2"}}};
    inputs.sample = {"inv_2", "nand2_1"};
    auto text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| inv_1 | 3 | 12.0% | 9.0% |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("over all 9 entries above is 12.0% by this count, against a bound of 10%. It misses, so "
                        "these cells are left out, furthest first, until it holds: nand2_1.\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| inverter | inv_1 (12.0%, 9.0%), inv_2 (4.0%, 3.0%) | inv_2 |"), std::string::npos) << text;
    EXPECT_NE(text.find("holds 6 of these entries, with a median of 12.5% by this count"), std::string::npos) << text;

    inputs.signoff_pct = 9.5;
    inputs.signoff_source = "report.json";
    inputs.signoff_cells = {{"inv_1", 11.9}, {"inv_2", 4.1}};
    expect_error([&] { report::cell_medians_report(inputs); }, "report.json has no entries of nand2_1");
    inputs.signoff_cells["nand2_1"] = 20.4;
    text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| nand2_1 | 3 | 21.0% | 19.0% | 20.4% |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("and 9.50% by signoff (report.json)"), std::string::npos) << text;
}
