#include "reduce/cases.hpp"

#include "extract/hand.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>
#include <stdexcept>

namespace threadpi::reduce {

namespace {

std::string digits(double value, int count) {
    std::ostringstream text;
    text.precision(count);
    text << value;
    return text.str();
}

double rounded(double value) {
    return std::stod(digits(value, 4));
}

}

std::vector<Case> parse_cases(const std::string& text, const std::string& source) {
    std::vector<Case> cases;
    std::istringstream input(text);
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        auto where = source + ":" + std::to_string(number);
        std::istringstream stream(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        if (words.size() != 4)
            throw std::runtime_error(where + ": a case is net, driver, slew in ns and load in fF: " + line);
        Case point{words[0], words[1], extract::decimal(words[2], where) * 1e-9, extract::decimal(words[3], where) * 1e-15};
        if (!(point.slew > 0) || !(point.load > 0) || !std::isfinite(point.slew) || !std::isfinite(point.load))
            throw std::runtime_error(where + ": slew and load must be positive");
        cases.push_back(point);
    }
    if (cases.empty())
        throw std::runtime_error(source + ": no cases");
    return cases;
}

std::vector<Case> read_cases(const std::string& path) {
    return parse_cases(spice::read_text(path), path);
}

std::string cases_text(const std::vector<Case>& cases, const std::vector<std::string>& heading) {
    std::ostringstream text;
    for (const auto& line : heading)
        text << "# " << line << "\n";
    text << "# net driver slew_ns load_ff\n";
    for (const auto& point : cases)
        text << point.net << " " << point.driver << " " << digits(point.slew * 1e9, 4) << " "
             << digits(point.load * 1e15, 4) << "\n";
    return text.str();
}

std::vector<double> refined_grid(const std::vector<double>& index) {
    std::vector<double> grid;
    for (std::size_t i = 0; i < index.size(); ++i) {
        grid.push_back(index[i]);
        if (i + 1 < index.size())
            for (int eighth = 1; eighth < 8; ++eighth)
                grid.push_back(index[i] + (index[i + 1] - index[i]) * eighth / 8);
    }
    std::sort(grid.begin(), grid.end());
    return grid;
}

bool near_grid(double value, const std::vector<double>& grid, double share) {
    for (double point : grid)
        if (std::abs(value - point) <= share * std::abs(point))
            return true;
    return false;
}

double LogUniform::operator()(double low, double high) {
    double uniform = static_cast<double>(engine_() >> 11) * 0x1.0p-53;
    return std::exp(std::log(low) + uniform * (std::log(high) - std::log(low)));
}

std::vector<Case> draw_cases(const std::vector<std::string>& nets, const std::map<std::string, DriverGrid>& drivers,
                             const Draw& draw) {
    if (draw.count < 1 || !(draw.slew_low > 0) || !(draw.slew_high > draw.slew_low) || !(draw.load_low > 0) ||
        !(draw.load_high > draw.load_low) || !(draw.share >= 0))
        throw std::runtime_error("case draw: needs a count and rising positive ranges");

    LogUniform draw_value(draw.seed);
    auto logarithmic = [&](double low, double high) { return rounded(draw_value(low, high)); };

    constexpr int attempts = 1000;
    std::vector<Case> cases;
    for (const auto& net : nets)
        for (const auto& [driver, grid] : drivers) {
            int drawn = 0;
            for (int attempt = 0; drawn < draw.count; ++attempt) {
                if (attempt == attempts)
                    throw std::runtime_error("case draw: " + net + " and " + driver + " found " +
                                             std::to_string(drawn) + " points off the grids in " +
                                             std::to_string(attempts) + " draws");
                double slew = logarithmic(draw.slew_low, draw.slew_high);
                double load = logarithmic(draw.load_low, draw.load_high);
                if (near_grid(slew, grid.slews, draw.share) || near_grid(load, grid.loads, draw.share))
                    continue;
                cases.push_back({net, driver, slew, load});
                ++drawn;
            }
        }
    return cases;
}

}
