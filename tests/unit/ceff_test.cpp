#include "expect_error.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/ceff.hpp"
#include "reduce/driver.hpp"
#include "reduce/network.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

using namespace threadpi;
using namespace threadpi::reduce;

namespace {

constexpr double fF = 1e-15, ps = 1e-12;
const Levels twenty_eighty{0.2, 0.5, 0.8};

// the near and far nodes of a ramp behind rd into a pi, by small fixed steps of rk4
std::pair<double, double> stepped(const Ramp& ramp, const Pi& pi, double until) {
    const int count = 200000;
    double h = until / count, near = 0, far = 0;
    auto source = [&](double t) { return std::clamp((t - ramp.t0) / ramp.dt, 0.0, 1.0); };
    auto slope = [&](double t, double v1, double v2, double& d1, double& d2) {
        d1 = ((source(t) - v1) / ramp.rd - (v1 - v2) / pi.r_pi) / pi.c_near;
        d2 = (v1 - v2) / pi.r_pi / pi.c_far;
    };
    for (int k = 0; k < count; ++k) {
        double t = k * h, a1, a2, b1, b2, c1, c2, d1, d2;
        slope(t, near, far, a1, a2);
        slope(t + h / 2, near + h / 2 * a1, far + h / 2 * a2, b1, b2);
        slope(t + h / 2, near + h / 2 * b1, far + h / 2 * b2, c1, c2);
        slope(t + h, near + h * c1, far + h * c2, d1, d2);
        near += h / 6 * (a1 + 2 * b1 + 2 * c1 + d1);
        far += h / 6 * (a2 + 2 * b2 + 2 * c2 + d2);
    }
    return {near, far};
}

// a fixed driver, whatever the trial load
std::function<DriverFit(double)> fixed(const Ramp& ramp) {
    return [ramp](double load) {
        DriverFit fit;
        fit.ramp = ramp;
        fit.load = load;
        return fit;
    };
}

// a uniform rc line of sections, driven at drv
Pi line_pi(int sections, double resistance, double capacitance) {
    std::ostringstream text;
    text.precision(17);
    text << ".subckt line drv end\n";
    for (int k = 0; k < sections; ++k) {
        auto from = k == 0 ? std::string("drv") : "n" + std::to_string(k);
        auto to = k == sections - 1 ? std::string("end") : "n" + std::to_string(k + 1);
        text << "R" << k << " " << from << " " << to << " " << resistance / sections << "\n";
        text << "C" << k << " " << to << " 0 " << capacitance / sections << "\n";
    }
    text << ".ends\n";
    std::istringstream input(text.str());
    auto net = netlist::read_spice(input, "line.sp").subcircuits.at(0);
    return pi_of(moments_of(network_of(net, "drv")));
}

}

TEST(CeffDriver, LumpedShareByHand) {
    const double tau = 30 * ps, dt = 30 * ps;
    Ramp ramp{10 * ps, dt, 1000};
    const double load = tau / ramp.rd;
    EXPECT_EQ(lumped_share(ramp, load, 5 * ps), 0);
    // inside the ramp: (u - tau (1 - e^(-u/tau))) / dt at u = tau / 2
    EXPECT_NEAR(lumped_share(ramp, load, 25 * ps), (0.5 - (1 - std::exp(-0.5))), 1e-12);
    // after it: 1 + (tau / dt) (e^(-u/tau) - e^(-(u - dt)/tau)) at u = 2 tau
    EXPECT_NEAR(lumped_share(ramp, load, 70 * ps), 1 + std::exp(-2.0) - std::exp(-1.0), 1e-12);
    EXPECT_NEAR(lumped_share(ramp, load, ramp.t0 + 40 * tau), 1, 1e-12);

    double mid = lumped_crossing(ramp, load, 0.5);
    EXPECT_NEAR(lumped_share(ramp, load, mid), 0.5, 1e-12);
    expect_error([&] { lumped_crossing(ramp, load, 1.0); }, "level 1 is not a share");
    expect_error([&] { lumped_share(Ramp{0, 0, 1000}, load, 1 * ps); }, "dt and rd must be finite and positive");
    expect_error([&] { lumped_share(ramp, 0, 1 * ps); }, "lumped load 0 F is not positive");
}

