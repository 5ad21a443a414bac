#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace threadpi::report {

// counts[0] is below low, counts.back() at or above high; a value on an edge goes to the upper bin
struct Histogram {
    double low = 0, high = 0, width = 0;
    std::vector<std::size_t> counts;

    std::size_t bins() const { return counts.size() - 2; }
    double edge(std::size_t bin) const { return low + static_cast<double>(bin) * width; }
};

Histogram histogram(const std::vector<double>& values, double low, double high, double width);
double median(std::vector<double> values);
std::string histogram_text(const Histogram& histogram);
// the rows from the first that holds a value to the last
std::string trimmed_histogram_text(const Histogram& histogram);

}
