#include "fit/two_port.hpp"
#include "fit/z_fit.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

using namespace threadpi::fit;

namespace {

const std::string header = " frequency       v(port1)        v(port1)        v(port2)        v(port2)        "
                           "i(v1)           i(v1)           i(v2)           i(v2)\n";
const std::string row_one = " 1.00000000e+08  1.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 "
                            "-7.36691560e-07 -9.40085072e-05 -1.86903431e-02  1.94673743e-04\n";
const std::string row_two = " 1.12212081e+08  1.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 "
                            "-9.27601291e-07 -1.05487626e-04 -1.86900202e-02  2.18445490e-04\n";

// Z of the extrinsic network around a linear core, from the core's Y, with a source resistance shared by both ports
Eigen::Matrix2cd network_z(double frequency, double source_resistance) {
    const double cgs = 100e-15, cgd = 30e-15, cds = 20e-15, gm = 20e-3, gds = 2e-3;
    const double rg = 80, rd = 35, ls = 53e-12, ld = 204e-12, lg = 205e-12;
    Complex jw(0, 2 * M_PI * frequency);
    Eigen::Matrix2cd core;
    core << jw * (cgs + cgd), -jw * cgd, gm - jw * cgd, gds + jw * (cds + cgd);
    Eigen::Matrix2cd z = core.inverse();
    const double rs = source_resistance;
    z(0, 0) += rg + rs + jw * (lg + ls);
    z(0, 1) += rs + jw * ls;
    z(1, 0) += rs + jw * ls;
    z(1, 1) += rd + rs + jw * (ld + ls);
    return z;
}

std::vector<TwoPortPoint> network_points(const std::vector<double>& frequencies, double source_resistance = 0) {
    std::vector<TwoPortPoint> points;
    for (double frequency : frequencies) {
        TwoPortPoint point;
        point.frequency = frequency;
        point.z = network_z(frequency, source_resistance);
        point.y = point.z.inverse();
        points.push_back(point);
    }
    return points;
}

// a series resistor with a capacitor to ground at each end
std::vector<TwoPortPoint> resistor_points(const std::vector<double>& frequencies, double resistance,
                                          double capacitance) {
    std::vector<TwoPortPoint> points;
    for (double frequency : frequencies) {
        Complex jw(0, 2 * M_PI * frequency);
        TwoPortPoint point;
        point.frequency = frequency;
        point.y << jw * capacitance + 1 / resistance, -1 / resistance, -1 / resistance, jw * capacitance + 1 / resistance;
        point.z = point.y.inverse();
        points.push_back(point);
    }
    return points;
}

std::vector<double> log_sweep(int count) {
    std::vector<double> frequencies;
    for (int k = 0; k < count; ++k)
        frequencies.push_back(100e6 * std::pow(400.0, k / double(count - 1)));
    return frequencies;
}

}

TEST(FitSweep, ReadsWrdataColumns) {
    auto sweep = parse_wrdata(header + row_one + row_two, "case");
    ASSERT_EQ(sweep.frequency.size(), 2u);
    EXPECT_DOUBLE_EQ(sweep.frequency[1], 1.12212081e8);
    EXPECT_EQ(sweep.v1[0], Complex(1, 0));
    // currents into the two-port are the negative of the source currents
    EXPECT_EQ(sweep.i1[0], Complex(7.36691560e-07, 9.40085072e-05));
    EXPECT_EQ(sweep.i2[1], Complex(1.86900202e-02, -2.18445490e-04));
}

TEST(FitSweep, GarbledSweepsFail) {
    auto short_header = header.substr(0, header.rfind("i(v2)"));
    expect_error([&] { parse_wrdata(short_header + row_one, "columns"); }, "columns: header is not");
    expect_error([&] { parse_wrdata(header + row_one.substr(0, row_one.rfind(' ')) + "\n", "short"); },
                 "short:2: 8 columns, not 9");
    auto garbled = row_one;
    garbled.replace(garbled.find("1.00000000e+00"), 14, "1.0000000x+00");
    expect_error([&] { parse_wrdata(header + garbled, "garbled"); }, "garbled:2: not a number: 1.0000000x+00");
    expect_error([&] { parse_wrdata(header + row_two + row_one, "order"); }, "order:3: frequency 100000000 goes back from 112212081");
    expect_error([&] { parse_wrdata(header + row_one + row_one + row_two, "repeat"); },
                 "repeat:3: frequency 100000000 repeats before the last row");
    expect_error([&] { parse_wrdata(header, "rows"); }, "rows: no rows");
    expect_error([&] { parse_wrdata("", "empty"); }, "empty: empty sweep");
    expect_error([] { read_wrdata(testing::TempDir() + "no_such.wrdata"); }, "no sweep");
}

TEST(FitTwoPort, SweepsMustShareFrequencies) {
    auto first = parse_wrdata(header + row_one + row_two, "first");
    auto second = parse_wrdata(header + row_one, "second");
    expect_error([&] { two_port_parameters(first, second); }, "different frequencies");
    expect_error([&] { two_port_parameters(first, first); }, "port voltages at 100000000 Hz are singular");
}

