#include "characterise/disable_check.hpp"

#include "expect_error.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

using namespace threadpi::characterise;
using nlohmann::json;

TEST(DisableSlews, DrawIsFixedBySeedAndKeepsOffTheGrid) {
    std::vector<double> grid{10e-12, 50e-12, 100e-12, 500e-12, 1.5e-9};
    auto first = draw_slews(2291, 6, 10e-12, 1.5e-9, grid, 0.02);
    auto again = draw_slews(2291, 6, 10e-12, 1.5e-9, grid, 0.02);
    EXPECT_EQ(first, again);
    EXPECT_NE(first, draw_slews(2292, 6, 10e-12, 1.5e-9, grid, 0.02));
    ASSERT_EQ(first.size(), 6u);
    for (std::size_t i = 0; i < first.size(); ++i) {
        EXPECT_GE(first[i], 10e-12);
        EXPECT_LE(first[i], 1.5e-9);
        if (i > 0)
            EXPECT_GT(first[i], first[i - 1]);
        for (double point : grid)
            EXPECT_GT(std::abs(first[i] - point), 0.02 * point);
    }
}

TEST(DisableSlews, DrawThatCannotLeaveTheGridFails) {
    std::vector<double> dense;
    for (double slew = 10e-12; slew < 2e-11; slew *= 1.01)
        dense.push_back(slew);
    expect_error([&] { draw_slews(1, 3, 10e-12, 1.9e-11, dense, 0.02); }, "slews off the grid in 1000 draws");
    expect_error([] { draw_slews(1, 0, 10e-12, 1e-9, {}, 0.02); }, "needs a count");
    expect_error([] { draw_slews(1, 2, 1e-9, 1e-9, {}, 0.02); }, "rising positive range");
}

TEST(DisableSlews, ListReadsBackAndGarbledLinesFail) {
    auto text = slews_text({2.74508e-11, 1.21336e-9}, {"made by a test"});
    EXPECT_EQ(text, "# made by a test\n# slew_ns\n0.0274508\n1.21336\n");
    auto slews = parse_slews(text, "slews.txt");
    ASSERT_EQ(slews.size(), 2u);
    EXPECT_NEAR(slews[0], 2.74508e-11, 1e-20);
    EXPECT_NEAR(slews[1], 1.21336e-9, 1e-18);
    expect_error([] { parse_slews("# slew_ns\n0.1 0.2\n", "slews.txt"); }, "slews.txt line 2: \"0.1 0.2\"");
    expect_error([] { parse_slews("fast\n", "slews.txt"); }, "slews.txt line 1");
    expect_error([] { parse_slews("-0.1\n", "slews.txt"); }, "not one positive slew");
    expect_error([] { parse_slews("# only a heading\n", "slews.txt"); }, "slews.txt holds no slews");
}

TEST(DisablePoints, BoundIsFivePercentOrTwoPicoseconds) {
    // 5% of 100 ps is 5 ps
    EXPECT_TRUE((DisablePoint{"rise", 1e-11, 104.99e-12, 100e-12}.within()));
    EXPECT_FALSE((DisablePoint{"rise", 1e-11, 105.01e-12, 100e-12}.within()));
    EXPECT_TRUE((DisablePoint{"rise", 1e-11, 95.01e-12, 100e-12}.within()));
    EXPECT_FALSE((DisablePoint{"rise", 1e-11, 94.99e-12, 100e-12}.within()));
    // under 40 ps the 2 ps floor holds
    EXPECT_TRUE((DisablePoint{"fall", 1e-11, 11.99e-12, 10e-12}.within()));
    EXPECT_FALSE((DisablePoint{"fall", 1e-11, 12.01e-12, 10e-12}.within()));
    EXPECT_FALSE((DisablePoint{"fall", 1e-11, 7.99e-12, 10e-12}.within()));
    EXPECT_DOUBLE_EQ((DisablePoint{"fall", 1e-11, 0, 10e-12}.bound()), 2e-12);
    EXPECT_DOUBLE_EQ((DisablePoint{"fall", 1e-11, 0, 200e-12}.bound()), 10e-12);
}

TEST(DisablePoints, WorstIsTheLargestShareOfItsBoundInBothOrders) {
    DisablePoint small{"rise", 1e-11, 101e-12, 100e-12};     // 1 ps of 5
    DisablePoint large{"fall", 2e-11, 11.5e-12, 10e-12};     // 1.5 ps of 2
    EXPECT_EQ(worst_point({small, large}), 1u);
    EXPECT_EQ(worst_point({large, small}), 0u);
    DisablePoint negative{"rise", 3e-11, 96e-12, 100e-12};   // -4 ps of 5
    EXPECT_EQ(worst_point({negative, small}), 0u);
    EXPECT_EQ(worst_point({small, negative}), 1u);
    expect_error([] { worst_point({}); }, "no disable points");
}