// the modes against small steps of rk4, near and far, during and after the ramp
TEST(CeffDriver, PiDriveAgainstSteppedEquations) {
    Ramp ramp{5 * ps, 37 * ps, 1200};
    Pi pi{25 * fF, 820, 138 * fF};
    PiDrive drive(ramp, pi);
    for (double until : {30 * ps, 120 * ps, 400 * ps}) {
        auto [near, far] = stepped(ramp, pi, until);
        EXPECT_NEAR(drive.near(until), near, 1e-7) << until;
        EXPECT_NEAR(drive.far(until), far, 1e-7) << until;
        EXPECT_NEAR(drive.charge(until), pi.c_near * near + pi.c_far * far, 1e-7 * fF) << until;
    }
    EXPECT_NEAR(drive.near(20e-9), 1, 1e-12);
    EXPECT_NEAR(drive.far(20e-9), 1, 1e-12);
    double mid = drive.near_crossing(0.5);
    EXPECT_NEAR(drive.near(mid), 0.5, 1e-12);

    auto waveform = drive.near_waveform(5000);
    EXPECT_EQ(waveform.times.front(), ramp.t0);
    EXPECT_NEAR(waveform.volts.back(), 1, 1e-9);
    EXPECT_NEAR(crossing(waveform, 0.5, true), mid, 0.05 * ps);

    expect_error([&] { PiDrive(ramp, Pi{25 * fF, 0, 138 * fF}); }, "every element must be finite and positive");
}

// a pi whose resistance vanishes is one capacitor, one whose resistance is huge is c_near alone
TEST(CeffDriver, PiLimits) {
    Ramp ramp{0, 40 * ps, 2000};
    PiDrive joined(ramp, Pi{20 * fF, 1e-3, 80 * fF});
    PiDrive apart(ramp, Pi{20 * fF, 1e12, 80 * fF});
    for (double t : {20 * ps, 100 * ps, 300 * ps}) {
        EXPECT_NEAR(joined.near(t), lumped_share(ramp, 100 * fF, t), 1e-6) << t;
        EXPECT_NEAR(apart.near(t), lumped_share(ramp, 20 * fF, t), 1e-6) << t;
        EXPECT_NEAR(apart.far(t), 0, 1e-6) << t;
    }
}

TEST(CeffDriver, TableCrossingsByHand) {
    auto straight = table_crossings(100 * ps, 60 * ps, 1, twenty_eighty);
    EXPECT_NEAR(straight.low, 70 * ps, 1e-18);
    EXPECT_NEAR(straight.mid, 100 * ps, 1e-18);
    EXPECT_NEAR(straight.high, 130 * ps, 1e-18);

    // 10% to 90% written at half the measured span, with the mid level at 40%
    auto derated = table_crossings(100 * ps, 60 * ps, 2, Levels{0.1, 0.4, 0.9});
    EXPECT_NEAR(derated.low, 100 * ps - 120 * ps * 0.3 / 0.8, 1e-18);
    EXPECT_NEAR(derated.high, 100 * ps + 120 * ps * 0.5 / 0.8, 1e-18);
}

TEST(CeffDriver, EdgeLevelsOfBothEdges) {
    liberty::Header header;
    header.thresholds = {50, 50, 45, 55, 20, 10, 80, 70, 1};
    auto rise = edge_levels(header, true);
    EXPECT_DOUBLE_EQ(rise.low, 0.2);
    EXPECT_DOUBLE_EQ(rise.mid, 0.45);
    EXPECT_DOUBLE_EQ(rise.high, 0.8);
    // a fall leaves the upper rail: it crosses 70% first and 10% last
    auto fall = edge_levels(header, false);
    EXPECT_NEAR(fall.low, 0.3, 1e-12);
    EXPECT_NEAR(fall.mid, 0.45, 1e-12);
    EXPECT_NEAR(fall.high, 0.9, 1e-12);

    header.thresholds.slew_upper_rise = 40;
    expect_error([&] { edge_levels(header, true); }, "rise thresholds give shares");
}

// crossings of a known ramp give that ramp back
TEST(CeffDriver, FitRecoversAKnownRamp) {
    Ramp known{12 * ps, 55 * ps, 1500};
    const double load = 40 * fF;
    auto table = lumped_crossings(known, load, twenty_eighty);
    auto fit = fit_driver(table, known.rd * std::log(4.0), load, twenty_eighty, "net_long cell point 0");
    EXPECT_NEAR(fit.ramp.rd, known.rd, 1e-9);
    EXPECT_NEAR(fit.ramp.dt, known.dt, 1e-6 * ps);
    EXPECT_NEAR(fit.ramp.t0, known.t0, 1e-6 * ps);
    EXPECT_NEAR(fit.model.low, table.low, 1e-6 * ps);
    EXPECT_NEAR(fit.model.mid, table.mid, 1e-6 * ps);
    EXPECT_NEAR(fit.model.high, table.high, 1e-6 * ps);
    EXPECT_EQ(fit.load, load);
}

