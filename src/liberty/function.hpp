#pragma once

#include <map>
#include <string>
#include <vector>

namespace threadpi::liberty {

// evaluates a Liberty function string: ! ' & * | + ^ ( ), space as and, 0 and 1
bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs);

std::vector<std::string> function_inputs(const std::string& function);

// every assignment of levels to the names, in binary order with the first name
// most significant; throws on more than 16 names
std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& names);

// "A=0 B=1", the names in their map order
std::string levels_name(const std::map<std::string, bool>& levels);

}
