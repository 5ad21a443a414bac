#include "liberty/library.hpp"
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

Outcome map_check(const std::string& folder, const std::string& log, const std::string& mapped) {
    return run(tool + " map-check --log " + log + " --netlist " + mapped + " --liberty " + library + " --pending " +
               source + "/signoff/pending --markdown " + folder + "/map.md --run 'the map flow test'");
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

// the counts are taken from the netlist here, apart from the checker, and must stand in its report
TEST(MapFlow, MappedNetlistPasses) {
    auto folder = scratch("map_clean");
    auto outcome = map_check(folder, yosys_log, netlist);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto report = spice::read_text(folder + "/map.md");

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
    EXPECT_NE(report.find("the map flow test"), std::string::npos) << report;
}

TEST(MapFlow, PlantedWarningFails) {
    auto folder = scratch("map_warning");
    auto lines = lines_of(spice::read_text(yosys_log));
    auto end = std::find_if(lines.begin(), lines.end(),
                            [](const std::string& line) { return line.rfind("End of script.", 0) == 0; });
    ASSERT_NE(end, lines.end());
    auto number = std::to_string(end - lines.begin() + 1);
    lines.insert(end, "Warning: planted by the map flow test");
    spice::write_text(folder + "/yosys.log", joined(lines));

    auto outcome = map_check(folder, folder + "/yosys.log", netlist);
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find(folder + "/yosys.log:" + number + ": Warning: planted"), std::string::npos)
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/map.md"));
}

TEST(MapFlow, NetlistWithoutOneInstanceFails) {
    auto folder = scratch("map_one_less");
    auto lines = lines_of(spice::read_text(netlist));
    auto first = std::find_if(lines.begin(), lines.end(),
                              [](const std::string& line) { return std::regex_match(line, instance_start); });
    ASSERT_NE(first, lines.end());
    auto type = first->substr(2, first->find(' ', 2) - 2);
    auto last = std::find(first, lines.end(), "  );");
    ASSERT_NE(last, lines.end());
    lines.erase(first, last + 1);
    spice::write_text(folder + "/netlist.v", joined(lines));

    auto outcome = map_check(folder, yosys_log, folder + "/netlist.v");
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find(" " + type + ", and " + folder + "/netlist.v holds "), std::string::npos)
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder + "/map.md"));
}