TEST(FitExtrinsic, RecoversNetworkElements) {
    auto fit = fit_extrinsic(network_points(log_sweep(53)));
    EXPECT_NEAR(fit.rg, 80, 80e-6);
    EXPECT_NEAR(fit.rd, 35, 35e-6);
    EXPECT_NEAR(fit.ls, 53e-12, 53e-18);
    EXPECT_NEAR(fit.ld, 204e-12, 204e-18);
    EXPECT_NEAR(fit.lg, 205e-12, 205e-18);
    // B = (a / b)^2 of the core: a = (Cgs + Cgd) gds + Cgd gm, b = Cgs Cds + Cgs Cgd + Cds Cgd
    double a = 130e-15 * 2e-3 + 30e-15 * 20e-3, b = 100e-15 * 20e-15 + 100e-15 * 30e-15 + 20e-15 * 30e-15;
    EXPECT_NEAR(fit.b / ((a / b) * (a / b)), 1, 1e-6);
    for (double residual : fit.residual)
        EXPECT_LT(residual, 1e-9);
    EXPECT_GT(fit.condition, 1);
}

// Rs adds to all four Z terms, so equations (1) and (2) cancel it through Z12
TEST(FitExtrinsic, SourceResistanceStaysOutOfRgAndRd) {
    auto fit = fit_extrinsic(network_points(log_sweep(53), 10));
    EXPECT_NEAR(fit.rg, 80, 80e-6);
    EXPECT_NEAR(fit.rd, 35, 35e-6);
    EXPECT_NEAR(fit.ls, 53e-12, 53e-18);
    EXPECT_LT(largest_residual(fit), 1e-9);
}

// net_short as Magic extracts it: its pole lies far above the sweep, so the constant terms carry the resistance
TEST(FitNet, ResistorBetweenCapacitorsSplitsIntoRgAndRd) {
    const double resistance = 17.8576;
    auto fit = fit_extrinsic(resistor_points(log_sweep(53), resistance, 0.85317e-15));
    EXPECT_TRUE(recovered_within(fit.rg + fit.rd, resistance, 0.01)) << "Rg " << fit.rg << " Ohm, Rd " << fit.rd << " Ohm";
    EXPECT_NEAR(fit.rg, fit.rd, 1e-3 * resistance);
}

TEST(FitExtrinsic, TooFewFrequenciesFail) {
    expect_error([] { fit_extrinsic(network_points(log_sweep(2))); },
                 "2 frequencies, fewer than the 4 unknowns of equation (5)");
    expect_error([] { fit_extrinsic(network_points(log_sweep(3))); },
                 "3 frequencies, fewer than the 4 unknowns of equation (5)");
    EXPECT_NEAR(fit_extrinsic(network_points(log_sweep(4))).rd, 35, 35e-6);
}

TEST(FitExtrinsic, RepeatedFrequencyIsRankDeficient) {
    expect_error([] { fit_extrinsic(network_points({1e9, 1e9, 1e9, 1e9, 1e9})); }, "rank-deficient fit");
}

TEST(FitExtrinsic, ZeroEquationFails) {
    auto points = network_points(log_sweep(10));
    for (auto& point : points)
        point.z(0, 1) = point.z(1, 0) = Complex(point.z(0, 1).real(), 0);
    expect_error([&] { fit_extrinsic(points); }, "equation (3) has no data");
}

TEST(FitExtrinsic, RecoveryBound) {
    EXPECT_TRUE(recovered_within(35 * 1.0099, 35, 0.01));
    EXPECT_FALSE(recovered_within(35 * 1.0101, 35, 0.01));
    EXPECT_TRUE(recovered_within(80 * 0.9901, 80, 0.01));
    EXPECT_FALSE(recovered_within(80 * 0.9899, 80, 0.01));
    EXPECT_FALSE(recovered_within(0, 35, 0.01));
    expect_error([] { recovered_within(1, 0, 0.01); }, "no share of a zero expected value");
}

TEST(FitNet, FarLoadIsTheLargestResistance) {
    EXPECT_EQ(far_load({{"load_trunk", 187.9}, {"load_branch", 98.6}}), "load_trunk");
    EXPECT_EQ(far_load({{"load_branch", 98.6}, {"load_trunk", 187.9}}), "load_trunk");
    EXPECT_EQ(far_load({{"load", 17.9}}), "load");
    expect_error([] { far_load({{"a", 10}, {"b", 10}}); }, "loads a and b tie for the far load at 10 Ohm");
    expect_error([] { far_load({}); }, "no far load");
}

TEST(FitExtrinsic, LargestResidualInEitherOrder) {
    ExtrinsicFit fit;
    fit.residual[0] = 0.2;
    fit.residual[4] = 0.5;
    EXPECT_DOUBLE_EQ(largest_residual(fit), 0.5);
    fit.residual[0] = 0.5;
    fit.residual[4] = 0.2;
    EXPECT_DOUBLE_EQ(largest_residual(fit), 0.5);
}

TEST(FitExtrinsic, ElementUnits) {
    auto resistance = element_unit("rg_ohm");
    EXPECT_EQ(resistance.name, "Rg");
    EXPECT_EQ(resistance.unit, "Ohm");
    EXPECT_DOUBLE_EQ(resistance.scale, 1);
    auto inductance = element_unit("lg_h");
    EXPECT_EQ(inductance.name, "Lg");
    EXPECT_EQ(inductance.unit, "pH");
    EXPECT_DOUBLE_EQ(inductance.scale, 1e12);
    expect_error([] { element_unit("rg_volt"); }, "no element key: rg_volt");
    expect_error([] { element_unit("condition"); }, "no element key: condition");
}
