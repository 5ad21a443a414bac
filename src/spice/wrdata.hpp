#pragma once

#include <string>
#include <vector>

namespace threadpi::spice {

// the columns of a file that ngspice's wrdata writes with wr_singlescale and
// wr_vecnames; the header must be exactly names (a complex vector takes two
// columns of its name), a row must follow it, the first column must rise, and
// every word must be a finite number; of two rows at the last time the later
// is kept
std::vector<std::vector<double>> parse_wrdata_columns(const std::string& text, const std::string& source,
                                                      const std::vector<std::string>& names);
std::vector<std::vector<double>> read_wrdata_columns(const std::string& path, const std::vector<std::string>& names);

}
