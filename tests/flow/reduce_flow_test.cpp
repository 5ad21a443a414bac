#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string drivers[] = {"sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_1"};

std::string kit_liberty() {
    return pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// the reduce command as make runs it for net_short, with some inputs replaced
std::string reduce_command(const std::string& folder, std::map<std::string, std::string> changed = {}) {
    std::map<std::string, std::string> inputs{
        {"--net", "net_short"},
        {"--netlist", "build/extract/net_short.spice"},
        {"--check", "build/check/net_short.json"},
        {"--cases", "tests/cases/reduce/cases.txt"},
        {"--kit-liberty", kit_liberty()},
        {"--proof-template", "decks/reduced_net.sp"},
        {"--admittance-template", "decks/net_admittance.sp"},
        {"--pole-template", "decks/pole_response.sp"},
        {"--cache", "build/cache"},
        {"--decks", folder + "/decks"},
        {"--pending", "signoff/pending"},
        {"--output", folder + "/net_short.json"},
    };
    for (const auto& [option, value] : changed)
        inputs[option] = value;
    std::string command = "cd " + source + " && " + tool + " reduce";
    for (const auto& [option, value] : inputs)
        command += " " + option + " " + value;
    for (const auto& driver : drivers)
        command += " --driver " + driver + "=build/netlist/" + driver + ".sp";
    return command;
}

json result_of(const std::string& net) {
    std::ifstream input(source + "/build/reduce/" + net + ".json");
    if (!input)
        throw std::runtime_error("no reduce result for " + net);
    return json::parse(input);
}

}

// the reduce step must come before characterisation, so no Liberty step may be among its prerequisites
TEST(ReduceFlow, NeedsNoWrittenLiberty) {
    auto outcome = run("make -C " + source + " --no-print-directory -n -B build/reduce/net_long.json");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find(" reduce --net net_long"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find(" characterise "), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find(" liberty "), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("build/lib/"), std::string::npos) << outcome.output;
}

TEST(ReduceFlow, CommittedCasesAreTheDraw) {
    auto folder = scratch("reduce_flow_cases");
    auto outcome = run("make -C " + source + " --no-print-directory reduce-cases REDUCE_CASES=" + folder + "/cases.txt");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(spice::read_text(folder + "/cases.txt"), spice::read_text(source + "/tests/cases/reduce/cases.txt"));
}

TEST(ReduceFlow, SevenPointsAreTooFew) {
    auto folder = scratch("reduce_flow_seven");
    auto text = spice::read_text(source + "/tests/cases/reduce/cases.txt");
    auto line = text.find("net_short sky130_fd_sc_hd__inv_1 ");
    ASSERT_NE(line, std::string::npos);
    text.erase(line, text.find('\n', line) + 1 - line);
    {
        std::ofstream cases(folder + "/cases.txt");
        cases << text;
    }
    auto outcome = run(reduce_command(folder, {{"--cases", folder + "/cases.txt"}}));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("net_short and sky130_fd_sc_hd__inv_1 have 7 cases, fewer than 8"), std::string::npos)
        << outcome.output;
}

// 0.0100 ns is the first slew of the PDK index, and 0.0135 ns lies 1.8% from 0.01326 ns, a point that two
// midpoint refinements can add
TEST(ReduceFlow, PointOnAGridFails) {
    for (const std::string slew : {"0.0100", "0.0135"}) {
        auto folder = scratch("reduce_flow_grid");
        auto text = spice::read_text(source + "/tests/cases/reduce/cases.txt");
        text += "net_short sky130_fd_sc_hd__clkbuf_8 " + slew + " 5.5\n";
        {
            std::ofstream cases(folder + "/cases.txt");
            cases << text;
        }
        auto outcome = run(reduce_command(folder, {{"--cases", folder + "/cases.txt"}}));
        EXPECT_EQ(outcome.status, 1) << outcome.output;
        EXPECT_NE(outcome.output.find("lies on a characterisation grid"), std::string::npos) << outcome.output;
    }
}

TEST(ReduceFlow, CaseOfAnotherDriverFails) {
    auto folder = scratch("reduce_flow_other_driver");
    {
        std::ofstream cases(folder + "/cases.txt");
        cases << spice::read_text(source + "/tests/cases/reduce/cases.txt") << "net_short sky130_fd_sc_hd__nokit_1 0.1234 5.5\n";
    }
    auto outcome = run(reduce_command(folder, {{"--cases", folder + "/cases.txt"}}));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("net_short has cases of sky130_fd_sc_hd__nokit_1, which is no driver"),
              std::string::npos)
        << outcome.output;
}

