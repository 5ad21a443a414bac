#pragma once

#include <complex>
#include <vector>

namespace threadpi::reduce {

struct AdmittanceSample {
    double frequency = 0;                        // hertz
    std::complex<double> admittance;             // siemens, driving point
};

struct SeriesFit {
    double y1 = 0, y2 = 0, y3 = 0;
    int terms = 0;                               // powers of s fitted, 3 or more
    double residual = 0;                         // RMS misfit over RMS data
};

// Y = y1 s + y2 s^2 + ... + y_terms s^terms by linear least squares, s = j 2 pi f;
// throws on fewer than 3 terms, fewer samples than twice the terms, frequencies
// that are not positive or do not rise, a value that is not finite, an
// admittance that is zero throughout, or a rank-deficient system
SeriesFit series_fit(const std::vector<AdmittanceSample>& sweep, int terms);

}
