#include "expect_error.hpp"
#include "reduce/cases.hpp"
#include "reduce/reduction.hpp"
#include "reduce/report.hpp"

#include <gtest/gtest.h>

#include <set>
#include <string>

using namespace threadpi;

namespace {

const std::string heading = "# drawn for a test\n";

}

TEST(ReduceCases, ReadsNetDriverSlewAndLoad) {
    auto cases = reduce::parse_cases(heading + "net_long cell_a 0.1234 5.6  # a comment\n\nnet_short cell_b 1.5 0.5\n",
                                     "cases.txt");
    ASSERT_EQ(cases.size(), 2u);
    EXPECT_EQ(cases[0].net, "net_long");
    EXPECT_EQ(cases[0].driver, "cell_a");
    EXPECT_DOUBLE_EQ(cases[0].slew, 0.1234e-9);
    EXPECT_DOUBLE_EQ(cases[0].load, 5.6e-15);
    EXPECT_EQ(cases[1].net, "net_short");
    EXPECT_DOUBLE_EQ(cases[1].slew, 1.5e-9);
    EXPECT_DOUBLE_EQ(cases[1].load, 0.5e-15);
}

TEST(ReduceCases, GarbledListsFail) {
    expect_error([] { reduce::parse_cases(heading + "net_long cell_a 0.1\n", "cases.txt"); }, "cases.txt:2");
    expect_error([] { reduce::parse_cases("net_long cell_a 0.1 5 extra\n", "cases.txt"); }, "cases.txt:1");
    expect_error([] { reduce::parse_cases("net_long cell_a 0.1ns 5\n", "cases.txt"); }, "0.1ns");
    expect_error([] { reduce::parse_cases("net_long cell_a -0.1 5\n", "cases.txt"); }, "positive");
    expect_error([] { reduce::parse_cases("net_long cell_a 0.1 0\n", "cases.txt"); }, "positive");
    expect_error([] { reduce::parse_cases(heading, "cases.txt"); }, "no cases");
    expect_error([] { reduce::read_cases("/nonexistent/cases.txt"); }, "/nonexistent/cases.txt");
}

TEST(ReduceCases, WrittenListReadsBack) {
    std::vector<reduce::Case> cases{{"net_long", "cell_a", 0.01234e-9, 35.75e-15}, {"net_short", "cell_b", 1.451e-9, 0.5842e-15}};
    auto again = reduce::parse_cases(reduce::cases_text(cases, {"a heading"}), "written");
    ASSERT_EQ(again.size(), 2u);
    for (std::size_t i = 0; i < 2; ++i) {
        EXPECT_EQ(again[i].net, cases[i].net);
        EXPECT_EQ(again[i].driver, cases[i].driver);
        EXPECT_NEAR(again[i].slew / cases[i].slew, 1, 1e-12);
        EXPECT_NEAR(again[i].load / cases[i].load, 1, 1e-12);
    }
}

TEST(ReduceCases, RefinedGridSplitsEachIntervalInEighths) {
    auto grid = reduce::refined_grid({1, 9, 25});
    ASSERT_EQ(grid.size(), 17u);
    EXPECT_DOUBLE_EQ(grid[0], 1);
    EXPECT_DOUBLE_EQ(grid[1], 2);
    EXPECT_DOUBLE_EQ(grid[8], 9);
    EXPECT_DOUBLE_EQ(grid[9], 11);
    EXPECT_DOUBLE_EQ(grid[16], 25);
}

TEST(ReduceCases, NearGridJustInsideAndJustPast) {
    std::vector<double> grid{1.0, 10.0};
    EXPECT_TRUE(reduce::near_grid(1.0199, grid, 0.02));
    EXPECT_FALSE(reduce::near_grid(1.0201, grid, 0.02));
    EXPECT_TRUE(reduce::near_grid(9.801, grid, 0.02));
    EXPECT_FALSE(reduce::near_grid(9.799, grid, 0.02));
    EXPECT_FALSE(reduce::near_grid(5, grid, 0.02));
}

