#pragma once

#include "characterise/characterise.hpp"
#include "characterise/shift.hpp"

#include <string>
#include <vector>

namespace threadpi::characterise {

struct ShiftInputs {
    std::string cell;
    std::string rc_result, device_result, plain_result;
    std::string rc_view, device_view;
    Inputs run;                                  // kit, LEF, template and cache for the restored runs
    std::string restored_folder, output;
};

// share of the largest wiring shift that one net's own wiring carries: the
// device view with that net's resistors and capacitors put back, at that point
struct Carried {
    std::string net;
    double restored = 0;                         // seconds
    double carried = 0;                          // restored less the device view
    double share = 0;                            // of the whole shift
};

Carried carried_by(const std::string& net, double restored, const ShiftPoint& point);

// false while restored-view decks are to be run
Outcome wiring_shift(const ShiftInputs& inputs);

}
