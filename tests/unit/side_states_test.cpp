#include "characterise/side_states.hpp"
#include "liberty/function.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <set>
#include <string>
#include <vector>

using namespace threadpi;
using characterise::plan_arcs;
using characterise::side_states;
using characterise::slowest;
using characterise::timing_sense;

namespace {

const std::string a2bb2oi = "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)";
const std::string mux2i = "(!A0&!S) | (!A1&S)";
const std::string sum = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
const std::string carry = "(A&B) | (A&CIN) | (B&CIN)";

std::vector<std::string> names(const std::vector<characterise::SideState>& states) {
    std::vector<std::string> out;
    for (const auto& state : states)
        out.push_back(state.name());
    return out;
}

liberty::TimingIndex arc(const std::string& related, const std::string& pin, const std::string& sense = "") {
    liberty::TimingIndex index;
    index.related_pin = related;
    index.pin = pin;
    index.timing_type = "combinational";
    index.timing_sense = sense;
    index.slews = {0.01, 0.5};
    index.loads = {0.001, 0.01};
    return index;
}

liberty::KitCell cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& function,
                      std::vector<liberty::TimingIndex> timing) {
    liberty::KitCell kit;
    kit.name = name;
    for (const auto& input : inputs)
        kit.pins.push_back({input, "input", "", "", "", "", false, 0});
    kit.pins.push_back({"Y", "output", function, "", "", "", false, 0});
    kit.timing = std::move(timing);
    return kit;
}

}

TEST(SideStates, A2bb2oiHasThreeStatesAnArc) {
    EXPECT_EQ(names(side_states(a2bb2oi, "A1_N")),
              (std::vector<std::string>{"A2_N=0 B1=0 B2=0", "A2_N=0 B1=0 B2=1", "A2_N=0 B1=1 B2=0"}));
    EXPECT_EQ(names(side_states(a2bb2oi, "A2_N")),
              (std::vector<std::string>{"A1_N=0 B1=0 B2=0", "A1_N=0 B1=0 B2=1", "A1_N=0 B1=1 B2=0"}));
    EXPECT_EQ(names(side_states(a2bb2oi, "B1")),
              (std::vector<std::string>{"A1_N=0 A2_N=1 B2=1", "A1_N=1 A2_N=0 B2=1", "A1_N=1 A2_N=1 B2=1"}));
    EXPECT_EQ(names(side_states(a2bb2oi, "B2")),
              (std::vector<std::string>{"A1_N=0 A2_N=1 B1=1", "A1_N=1 A2_N=0 B1=1", "A1_N=1 A2_N=1 B1=1"}));
    for (const auto& state : side_states(a2bb2oi, "A1_N"))
        EXPECT_TRUE(state.positive);
    for (const auto& state : side_states(a2bb2oi, "B2"))
        EXPECT_FALSE(state.positive);
}

TEST(SideStates, NoStateHoldsTheOutput) {
    // every state of the other three inputs, switching or held, is one of the eight
    std::set<std::string> all;
    for (int code = 0; code < 8; ++code)
        all.insert(std::string("A2_N=") + char('0' + (code >> 2)) + " B1=" + char('0' + ((code >> 1) & 1)) +
                   " B2=" + char('0' + (code & 1)));
    auto switching = names(side_states(a2bb2oi, "A1_N"));
    for (const auto& name : switching)
        EXPECT_TRUE(all.count(name)) << name;
    // A2_N high holds Y high, B1 and B2 high hold it low
    for (const auto& held : {"A2_N=1 B1=0 B2=0", "A2_N=0 B1=1 B2=1", "A2_N=1 B1=1 B2=1"})
        EXPECT_EQ(std::count(switching.begin(), switching.end(), held), 0) << held;
}