TEST(ReduceCases, DrawIsFixedBySeedAndOffEveryGrid) {
    std::map<std::string, reduce::DriverGrid> drivers;
    drivers["cell_a"] = {reduce::refined_grid({0.01e-9, 0.1e-9, 1.5e-9}), reduce::refined_grid({0.5e-15, 5e-15, 50e-15})};
    drivers["cell_b"] = {reduce::refined_grid({0.02e-9, 1.5e-9}), reduce::refined_grid({1e-15, 50e-15})};
    reduce::Draw draw{1481, 8, 0.01e-9, 1.5e-9, 0.5e-15, 50e-15, 0.02};

    auto first = reduce::draw_cases({"net_a", "net_b"}, drivers, draw);
    auto second = reduce::draw_cases({"net_a", "net_b"}, drivers, draw);
    ASSERT_EQ(first.size(), 32u);
    for (std::size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].slew, second[i].slew);
        EXPECT_EQ(first[i].load, second[i].load);
    }
    std::map<std::pair<std::string, std::string>, int> counts;
    for (const auto& point : first) {
        ++counts[{point.net, point.driver}];
        const auto& grid = drivers.at(point.driver);
        EXPECT_FALSE(reduce::near_grid(point.slew, grid.slews, 0.02)) << point.slew;
        EXPECT_FALSE(reduce::near_grid(point.load, grid.loads, 0.02)) << point.load;
        EXPECT_GE(point.slew, 0.01e-9);
        EXPECT_LE(point.slew, 1.5e-9);
        EXPECT_GE(point.load, 0.5e-15);
        EXPECT_LE(point.load, 50e-15);
    }
    for (const auto& [key, count] : counts)
        EXPECT_EQ(count, 8) << key.first << " " << key.second;

    draw.seed = 1482;
    auto other = reduce::draw_cases({"net_a", "net_b"}, drivers, draw);
    EXPECT_NE(other.front().slew, first.front().slew);
}

TEST(ReduceCases, DrawThatCannotLeaveTheGridFails) {
    std::map<std::string, reduce::DriverGrid> drivers;
    drivers["cell_a"] = {{1e-9}, {1e-15}};
    reduce::Draw draw{1, 1, 0.999e-9, 1.001e-9, 0.5e-15, 50e-15, 0.02};
    expect_error([&] { reduce::draw_cases({"net_a"}, drivers, draw); }, "off the grids");
    draw.slew_high = draw.slew_low;
    expect_error([&] { reduce::draw_cases({"net_a"}, drivers, draw); }, "rising positive ranges");
}

TEST(ReduceListing, MissMustBeListedAndListedNetMustMiss) {
    std::vector<liberty::OpenItem> listed{{"flow:reduce:net_long", "misses far-end delay"}};
    std::vector<liberty::OpenItem> other{{"flow:reduce:net_short", "misses"}};
    std::vector<std::string> misses{"far-end delay +7.00% (a point), past 5% or 2 ps"};

    reduce::judge_listing("net_long", misses, listed);
    reduce::judge_listing("net_long", {}, other);
    expect_error([&] { reduce::judge_listing("net_long", misses, other); }, "net_long misses: far-end delay +7.00%");
    expect_error([&] { reduce::judge_listing("net_long", {}, listed); }, "must drop its row flow:reduce:net_long");
}

TEST(ReduceReport, SwapSectionQuotesTheFaultsMisses) {
    std::string log = "make: entering\nthread-pi: net_long: net_long misses and signoff/pending has no row flow:reduce:net_long:\n"
                      "  net_long misses: near-end delay +32.11% (a point), past 5% or 2 ps\n"
                      "  net_long misses: far-end delay +17.09% (a point), past 5% or 2 ps\n";
    auto section = reduce::swap_section(log, "command.log");
    EXPECT_NE(section.find("- far-end delay +17.09% (a point)"), std::string::npos) << section;
    EXPECT_NE(section.find("- near-end delay +32.11% (a point)"), std::string::npos) << section;
    EXPECT_NE(section.find("command.log"), std::string::npos) << section;

    expect_error([] { reduce::swap_section("  net_long misses: near-end delay +32.11%\n", "near.log"); },
                 "near.log holds no far-end delay miss");
    expect_error([] { reduce::swap_section("", "empty.log"); }, "empty.log");
    expect_error([] { reduce::swap_section("  net_short misses: far-end delay +9.00%\n", "other.log"); }, "other.log");
}

TEST(ReduceBounds, JustInsideAndJustPast) {
    EXPECT_TRUE(reduce::sum_within(127.2864e-15, 127.786e-15));
    EXPECT_FALSE(reduce::sum_within(127.2855e-15, 127.786e-15));
    EXPECT_TRUE(reduce::sum_within(128.2855e-15, 127.786e-15));
    EXPECT_FALSE(reduce::sum_within(128.2865e-15, 127.786e-15));

    EXPECT_TRUE(reduce::moment_within(-5.0e-24, -5.0499e-24));
    EXPECT_FALSE(reduce::moment_within(-5.0e-24, -5.0501e-24));
    EXPECT_TRUE(reduce::moment_within(4.0e-34, 3.9601e-34));
    EXPECT_FALSE(reduce::moment_within(4.0e-34, 3.9599e-34));

    EXPECT_DOUBLE_EQ(reduce::pole_allowance(400e-12), 2e-12);
    EXPECT_DOUBLE_EQ(reduce::pole_allowance(-400e-12), 2e-12);
    EXPECT_DOUBLE_EQ(reduce::pole_allowance(10e-12), 0.1e-12);
    EXPECT_DOUBLE_EQ(reduce::pole_allowance(20.2e-12), 0.101e-12);
}