// a straight-line table leaves the skew of the driver's shape at low and high, equal
// at both; a span just over rd c ln 4 is nearly a step into rd c, whose 20% lies
// tau ln 1.25 after the straight line
TEST(CeffDriver, FitResidualOfAStraightTable) {
    const double rd = 1000, load = 30 * fF, tau = rd * load;
    auto steplike = table_crossings(150 * ps, tau * std::log(4.0) * 1.0001, 1, twenty_eighty);
    auto fit = fit_driver(steplike, rd * std::log(4.0), load, twenty_eighty, "net_short cell point 1");
    EXPECT_NEAR(fit.model.mid, steplike.mid, 1e-6 * ps);
    EXPECT_NEAR(fit.model.low - steplike.low, tau * std::log(1.25), 0.01 * tau);
    EXPECT_NEAR(fit.model.high - steplike.high, fit.model.low - steplike.low, 1e-6 * ps);

    // a long ramp runs ahead of the line early and behind it late
    auto ramplike = table_crossings(150 * ps, 90 * ps, 1, twenty_eighty);
    fit = fit_driver(ramplike, rd * std::log(4.0), load, twenty_eighty, "net_short cell point 1");
    EXPECT_NEAR(fit.model.mid, ramplike.mid, 1e-6 * ps);
    EXPECT_NEAR(fit.model.high - fit.model.low, ramplike.high - ramplike.low, 1e-6 * ps);
    EXPECT_LT(fit.model.low - ramplike.low, -0.1 * ps);
    EXPECT_NEAR(fit.model.high - ramplike.high, fit.model.low - ramplike.low, 1e-6 * ps);
}

TEST(CeffDriver, SpanJustOverAndJustUnderTheResistorAlone) {
    const double rd = 2000, load = 50 * fF, ratio = std::log(4.0);
    const double shortest = rd * load * ratio;
    Crossings over{0, 0.3 * shortest * 1.001, shortest * 1.001};
    auto fit = fit_driver(over, rd * ratio, load, twenty_eighty, "net_long cell point 2");
    EXPECT_GT(fit.ramp.dt, 0);
    EXPECT_NEAR(fit.model.high - fit.model.low, shortest * 1.001, 1e-6 * ps);

    Crossings under{0, 0.3 * shortest * 0.999, shortest * 0.999};
    expect_error([&] { fit_driver(under, rd * ratio, load, twenty_eighty, "net_long cell point 3"); },
                 "net_long cell point 3: a span of");
}

TEST(CeffDriver, GarbledCrossingsFailNamingThePoint) {
    Crossings disordered{80 * ps, 70 * ps, 120 * ps};
    expect_error([&] { fit_driver(disordered, 3000, 20 * fF, twenty_eighty, "net_long sky130_fd_sc_hd__inv_1 rise point 4"); },
                 "net_long sky130_fd_sc_hd__inv_1 rise point 4: crossings out of order");
    Crossings unreached{70 * ps, 100 * ps, std::numeric_limits<double>::quiet_NaN()};
    expect_error([&] { fit_driver(unreached, 3000, 20 * fF, twenty_eighty, "net_short sky130_fd_sc_hd__clkbuf_8 fall point 5"); },
                 "net_short sky130_fd_sc_hd__clkbuf_8 fall point 5: the output never crosses 80% of its swing");
    Crossings fine{70 * ps, 100 * ps, 130 * ps};
    expect_error([&] { fit_driver(fine, -1, 20 * fF, twenty_eighty, "net_short cell point 6"); },
                 "net_short cell point 6: the span grows by -1");
}

// two crossings at the same time are out of order too
TEST(CeffDriver, EqualCrossingsFail) {
    const double slope = 1000 * std::log(4.0);
    Crossings low_at_mid{100 * ps, 100 * ps, 130 * ps};
    expect_error([&] { fit_driver(low_at_mid, slope, 20 * fF, twenty_eighty, "net_long cell rise point 8"); },
                 "net_long cell rise point 8: crossings out of order");
    Crossings mid_at_high{70 * ps, 100 * ps, 100 * ps};
    expect_error([&] { fit_driver(mid_at_high, slope, 20 * fF, twenty_eighty, "net_long cell fall point 9"); },
                 "net_long cell fall point 9: crossings out of order");
    Crossings just_apart{100 * ps, 100 * ps * (1 + 1e-12), 130 * ps};
    EXPECT_NO_THROW(fit_driver(just_apart, slope, 20 * fF, twenty_eighty, "net_long cell rise point 10"));
}