TEST(DisablePoints, JsonReadsBackAndGarbledOrMissingFails) {
    std::vector<DisablePoint> points{{"rise", 1e-11, 70e-12, 71e-12}, {"fall", 2e-11, 30e-12, 29e-12}};
    auto back = points_from(points_json(points), "check.json");
    ASSERT_EQ(back.size(), 2u);
    EXPECT_EQ(back[1].edge, "fall");
    EXPECT_DOUBLE_EQ(back[1].written, 30e-12);
    EXPECT_DOUBLE_EQ(back[0].direct, 71e-12);
    expect_error([] { points_from(json::array(), "check.json"); }, "check.json holds no disable points");
    expect_error([] { points_from(json::array({{{"edge", "up"}, {"slew", 1}, {"written", 1}, {"direct", 1}}}), "c.json"); },
                 "c.json: edge \"up\"");
    expect_error([] { points_from(json::array({{{"edge", "rise"}, {"slew", 1}, {"written", 1}}}), "c.json"); },
                 "c.json");
}

TEST(DisableCheck, MissingResultOrCasesFailsNamingTheFile) {
    TempFolder folder;
    DisableInputs inputs;
    inputs.result = folder.path("absent.json");
    inputs.cases = folder.file("slews.txt", "0.05\n");
    expect_error([&] { disable_check(inputs); }, "absent.json");
    inputs.result = folder.file("result.json", R"({"cell": "nokit_ebufn", "arcs": []})");
    expect_error([&] { disable_check(inputs); }, "result.json has no three_state_disable arc");
    inputs.result = folder.file("garbled.json", "{\"cell\": ");
    expect_error([&] { disable_check(inputs); }, "garbled.json");
}

TEST(DisableCheck, SlewThatTheCharacterisationRanIsNotUnseen) {
    TempFolder folder;
    json table{{"index_1", {1e-11, 3e-11}}, {"index_2", {5e-15, 1e-14}}, {"values", {{1e-11, 1e-11}, {2e-11, 2e-11}}}};
    json result{{"cell", "nokit_ebufn"},
                {"arcs", {{{"related_pin", "TE_B"}, {"pin", "Z"}, {"timing_type", "three_state_disable"},
                           {"tables", {{"cell_rise", table}, {"cell_fall", table}}}}}}};
    DisableInputs inputs;
    inputs.result = folder.file("result.json", result.dump());
    inputs.cases = folder.file("centre.txt", "0.015\n0.02\n");
    expect_error([&] { disable_check(inputs); }, "centre.txt: slew 0.02 ns was run by the characterisation");
    inputs.cases = folder.file("grid.txt", "0.03\n");
    expect_error([&] { disable_check(inputs); }, "slew 0.03 ns was run");
}

TEST(DisableCheck, MissLeavesTheCellOutWithItsWorstPoint) {
    json cell{{"cell", "nokit_ebufn"}, {"arcs", {{{"timing_type", "combinational"}}, {{"timing_type", "three_state_disable"}}}}};
    std::vector<DisablePoint> holding{{"rise", 1e-11, 104.9e-12, 100e-12}, {"fall", 2e-11, 31e-12, 30e-12}};
    std::vector<DisablePoint> missing{{"rise", 1e-11, 104.9e-12, 100e-12}, {"fall", 2e-11, 32.1e-12, 30e-12}};
    auto result = [](const std::vector<DisablePoint>& points) {
        json check{{"cell", "nokit_ebufn"}, {"points", points_json(points)}};
        check.update(verdict_json(points));
        return check;
    };
    EXPECT_EQ(disable_miss(cell, {{"nokit_ebufn", result(holding)}}), "");
    EXPECT_EQ(disable_miss(cell, {{"nokit_ebufn", result(missing)}}),
              "three_state_disable misses its direct run at an unseen slew: 1 to Z at 0.0200 ns, 32.10 ps written "
              "against 30.00 ps, +2.10 ps against a bound of 2.00 ps");
    std::reverse(missing.begin(), missing.end());
    EXPECT_NE(disable_miss(cell, {{"nokit_ebufn", result(missing)}}).find("1 to Z at 0.0200 ns"), std::string::npos);

    expect_error([&] { disable_miss(cell, {}); }, "nokit_ebufn: a three_state_disable arc without its disable check");
    auto contradicted = result(holding);
    contradicted["within"] = false;
    expect_error([&] { disable_miss(cell, {{"nokit_ebufn", contradicted}}); }, "verdict disagrees with its points");
    auto bare = result(holding);
    bare.erase("within");
    expect_error([&] { disable_miss(cell, {{"nokit_ebufn", bare}}); }, "no points or no verdict");
    json combinational{{"cell", "nokit_inv"}, {"arcs", {{{"timing_type", "combinational"}}}}};
    EXPECT_EQ(disable_miss(combinational, {}), "");
}
