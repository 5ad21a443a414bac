#include "reduce/proof.hpp"

#include "reduce/network.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

std::string named(const Compared& figure) {
    return figure.net + " " + figure.pin + " " + figure.kind + " " + figure.edge + " at slew " + shown(figure.slew) +
           " s, load " + shown(figure.load) + " F";
}

void require_finite(const Compared& figure) {
    if (!std::isfinite(figure.reduced) || !std::isfinite(figure.full))
        throw std::runtime_error(named(figure) + ": reduced " + shown(figure.reduced) + " s or full " +
                                 shown(figure.full) + " s is not a finite number");
}

}

const std::vector<std::string>& figure_classes() {
    static const std::vector<std::string> classes{"near_delay", "near_slew", "far_delay", "far_slew"};
    return classes;
}

double Bound::allowed(double full) const {
    double allowance = std::max(share * std::fabs(full), floor);
    if (!std::isfinite(allowance) || !(allowance > 0))
        throw std::runtime_error("bound of share " + shown(share) + " and floor " + shown(floor) + " s allows " +
                                 shown(allowance) + " s at " + shown(full) + " s");
    return allowance;
}

bool Bound::within(const Compared& figure) const {
    require_finite(figure);
    return std::fabs(figure.reduced - figure.full) <= allowed(figure.full);
}

double Bound::ratio(const Compared& figure) const {
    require_finite(figure);
    return std::fabs(figure.reduced - figure.full) / allowed(figure.full);
}

double error_pct(const Compared& figure) {
    require_finite(figure);
    if (figure.full == 0)
        throw std::runtime_error(named(figure) + ": no percentage of a full figure of 0 s");
    return 100 * (figure.reduced / figure.full - 1);
}

std::size_t worst(const std::vector<Compared>& figures, const Bound& bound) {
    if (figures.empty())
        throw std::runtime_error("no reduced figure to rank");
    std::size_t worst_index = 0;
    double worst_ratio = bound.ratio(figures[0]);
    for (std::size_t k = 1; k < figures.size(); ++k) {
        double ratio = bound.ratio(figures[k]);
        if (ratio > worst_ratio) {
            worst_index = k;
            worst_ratio = ratio;
        }
    }
    return worst_index;
}

}
