#include "report/histogram.hpp"

#include "report/format.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

namespace threadpi::report {

Histogram histogram(const std::vector<double>& values, double low, double high, double width) {
    if (!(width > 0) || !(high > low))
        throw std::runtime_error("histogram bins need low < high and a width above 0");
    double span = (high - low) / width;
    double bins = std::round(span);
    if (bins < 1 || std::fabs(span - bins) > 1e-9 * bins)
        throw std::runtime_error("histogram range " + short_number(low) + " to " + short_number(high) +
                                 " is not a whole number of bins of " + short_number(width));

    Histogram result;
    result.low = low;
    result.width = width;
    result.counts.assign(static_cast<std::size_t>(bins) + 2, 0);
    std::size_t count = result.bins();
    result.high = result.edge(count);

    for (double value : values) {
        if (!std::isfinite(value))
            throw std::runtime_error("histogram value is not finite");
        if (value < low) {
            ++result.counts.front();
            continue;
        }
        if (value >= result.high) {
            ++result.counts.back();
            continue;
        }
        // the same edges as printed decide, whatever the rounding of the division
        auto bin = static_cast<std::size_t>(
            std::clamp(std::floor((value - low) / width), 0.0, static_cast<double>(count - 1)));
        while (bin + 1 < count && value >= result.edge(bin + 1))
            ++bin;
        while (bin > 0 && value < result.edge(bin))
            --bin;
        ++result.counts[bin + 1];
    }
    return result;
}

double median(std::vector<double> values) {
    if (values.empty())
        throw std::runtime_error("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2)
        return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

std::string histogram_text(const Histogram& histogram) {
    constexpr std::size_t widest_bar = 40;
    std::size_t bins = histogram.bins();

    std::vector<std::string> labels;
    labels.push_back("(-inf, " + short_number(histogram.low) + ")");
    for (std::size_t bin = 0; bin < bins; ++bin)
        labels.push_back("[" + short_number(histogram.edge(bin)) + ", " + short_number(histogram.edge(bin + 1)) + ")");
    labels.push_back("[" + short_number(histogram.high) + ", inf)");

    std::size_t label_width = 0;
    for (const auto& label : labels)
        label_width = std::max(label_width, label.size());
    std::size_t most = *std::max_element(histogram.counts.begin(), histogram.counts.end());

    std::vector<std::size_t> bars;
    for (std::size_t count : histogram.counts) {
        std::size_t bar = count;
        if (most > widest_bar && count > 0)
            bar = std::max<std::size_t>(1, static_cast<std::size_t>(std::lround(
                                               static_cast<double>(count) * widest_bar / static_cast<double>(most))));
        bars.push_back(bar);
    }
    std::size_t bar_width = *std::max_element(bars.begin(), bars.end());

    std::ostringstream out;
    for (std::size_t row = 0; row < labels.size(); ++row) {
        out << "  " << labels[row] << std::string(label_width - labels[row].size(), ' ') << "  "
            << std::string(bars[row], '#') << std::string(bar_width - bars[row], ' ') << "  "
            << histogram.counts[row] << "\n";
    }
    return out.str();
}

std::string trimmed_histogram_text(const Histogram& histogram) {
    std::istringstream rows(histogram_text(histogram));
    std::vector<std::string> lines;
    for (std::string line; std::getline(rows, line);)
        lines.push_back(line);
    std::size_t first = 0, last = 0;
    bool any = false;
    for (std::size_t row = 0; row < histogram.counts.size(); ++row)
        if (histogram.counts[row] > 0) {
            if (!any)
                first = row;
            last = row;
            any = true;
        }
    if (!any)
        throw std::runtime_error("a histogram of no values");
    std::string text;
    for (std::size_t row = first; row <= last; ++row)
        text += lines.at(row) + "\n";
    return text;
}

}
