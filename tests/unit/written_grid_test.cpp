#include "characterise/characterise.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

using namespace threadpi::characterise;
using nlohmann::json;

namespace {

json table(std::vector<double> slews, std::vector<double> loads) {
    std::vector<std::vector<double>> values(slews.size(), std::vector<double>(loads.size(), 1e-11));
    return {{"index_1", slews}, {"index_2", loads}, {"values", values}};
}

json arc(const std::string& type, const json& grid, const json& transition, double pin_capacitance = 9.071e-15) {
    return {{"related_pin", "TE_B"}, {"pin", "Z"}, {"timing_type", type}, {"pin_capacitance", pin_capacitance},
            {"tables", {{"cell_rise", grid}, {"cell_fall", grid}, {"rise_transition", transition},
                        {"fall_transition", transition}}}};
}

}

TEST(WrittenGrid, EnableAndDisableOfOnePinAreTwoGrids) {
    auto enable = table({1e-11, 1e-10}, {1e-15, 1e-14});
    auto disable = table({1e-11, 5e-11, 1e-10}, {1e-15, 1e-14});
    json result{{"arcs", {arc("three_state_enable", enable, enable),
                          arc("three_state_disable", disable, {{"values", {{0.0}}}})}}};
    auto grid = written_grid(result, "ebufn.json");
    ASSERT_EQ(grid.size(), 2u);
    EXPECT_EQ(grid.at({"TE_B", "Z", "three_state_enable"}).slews, (std::vector<double>{1e-11, 1e-10}));
    EXPECT_EQ(grid.at({"TE_B", "Z", "three_state_disable"}).slews, (std::vector<double>{1e-11, 5e-11, 1e-10}));
    EXPECT_EQ(grid.at({"TE_B", "Z", "three_state_enable"}).pin_capacitance, 9.071e-15);
}

// the pin's own capacitance in the index goes with the grid, and a result without it fails
TEST(WrittenGrid, PinCapacitanceGoesWithTheGrid) {
    auto grid = table({1e-11, 1e-10}, {9.571e-15, 2e-14});
    json result{{"arcs", {arc("three_state_enable", grid, grid, 8e-15)}}};
    EXPECT_EQ(written_grid(result, "ebufn.json").at({"TE_B", "Z", "three_state_enable"}).pin_capacitance, 8e-15);
    result["arcs"][0].erase("pin_capacitance");
    expect_error([&] { written_grid(result, "ebufn.json"); }, "ebufn.json: ");
    result["arcs"][0]["pin_capacitance"] = "9 fF";
    expect_error([&] { written_grid(result, "ebufn.json"); }, "ebufn.json: ");
}

TEST(WrittenGrid, ScalarTransitionOnlyOnADisableArc) {
    auto grid = table({1e-11, 1e-10}, {1e-15, 1e-14});
    json result{{"arcs", {arc("three_state_enable", grid, {{"values", {{0.0}}}})}}};
    expect_error([&] { written_grid(result, "ebufn.json"); }, "ebufn.json");
    json twice{{"arcs", {arc("three_state_enable", grid, grid), arc("three_state_enable", grid, grid)}}};
    expect_error([&] { written_grid(twice, "ebufn.json"); }, "arc TE_B to Z three_state_enable twice");
    json other{{"arcs", {arc("three_state_enable", grid, table({1e-11, 2e-10}, {1e-15, 1e-14}))}}};
    expect_error([&] { written_grid(other, "ebufn.json"); }, "rise_transition has another index than cell_rise");
}
