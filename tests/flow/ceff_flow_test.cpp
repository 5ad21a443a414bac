#include "liberty/pending.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string nets[] = {"net_short", "net_branch", "net_long"};

json ceff_of(const std::string& net) {
    return spice::read_json(source + "/build/ceff/" + net + ".json");
}

bool listed(const std::string& key) {
    auto items = liberty::read_open_items(source + "/signoff/pending");
    return std::any_of(items.begin(), items.end(), [&](const liberty::OpenItem& item) { return item.key == key; });
}

}

// the ceff step reads the written library, so the liberty step comes first
TEST(CeffFlow, ComesAfterTheLibertyStep) {
    auto outcome = run("make -C " + source + " --no-print-directory -n -B build/ceff/net_short.json");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto liberty = outcome.output.find(" liberty --kit-liberty");
    auto ceff = outcome.output.find(" ceff --net net_short");
    ASSERT_NE(liberty, std::string::npos) << outcome.output;
    ASSERT_NE(ceff, std::string::npos) << outcome.output;
    EXPECT_LT(liberty, ceff);
}

// a written driver holds 5% or 2 ps at every point of both edges; one that
// misses stands in the list by name
TEST(CeffFlow, EveryWrittenDriverHoldsTheBound) {
    for (const auto& net : nets) {
        auto result = ceff_of(net);
        ASSERT_TRUE(result.at("written").get<bool>()) << net;
        for (const auto& driver : result.at("drivers")) {
            auto cell = driver.at("cell").get<std::string>();
            if (!driver.at("written").get<bool>()) {
                EXPECT_TRUE(listed("flow:ceff:" + net + ":" + cell)) << net << " " << cell;
                continue;
            }
            ASSERT_EQ(driver.at("worst").size(), 4u) << net << " " << cell;
            for (const auto& worst : driver.at("worst")) {
                EXPECT_TRUE(worst.at("within").get<bool>()) << net << " " << cell << " " << worst;
                EXPECT_LE(worst.at("ratio").get<double>(), 1) << net << " " << cell;
            }
            std::map<std::string, int> points;
            for (const auto& point : driver.at("points"))
                ++points[point.at("edge").get<std::string>()];
            EXPECT_EQ(points.size(), 2u) << net << " " << cell;
            for (const auto& [edge, count] : points)
                EXPECT_GE(count, 8) << net << " " << cell << " " << edge;
        }
    }
}

// every point settles within 20 secant steps, its last step under 0.1%, inside the bracket
TEST(CeffFlow, SecantSettlesAtEveryPoint) {
    int points = 0;
    for (const auto& net : nets) {
        auto result = ceff_of(net);
        for (const auto& driver : result.at("drivers"))
            for (const auto& point : driver.value("points", json::array())) {
                ++points;
                auto iterates = point.at("iterates_ff");
                ASSERT_GE(iterates.size(), 2u) << net;
                EXPECT_LE(point.at("steps").get<int>(), 20) << net;
                double last = iterates.back().get<double>(), before = iterates[iterates.size() - 2].get<double>();
                EXPECT_LT(std::abs(last / before - 1), 1e-3) << net;
                const auto& pi = point.at("pi");
                double ceff = point.at("ceff_ff").get<double>();
                EXPECT_GE(ceff, pi.at("c_near_ff").get<double>()) << net;
                EXPECT_LE(ceff, pi.at("c_near_ff").get<double>() + pi.at("c_far_ff").get<double>()) << net;
            }
    }
    // clkbuf_8 and inv_1, eight points of each edge on each net
    EXPECT_EQ(points, 96);
}

// net_long's resistance hides more than half its capacitance from clkbuf_8,
// while net_short's 18 Ohm hides next to none
TEST(CeffFlow, ShieldingOfTheLongNet) {
    auto share = [](const std::string& net) {
        double least = 1;
        auto result = ceff_of(net);
        for (const auto& driver : result.at("drivers"))
            if (driver.at("cell").get<std::string>() == "sky130_fd_sc_hd__clkbuf_8")
                for (const auto& point : driver.at("points")) {
                    const auto& pi = point.at("pi");
                    least = std::min(least, point.at("ceff_ff").get<double>() /
                                                (pi.at("c_near_ff").get<double>() + pi.at("c_far_ff").get<double>()));
                }
        return least;
    };
    EXPECT_LT(share("net_long"), 0.5);
    EXPECT_GT(share("net_short"), 0.98);
}

// the fitted driver into the pi in ngspice delivers the step's own charge by the same time
TEST(CeffFlow, ChargeIntoThePiAgainstNgspice) {
    for (const auto& net : nets) {
        auto second = ceff_of(net).at("second");
        ASSERT_FALSE(second.is_null()) << net;
        int rows = 0;
        for (const auto& row : second.at("rows")) {
            auto figure = row.at("figure").get<std::string>();
            if (figure.rfind("pi ", 0) != 0)
                continue;
            ++rows;
            EXPECT_TRUE(row.at("within").get<bool>()) << net << " " << row;
        }
        EXPECT_EQ(rows, 2) << net;
    }
}

TEST(CeffFlow, MissingLibraryFails) {
    auto outcome = run("cd " + source + " && " + tool +
                  " ceff --net net_short --netlist build/extract/net_short.spice --check build/check/net_short.json"
                  " --reduction build/reduce/net_short.json --liberty /nonexistent.lib --kit-liberty " + pdk() +
                  "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
                  " --loads tests/cases/ceff/loads.txt --driver sky130_fd_sc_hd__inv_1=build/netlist/sky130_fd_sc_hd__inv_1.sp"
                  " --lumped-template decks/ceff_lumped.sp --charge-template decks/ceff_charge.sp --cache build/cache"
                  " --decks " + scratch("ceff_missing") + "/decks --pending signoff/pending --output " +
                  scratch("ceff_missing_out") + "/net_short.json");
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("/nonexistent.lib"), std::string::npos) << outcome.output;
}
