#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <map>
#include <set>
#include <string>

using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string cell = "sky130_fd_sc_hd__a2bb2oi_1";

json result() {
    return spice::read_json(source + "/build/char/" + cell + ".json");
}

}

// the CI sample's a2bb2oi_1: three side states an arc, A inputs positive and B inputs negative
TEST(SideStateFlow, A2bb2oiStatesAndSenses) {
    auto characterised = result();
    const std::map<std::string, std::string> senses{
        {"A1_N", "positive_unate"}, {"A2_N", "positive_unate"}, {"B1", "negative_unate"}, {"B2", "negative_unate"}};
    ASSERT_EQ(characterised.at("arcs").size(), 4u);
    for (const auto& arc : characterised.at("arcs")) {
        auto related = arc.at("related_pin").get<std::string>();
        EXPECT_EQ(arc.at("timing_sense"), senses.at(related)) << related;
        std::set<std::string> sides;
        for (const auto& state : arc.at("side_states")) {
            EXPECT_EQ(state.at("side").size(), 3u) << related;
            EXPECT_EQ(state.at("side").count(related), 0u) << related;
            bool positive = senses.at(related) == "positive_unate";
            EXPECT_EQ(state.at("input") == state.at("output"), positive) << related;
            sides.insert(state.at("side").dump() + state.at("output").get<std::string>());
        }
        EXPECT_EQ(sides.size(), 6u) << related;
    }
}

// every written entry is the greatest of its side states' at that point, delay and
// transition each, and some entries take delay and transition from different states
TEST(SideStateFlow, WrittenTablesAreTheWorstSideState) {
    auto characterised = result();
    int points = 0, split = 0;
    for (const auto& arc : characterised.at("arcs")) {
        for (const char* edge : {"rise", "fall"}) {
            std::string delay_name = std::string("cell_") + edge, slew_name = std::string(edge) + "_transition";
            const auto& delay = arc.at("tables").at(delay_name);
            const auto& slew = arc.at("tables").at(slew_name);
            for (std::size_t i = 0; i < delay.at("values").size(); ++i)
                for (std::size_t j = 0; j < delay.at("values").at(i).size(); ++j) {
                    double most_delay = -1, most_slew = -1;
                    std::string slowest, widest;
                    for (const auto& state : arc.at("side_states")) {
                        if (state.at("output") != edge)
                            continue;
                        double d = state.at("tables").at(delay_name).at("values").at(i).at(j).get<double>();
                        double s = state.at("tables").at(slew_name).at("values").at(i).at(j).get<double>();
                        if (d > most_delay)
                            most_delay = d, slowest = state.at("side").dump();
                        if (s > most_slew)
                            most_slew = s, widest = state.at("side").dump();
                    }
                    EXPECT_EQ(delay.at("values").at(i).at(j).get<double>(), most_delay);
                    EXPECT_EQ(slew.at("values").at(i).at(j).get<double>(), most_slew);
                    ++points;
                    split += slowest != widest;
                }
        }
    }
    EXPECT_GT(points, 0);
    EXPECT_GT(split, 0);
}
