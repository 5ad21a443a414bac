#pragma once

#include <map>
#include <string>
#include <vector>

namespace threadpi::liberty {

// evaluates a Liberty function string: ! ' & * | + ^ ( ), space as and, 0 and 1
bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs);

std::vector<std::string> function_inputs(const std::string& function);

}
