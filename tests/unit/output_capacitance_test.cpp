#include "liberty/output_capacitance.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

using namespace threadpi;
using nlohmann::json;

namespace {

json arc(const std::string& related, const std::string& type, double pin_capacitance) {
    return {{"related_pin", related}, {"pin", "Z"}, {"timing_type", type}, {"pin_capacitance", pin_capacitance}};
}

// arcs characterised with the pin's own capacitance in their load index
json buffer(double pin_capacitance = 9.0651e-15) {
    return {{"cell", "nokit_ebufn"},
            {"pins", {{{"name", "A"}, {"direction", "input"}, {"capacitance", 2e-15}},
                      {{"name", "Z"}, {"direction", "output"}, {"function", "(A)"}, {"three_state", "(TE_B)"}}}},
            {"arcs", {arc("A", "combinational", pin_capacitance), arc("TE_B", "three_state_enable", pin_capacitance)}}};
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
    json inverter{{"cell", "nokit_inv"},
                  {"pins", {{{"name", "Y"}, {"direction", "output"}, {"function", "!A"}}}},
                  {"arcs", {{{"related_pin", "A"}, {"pin", "Y"}, {"timing_type", "combinational"}}}}};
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
    auto stranger = result(9e-15, 0.5, true);
    stranger["cell"] = "nokit_inv";
    expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", stranger}}); }, "is of cell nokit_inv");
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

// the written capacitance must be the one the load index holds, to a part in 1e9
TEST(OutputCapacitance, ArcsIndexedWithTheWrittenCapacitance) {
    auto close = buffer(9.0651e-15 * (1 + 0.9e-9));
    EXPECT_EQ(liberty::apply_output_capacitance(close, {{"nokit_ebufn", result(9.0651e-15, -1.99, true)}}), "");
    for (double indexed : {9.0651e-15 * (1 + 1.1e-9), 9.0651e-15 * (1 - 1.1e-9), 0.0}) {
        auto cell = buffer(indexed);
        expect_error([&] { liberty::apply_output_capacitance(cell, {{"nokit_ebufn", result(9.0651e-15, -1.99, true)}}); },
                     "nokit_ebufn: A to Z combinational was characterised with");
    }
    // a missed check writes no capacitance, and the index is still held to the measured one
    auto missed = buffer(8e-15);
    expect_error([&] { liberty::apply_output_capacitance(missed, {{"nokit_ebufn", result(9.0651e-15, -2.01, false)}}); },
                 "8.000 fF of its pin in the load index, against 9.065 fF written");
}

TEST(OutputCapacitance, ArcWithoutItsIndexedCapacitanceFails) {
    auto bare = buffer();
    bare["arcs"][1].erase("pin_capacitance");
    expect_error([&] { liberty::apply_output_capacitance(bare, {{"nokit_ebufn", result(9.0651e-15, 0.5, true)}}); },
                 "TE_B to Z three_state_enable has no figure pin_capacitance");
    auto text = buffer();
    text["arcs"][0]["pin_capacitance"] = "9 fF";
    expect_error([&] { liberty::apply_output_capacitance(text, {{"nokit_ebufn", result(9.0651e-15, 0.5, true)}}); },
                 "A to Z combinational has no figure pin_capacitance");
}

// an ordinary output has no capacitance written, so none may stand in its index
TEST(OutputCapacitance, OrdinaryOutputIndexedWithACapacitanceFails) {
    json inverter{{"cell", "nokit_inv"},
                  {"pins", {{{"name", "Y"}, {"direction", "output"}, {"function", "!A"}}}},
                  {"arcs", {{{"related_pin", "A"}, {"pin", "Y"}, {"timing_type", "combinational"},
                             {"pin_capacitance", 0.0}}}}};
    EXPECT_EQ(liberty::apply_output_capacitance(inverter, {}), "");
    inverter["arcs"][0]["pin_capacitance"] = 1e-15;
    expect_error([&] { liberty::apply_output_capacitance(inverter, {}); },
                 "nokit_inv: A to Y combinational was characterised with a capacitance of its pin, which is not written");
}
