#pragma once

#include "liberty/pending.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace threadpi::extract {

using liberty::OpenItem;

// what the list gets wrong about the checks that ran: a failure it lacks, a passing item it names,
// or a "not built" row for a check in built
std::vector<std::string> open_item_problems(const std::vector<OpenItem>& items, const std::set<std::string>& judged,
                                            const std::map<std::string, std::string>& failing,
                                            const std::set<std::string>& built);

// throws "heading" and one indented line per problem, if there are any
void throw_open_item_problems(const std::vector<std::string>& problems, const std::string& heading);

}
