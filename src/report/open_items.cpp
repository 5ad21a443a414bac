#include "report/open_items.hpp"

#include <stdexcept>

namespace threadpi::report {

std::vector<std::string> open_item_problems(const std::vector<OpenItem>& items, const Verdicts& verdicts) {
    std::vector<std::string> problems;
    std::set<std::string> listed;
    for (const auto& item : items) {
        listed.insert(item.key);
        if (verdicts.built.count(item.key))
            problems.push_back(item.key + " says the check is not built, but it ran");
        else if (verdicts.judged.count(item.key) && !verdicts.failing.count(item.key))
            problems.push_back(item.key + " is listed but passes");
    }
    for (const auto& [key, reason] : verdicts.failing)
        if (!listed.count(key))
            problems.push_back(key + " fails and is not listed: " + reason);
    return problems;
}

void throw_open_item_problems(const std::vector<std::string>& problems, const std::string& heading) {
    if (problems.empty())
        return;
    std::string message = heading;
    for (const auto& problem : problems)
        message += "\n  " + problem;
    throw std::runtime_error(message);
}

}