TEST(SideStates, SingleInputHasOneUnnamedState) {
    auto states = side_states("!A", "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].name(), "");
    EXPECT_FALSE(states[0].positive);
    EXPECT_TRUE(side_states("A", "A")[0].positive);
}

TEST(SideStates, Senses) {
    EXPECT_EQ(timing_sense(side_states(a2bb2oi, "A2_N")), "positive_unate");
    EXPECT_EQ(timing_sense(side_states(a2bb2oi, "B1")), "negative_unate");
    EXPECT_EQ(timing_sense(side_states(mux2i, "A0")), "negative_unate");
    EXPECT_EQ(timing_sense(side_states(mux2i, "S")), "non_unate");
    EXPECT_EQ(timing_sense(side_states(carry, "CIN")), "positive_unate");
    EXPECT_EQ(timing_sense(side_states(sum, "B")), "non_unate");
    expect_error([] { timing_sense({}); }, "no side state");
}

TEST(SideStates, NonUnateArcGivesBothEdges) {
    auto states = side_states(mux2i, "S");
    ASSERT_EQ(names(states), (std::vector<std::string>{"A0=0 A1=1", "A0=1 A1=0"}));
    EXPECT_FALSE(states[0].positive);
    EXPECT_TRUE(states[1].positive);
    auto adder = side_states(sum, "A");
    ASSERT_EQ(adder.size(), 4u);
    EXPECT_EQ(std::count_if(adder.begin(), adder.end(), [](const auto& state) { return state.positive; }), 2);
    EXPECT_EQ(side_states(carry, "A").size(), 2u);
}

TEST(SideStates, PinOutsideTheFunctionFails) {
    expect_error([] { side_states("!A", "B"); }, "does not hold B");
    expect_error([] { side_states("A | !A", "A"); }, "no side state lets A switch");
}

TEST(SideStates, GarbledFunctionFails) {
    expect_error([] { side_states("(A & | B", "A"); }, "function \"(A & | B\"");
}

TEST(SideStates, SlowestPicksTheGreatestInBothOrders) {
    EXPECT_EQ(slowest({1e-10, 2e-10}), 1u);
    EXPECT_EQ(slowest({2e-10, 1e-10}), 0u);
    EXPECT_EQ(slowest({1e-10, 3e-10, 2e-10}), 1u);
    EXPECT_EQ(slowest({2e-10, 2e-10}), 0u);
    expect_error([] { slowest({}); }, "slowest of no delays");
}

TEST(ArcPlans, MuxSplitBySenseIsOneNonUnateArc) {
    auto kit = cell("nokit_mux2i", {"A0", "A1", "S"}, mux2i,
                    {arc("A0", "Y", "negative_unate"), arc("S", "Y", "negative_unate"), arc("S", "Y", "positive_unate")});
    auto plans = plan_arcs(kit);
    ASSERT_EQ(plans.size(), 2u);
    EXPECT_EQ(plans[0].index.timing_sense, "negative_unate");
    EXPECT_EQ(plans[1].index.related_pin, "S");
    EXPECT_EQ(plans[1].index.timing_sense, "non_unate");
    EXPECT_EQ(plans[1].states.size(), 2u);
}

TEST(ArcPlans, SenseComesFromTheFunctionNotTheKit) {
    auto kit = cell("nokit_nand2", {"A", "B"}, "(!A) | (!B)", {arc("A", "Y", "positive_unate")});
    EXPECT_EQ(plan_arcs(kit).at(0).index.timing_sense, "negative_unate");
}

TEST(ArcPlans, SplitArcWithAnotherGridFails) {
    auto other = arc("S", "Y", "positive_unate");
    other.loads.back() = 0.02;
    auto kit = cell("nokit_mux2i", {"A0", "A1", "S"}, mux2i, {arc("S", "Y", "negative_unate"), other});
    expect_error([&] { plan_arcs(kit); }, "nokit_mux2i: arc S to Y comes twice with different grids");
}

TEST(ArcPlans, MissingOrGarbledFunctionFailsNamingTheCell) {
    expect_error([] { plan_arcs(cell("nokit_inv", {"A"}, "", {arc("A", "Y")})); },
                 "nokit_inv: arc A to Y: pin Y has no function");
    expect_error([] { plan_arcs(cell("nokit_inv", {"A"}, "!(A", {arc("A", "Y")})); },
                 "nokit_inv: arc A to Y: function \"!(A\"");
    expect_error([] { plan_arcs(cell("nokit_inv", {"A"}, "!A & EN", {arc("A", "Y")})); },
                 "nokit_inv: arc A to Y: EN in the function of Y is not an input pin");
    expect_error([] { plan_arcs(cell("nokit_inv", {"A"}, "!A", {})); }, "nokit_inv: the kit gives no timing arcs");
}

TEST(ArcPlans, OtherArcTypesAreNotBuiltYet) {
    auto clocked = arc("CLK", "Y");
    clocked.timing_type = "rising_edge";
    expect_error([&] { plan_arcs(cell("nokit_dff", {"CLK"}, "IQ", {clocked})); },
                 "nokit_dff: arc CLK to Y of type rising_edge is not built yet");
    auto conditional = arc("A", "Y");
    conditional.when = "B";
    expect_error([&] { plan_arcs(cell("nokit_nand2", {"A", "B"}, "!(A&B)", {conditional})); },
                 "when B is not built yet");
}

TEST(ArcPlans, UnknownKitCellFailsNamingIt) {
    expect_error([] { liberty::read_cell(std::string(THREADPI_SOURCE_DIR) + "/tests/cases/liberty/cell_tables.lib", "nokit"); },
                 "nokit");
}

namespace {

liberty::KitCell buffer(const std::string& enable, std::vector<liberty::TimingIndex> timing) {
    liberty::KitCell kit;
    kit.name = "nokit_ebufn";
    kit.pins.push_back({"A", "input", "", "", "", "", false, 0});
    kit.pins.push_back({"TE_B", "input", "", "", "", "", false, 0});
    kit.pins.push_back({"EN", "input", "", "", "", "", false, 0});
    kit.pins.push_back({"Z", "output", "(A)", enable, "", "", false, 0});
    kit.timing = std::move(timing);
    return kit;
}

liberty::TimingIndex typed(const std::string& related, const std::string& type) {
    auto index = arc(related, "Z");
    index.timing_type = type;
    return index;
}

}

TEST(ThreeStatePlans, DataArcRunsWithTheOutputEnabled) {
    auto plans = plan_arcs(buffer("(TE_B)", {typed("A", "combinational")}));
    ASSERT_EQ(plans.size(), 1u);
    EXPECT_EQ(names(plans[0].states), (std::vector<std::string>{"TE_B=0"}));
    ASSERT_EQ(plans[0].edges.size(), 2u);
    EXPECT_TRUE(plans[0].edges[0].input_rising);
    EXPECT_TRUE(plans[0].edges[0].output_rising);
    EXPECT_FALSE(plans[0].edges[1].input_rising);
    EXPECT_FALSE(plans[0].edges[1].output_rising);
    EXPECT_EQ(plans[0].index.timing_sense, "positive_unate");

    // an active-high enable keeps its pin high instead
    auto high = plan_arcs(buffer("(!EN)", {typed("A", "combinational")}));
    EXPECT_EQ(names(high[0].states), (std::vector<std::string>{"EN=1"}));
}

TEST(ThreeStatePlans, EnableEdgeFallsOnTheEnablePinAndDrivesTheData) {
    auto plans = plan_arcs(buffer("(TE_B)", {typed("TE_B", "three_state_enable")}));
    ASSERT_EQ(plans.size(), 1u);
    EXPECT_EQ(plans[0].index.timing_sense, "negative_unate");
    ASSERT_EQ(plans[0].edges.size(), 2u);
    // A low drives Z low, A high drives it high, both as TE_B falls
    EXPECT_EQ(plans[0].edges[0].state.name(), "A=0");
    EXPECT_FALSE(plans[0].edges[0].input_rising);
    EXPECT_FALSE(plans[0].edges[0].output_rising);
    EXPECT_EQ(plans[0].edges[1].state.name(), "A=1");
    EXPECT_FALSE(plans[0].edges[1].input_rising);
    EXPECT_TRUE(plans[0].edges[1].output_rising);
}

TEST(ThreeStatePlans, DisableRiseIsTheOutputLeavingZero) {
    auto plans = plan_arcs(buffer("(TE_B)", {typed("TE_B", "three_state_disable")}));
    ASSERT_EQ(plans.size(), 1u);
    EXPECT_EQ(plans[0].index.timing_sense, "positive_unate");
    ASSERT_EQ(plans[0].edges.size(), 2u);
    EXPECT_EQ(plans[0].edges[0].state.name(), "A=0");
    EXPECT_TRUE(plans[0].edges[0].input_rising);
    EXPECT_TRUE(plans[0].edges[0].output_rising);
    EXPECT_EQ(plans[0].edges[1].state.name(), "A=1");
    EXPECT_TRUE(plans[0].edges[1].input_rising);
    EXPECT_FALSE(plans[0].edges[1].output_rising);

    auto high = plan_arcs(buffer("(!EN)", {typed("EN", "three_state_disable")}));
    EXPECT_EQ(high[0].index.timing_sense, "negative_unate");
    EXPECT_FALSE(high[0].edges[0].input_rising);
}

TEST(ThreeStatePlans, EnableAndDisableOfOnePinAreTwoArcs) {
    auto plans = plan_arcs(buffer("(TE_B)", {typed("A", "combinational"), typed("TE_B", "three_state_enable"),
                                             typed("TE_B", "three_state_disable")}));
    ASSERT_EQ(plans.size(), 3u);
    EXPECT_EQ(plans[1].index.timing_type, "three_state_enable");
    EXPECT_EQ(plans[2].index.timing_type, "three_state_disable");
}

TEST(ThreeStatePlans, ThreeStateArcWithoutThreeStatePinFails) {
    expect_error([] { plan_arcs(buffer("", {typed("TE_B", "three_state_enable")})); },
                 "nokit_ebufn: arc TE_B to Z of type three_state_enable: pin Z has no three_state");
    expect_error([] { plan_arcs(buffer("(TE_B)", {typed("A", "three_state_enable")})); },
                 "nokit_ebufn: arc A to Z: three_state \"(TE_B)\" does not hold A");
    expect_error([] { plan_arcs(buffer("(TE_B) & !TE_B", {typed("TE_B", "three_state_enable")})); },
                 "no side state lets TE_B switch three_state");
    expect_error([] { characterise::enabling_levels("(EN | !EN)", "A"); }, "never enables the output");
}

TEST(SideStates, AssignmentsInBinaryOrderFirstNameHighest) {
    auto all = liberty::assignments({"B", "A"});
    ASSERT_EQ(all.size(), 4u);
    EXPECT_EQ(liberty::levels_name(all[0]), "A=0 B=0");
    EXPECT_EQ(liberty::levels_name(all[1]), "A=1 B=0");
    EXPECT_EQ(liberty::levels_name(all[2]), "A=0 B=1");
    EXPECT_EQ(liberty::levels_name(all[3]), "A=1 B=1");
    EXPECT_EQ(liberty::assignments({}).size(), 1u);
    std::vector<std::string> many;
    for (int i = 0; i < 17; ++i)
        many.push_back("P" + std::to_string(i));
    expect_error([&] { liberty::assignments(many); }, "more than 16 names");
}
