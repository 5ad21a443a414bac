#include "fit/two_port.hpp"

#include "spice/deck.hpp"
#include "spice/wrdata.hpp"

#include <cmath>
#include <filesystem>
#include <stdexcept>

namespace threadpi::fit {

namespace {

const std::vector<std::string> columns = {"frequency", "v(port1)", "v(port1)", "v(port2)", "v(port2)",
                                          "i(v1)",     "i(v1)",    "i(v2)",    "i(v2)"};

}

PortSweep parse_wrdata(const std::string& text, const std::string& source) {
    if (text.find_first_not_of(" \t\r\n") == std::string::npos)
        throw std::runtime_error(source + ": empty sweep");
    auto values = spice::parse_wrdata_columns(text, source, columns);
    if (values[0].front() <= 0)
        throw std::runtime_error(source + ": frequency " + spice::number(values[0].front()) + " is not positive");

    PortSweep sweep;
    sweep.frequency = values[0];
    for (std::size_t row = 0; row < values[0].size(); ++row) {
        sweep.v1.emplace_back(values[1][row], values[2][row]);
        sweep.v2.emplace_back(values[3][row], values[4][row]);
        sweep.i1.emplace_back(-values[5][row], -values[6][row]);
        sweep.i2.emplace_back(-values[7][row], -values[8][row]);
    }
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
