#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

namespace threadpi::extract {

struct OpenItem {
    std::string key, reason;
};

// the rows of signoff/pending; a row without a reason is an error
std::vector<OpenItem> read_open_items(const std::string& path);

// what the list gets wrong about the checks that ran: a failure it lacks, a passing item it names,
// or a "not built" row for a check in built
std::vector<std::string> open_item_problems(const std::vector<OpenItem>& items, const std::set<std::string>& judged,
                                            const std::map<std::string, std::string>& failing,
                                            const std::set<std::string>& built);

}
