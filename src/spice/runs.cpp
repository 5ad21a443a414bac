#include "spice/runs.hpp"

#include "spice/cache.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace threadpi::spice {

std::string DeckRuns::key(const std::string& deck_text) const {
    return cache_key(deck_text);
}

std::optional<std::string> DeckRuns::output(const std::string& deck_text, const std::string& what) {
    check_loop_rules(deck_text);
    auto name = key(deck_text);
    fs::path folder(cache);
    fs::create_directories(folder);
    auto deck = folder / (name + ".sp");
    if (fs::exists(folder / (name + ".err")))
        throw std::runtime_error(what + ": ngspice failed on deck " + deck.string());
    auto out = folder / (name + ".out");
    if (fs::exists(out))
        return read_text(out.string());
    if (std::find(pending.begin(), pending.end(), name) == pending.end()) {
        write_text(deck.string(), deck_text);
        pending.push_back(name);
    }
    return std::nullopt;
}

std::string DeckRuns::wrdata(const std::string& deck_text, const std::string& name) const {
    return (fs::path(cache) / (key(deck_text) + "." + name + ".wrdata")).string();
}

void DeckRuns::write_list(const std::string& path) const {
    std::ofstream list(path);
    for (const auto& name : pending)
        list << name << "\n";
    if (!list)
        throw std::runtime_error("cannot write " + path);
}

}
