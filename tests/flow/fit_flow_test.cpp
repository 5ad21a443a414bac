#include "fit/two_port.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <complex>
#include <string>

using namespace flow;
using namespace threadpi;

// Z11 = R + 1/(jwC) and Z12 = Z21 = Z22 = 1/(jwC) at 1 GHz; swapped ports would move R to Z22
TEST(FitFlow, SeriesResistorShuntCapacitorByHand) {
    auto folder = scratch("fit_flow_rc");
    auto outcome = run("cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b " + source + "/tests/cases/fit/rc_two_port.sp");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto points = fit::two_port_parameters(fit::read_wrdata(folder + "/port1.wrdata"),
                                           fit::read_wrdata(folder + "/port2.wrdata"));
    ASSERT_EQ(points.size(), 1u);
    EXPECT_DOUBLE_EQ(points[0].frequency, 1e9);

    const double resistance = 100, capacitance = 1e-12;
    std::complex<double> shunt = 1.0 / std::complex<double>(0, 2 * M_PI * 1e9 * capacitance);
    std::complex<double> hand[2][2] = {{resistance + shunt, shunt}, {shunt, shunt}};
    for (int row = 0; row < 2; ++row)
        for (int column = 0; column < 2; ++column)
            EXPECT_LT(std::abs(points[0].z(row, column) - hand[row][column]), 1e-6 * std::abs(hand[row][column]))
                << "Z" << row + 1 << column + 1 << " = " << points[0].z(row, column) << ", by hand "
                << hand[row][column];
}

// a cell or net whose fit failed must stand in the open items, and a listed one that fits must not
TEST(FitFlow, FailedFitMustBeListed) {
    auto folder = scratch("fit_flow_report");
    threadpi::spice::write_text(folder + "/net_short.json",
                                R"({"two_port": "net_short", "kind": "net", "port1": "drv", "port2": "load",)"
                                R"( "failure": "rank-deficient fit: rank 11 of 12 over 53 frequencies"})");
    threadpi::spice::write_text(folder + "/pending", "flow:map:yosys  not built yet\n");
    auto command = tool + " lumped-report --pending " + folder + "/pending --csv " + folder + "/lumped.csv --markdown " +
                   folder + "/lumped.md --run test --checks " + folder + " " + folder + "/net_short.json";
    auto outcome = run(command);
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.output.find("flow:fit:net_short fails and is not listed: rank-deficient fit"), std::string::npos)
        << outcome.output;

    threadpi::spice::write_text(folder + "/pending", "flow:fit:net_short  rank-deficient\n");
    outcome = run(command);
    EXPECT_EQ(outcome.status, 0) << outcome.output;
}
