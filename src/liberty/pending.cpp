#include "liberty/pending.hpp"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace threadpi::liberty {

// cells that signoff/pending lists as absent from this corner, with the measured error as reason
std::map<std::string, std::string> absent_cells(const std::string& path, const std::string& corner) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    std::map<std::string, std::string> cells;
    const std::string prefix = "thread-pi:liberty:", suffix = "/" + corner + "/present";
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream words(line);
        std::string key, reason;
        words >> key;
        std::getline(words, reason);
        if (key.rfind(prefix, 0) != 0 || key.size() <= prefix.size() + suffix.size() ||
            key.compare(key.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        auto cell = key.substr(prefix.size(), key.size() - prefix.size() - suffix.size());
        auto start = reason.find_first_not_of(" \t");
        if (start == std::string::npos)
            throw std::runtime_error(path + ": " + key + " gives no reason");
        cells[cell] = reason.substr(start);
    }
    return cells;
}

}
