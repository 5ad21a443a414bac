#include "liberty/pending.hpp"

#include <fnmatch.h>

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace threadpi::liberty {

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

std::map<std::string, OpenItem> absent_cells(const std::string& path, const std::string& corner,
                                             const std::string& variant) {
    std::map<std::string, OpenItem> cells;
    const std::string suffix = "/" + corner + "/present";
    std::vector<std::string> prefixes{"thread-pi:liberty:"};
    if (!variant.empty())
        prefixes.push_back(variant + ":liberty:");
    for (const auto& item : read_open_items(path)) {
        const auto& key = item.key;
        for (const auto& prefix : prefixes) {
            if (key.rfind(prefix, 0) != 0 || key.size() <= prefix.size() + suffix.size() ||
                key.compare(key.size() - suffix.size(), suffix.size(), suffix) != 0)
                continue;
            auto cell = key.substr(prefix.size(), key.size() - prefix.size() - suffix.size());
            if (!cells.emplace(cell, item).second)
                throw std::runtime_error(path + ": " + cell + " is listed absent from " + corner + " twice");
        }
    }
    return cells;
}

std::vector<OpenItem> tool_rows(const std::string& path, const std::string& check, const std::string& variant) {
    std::vector<OpenItem> rows;
    std::vector<std::string> prefixes{"thread-pi:" + check + ":"};
    if (!variant.empty() && variant != "thread-pi")
        prefixes.push_back(variant + ":" + check + ":");
    for (const auto& item : read_open_items(path)) {
        if (item.reason.rfind("tool:", 0) != 0)
            continue;
        for (const auto& prefix : prefixes)
            if (item.key.rfind(prefix, 0) == 0 && item.key.size() > prefix.size())
                rows.push_back({item.key.substr(prefix.size()), item.reason});
    }
    return rows;
}

bool item_matches(const std::string& pattern, const std::string& name) {
    return fnmatch(pattern.c_str(), name.c_str(), 0) == 0;
}

}
