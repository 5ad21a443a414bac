#include "spice/cache.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <filesystem>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string prefix = "sky130_fd_sc_hd__";

// the cells of a set's configuration, in its order
std::vector<std::string> cells_of(const std::string& set) {
    auto text = spice::read_text(source + "/signoff/cells-" + set + ".toml");
    std::vector<std::string> cells;
    std::regex quoted("\"(" + prefix + "[a-z0-9_]+)\"");
    for (auto it = std::sregex_iterator(text.begin(), text.end(), quoted); it != std::sregex_iterator(); ++it)
        cells.push_back((*it)[1]);
    if (cells.empty())
        throw std::runtime_error("no cells in signoff/cells-" + set + ".toml");
    return cells;
}

// a deck named by its key or by its file in the cache
std::string key_of(const std::string& named) {
    auto name = fs::path(named).filename().string();
    return name.size() > 3 && name.compare(name.size() - 3, 3, ".sp") == 0 ? name.substr(0, name.size() - 3) : name;
}

// every deck key that a result names, under "deck", "decks" or "*_deck", at any depth
void collect_decks(const json& node, std::vector<std::string>& keys) {
    if (node.is_object()) {
        for (const auto& [name, value] : node.items()) {
            bool named = name == "deck" || name == "decks" ||
                         (name.size() > 5 && name.compare(name.size() - 5, 5, "_deck") == 0);
            if (named && value.is_string())
                keys.push_back(key_of(value.get<std::string>()));
            else if (named && value.is_array())
                for (const auto& key : value)
                    keys.push_back(key_of(key.get<std::string>()));
            else
                collect_decks(value, keys);
        }
    } else if (node.is_array()) {
        for (const auto& value : node)
            collect_decks(value, keys);
    }
}

std::vector<std::string> decks_of(const std::string& result) {
    auto document = json::parse(spice::read_text(source + "/" + result));
    std::vector<std::string> keys;
    collect_decks(document, keys);
    if (keys.empty())
        throw std::runtime_error(result + " names no deck");
    return keys;
}

// the netlists of build/netlist that a cached deck stamps, file name against SHA-256
std::map<std::string, std::string> stamped_netlists(const std::string& key) {
    auto path = source + "/build/cache/" + key + ".sp";
    std::istringstream lines(spice::read_text(path));
    std::map<std::string, std::string> found;
    std::regex stamp(R"(^\* input ([0-9a-f]{64}) (\S*/build/netlist/([^/\s]+))$)");
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (std::regex_match(line, match, stamp))
            found[match[3]] = match[1];
    }
    return found;
}

bool library_view_name(const std::string& file) {
    auto ends = [&](const std::string& tail) {
        return file.size() > tail.size() && file.compare(file.size() - tail.size(), tail.size(), tail) == 0;
    };
    return ends(".sp") && !ends(".rc.sp") && !ends(".lvs.sp");
}

std::string library_hash(const std::string& cell) {
    return spice::sha256_file(source + "/build/netlist/" + cell + ".sp");
}

// every deck of a result stamps only library views, each with its file's SHA-256 now; a
// linear deck of a net alone stamps none
void expect_library_views(const std::string& result, const std::string& cell) {
    bool cell_seen = false;
    for (const auto& key : decks_of(result)) {
        auto stamped = stamped_netlists(key);
        for (const auto& [file, hash] : stamped) {
            EXPECT_TRUE(library_view_name(file)) << result << ": deck " << key << " simulates " << file;
            if (!library_view_name(file))
                continue;
            auto name = file.substr(0, file.size() - 3);
            EXPECT_EQ(hash, library_hash(name)) << result << ": deck " << key << " stamps another " << file;
            cell_seen |= name == cell;
        }
    }
    EXPECT_TRUE(cell_seen) << result << ": no deck simulates " << cell;
}

}

TEST(LibraryViewFlow, CharacterisationDecksSimulateTheLibraryView) {
    for (const auto& cell : cells_of("ci"))
        expect_library_views("build/char/" + cell + ".json", cell);
}

TEST(LibraryViewFlow, GridRunsSimulateTheirOwnViews) {
    for (const auto& cell : cells_of("ci")) {
        for (const auto& key : decks_of("build/char/" + cell + ".rc.json")) {
            auto stamped = stamped_netlists(key);
            ASSERT_EQ(stamped.size(), 1u) << cell << ": deck " << key;
            EXPECT_EQ(stamped.begin()->first, cell + ".rc.sp") << cell << ": deck " << key;
            EXPECT_EQ(stamped.begin()->second, spice::sha256_file(source + "/build/netlist/" + cell + ".rc.sp"));
        }
    }
}

TEST(LibraryViewFlow, ChecksOfWrittenFiguresSimulateTheLibraryView) {
    const std::string three_state = prefix + "ebufn_4";
    expect_library_views("build/three_state/" + three_state + ".disable.json", three_state);
    expect_library_views("build/char/" + three_state + ".zcap.json", three_state);
    for (const std::string net : {"net_short", "net_branch", "net_long"}) {
        expect_library_views("build/reduce/" + net + ".json", prefix + "clkbuf_8");
        expect_library_views("build/ceff/" + net + ".json", prefix + "clkbuf_8");
    }
    for (const std::string deck : {"enable_no_pull", "disable_point"}) {
        auto text = spice::read_text(source + "/build/run/three_state/" + deck + "/deck.sp");
        std::smatch match;
        ASSERT_TRUE(std::regex_search(text, match, std::regex(R"(\.include (\S*/build/netlist/(\S+)))")))
            << deck << " includes no netlist of build/netlist";
        EXPECT_EQ(match[2], three_state + ".sp") << deck;
        EXPECT_EQ(spice::sha256_file(match[1]), library_hash(three_state)) << deck;
    }
}

// run by .ci/run after signoff run, which writes the decks it reads
TEST(AfterSignoff, SignoffSimulatesTheLibraryView) {
    auto folder = fs::path(source) / "build/signoff/thread-pi-ci/models";
    ASSERT_TRUE(fs::is_directory(folder)) << folder << " is missing: signoff has not run";
    std::map<std::string, int> seen;
    std::regex include(R"re(^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?)re", std::regex::icase);
    for (const auto& entry : fs::recursive_directory_iterator(folder)) {
        if (!entry.is_regular_file())
            continue;
        std::istringstream lines(spice::read_text(entry.path().string()));
        for (std::string line; std::getline(lines, line);) {
            std::smatch match;
            if (!std::regex_search(line, match, include))
                continue;
            std::string file = fs::path(match[1].str()).filename().string();
            if (file.rfind(prefix, 0) != 0)
                continue;
            EXPECT_TRUE(library_view_name(file)) << entry.path() << " includes " << match[1];
            auto cell = file.substr(0, file.size() - 3);
            EXPECT_EQ(spice::sha256_file(match[1]), library_hash(cell)) << entry.path() << " includes " << match[1];
            ++seen[cell];
        }
    }
    auto library = spice::read_text(source + "/build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib");
    int written = 0;
    for (const auto& cell : cells_of("ci")) {
        if (library.find("cell (\"" + cell + "\")") == std::string::npos &&
            library.find("cell (" + cell + ")") == std::string::npos)
            continue;
        ++written;
        EXPECT_GT(seen[cell], 0) << "no signoff deck includes " << cell;
    }
    // a library whose cell lines this reader misses must not pass for want of cells
    EXPECT_GT(written, 0) << "no cell of the CI sample found in the written library";
}
