#include "fit/z_fit.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <stdexcept>

namespace threadpi::fit {

namespace {

// frequencies enter as x = (w / w0)^2, so B is fitted in units of w0^2
constexpr double w0 = 2 * M_PI * 1e9;
constexpr int unknowns = 12;     // Rd K1 Rg K2 Ls K3 Ld K4 Lg K5 Fg B
constexpr int column_b = 11, column_fg = 10;

double rms(const std::vector<double>& values) {
    double sum = 0;
    for (double value : values)
        sum += value * value;
    return std::sqrt(sum / values.size());
}

}

ExtrinsicFit fit_extrinsic(const std::vector<TwoPortPoint>& points) {
    const int count = static_cast<int>(points.size());
    if (count < least_frequencies)
        throw std::runtime_error(std::to_string(count) + " frequencies, fewer than the " +
                                 std::to_string(least_frequencies) + " unknowns of equation (5)");

    // the five left-hand sides
    std::vector<double> data[5], x(count);
    for (int k = 0; k < count; ++k) {
        const auto& z = points[k].z;
        double w = 2 * M_PI * points[k].frequency;
        x[k] = (w / w0) * (w / w0);
        data[0].push_back((z(1, 1) - z(0, 1)).real());
        data[1].push_back((z(0, 0) - z(0, 1)).real());
        data[2].push_back(z(0, 1).imag() / w);
        data[3].push_back((z(1, 1) - z(0, 1)).imag() / w);
        data[4].push_back((z(0, 0) - z(0, 1)).imag() / w);
    }
    double scale[5];
    for (int e = 0; e < 5; ++e) {
        scale[e] = rms(data[e]);
        if (scale[e] == 0)
            throw std::runtime_error("equation (" + std::to_string(e + 1) + ") has no data: its side is zero");
    }

    // y (x + B) = C (x + B) + D [- Fg / x]  becomes  y x = C x + K - B y [- Fg / x],  K = C B + D
    Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(5 * count, unknowns);
    Eigen::VectorXd side(5 * count);
    for (int k = 0; k < count; ++k)
        for (int e = 0; e < 5; ++e) {
            int row = 5 * k + e;
            double y = data[e][k] / scale[e];
            matrix(row, 2 * e) = x[k];
            matrix(row, 2 * e + 1) = 1;
            matrix(row, column_b) = -y;
            if (e == 4)
                matrix(row, column_fg) = -1 / x[k];
            side(row) = y * x[k];
        }

    Eigen::VectorXd norms = matrix.colwise().norm();
    for (int c = 0; c < unknowns; ++c)
        if (norms(c) == 0)
            throw std::runtime_error("rank-deficient fit: unknown " + std::to_string(c) + " has no data");
    Eigen::MatrixXd scaled = matrix * norms.cwiseInverse().asDiagonal();
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(scaled);
    qr.setThreshold(1e-12);
    if (qr.rank() < unknowns)
        throw std::runtime_error("rank-deficient fit: rank " + std::to_string(qr.rank()) + " of " +
                                 std::to_string(unknowns) + " over " + std::to_string(count) + " frequencies");
    Eigen::VectorXd solution = qr.solve(side).cwiseQuotient(norms);
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(scaled);
    auto singular = svd.singularValues();

    ExtrinsicFit fit;
    fit.frequencies = count;
    fit.condition = singular(0) / singular(singular.size() - 1);
    double b = solution(column_b);
    double constant[5], offset[5];
    for (int e = 0; e < 5; ++e) {
        constant[e] = solution(2 * e) * scale[e];
        offset[e] = solution(2 * e + 1) * scale[e] - constant[e] * b;     // D = K - C B
    }
    double fg = solution(column_fg) * scale[4];
    fit.rd = constant[0];
    fit.rg = constant[1];
    fit.ls = constant[2];
    fit.ld = constant[3];
    fit.lg = constant[4];
    fit.b = b * w0 * w0;
    fit.ad = offset[0] * w0 * w0;
    fit.ag = offset[1] * w0 * w0;
    fit.es = -offset[2] * w0 * w0;
    fit.ed = -offset[3] * w0 * w0;
    fit.eg = -offset[4] * w0 * w0;
    fit.fg = fg * w0 * w0 * w0 * w0;

    // misfit of each equation in its own form
    for (int e = 0; e < 5; ++e) {
        std::vector<double> misfit;
        for (int k = 0; k < count; ++k) {
            double model = constant[e] + offset[e] / (x[k] + b);
            if (e == 4)
                model -= fg / (x[k] * (x[k] + b));
            misfit.push_back(model - data[e][k]);
        }
        fit.residual[e] = rms(misfit) / scale[e];
    }
    return fit;
}

double largest_residual(const ExtrinsicFit& fit) {
    double largest = fit.residual[0];
    for (double residual : fit.residual)
        largest = std::max(largest, residual);
    return largest;
}

ElementUnit element_unit(const std::string& key) {
    auto split = key.find('_');
    if (key.size() < 3 || split != 2)
        throw std::runtime_error("no element key: " + key);
    std::string name = key.substr(0, 2);
    name[0] = static_cast<char>(std::toupper(static_cast<unsigned char>(name[0])));
    auto unit = key.substr(split + 1);
    if (unit == "ohm")
        return {name, "Ohm", 1};
    if (unit == "h")
        return {name, "pH", 1e12};
    throw std::runtime_error("no element key: " + key);
}

bool recovered_within(double recovered, double expected, double limit) {
    if (expected == 0 || !std::isfinite(recovered))
        throw std::runtime_error("no share of a zero expected value");
    return std::fabs(recovered - expected) <= limit * std::fabs(expected);
}

}
