#pragma once

#include "liberty/library.hpp"

#include <nlohmann/json.hpp>

#include <iosfwd>
#include <string>
#include <vector>

namespace threadpi::liberty {

// cells are build/char/CELL.json documents, in SI units
void write_library(std::ostream& output, const std::string& library_name,
                   const Header& header, const std::vector<nlohmann::json>& cells);

}
