#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;

namespace {

using namespace flow;

std::string guard(const std::string& list) {
    return source + "/.ci/accuracy-guard " + list;
}

// today's list with one row added
std::string list_with(const std::string& folder, const std::string& row) {
    auto path = folder + "/pending";
    std::ofstream list(path);
    list << spice::read_text(source + "/signoff/pending") << row << "\n";
    return path;
}

std::map<std::string, long> cache_counts(const std::string& cache) {
    auto outcome = run("CCACHE_DIR=" + cache + " ccache --print-stats");
    if (outcome.status != 0)
        throw std::runtime_error("ccache --print-stats failed: " + outcome.output);
    std::map<std::string, long> counts;
    std::istringstream lines(outcome.output);
    std::string name;
    long count = 0;
    while (lines >> name >> count)
        counts[name] = count;
    for (const char* needed : {"direct_cache_hit", "preprocessed_cache_hit", "cache_miss"})
        if (!counts.count(needed))
            throw std::runtime_error(std::string("ccache --print-stats gives no ") + needed);
    return counts;
}

}

TEST(AccuracyGuard, TodaysListPasses) {
    auto outcome = run(guard(source + "/signoff/pending"));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
}

// every kind of gate row fails, named in the output
TEST(AccuracyGuard, GateRowOfEachKindFails) {
    for (const std::string key :
         {"flow:unseen:nokit", "flow:paths:nokit", "flow-full:unseen:nokit", "flow-ci:paths:nokit",
          "thread-pi:reference:nokit", "thread-pi:arcs:nokit", "thread-pi-ci:reference:nokit"}) {
        auto folder = scratch("guard_" + key.substr(key.find(':') + 1, key.rfind(':') - key.find(':') - 1));
        auto outcome = run(guard(list_with(folder, key + "  a made-up row")));
        EXPECT_NE(outcome.status, 0) << key;
        EXPECT_NE(outcome.output.find(key), std::string::npos) << outcome.output;
    }
}

// signoff's delay and slew items of ebufn_4 into Z may stand as one 'tool:' row, which the ThreeStateSta
// gate stands in for; another reason, a row that also holds the capacitance items, another cell or item,
// another cell set, or the row twice still fails
TEST(AccuracyGuard, OneToolRowOfTheThreeStateArcsPasses) {
    const std::string key = "thread-pi:arcs:sky130_fd_sc_hd__ebufn_4/tt/*-Z*";
    auto folder = scratch("guard_tool_row");
    std::string list = source + "/signoff/pending";
    auto text = spice::read_text(list);
    if (text.find("\n" + key + "  tool:") == std::string::npos)
        list = list_with(folder, key + "  tool: a made-up reason");
    EXPECT_EQ(run(guard(list)).status, 0);

    const std::string reason = "  tool: a made-up reason";
    std::vector<std::string> others{key + "  misses by 30%",
                                    "thread-pi:arcs:sky130_fd_sc_hd__ebufn_4/tt/*" + reason,
                                    "thread-pi:arcs:sky130_fd_sc_hd__inv_1/tt/*-Z*" + reason,
                                    "thread-pi:arcs:sky130_fd_sc_hd__ebufn_4/tt/delay/A-Z/rise" + reason,
                                    "thread-pi-ci:arcs:sky130_fd_sc_hd__ebufn_4/tt/*-Z*" + reason};
    for (const auto& row : others) {
        auto copy = scratch("guard_tool_row_other");
        std::ofstream(copy + "/pending") << spice::read_text(list) << row << "\n";
        auto outcome = run(guard(copy + "/pending"));
        EXPECT_NE(outcome.status, 0) << row;
        EXPECT_NE(outcome.output.find(row), std::string::npos) << outcome.output;
    }
    auto twice = scratch("guard_tool_row_twice");
    std::ofstream(twice + "/pending") << spice::read_text(list) << key << "  tool: a made-up reason\n";
    EXPECT_NE(run(guard(twice + "/pending")).status, 0);
}

TEST(AccuracyGuard, RowsOfOtherChecksPass) {
    auto folder = scratch("guard_other");
    auto outcome = run(guard(list_with(folder, "thread-pi:liberty:nokit  a made-up row")));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    outcome = run(guard(list_with(folder, "flow:characterise:sky130_fd_sc_hd__nokit_1  a made-up row")));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
}

TEST(AccuracyGuard, MissingListFails) {
    auto outcome = run(guard(scratch("guard_missing") + "/pending"));
    EXPECT_NE(outcome.status, 0);
    EXPECT_NE(outcome.output.find("cannot read"), std::string::npos) << outcome.output;
}

// a fault's build in a copy at another path and under another locale
// compiles only the file that its patch touches
TEST(CompilerCache, FaultBuildAtAnotherPathHits) {
    auto copy = scratch("compiler_cache_copy");
    auto outcome = run("tar -C " + source + " --exclude=./build --exclude=./.git -cf - . | tar -C " + copy + " -xf - && " +
                       "mkdir -p " + copy + "/build && cp -a " + source + "/build/ccache " + copy + "/build/ && " +
                       "cd " + copy + " && patch -p1 -s < tests/faults/pi_swap_net_long.patch");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto cache = copy + "/build/ccache";
    ASSERT_EQ(run("CCACHE_DIR=" + cache + " ccache --zero-stats").status, 0);

    const char* current = std::getenv("LANG");
    std::string other = current && std::string(current) == "C.UTF-8" ? "C" : "C.UTF-8";
    outcome = run("cd " + copy + " && env LANG=" + other + " LC_ALL=" + other +
                  " make --no-print-directory TP=build/fault/thread-pi tool");
    ASSERT_EQ(outcome.status, 0) << outcome.output;

    auto counts = cache_counts(cache);
    long sources = 0;
    for (const auto& entry : fs::directory_iterator(source + "/src/app"))
        sources += entry.path().extension() == ".cpp";
    for (const auto& folder : fs::directory_iterator(source + "/src"))
        if (folder.is_directory() && folder.path().filename() != "app")
            for (const auto& entry : fs::directory_iterator(folder.path()))
                sources += entry.path().extension() == ".cpp";
    EXPECT_EQ(counts["cache_miss"], 1) << outcome.output;
    EXPECT_EQ(counts["direct_cache_hit"] + counts["preprocessed_cache_hit"], sources - 1);
}
