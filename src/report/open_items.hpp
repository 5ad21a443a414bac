#pragma once

#include "liberty/pending.hpp"

#include <map>
#include <set>
#include <string>
#include <vector>

namespace threadpi::report {

using liberty::OpenItem;

// the open-items keys of the checks that ran, the first reason of each that
// fails, and the "not built" rows that the running of these checks makes stale
struct Verdicts {
    std::set<std::string> judged;
    std::map<std::string, std::string> failing;
    std::set<std::string> built;
};

// what the list gets wrong about the checks that ran: a failure it lacks, a passing item it names,
// or a "not built" row for a check that ran
std::vector<std::string> open_item_problems(const std::vector<OpenItem>& items, const Verdicts& verdicts);

// throws "heading" and one indented line per problem, if there are any
void throw_open_item_problems(const std::vector<std::string>& problems, const std::string& heading);

}
