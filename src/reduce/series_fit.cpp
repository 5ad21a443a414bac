#include "reduce/series_fit.hpp"

#include "reduce/network.hpp"

#include <Eigen/Dense>

#include <cmath>
#include <stdexcept>
#include <string>

namespace threadpi::reduce {

SeriesFit series_fit(const std::vector<AdmittanceSample>& sweep, int terms) {
    const int count = static_cast<int>(sweep.size());
    if (terms < 3)
        throw std::runtime_error("series fit of " + std::to_string(terms) + " terms; y1, y2 and y3 need 3");
    if (count < 2 * terms)
        throw std::runtime_error(std::to_string(count) + " admittance samples, fewer than twice the " +
                                 std::to_string(terms) + " terms");
    for (int k = 0; k < count; ++k) {
        const auto& sample = sweep[k];
        if (!std::isfinite(sample.frequency) || !(sample.frequency > 0) ||
            !std::isfinite(sample.admittance.real()) || !std::isfinite(sample.admittance.imag()))
            throw std::runtime_error("admittance sample " + std::to_string(k) + " at " + shown(sample.frequency) +
                                     " Hz is not a finite number at a positive frequency");
        if (k > 0 && !(sample.frequency > sweep[k - 1].frequency))
            throw std::runtime_error("frequency " + shown(sample.frequency) + " Hz at sample " +
                                     std::to_string(k) + " does not rise");
    }

    // powers of s taken against the highest angular frequency, columns then scaled to unit norm
    const double reference = 2 * M_PI * sweep.back().frequency;
    Eigen::MatrixXd matrix(2 * count, terms);
    Eigen::VectorXd side(2 * count);
    for (int k = 0; k < count; ++k) {
        std::complex<double> s(0, 2 * M_PI * sweep[k].frequency / reference), power = 1;
        for (int n = 0; n < terms; ++n) {
            power *= s;
            matrix(2 * k, n) = power.real();
            matrix(2 * k + 1, n) = power.imag();
        }
        side(2 * k) = sweep[k].admittance.real();
        side(2 * k + 1) = sweep[k].admittance.imag();
    }

    const double data = side.norm();
    if (!(data > 0))
        throw std::runtime_error("series fit of an admittance that is zero at every sample");

    Eigen::VectorXd norms = matrix.colwise().norm();
    Eigen::MatrixXd scaled = matrix * norms.cwiseInverse().asDiagonal();
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(scaled);
    qr.setThreshold(1e-12);
    if (qr.rank() < terms)
        throw std::runtime_error("rank-deficient series fit: rank " + std::to_string(qr.rank()) + " of " +
                                 std::to_string(terms) + " over " + std::to_string(count) + " samples");
    Eigen::VectorXd solution = qr.solve(side).cwiseQuotient(norms);

    SeriesFit fit;
    fit.terms = terms;
    fit.y1 = solution(0) / reference;
    fit.y2 = solution(1) / (reference * reference);
    fit.y3 = solution(2) / (reference * reference * reference);
    fit.residual = (matrix * solution - side).norm() / data;
    return fit;
}

}
