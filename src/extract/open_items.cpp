#include "extract/open_items.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace threadpi::extract {

std::vector<OpenItem> read_open_items(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    std::vector<OpenItem> items;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t") == std::string::npos || line[0] == '#')
            continue;
        std::istringstream words(line);
        OpenItem item;
        words >> item.key;
        std::getline(words, item.reason);
        auto start = item.reason.find_first_not_of(" \t");
        if (start == std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + item.key + " gives no reason");
        item.reason = item.reason.substr(start);
        items.push_back(item);
    }
    return items;
}

std::vector<std::string> open_item_problems(const std::vector<OpenItem>& items, const std::set<std::string>& judged,
                                            const std::map<std::string, std::string>& failing,
                                            const std::set<std::string>& built) {
    std::vector<std::string> problems;
    std::set<std::string> listed;
    for (const auto& item : items) {
        listed.insert(item.key);
        if (built.count(item.key))
            problems.push_back(item.key + " says the check is not built, but it ran");
        else if (judged.count(item.key) && !failing.count(item.key))
            problems.push_back(item.key + " is listed but passes");
    }
    for (const auto& [key, reason] : failing)
        if (!listed.count(key))
            problems.push_back(key + " fails and is not listed: " + reason);
    return problems;
}

}
