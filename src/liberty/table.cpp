#include "liberty/table.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace threadpi::liberty {

namespace {

void check_axis(const std::vector<double>& axis, const std::string& name) {
    if (axis.size() < 2)
        throw std::runtime_error("table " + name + " has " + std::to_string(axis.size()) +
                                 " points, interpolation needs at least 2");
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw std::runtime_error("table " + name + " point " + std::to_string(i) + " is not a number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw std::runtime_error("table " + name + " is not ascending at point " + std::to_string(i));
    }
}

void check_table(const Table& table) {
    check_axis(table.index_1, "index_1");
    check_axis(table.index_2, "index_2");
    if (table.values.size() != table.index_1.size())
        throw std::runtime_error("table has " + std::to_string(table.values.size()) + " rows for " +
                                 std::to_string(table.index_1.size()) + " index_1 points");
    for (std::size_t i = 0; i < table.values.size(); ++i) {
        if (table.values[i].size() != table.index_2.size())
            throw std::runtime_error("table row " + std::to_string(i) + " has " +
                                     std::to_string(table.values[i].size()) + " values for " +
                                     std::to_string(table.index_2.size()) + " index_2 points");
        for (double value : table.values[i])
            if (!std::isfinite(value))
                throw std::runtime_error("table row " + std::to_string(i) + " holds a value that is not a number");
    }
}

// lower end of the interval that serves value; the end intervals serve values outside the axis
std::size_t interval(const std::vector<double>& axis, double value) {
    if (value <= axis.front())
        return 0;
    if (value >= axis.back())
        return axis.size() - 2;
    return static_cast<std::size_t>(std::upper_bound(axis.begin(), axis.end(), value) - axis.begin()) - 1;
}

double interpolate(const Table& table, double x, double y) {
    std::size_t i = interval(table.index_1, x);
    std::size_t j = interval(table.index_2, y);
    double tx = (x - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
    double ty = (y - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
    const auto& low = table.values[i];
    const auto& high = table.values[i + 1];
    return (1 - tx) * (1 - ty) * low[j] + tx * (1 - ty) * high[j] +
           (1 - tx) * ty * low[j + 1] + tx * ty * high[j + 1];
}

}

double bilinear(const Table& table, double x, double y) {
    check_table(table);
    if (!std::isfinite(x) || !std::isfinite(y))
        throw std::runtime_error("table lookup at a point that is not a number");
    return interpolate(table, x, y);
}

std::vector<CentreMiss> centre_misses(const Table& grid,
                                      const std::vector<std::vector<double>>& centres,
                                      double pct, double floor) {
    check_table(grid);
    if (!(pct >= 0) || !std::isfinite(pct) || !(floor >= 0) || !std::isfinite(floor))
        throw std::runtime_error("centre tolerance needs a finite pct and floor of at least zero");
    std::size_t rows = grid.index_1.size() - 1;
    std::size_t columns = grid.index_2.size() - 1;
    if (centres.size() != rows)
        throw std::runtime_error("centre table has " + std::to_string(centres.size()) + " rows for " +
                                 std::to_string(rows) + " grid intervals");

    std::vector<CentreMiss> misses;
    for (std::size_t i = 0; i < rows; ++i) {
        if (centres[i].size() != columns)
            throw std::runtime_error("centre row " + std::to_string(i) + " has " +
                                     std::to_string(centres[i].size()) + " values for " +
                                     std::to_string(columns) + " grid intervals");
        for (std::size_t j = 0; j < columns; ++j) {
            double simulated = centres[i][j];
            if (!std::isfinite(simulated))
                throw std::runtime_error("centre (" + std::to_string(i) + ", " + std::to_string(j) +
                                         ") is not a number");
            double x = (grid.index_1[i] + grid.index_1[i + 1]) / 2;
            double y = (grid.index_2[j] + grid.index_2[j + 1]) / 2;
            CentreMiss miss;
            miss.row = i;
            miss.column = j;
            miss.simulated = simulated;
            miss.interpolated = interpolate(grid, x, y);
            miss.allowed = std::max(pct / 100 * std::fabs(simulated), floor);
            if (std::fabs(miss.interpolated - simulated) > miss.allowed)
                misses.push_back(miss);
        }
    }
    return misses;
}

Refinement refinement(const Table& grid, const std::vector<CentreMiss>& misses) {
    check_table(grid);
    Refinement added;
    for (const auto& miss : misses) {
        if (miss.row + 1 >= grid.index_1.size() || miss.column + 1 >= grid.index_2.size())
            throw std::runtime_error("centre miss (" + std::to_string(miss.row) + ", " +
                                     std::to_string(miss.column) + ") lies outside the grid");
        added.slews.push_back((grid.index_1[miss.row] + grid.index_1[miss.row + 1]) / 2);
        added.loads.push_back((grid.index_2[miss.column] + grid.index_2[miss.column + 1]) / 2);
    }
    for (auto* points : {&added.slews, &added.loads}) {
        std::sort(points->begin(), points->end());
        points->erase(std::unique(points->begin(), points->end()), points->end());
    }
    return added;
}

}
