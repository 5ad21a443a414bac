#include "liberty/library.hpp"
#include "liberty/pending.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;

namespace {

using namespace flow;

const std::string library = source + "/build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string yosys_log = source + "/build/map/yosys.log";
const std::string netlist = source + "/build/map/netlist.v";

Outcome map_check(const std::string& folder, const std::string& pending, const std::string& log,
                  const std::string& mapped) {
    return run(tool + " map-check --log " + log + " --netlist " + mapped + " --liberty " + library + " --pending " +
               pending + " --markdown " + folder + "/map.md --run 'the map flow test'");
}

bool listed(const std::string& key) {
    auto items = liberty::read_open_items(source + "/signoff/pending");
    return std::any_of(items.begin(), items.end(), [&](const liberty::OpenItem& item) { return item.key == key; });
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    for (std::string line; std::getline(input, line);)
        lines.push_back(line);
    return lines;
}

std::string joined(const std::vector<std::string>& lines) {
    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

const std::regex instance_start(R"(^  (\S+) (\S+) \($)");

}

TEST(MapFlow, YosysIsOnThePath) {
    auto outcome = run("command -v yosys");
    EXPECT_EQ(outcome.status, 0) << "yosys is not on PATH";
}

// the map step reads the written library, so the liberty step comes first
TEST(MapFlow, ComesAfterTheLibertyStep) {
    auto outcome = run("make -C " + source + " --no-print-directory -n -B build/report/map.md");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto liberty = outcome.output.find(" liberty --kit-liberty");
    auto yosys = outcome.output.find("yosys -c ");
    auto check = outcome.output.find(" map-check --log");
    ASSERT_NE(liberty, std::string::npos) << outcome.output;
    ASSERT_NE(yosys, std::string::npos) << outcome.output;
    ASSERT_NE(check, std::string::npos) << outcome.output;
    EXPECT_LT(liberty, yosys);
    EXPECT_LT(yosys, check);
}

TEST(MapFlow, ScriptWithoutItsLibraryFails) {
    auto folder = scratch("map_no_library");
    auto outcome = run("cd " + folder + " && TMPDIR=" + folder + " LIBERTY=" + folder + "/nokit.lib DESIGN=" + source +
                       "/tests/cases/map/adder.v TOP=ripple_adder NETLIST=" + folder + "/netlist.v yosys -c " +
                       source + "/tcl/map.tcl");
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("map.tcl: no Liberty library " + folder + "/nokit.lib"), std::string::npos)
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/netlist.v"));
}

// a map that passes must stand in the report with the counts taken here from the netlist, apart from the
// checker, and a map that misses must stand in the list
TEST(MapFlow, VerdictOfTheMapStep) {
    auto folder = scratch("map_verdict");
    auto outcome = map_check(folder, source + "/signoff/pending", yosys_log, netlist);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto report = spice::read_text(folder + "/map.md");
    EXPECT_NE(report.find("the map flow test"), std::string::npos) << report;

    if (!fs::exists(netlist)) {
        EXPECT_TRUE(listed("flow:map:yosys"));
        EXPECT_NE(report.find("The map is open, and the open-items list holds it as flow:map:yosys: "),
                  std::string::npos)
            << report;
        return;
    }
    EXPECT_FALSE(listed("flow:map:yosys"));
    auto names = liberty::cell_names(library);
    std::map<std::string, int> counts;
    int total = 0;
    for (const auto& line : lines_of(spice::read_text(netlist))) {
        std::smatch match;
        if (!std::regex_match(line, match, instance_start))
            continue;
        ++counts[match[1].str()];
        ++total;
    }
    ASSERT_GT(total, 0);
    for (const auto& [type, count] : counts) {
        EXPECT_NE(std::find(names.begin(), names.end(), type), names.end()) << type;
        EXPECT_NE(report.find("| " + type + " | " + std::to_string(count) + " |"), std::string::npos)
            << type << "\n" << report;
    }
    EXPECT_NE(report.find("| total | " + std::to_string(total) + " |"), std::string::npos) << report;
}

// the list without the map's row, so that a planted line fails whether the map passes or not
TEST(MapFlow, PlantedWarningFails) {
    auto folder = scratch("map_warning");
    std::string rows;
    for (const auto& line : lines_of(spice::read_text(source + "/signoff/pending")))
        if (line.rfind("flow:map:yosys ", 0) != 0)
            rows += line + "\n";
    spice::write_text(folder + "/pending", rows);

    auto lines = lines_of(spice::read_text(yosys_log));
    ASSERT_FALSE(lines.empty());
    auto number = std::to_string(lines.size());
    lines.insert(lines.end() - 1, "Warning: planted by the map flow test");
    spice::write_text(folder + "/yosys.log", joined(lines));

    auto outcome = map_check(folder, folder + "/pending", folder + "/yosys.log", netlist);
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find(folder + "/yosys.log:" + number + ": Warning: planted"), std::string::npos)
        << outcome.output;
    EXPECT_NE(outcome.output.find("flow:map:yosys fails and is not listed"), std::string::npos) << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/map.md"));
}