// r_pi near zero: Ceff is the whole pi
TEST(CeffSolve, WholePiWhenTheResistanceVanishes) {
    Pi pi{20 * fF, 1e-3, 80 * fF};
    auto solved = solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "joined");
    EXPECT_NEAR(solved.ceff, 100 * fF, 1e-3 * 100 * fF);
}

// r_pi huge: the far capacitor takes no charge by the near end's mid crossing
TEST(CeffSolve, NearCapacitorWhenTheResistanceIsHuge) {
    Pi pi{20 * fF, 1e12, 80 * fF};
    auto solved = solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "apart");
    EXPECT_NEAR(solved.ceff, 20 * fF, 1e-3 * 20 * fF);
}

// net_long's 30 sections (1374 Ohm, 127 fF) behind 1.2 kOhm and a 37 ps ramp
TEST(CeffSolve, SecantSettlesOnAThirtySectionLine) {
    auto pi = line_pi(30, 1374.2, 127.3 * fF);
    EXPECT_NEAR(pi.c_near + pi.c_far, 127.3 * fF, 1e-6 * fF);
    auto solved = solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long");
    EXPECT_LE(solved.steps, 20);
    EXPECT_GT(solved.ceff, pi.c_near);
    EXPECT_LT(solved.ceff, pi.c_near + pi.c_far);
    for (double iterate : solved.iterates) {
        EXPECT_GE(iterate, pi.c_near);
        EXPECT_LE(iterate, pi.c_near + pi.c_far);
    }
    ASSERT_GE(solved.iterates.size(), 2u);
    EXPECT_LT(std::abs(solved.iterates.back() / solved.iterates[solved.iterates.size() - 2] - 1), 1e-3);

    // the charges balance at the answer, by a second computation of each
    PiDrive drive(solved.fit.ramp, pi);
    double mid = drive.near_crossing(0.5);
    EXPECT_NEAR(solved.mid_time, mid, 1e-3 * ps);
    EXPECT_NEAR(solved.pi_charge, drive.charge(mid), 1e-9 * fF);
    EXPECT_NEAR(solved.lumped_charge, solved.ceff * lumped_share(solved.fit.ramp, solved.ceff, mid), 1e-9 * fF);
    EXPECT_NEAR(solved.lumped_charge / solved.pi_charge, 1, 2e-3);
}

TEST(CeffSolve, StepLimitJustReachedAndJustNot) {
    auto pi = line_pi(30, 1374.2, 127.3 * fF);
    auto solved = solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long");
    ASSERT_GE(solved.steps, 2);
    auto again = solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long", {solved.steps, 1e-3});
    EXPECT_EQ(again.ceff, solved.ceff);
    expect_error(
        [&] { solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long inv_1 rise point 7", {solved.steps - 1, 1e-3}); },
        "net_long inv_1 rise point 7: Ceff did not settle in " + std::to_string(solved.steps - 1) +
            " steps; the last two iterates are");
}

// a limit of one step leaves one iterate to name
TEST(CeffSolve, OneStepLimitNamesItsOnlyIterate) {
    auto pi = line_pi(30, 1374.2, 127.3 * fF);
    expect_error(
        [&] { solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long inv_1 rise point 11", {1, 1e-3}); },
        "net_long inv_1 rise point 11: Ceff did not settle in 1 steps; its only iterate is ");
    expect_error([&] { solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long", {0, 1e-3}); },
                 "net_long: a Ceff search needs a step and a positive tolerance");
}

// the first three iterates lie above the answer, and the second and third halve the
// low end's value; the fourth falls below it, where the high end keeps its value
TEST(CeffSolve, IllinoisHalvingOnAThirtySectionLine) {
    auto pi = line_pi(30, 1374.2, 127.3 * fF);
    auto solved = solve_ceff(fixed({0, 37 * ps, 1200}), pi, twenty_eighty, "net_long");
    EXPECT_EQ(solved.steps, 6);
    std::vector<double> expected{88.487887, 71.243005, 58.021329, 57.640634, 57.853414, 57.852993};
    EXPECT_EQ(solved.iterates.size(), expected.size());
    for (std::size_t k = 0; k < std::min(expected.size(), solved.iterates.size()); ++k)
        EXPECT_NEAR(solved.iterates[k] / fF, expected[k], 1e-6) << "iterate " << k + 1;
    EXPECT_EQ(solved.ceff, solved.iterates.back());
}
