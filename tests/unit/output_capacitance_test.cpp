#include "liberty/output_capacitance.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

using namespace threadpi;
using nlohmann::json;

namespace {

json buffer() {
    return {{"cell", "nokit_ebufn"},
            {"pins", {{{"name", "A"}, {"direction", "input"}, {"capacitance", 2e-15}},
                      {{"name", "Z"}, {"direction", "output"}, {"function", "(A)"}, {"three_state", "(TE_B)"}}}}};
}

json result(double capacitance, double error, bool within) {
    return {{"cell", "nokit_ebufn"},
            {"pin", "Z"},
            {"capacitance", capacitance},
            {"check", {{"error_pct", error}, {"bound_pct", 2.0}, {"within", within}}}};
}

}

TEST(OutputCapacitance, WithinItsCheckIsWrittenOnThePin) {
    auto cell = buffer();
    EXPECT_EQ(liberty::apply_output_capacitance(cell, {{"nokit_ebufn", result(9.0651e-15, -1.99, true)}}), "");
    EXPECT_DOUBLE_EQ(cell.at("pins").at(1).at("capacitance").get<double>(), 9.0651e-15);
    EXPECT_DOUBLE_EQ(cell.at("pins").at(0).at("capacitance").get<double>(), 2e-15);
}

TEST(OutputCapacitance, MissedCheckLeavesTheCellOutWithItsError) {
    auto cell = buffer();
    auto reason = liberty::apply_output_capacitance(cell, {{"nokit_ebufn", result(9.0651e-15, -2.01, false)}});
    EXPECT_EQ(reason, "Z capacitance with the driver off, 9.065 fF, misses the integrated small-signal sweep by "
                      "-2.01% against 2%");
    EXPECT_FALSE(cell.at("pins").at(1).contains("capacitance"));
}

TEST(OutputCapacitance, CellWithoutThreeStateOutputIsUntouched) {
    json inverter{{"cell", "nokit_inv"}, {"pins", {{{"name", "Y"}, {"direction", "output"}, {"function", "!A"}}}}};
    auto before = inverter;
    EXPECT_EQ(liberty::apply_output_capacitance(inverter, {}), "");
    EXPECT_EQ(inverter, before);
}

TEST(OutputCapacitance, MissingOrGarbledResultFails) {
    auto cell = buffer();
    expect_error([&] { liberty::apply_output_capacitance(cell, {}); },
                 "nokit_ebufn: three-state output Z has no driver-off capacitance result");
    auto other = result(9e-15, 0.5, true);
    other["pin"] = "Y";
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", other}}); }, "is of pin Y, not Z");
    auto bare = result(9e-15, 0.5, true);
    bare.erase("check");
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", bare}}); }, "no decided sweep check");
    auto text = result(9e-15, 0.5, true);
    text["capacitance"] = "9 fF";
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", text}}); }, "no figure capacitance");
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", result(0, 0.5, true)}}); },
                 "capacitance is not positive");
    // a verdict that its own figures contradict, either way
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", result(9e-15, 2.5, true)}}); },
                 "verdict disagrees");
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", result(9e-15, 1.5, false)}}); },
                 "verdict disagrees");
}
