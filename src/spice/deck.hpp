#pragma once

#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::spice {

// fills {name} fields; an unknown or unused field throws
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields);

std::string read_text(const std::string& path);
void write_text(const std::string& path, const std::string& text);

// a result file, an error naming it
nlohmann::json read_json(const std::string& path);

// times and volts of an input edge whose thresholds are slew apart, starting at start
std::vector<std::pair<double, double>> edge_points(const std::vector<double>& shape_times,
                                                   const std::vector<double>& shape_shares,
                                                   double lower_share, double upper_share,
                                                   double slew, double start, double low, double high,
                                                   bool rising);

std::string number(double value);

// a pin name as a deck node: lower case, anything but letters and digits as _
std::string node_name(const std::string& pin);

}
