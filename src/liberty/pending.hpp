#pragma once

#include <map>
#include <string>

namespace threadpi::liberty {

// cells that the open-items list names as absent from a corner, with each row's reason
std::map<std::string, std::string> absent_cells(const std::string& pending_path, const std::string& corner);

}
