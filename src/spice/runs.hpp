#pragma once

#include <optional>
#include <string>
#include <vector>

namespace threadpi::spice {

// decks of one command in the cache, run by make between the command's rounds
struct DeckRuns {
    std::string cache;
    std::vector<std::string> pending;            // keys written for make this round

    // a run's output text; nothing while the deck waits for make, which it is
    // written for; throws naming the deck when ngspice failed on it
    std::optional<std::string> output(const std::string& deck_text, const std::string& what);

    std::string key(const std::string& deck_text) const;
    // a file that the run wrote with wrdata, kept beside its output
    std::string wrdata(const std::string& deck_text, const std::string& name) const;
    void write_list(const std::string& path) const;
};

}
