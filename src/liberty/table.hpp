#pragma once

#include <cstddef>
#include <vector>

namespace threadpi::liberty {

struct Table {
    std::vector<double> index_1;                  // input slew
    std::vector<double> index_2;                  // output load
    std::vector<std::vector<double>> values;      // [index_1][index_2]
};

// linear in each axis, extrapolated from the end intervals outside the index
double bilinear(const Table& table, double x, double y);

struct CentreMiss {
    std::size_t row = 0, column = 0;              // the grid cell
    double simulated = 0, interpolated = 0, allowed = 0;
};

// centres[i][j] is the simulated value at the middle of cell (i, j);
// a centre misses when it lies more than max(pct of it, floor) from the interpolation
std::vector<CentreMiss> centre_misses(const Table& grid,
                                      const std::vector<std::vector<double>>& centres,
                                      double pct, double floor);

struct Refinement {
    std::vector<double> slews, loads;             // points to add, ascending
};

Refinement refinement(const Table& grid, const std::vector<CentreMiss>& misses);

}
