#include "extract/scaling.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace threadpi::extract {

double bulk_impedance(double coefficient, double width) {
    if (!(width > 0))
        throw std::runtime_error("width must be positive");
    return coefficient / width;
}

double median(std::vector<double> values) {
    if (values.empty())
        throw std::runtime_error("median of no values");
    std::sort(values.begin(), values.end());
    auto middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

Scaling drive_scaling(const std::vector<Strength>& strengths, double limit) {
    if (strengths.size() < 2)
        throw std::runtime_error("drive-strength scaling needs two strengths or more, got " +
                                 std::to_string(strengths.size()));
    Scaling scaling;
    std::vector<double> resistance, capacitance;
    for (const auto& strength : strengths) {
        if (!(strength.width > 0) || !(strength.resistance > 0) || !(strength.capacitance > 0))
            throw std::runtime_error(strength.cell + ": output width, resistance and capacitance must be positive");
        StrengthFigures figures;
        figures.strength = strength;
        figures.resistance_coefficient = strength.resistance * strength.width;
        figures.capacitance_coefficient = strength.capacitance / strength.width;
        resistance.push_back(figures.resistance_coefficient);
        capacitance.push_back(figures.capacitance_coefficient);
        scaling.strengths.push_back(figures);
    }
    scaling.resistance_median = median(resistance);
    scaling.capacitance_median = median(capacitance);

    double furthest = -1;
    for (std::size_t index = 0; index < scaling.strengths.size(); ++index) {
        auto& figures = scaling.strengths[index];
        figures.resistance_deviation = figures.resistance_coefficient / scaling.resistance_median - 1;
        figures.capacitance_deviation = figures.capacitance_coefficient / scaling.capacitance_median - 1;
        double deviation = std::max(std::abs(figures.resistance_deviation), std::abs(figures.capacitance_deviation));
        figures.within = deviation <= limit;
        if (deviation > furthest) {
            furthest = deviation;
            scaling.worst = index;
        }
    }
    return scaling;
}

}