TEST(ReduceFlow, ListedNetThatHoldsFails) {
    auto folder = scratch("reduce_flow_listed");
    {
        std::ofstream pending(folder + "/pending");
        pending << "flow:reduce:net_short  listed for a test\n";
    }
    auto outcome = run(reduce_command(folder, {{"--pending", folder + "/pending"}}));
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_NE(outcome.output.find("must drop its row flow:reduce:net_short"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/net_short.json"));
}

TEST(ReduceFlow, GarbledNetlistFails) {
    auto folder = scratch("reduce_flow_garbled");
    auto input = source + "/tests/cases/reduce/garbled_net.spice";
    auto outcome = run(reduce_command(folder, {{"--netlist", input}}));
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(input), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/net_short.json"));
}

TEST(ReduceFlow, FloatingNodeFails) {
    auto folder = scratch("reduce_flow_floating");
    auto outcome = run(reduce_command(folder, {{"--netlist", source + "/tests/cases/reduce/floating_net.spice"}}));
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("n2"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("floating"), std::string::npos) << outcome.output;
}

TEST(ReduceFlow, NetWithoutItsDriverPinFails) {
    auto folder = scratch("reduce_flow_driver");
    auto outcome = run(reduce_command(folder, {{"--netlist", source + "/tests/cases/reduce/no_driver.spice"}}));
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("net_short"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("drv"), std::string::npos) << outcome.output;
}

TEST(ReduceFlow, MissingCheckFails) {
    auto folder = scratch("reduce_flow_check");
    auto outcome = run(reduce_command(folder, {{"--check", folder + "/none.json"}}));
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find(folder + "/none.json"), std::string::npos) << outcome.output;
}

TEST(ReduceFlow, MissingNgspiceFails) {
    auto folder = scratch("reduce_flow_ngspice");
    auto outcome = run("env PATH=/usr/bin:/bin sh -c '" + reduce_command(folder) + "'");
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("net_short: ngspice -v failed"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/net_short.json"));
}

// the pole choice on the drawn nets: net_long's far end takes two real poles,
// and net_branch's branch, which leaves the trunk near the driver, has b2 < 0
TEST(ReduceFlow, PoleChoiceOnTheDrawnNets) {
    auto net_long = result_of("net_long").at("wire_loads").at(0);
    EXPECT_EQ(net_long.at("form"), "two poles");
    EXPECT_GT(net_long.at("b2_ps2").get<double>(), 0);
    bool branch_found = false;
    auto net_branch = result_of("net_branch");
    for (const auto& load : net_branch.at("wire_loads"))
        if (load.at("pin") == "load_branch") {
            branch_found = true;
            EXPECT_LT(load.at("b2_ps2").get<double>(), 0);
            EXPECT_EQ(load.at("form"), "one pole");
        }
    EXPECT_TRUE(branch_found);
}

// every net is written with at least eight points of each driver and edge
TEST(ReduceFlow, EveryNetIsProvenAtItsPoints) {
    for (const std::string net : {"net_short", "net_branch", "net_long"}) {
        auto result = result_of(net);
        EXPECT_TRUE(result.at("written").get<bool>()) << net;
        std::map<std::string, int> points;
        for (const auto& point : result.at("proof").at("points"))
            ++points[point.at("driver").get<std::string>() + " " + point.at("edge").get<std::string>()];
        EXPECT_EQ(points.size(), 4u) << net;
        for (const auto& [key, count] : points)
            EXPECT_GE(count, 8) << net << " " << key;
        EXPECT_EQ(result.at("proof").at("worst").size(), 4u) << net;
    }
}

// ngspice ends this point's transient with its stop time written twice, in
// both edges' decks, with inv_1 as its capacitance view as it was with the RC
// view; the reader keeps the later sample and the net is proven
TEST(ReduceFlow, RepeatedStopTimeIsProven) {
    auto folder = scratch("reduce_flow_repeat");
    const std::string added = "net_long sky130_fd_sc_hd__inv_1 0.0256 26.14";
    {
        std::ofstream cases(folder + "/cases.txt");
        std::istringstream committed(spice::read_text(source + "/tests/cases/reduce/cases.txt"));
        for (std::string line; std::getline(committed, line);)
            if (line.rfind("net_long ", 0) == 0)
                cases << line << "\n";
        cases << added << "\n";
    }
    auto command = reduce_command(folder, {{"--net", "net_long"},
                                           {"--netlist", "build/extract/net_long.spice"},
                                           {"--check", "build/check/net_long.json"},
                                           {"--cases", folder + "/cases.txt"},
                                           {"--output", folder + "/net_long.json"}});
    Outcome outcome;
    for (int round = 0; round < 3; ++round) {
        outcome = run(command);
        if (outcome.status != 3)
            break;
        run("make -C " + source + " --no-print-directory -k run-decks DECKS=\"$(cat " + folder + "/decks | tr '\\n' ' ')\"");
    }
    ASSERT_EQ(outcome.status, 0) << outcome.output;

    std::ifstream input(folder + "/net_long.json");
    auto result = json::parse(input);
    EXPECT_TRUE(result.at("written").get<bool>()) << outcome.output;
    int repeated = 0;
    for (const auto& point : result.at("proof").at("points")) {
        if (point.at("driver") != "sky130_fd_sc_hd__inv_1" || std::abs(point.at("load_ff").get<double>() - 26.14) > 1e-9)
            continue;
        auto path = source + "/build/cache/" + point.at("deck").get<std::string>() + ".near" +
                    std::to_string(point.at("point").get<int>()) + ".wrdata";
        std::istringstream lines(spice::read_text(path));
        std::vector<double> times;
        for (std::string line; std::getline(lines, line);) {
            std::istringstream words(line);
            double time = 0;
            if (words >> time)
                times.push_back(time);
        }
        ASSERT_GE(times.size(), 2u) << path;
        repeated += times[times.size() - 1] == times[times.size() - 2];
    }
    EXPECT_EQ(repeated, 2) << "the point's stop time is written twice in both edges' decks";
}
