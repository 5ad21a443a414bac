#pragma once

#include "fit/two_port.hpp"

#include <string>
#include <vector>

namespace threadpi::fit {

// constant terms of the semianalytical BSIM3v3 extraction, section II-A, equations (1) to (5):
//   Re(Z22 - Z12)     = Rd + Ad / (w^2 + B)
//   Re(Z11 - Z12)     = Rg + Ag / (w^2 + B)
//   Im(Z12) / w       = Ls - Es / (w^2 + B)
//   Im(Z22 - Z12) / w = Ld - Ed / (w^2 + B)
//   Im(Z11 - Z12) / w = Lg - Eg / (w^2 + B) - Fg / (w^2 (w^2 + B))
struct ExtrinsicFit {
    double rd = 0, rg = 0, ls = 0, ld = 0, lg = 0;        // Ohm and H
    double b = 0;                                         // rad^2/s^2
    double ad = 0, ag = 0, es = 0, ed = 0, eg = 0, fg = 0;
    double residual[5] = {0, 0, 0, 0, 0};                 // rms misfit of each equation over rms of its data
    double condition = 0;                                 // of the column-scaled system
    int frequencies = 0;
};

// equation (5) has four unknowns (Lg, its constant, Fg and the shared B), so a sweep needs at least four
constexpr int least_frequencies = 4;

// one least-squares solve (Eigen QR) of the five equations multiplied through by (w^2 + B), with B shared;
// throws on too few frequencies or a rank-deficient system
ExtrinsicFit fit_extrinsic(const std::vector<TwoPortPoint>& points);

double largest_residual(const ExtrinsicFit& fit);

// how a result key shows: "rg_ohm" as Rg in Ohm, "lg_h" as Lg in pH (scale 1e12); another key throws
struct ElementUnit {
    std::string name, unit;
    double scale = 1;
};
ElementUnit element_unit(const std::string& key);

// |recovered - expected| / |expected| within limit (a share, 0.01)
bool recovered_within(double recovered, double expected, double limit);

}
