#pragma once

#include <Eigen/Dense>

#include <complex>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::fit {

using Complex = std::complex<double>;

// one ac sweep of a two-port, as ngspice's wrdata writes it with wr_singlescale and wr_vecnames:
// frequency, then v(port1), v(port2), i(v1), i(v2) as real and imaginary columns
struct PortSweep {
    std::vector<double> frequency;
    std::vector<Complex> v1, v2;
    std::vector<Complex> i1, i2;     // into the two-port, the negative of the source currents
};

PortSweep parse_wrdata(const std::string& text, const std::string& source);
PortSweep read_wrdata(const std::string& path);

struct TwoPortPoint {
    double frequency = 0;
    Eigen::Matrix2cd y, z;
};

// the load of the largest DC resistance from the driver, port 2 of a net; a tie is undecided and throws
std::string far_load(const std::vector<std::pair<std::string, double>>& loads);

// Y = I V^-1 and Z = Y^-1 from a sweep with port 1 driven and one with port 2 driven
std::vector<TwoPortPoint> two_port_parameters(const PortSweep& port1_driven, const PortSweep& port2_driven);

}
