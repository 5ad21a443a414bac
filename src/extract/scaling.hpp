#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace threadpi::extract {

// impedance of a structure of width W from its per-unit-width coefficient, Z = z'/W
double bulk_impedance(double coefficient, double width);

double median(std::vector<double> values);

struct Strength {
    std::string cell;
    double width = 0;               // output transistor width
    double resistance = 0;          // output net wiring resistance
    double capacitance = 0;         // output net wiring capacitance
};

struct StrengthFigures {
    Strength strength;
    double resistance_coefficient = 0;      // z' = R W
    double capacitance_coefficient = 0;     // c' = C / W
    double resistance_deviation = 0;        // share of the median, signed
    double capacitance_deviation = 0;
    bool within = false;
};

struct Scaling {
    std::vector<StrengthFigures> strengths;
    double resistance_median = 0, capacitance_median = 0;
    std::size_t worst = 0;                   // largest deviation of either coefficient
};

// each coefficient within limit (a share, 0.25) of its median over the strengths
Scaling drive_scaling(const std::vector<Strength>& strengths, double limit);

}
