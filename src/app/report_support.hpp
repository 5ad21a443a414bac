#pragma once

#include "report/format.hpp"
#include "spice/deck.hpp"

#include <nlohmann/json.hpp>

#include <iomanip>
#include <sstream>
#include <string>

namespace threadpi::app {

using report::fixed;

using spice::read_json;

}
