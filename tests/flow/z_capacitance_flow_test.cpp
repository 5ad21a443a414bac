#include "characterise/z_capacitance.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <set>
#include <string>

using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string cell = "sky130_fd_sc_hd__ebufn_4";

json result() {
    return spice::read_json(source + "/build/char/" + cell + ".zcap.json");
}

}

// ebufn_4's Z with TE_B high: both levels of A, both edges, the sweep of each
// level, and the written figure the largest of the four charges
TEST(ZCapacitanceFlow, Ebufn4BothLevelsAndTheLargest) {
    auto measured = result();
    EXPECT_EQ(measured.at("cell"), cell);
    EXPECT_EQ(measured.at("pin"), "Z");
    EXPECT_EQ(measured.at("disabled"), json({{"TE_B", 1}}));
    double swing = measured.at("swing_v").get<double>();

    std::set<std::string> states;
    double most = 0;
    std::string most_state, most_edge;
    for (const auto& level : measured.at("levels")) {
        auto state = level.at("state").get<std::string>();
        states.insert(state);
        for (const char* edge : {"rise", "fall"}) {
            double value = level.at(std::string(edge) + "_capacitance").get<double>();
            EXPECT_GT(value, 0) << state << " " << edge;
            if (value > most)
                most = value, most_state = state, most_edge = edge;
        }
        const auto& sweep = level.at("sweep");
        EXPECT_GE(sweep.size(), characterise::least_sweep_points) << state;
        ASSERT_FALSE(sweep.empty()) << state;
        EXPECT_EQ(sweep.front().at("bias_v").get<double>(), 0) << state;
        EXPECT_EQ(sweep.back().at("bias_v").get<double>(), swing) << state;
        EXPECT_GT(level.at("integrated_capacitance").get<double>(), 0) << state;
    }
    EXPECT_EQ(states, (std::set<std::string>{"A=0", "A=1"}));

    EXPECT_EQ(measured.at("capacitance").get<double>(), most);
    EXPECT_EQ(measured.at("state"), most_state);
    EXPECT_EQ(measured.at("edge"), most_edge);

    // the check holds the written figure to its own level's sweep
    const auto& check = measured.at("check");
    EXPECT_EQ(check.at("bound_pct").get<double>(), characterise::z_capacitance_bound_pct);
    int chosen = 0;
    for (const auto& level : measured.at("levels"))
        if (level.at("state") == most_state) {
            EXPECT_EQ(check.at("integrated_capacitance"), level.at("integrated_capacitance"));
            ++chosen;
        }
    EXPECT_EQ(chosen, 1);
    double integrated = check.at("integrated_capacitance").get<double>();
    EXPECT_NEAR(check.at("error_pct").get<double>(), 100 * (most - integrated) / integrated, 1e-9);
    EXPECT_EQ(check.at("within").get<bool>(),
              std::abs(check.at("error_pct").get<double>()) <= characterise::z_capacitance_bound_pct);
}
