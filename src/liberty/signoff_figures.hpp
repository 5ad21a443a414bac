#pragma once

// characterise/shift.cpp still reaches the arc classes and the median through
// this header; it can go once that file includes the two below itself
#include "liberty/arc_class.hpp"
#include "report/histogram.hpp"

namespace threadpi::liberty {

using report::median;

}
