#include "liberty/function.hpp"
#include "spice/deck.hpp"

#include <gtest/gtest.h>

#include <stdexcept>

using namespace threadpi;

TEST(DeckTemplate, FillsEveryField) {
    EXPECT_EQ(spice::fill_template("v{a} x {b}", {{"a", "1"}, {"b", "two"}}), "v1 x two");
}

TEST(DeckTemplate, UnknownFieldThrows) {
    EXPECT_THROW(spice::fill_template("v{a} {c}", {{"a", "1"}}), std::runtime_error);
}

TEST(DeckTemplate, UnusedFieldThrows) {
    EXPECT_THROW(spice::fill_template("v{a}", {{"a", "1"}, {"b", "2"}}), std::runtime_error);
}

TEST(DeckTemplate, UnclosedFieldThrows) {
    EXPECT_THROW(spice::fill_template("v{a", {{"a", "1"}}), std::runtime_error);
}

// kit ramp: 0, 0.5 and 1 of the swing at 0, 0.4167 and 0.8333 ns for 0.5 ns
TEST(DeckEdge, RisingRampSpansSlewBetweenThresholds) {
    auto points = spice::edge_points({0, 0.4166667e-9, 0.8333333e-9}, {0, 0.5, 1}, 0.2, 0.8, 100e-12, 20e-12, 0, 1.8, true);
    ASSERT_EQ(points.size(), 3u);
    EXPECT_DOUBLE_EQ(points[0].first, 20e-12);
    EXPECT_NEAR(points[2].first - points[0].first, 100e-12 / 0.6, 1e-16);
    EXPECT_DOUBLE_EQ(points[0].second, 0);
    EXPECT_DOUBLE_EQ(points[2].second, 1.8);
}

TEST(DeckEdge, FallingRampStartsHigh) {
    auto points = spice::edge_points({0, 0.5, 1}, {0, 0.5, 1}, 0.2, 0.8, 60e-12, 0, 0, 1.8, false);
    EXPECT_DOUBLE_EQ(points.front().second, 1.8);
    EXPECT_DOUBLE_EQ(points.back().second, 0);
    EXPECT_NEAR(points.back().first, 100e-12, 1e-18);
}

// unequal thresholds tell a swapped edge: falling uses 1 - upper to 1 - lower
TEST(DeckEdge, FallingUsesMirroredThresholds) {
    auto points = spice::edge_points({0, 1}, {0, 1}, 0.1, 0.7, 60e-12, 0, 0, 1.0, false);
    EXPECT_NEAR(points.back().first, 100e-12, 1e-18);
    auto rising = spice::edge_points({0, 1}, {0, 1}, 0.1, 0.7, 60e-12, 0, 0, 1.0, true);
    EXPECT_NEAR(rising.back().first, 100e-12, 1e-18);
    auto shaped = spice::edge_points({0, 1, 3}, {0, 0.5, 1}, 0.1, 0.7, 100e-12, 0, 0, 1, true);
    auto shaped_fall = spice::edge_points({0, 1, 3}, {0, 0.5, 1}, 0.1, 0.7, 100e-12, 0, 0, 1, false);
    EXPECT_NE(shaped.back().first, shaped_fall.back().first);
}

TEST(DeckEdge, GarbledShapeThrows) {
    EXPECT_THROW(spice::edge_points({0, 1}, {0, 0.5, 1}, 0.2, 0.8, 1e-11, 0, 0, 1.8, true), std::runtime_error);
    EXPECT_THROW(spice::edge_points({0, 0}, {0, 1}, 0.2, 0.8, 1e-11, 0, 0, 1.8, true), std::runtime_error);
    EXPECT_THROW(spice::edge_points({0, 1}, {0, 1}, 0.2, 0.8, 0, 0, 0, 1.8, true), std::runtime_error);
}

TEST(DeckNumber, NotFiniteThrows) {
    EXPECT_THROW(spice::number(0.0 / 0.0), std::runtime_error);
    EXPECT_EQ(spice::number(5e-16), "5e-16");
}

TEST(LibertyFunction, Evaluates) {
    EXPECT_TRUE(liberty::evaluate("(A)", {{"A", true}}));
    EXPECT_FALSE(liberty::evaluate("(!A)", {{"A", true}}));
    EXPECT_TRUE(liberty::evaluate("(!A1_N&!A2_N) | (B1&B2)", {{"A1_N", true}, {"A2_N", false}, {"B1", true}, {"B2", true}}));
    EXPECT_FALSE(liberty::evaluate("A B'", {{"A", true}, {"B", true}}));
    EXPECT_TRUE(liberty::evaluate("A^B", {{"A", true}, {"B", false}}));
    EXPECT_FALSE(liberty::evaluate("A+B", {{"A", false}, {"B", false}}));
}

TEST(LibertyFunction, ListsInputs) {
    auto names = liberty::function_inputs("(!A1_N&!A2_N) | (B1&B2)");
    EXPECT_EQ(names, (std::vector<std::string>{"A1_N", "A2_N", "B1", "B2"}));
}

TEST(LibertyFunction, GarbledThrows) {
    EXPECT_THROW(liberty::evaluate("(A", {{"A", true}}), std::runtime_error);
    EXPECT_THROW(liberty::evaluate("A &", {{"A", true}}), std::runtime_error);
    EXPECT_THROW(liberty::evaluate("A", {}), std::runtime_error);
    EXPECT_THROW(liberty::evaluate("A # B", {{"A", true}, {"B", true}}), std::runtime_error);
}
