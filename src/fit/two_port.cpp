#include "fit/two_port.hpp"

#include "spice/deck.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <stdexcept>

namespace threadpi::fit {

namespace {

const std::vector<std::string> columns = {"frequency", "v(port1)", "v(port1)", "v(port2)", "v(port2)",
                                          "i(v1)",     "i(v1)",    "i(v2)",    "i(v2)"};

double parse_number(const std::string& word, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": not a number: " + word);
    return value;
}

}

PortSweep parse_wrdata(const std::string& text, const std::string& source) {
    std::istringstream input(text);
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(source + ": empty sweep");
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string word; header >> word;)
        names.push_back(word);
    if (names != columns) {
        std::string expected;
        for (const auto& name : columns)
            expected += " " + name;
        throw std::runtime_error(source + ": header is not" + expected + ": " + line);
    }

    PortSweep sweep;
    int number = 1;
    while (std::getline(input, line)) {
        ++number;
        auto where = source + ":" + std::to_string(number);
        std::istringstream row(line);
        std::vector<double> values;
        for (std::string word; row >> word;)
            values.push_back(parse_number(word, where));
        if (values.empty())
            continue;
        if (values.size() != columns.size())
            throw std::runtime_error(where + ": " + std::to_string(values.size()) + " columns, not " +
                                     std::to_string(columns.size()));
        if (values[0] <= 0 || (!sweep.frequency.empty() && values[0] <= sweep.frequency.back()))
            throw std::runtime_error(where + ": frequency " + spice::number(values[0]) + " does not rise");
        sweep.frequency.push_back(values[0]);
        sweep.v1.emplace_back(values[1], values[2]);
        sweep.v2.emplace_back(values[3], values[4]);
        sweep.i1.emplace_back(-values[5], -values[6]);
        sweep.i2.emplace_back(-values[7], -values[8]);
    }
    if (sweep.frequency.empty())
        throw std::runtime_error(source + ": no sweep rows");
    return sweep;
}

PortSweep read_wrdata(const std::string& path) {
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error("no sweep " + path);
    return parse_wrdata(spice::read_text(path), path);
}

std::string far_load(const std::vector<std::pair<std::string, double>>& loads) {
    if (loads.empty())
        throw std::runtime_error("a net with no loads has no far load");
    const std::pair<std::string, double>* far = nullptr;
    for (const auto& load : loads)
        if (!far || load.second > far->second)
            far = &load;
    for (const auto& load : loads)
        if (&load != far && load.second == far->second)
            throw std::runtime_error("loads " + far->first + " and " + load.first + " tie for the far load at " +
                                     spice::number(far->second) + " Ohm");
    return far->first;
}

std::vector<TwoPortPoint> two_port_parameters(const PortSweep& first, const PortSweep& second) {
    if (first.frequency != second.frequency)
        throw std::runtime_error("the two sweeps of a two-port have different frequencies");
    std::vector<TwoPortPoint> points;
    for (std::size_t k = 0; k < first.frequency.size(); ++k) {
        Eigen::Matrix2cd voltages, currents;
        voltages << first.v1[k], second.v1[k], first.v2[k], second.v2[k];
        currents << first.i1[k], second.i1[k], first.i2[k], second.i2[k];
        auto at = spice::number(first.frequency[k]) + " Hz";
        Eigen::FullPivLU<Eigen::Matrix2cd> drive(voltages);
        if (!drive.isInvertible())
            throw std::runtime_error("port voltages at " + at + " are singular");
        TwoPortPoint point;
        point.frequency = first.frequency[k];
        point.y = currents * drive.inverse();
        Eigen::FullPivLU<Eigen::Matrix2cd> admittance(point.y);
        if (!admittance.isInvertible())
            throw std::runtime_error("Y is singular at " + at);
        point.z = admittance.inverse();
        points.push_back(point);
    }
    return points;
}

}
