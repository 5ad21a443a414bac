#include "expect_error.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/network.hpp"
#include "reduce/pi.hpp"
#include "reduce/proof.hpp"
#include "reduce/response.hpp"
#include "reduce/series_fit.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

using namespace threadpi;
using namespace threadpi::reduce;

namespace {

const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/reduce/";

constexpr double fF = 1e-15, ps = 1e-12;

netlist::Subcircuit parse(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.sp").subcircuits.at(0);
}

void expect_share(double actual, double expected, double share) {
    EXPECT_NEAR(actual, expected, share * std::fabs(expected)) << "expected " << expected;
}

// C1 on the driver pin, 1 kOhm, C2 on the load
const std::string pair =
    ".subckt pair a b\n"
    "C1 a 0 20f\n"
    "R1 a b 1k\n"
    "C2 b 0 100f\n"
    ".ends\n";

// drv -100- mid -300- end with 2, 10 and 5 fF on the three nodes
const std::string two_sections =
    ".subckt two drv end\n"
    "C0 drv 0 2f\n"
    "R1 drv mid 100\n"
    "C1 mid 0 10f\n"
    "R2 mid end 300\n"
    "C2 end 0 5f\n"
    ".ends\n";

// a 1 fF branch pin 5 Ohm off a tap 10 Ohm from the driver, and a 1330 Ohm trunk of 127 fF beyond the tap
std::string near_branch() {
    std::string text = ".subckt branchy drv far branch\nR0 drv tap 10\nR1 tap branch 5\nC0 branch 0 1f\n";
    std::string previous = "tap";
    for (int k = 1; k <= 10; ++k) {
        std::string node = k == 10 ? "far" : "t" + std::to_string(k);
        text += "RT" + std::to_string(k) + " " + previous + " " + node + " 133\n";
        text += "CT" + std::to_string(k) + " " + node + " 0 12.7f\n";
        previous = node;
    }
    return text + ".ends\n";
}

// sections of R then C from drv to load
netlist::Subcircuit ladder(int sections, double ohms, double farads) {
    netlist::Subcircuit net;
    net.name = "ladder";
    net.ports = {"drv", "load"};
    std::string previous = "drv";
    for (int k = 1; k <= sections; ++k) {
        std::string node = k == sections ? "load" : "n" + std::to_string(k);
        netlist::Card resistor{'r', "R" + std::to_string(k), {previous, node}, "", std::to_string(ohms / sections), {}};
        netlist::Card capacitor{'c', "C" + std::to_string(k), {node, "0"}, "", std::to_string(farads / sections / fF) + "f",
                                {}};
        net.cards.push_back(resistor);
        net.cards.push_back(capacitor);
        previous = node;
    }
    return net;
}

// a unit-slope ramp from time 0 through one pole, two distinct poles and a double pole
double ramp_one(double t, double tau) {
    return t <= 0 ? 0 : t - tau * (1 - std::exp(-t / tau));
}

double ramp_two(double t, double t1, double t2) {
    return t <= 0 ? 0 : t - (t1 + t2) + (t1 * t1 * std::exp(-t / t1) - t2 * t2 * std::exp(-t / t2)) / (t1 - t2);
}

double ramp_double(double t, double tau) {
    return t <= 0 ? 0 : t - 2 * tau + (t + 2 * tau) * std::exp(-t / tau);
}

// 0 V up to time 0, a ramp to 1 V at rise, sampled unevenly
const double rise = 30 * ps;
Waveform ramp_input() {
    Waveform input;
    for (double t : {-10.0, 0.0, 3.0, 7.5, 12.0, 30.0, 31.0, 45.0, 60.0, 90.0, 140.0, 200.0}) {
        input.times.push_back(t * ps);
        input.volts.push_back(std::min(std::max(t * ps / rise, 0.0), 1.0));
    }
    return input;
}

template <typename Ramp>
void expect_ramp_through(const Poles& poles, Ramp ramp) {
    auto input = ramp_input();
    auto output = filtered(input, poles);
    ASSERT_EQ(output.times, input.times);
    for (std::size_t k = 0; k < input.times.size(); ++k) {
        double t = input.times[k];
        double expected = (ramp(t) - ramp(t - rise)) / rise;
        EXPECT_NEAR(output.volts[k], expected, 1e-9 * std::fabs(expected)) << "at " << t / ps << " ps";
    }
}

Poles given(std::vector<double> time_constants) {
    Poles poles;
    poles.two = time_constants.size() == 2;
    poles.time_constants = time_constants;
    return poles;
}

Compared figure(double reduced_ps, double full_ps) {
    Compared compared;
    compared.net = "net_long";
    compared.pin = "A1_N";
    compared.kind = "far_delay";
    compared.edge = "rise";
    compared.reduced = reduced_ps * ps;
    compared.full = full_ps * ps;
    return compared;
}

// Y of the pair network: s C1 + s C2 / (1 + s R C2)
std::vector<AdmittanceSample> pair_sweep(int count, double first, double last) {
    const double c1 = 20 * fF, c2 = 100 * fF, r = 1000;
    std::vector<AdmittanceSample> sweep;
    for (int k = 0; k < count; ++k) {
        double frequency = first * std::pow(last / first, k / double(count - 1));
        std::complex<double> s(0, 2 * M_PI * frequency);
        sweep.push_back({frequency, s * c1 + s * c2 / (1.0 + s * r * c2)});
    }
    return sweep;
}

}

TEST(ReduceMoments, SingleResistorByHand) {
    auto network = network_of(parse(pair), "a");
    auto moments = moments_of(network);
    const double r = 1000, c1 = 20 * fF, c2 = 100 * fF;
    expect_share(moments.y1, c1 + c2, 1e-12);
    expect_share(moments.y2, -r * c2 * c2, 1e-12);
    expect_share(moments.y3, r * r * c2 * c2 * c2, 1e-12);
    expect_share(moments.m1.at("b"), -r * c2, 1e-12);
    expect_share(moments.m2.at("b"), r * r * c2 * c2, 1e-12);

    auto pi = pi_of(moments);
    expect_share(pi.c_near, c1, 1e-12);
    expect_share(pi.r_pi, r, 1e-12);
    expect_share(pi.c_far, c2, 1e-12);
}

TEST(ReduceMoments, TwoSectionLadderByHand) {
    auto network = network_of(parse(two_sections), "drv");
    EXPECT_EQ(network.nodes, (std::vector<std::string>{"drv", "end", "mid"}));
    EXPECT_EQ(network.loads, (std::vector<std::string>{"end"}));
    auto moments = moments_of(network);

    // v1: mid -100 (10 + 5) = -1.5 ps, end -1.5 - 300 5 = -3 ps
    // v2: mid 100 (10 1.5 + 5 3) = 3 ps^2, end 3 + 300 5 3 = 7.5 ps^2
    expect_share(moments.y1, 17 * fF, 1e-12);
    expect_share(moments.y2, (10 * -1.5 + 5 * -3) * fF * ps, 1e-12);
    expect_share(moments.y3, (10 * 3 + 5 * 7.5) * fF * ps * ps, 1e-12);
    expect_share(moments.m1.at("end"), -3 * ps, 1e-12);
    expect_share(moments.m2.at("end"), 7.5 * ps * ps, 1e-12);

    // c_far 30^2 / 67.5 fF, r_pi 67.5^2 / 30^3 kOhm
    auto pi = pi_of(moments);
    expect_share(pi.c_far, 40.0 / 3 * fF, 1e-12);
    expect_share(pi.c_near, 11.0 / 3 * fF, 1e-12);
    expect_share(pi.r_pi, 168.75, 1e-12);
}

TEST(ReduceMoments, TransferMomentIsMinusElmore) {
    // a five-section ladder of unequal sections with a pin on its third node
    auto net = parse(".subckt steps drv tap end\n"
                     "R1 drv a 50\nC1 a 0 3f\n"
                     "R2 a b 120\nC2 b 0 7f\n"
                     "R3 b tap 80\nC3 tap 0 2f\n"
                     "R4 tap d 200\nC4 d 0 11f\n"
                     "R5 d end 30\nC5 end 0 4f\n"
                     ".ends\n");
    auto moments = moments_of(network_of(net, "drv"));
    const double tap = (50 * 27 + 120 * 24 + 80 * 17) * 1e-15;
    const double end = tap + (200 * 15 + 30 * 4) * 1e-15;
    expect_share(moments.m1.at("tap"), -tap, 1e-12);
    expect_share(moments.m1.at("end"), -end, 1e-12);
    EXPECT_EQ(moments.m1.size(), 2u);
}

TEST(ReduceMoments, AddedLoadMovesTotalAndElmore) {
    auto network = network_of(parse(pair), "a");
    auto bare = moments_of(network);
    auto loaded = moments_of(network, {{"b", 30 * fF}});
    expect_share(loaded.y1 - bare.y1, 30 * fF, 1e-9);
    expect_share(loaded.m1.at("b") - bare.m1.at("b"), -1000 * 30 * fF, 1e-9);
    expect_share(loaded.y2, -1000 * 130 * fF * 130 * fF, 1e-12);
    expect_share(network.total_capacitance(), 120 * fF, 1e-12);

    // on the driver pin it adds to y1 only
    auto at_driver = moments_of(network, {{"a", 30 * fF}});
    expect_share(at_driver.y1 - bare.y1, 30 * fF, 1e-9);
    EXPECT_EQ(at_driver.y2, bare.y2);
    EXPECT_EQ(at_driver.m1.at("b"), bare.m1.at("b"));

    expect_error([&] { moments_of(network, {{"c", 1 * fF}}); }, "net pair: added capacitance on c, which is not a node");
    expect_error([&] { moments_of(network, {{"b", std::nan("")}}); }, "added capacitance on b is not a finite");
}

TEST(ReducePi, NeedsSignsOfAnRcNet) {
    Moments moments;
    moments.y1 = 10 * fF;
    moments.y2 = 1e-27;
    moments.y3 = 1e-39;
    expect_error([&] { pi_of(moments); }, "the pi needs y1 > 0, y2 < 0 and y3 > 0");
}

TEST(ReducePoles, NearDriverBranchTakesOnePole) {
    auto poles = poles_of(-0.846 * ps, 0.840 * ps * ps);
    EXPECT_NEAR(poles.b2 / (ps * ps), -0.124284, 1e-9);
    EXPECT_FALSE(poles.two);
    ASSERT_EQ(poles.time_constants.size(), 1u);
    expect_share(poles.time_constants[0], 0.846 * ps, 1e-12);

    // the same shape as a network: the branch pin one pole, the far end two
    auto moments = moments_of(network_of(parse(near_branch()), "drv"));
    auto branch = poles_of(moments.m1.at("branch"), moments.m2.at("branch"));
    EXPECT_LT(branch.b2, 0);
    EXPECT_FALSE(branch.two);
    expect_share(branch.time_constants.at(0), 10 * 128 * fF + 5 * 1 * fF, 1e-12);
    EXPECT_TRUE(poles_of(moments.m1.at("far"), moments.m2.at("far")).two);
}

TEST(ReducePoles, LongLadderTakesTwoPoles) {
    auto moments = moments_of(network_of(ladder(30, 1340, 127 * fF), "drv"), {{"load", 5 * fF}});
    auto poles = poles_of(moments.m1.at("load"), moments.m2.at("load"));
    EXPECT_GT(poles.b2, 0);
    ASSERT_TRUE(poles.two);
    ASSERT_EQ(poles.time_constants.size(), 2u);
    double t1 = poles.time_constants[0], t2 = poles.time_constants[1];
    EXPECT_GT(t1, t2);
    EXPECT_GT(t2, 0);
    expect_share(t1 + t2, poles.b1, 1e-12);
    expect_share(t1 * t2, poles.b2, 1e-12);
}

TEST(ReducePoles, DiscriminantEdges) {
    // b1 = 10 ps, b2 = b1^2 / 4 (1 -+ 1e-9)
    const double m1 = -10 * ps;
    auto above = poles_of(m1, m1 * m1 - 25 * ps * ps * (1 - 1e-9));
    ASSERT_TRUE(above.two);
    expect_share(above.time_constants[0], 5 * ps * (1 + std::sqrt(1e-9)), 1e-6);
    expect_share(above.time_constants[1], 5 * ps * (1 - std::sqrt(1e-9)), 1e-6);

    auto below = poles_of(m1, m1 * m1 - 25 * ps * ps * (1 + 1e-9));
    EXPECT_FALSE(below.two);
    EXPECT_EQ(below.time_constants, (std::vector<double>{10 * ps}));

    expect_error([] { poles_of(0, 1 * ps * ps); }, "the Elmore delay -m1 must be positive");
}

TEST(ReduceResponse, RampThroughOnePole) {
    const double tau = 17 * ps;
    expect_ramp_through(given({tau}), [&](double t) { return ramp_one(t, tau); });
}

TEST(ReduceResponse, RampThroughTwoDistinctPoles) {
    const double t1 = 23 * ps, t2 = 6 * ps;
    expect_ramp_through(given({t1, t2}), [&](double t) { return ramp_two(t, t1, t2); });
}

TEST(ReduceResponse, RampThroughDoublePole) {
    const double tau = 11 * ps;
    expect_ramp_through(given({tau, tau}), [&](double t) { return ramp_double(t, tau); });

    // poles 2e-7 apart differ from the double pole by 1e-14 in b2
    expect_ramp_through(given({tau * (1 + 1e-7), tau * (1 - 1e-7)}), [&](double t) { return ramp_double(t, tau); });
}

TEST(ReduceResponse, StepHalfCrossingThroughOnePole) {
    const double tau = 40 * ps, edge = 1e-6 * tau;
    Waveform step{{0, edge}, {0, 1}};
    for (int k = 1; k <= 6000; ++k) {
        step.times.push_back(edge + k * tau / 2000);
        step.volts.push_back(1);
    }
    auto output = filtered(step, given({tau}));
    expect_share(crossing(output, 0.5, true), tau * std::log(2.0) + edge / 2, 1e-6);
}

TEST(ReduceResponse, CrossingTakesTheFirstInItsDirection) {
    Waveform wave{{0, 1 * ps, 2 * ps, 3 * ps}, {0, 1, 0, 1}};
    EXPECT_NEAR(crossing(wave, 0.25, true), 0.25 * ps, 1e-24);
    EXPECT_NEAR(crossing(wave, 0.25, false), 1.75 * ps, 1e-24);
    expect_error([&] { crossing(wave, 1.5, true); }, "waveform never crosses 1.5 V rising");
    Waveform rising{{0, 1 * ps}, {0, 1}};
    expect_error([&] { crossing(rising, 0.5, false); }, "never crosses 0.5 V falling");
}

// a waveform that starts at the level has not crossed it there
TEST(ReduceResponse, StartAtTheLevelIsNoCrossing) {
    expect_error([] { crossing({{0, 1 * ps}, {0.5, 1.0}}, 0.5, true); }, "never crosses 0.5 V rising");
    expect_error([] { crossing({{0, 1 * ps, 2 * ps}, {0.5, 0.5, 1.0}}, 0.5, true); }, "never crosses 0.5 V rising");
    expect_error([] { crossing({{0, 1 * ps}, {0.5, 0.0}}, 0.5, false); }, "never crosses 0.5 V falling");
    expect_error([] { crossing({{0, 1 * ps, 2 * ps}, {0.5, 0.5, 0.0}}, 0.5, false); }, "never crosses 0.5 V falling");

    // one that leaves the level and comes back crosses on the way back
    EXPECT_NEAR(crossing({{0, 1 * ps, 2 * ps}, {0.5, 0.0, 1.0}}, 0.5, true), 1.5 * ps, 1e-24);
    EXPECT_NEAR(crossing({{0, 1 * ps, 2 * ps}, {0.5, 1.0, 0.0}}, 0.5, false), 1.5 * ps, 1e-24);
}

TEST(ReduceResponse, GarbledWaveformsFail) {
    auto poles = given({10 * ps});
    expect_error([&] { filtered({{0, 1 * ps}, {0}}, poles); }, "waveform has 2 times and 1 values");
    expect_error([&] { filtered({{0}, {0}}, poles); }, "fewer than two samples");
    expect_error([&] { filtered({{0, 2 * ps, 1 * ps}, {0, 1, 1}}, poles); }, "at sample 2 does not rise");
    expect_error([&] { filtered({{0, 1 * ps}, {0, std::nan("")}}, poles); }, "sample 1 is not a finite number");
    expect_error([&] { filtered({{0, 1 * ps}, {0, 1}}, given({0.0})); }, "time constant 0 is not");
}

TEST(ReduceProof, FigureClasses) {
    EXPECT_EQ(figure_classes(), (std::vector<std::string>{"near_delay", "near_slew", "far_delay", "far_slew"}));
    EXPECT_NEAR(error_pct(figure(103, 100)), 3, 1e-9);
    EXPECT_NEAR(error_pct(figure(97, 100)), -3, 1e-9);
}

TEST(ReduceProof, BoundEdges) {
    Bound bound;

    // 5% of 100 ps
    EXPECT_TRUE(bound.within(figure(104.999, 100)));
    EXPECT_FALSE(bound.within(figure(105.001, 100)));
    EXPECT_TRUE(bound.within(figure(95.001, 100)));
    EXPECT_FALSE(bound.within(figure(94.999, 100)));
    EXPECT_NEAR(bound.ratio(figure(104, 100)), 0.8, 1e-9);

    // 2 ps over 10 ps
    EXPECT_TRUE(bound.within(figure(11.999, 10)));
    EXPECT_FALSE(bound.within(figure(12.001, 10)));
    EXPECT_TRUE(bound.within(figure(8.001, 10)));
    EXPECT_FALSE(bound.within(figure(7.999, 10)));
    EXPECT_NEAR(bound.ratio(figure(11, 10)), 0.5, 1e-9);

    expect_error([&] { bound.within(figure(std::nan(""), 10)); }, "net_long A1_N far_delay rise");
}

TEST(ReduceProof, WorstAgainstItsAllowance) {
    Bound bound;
    EXPECT_EQ(worst({figure(101, 100), figure(103, 100)}, bound), 1u);
    EXPECT_EQ(worst({figure(103, 100), figure(101, 100)}, bound), 0u);

    // 4 ps of 5 ps allowed against 1.8 ps of the 2 ps floor
    EXPECT_EQ(worst({figure(104, 100), figure(11.8, 10)}, bound), 1u);
    EXPECT_EQ(worst({figure(11.8, 10), figure(104, 100)}, bound), 0u);

    // the first of equals
    auto twin = figure(103, 100);
    twin.pin = "B1_N";
    EXPECT_EQ(worst({figure(101, 100), figure(103, 100), twin}, bound), 1u);

    expect_error([&] { worst({}, bound); }, "no reduced figure to rank");
}

TEST(ReduceSeriesFit, RecoversTheSingleResistorPi) {
    auto fit = series_fit(pair_sweep(40, 1e6, 100e6), 7);
    const double r = 1000, c1 = 20 * fF, c2 = 100 * fF;
    expect_share(fit.y1, c1 + c2, 1e-6);
    expect_share(fit.y2, -r * c2 * c2, 1e-6);
    expect_share(fit.y3, r * r * c2 * c2 * c2, 1e-6);
    EXPECT_EQ(fit.terms, 7);
    EXPECT_LT(fit.residual, 1e-9);
}

TEST(ReduceSeriesFit, GarbledSweepsFail) {
    expect_error([] { series_fit(pair_sweep(5, 1e6, 1e8), 3); }, "5 admittance samples, fewer than twice the 3 terms");

    auto falling = pair_sweep(10, 1e6, 1e8);
    std::swap(falling[3], falling[4]);
    expect_error([&] { series_fit(falling, 3); }, "at sample 4 does not rise");

    auto missing = pair_sweep(10, 1e6, 1e8);
    missing[6].admittance = {std::nan(""), 0};
    expect_error([&] { series_fit(missing, 3); }, "admittance sample 6");

    expect_error([] { series_fit(pair_sweep(10, 1e6, 1e8), 2); }, "y1, y2 and y3 need 3");
}

TEST(ReduceSeriesFit, ZeroAdmittanceFails) {
    std::vector<AdmittanceSample> zero;
    for (int k = 1; k <= 12; ++k)
        zero.push_back({k * 1e6, {0, 0}});
    expect_error([&] { series_fit(zero, 3); }, "series fit of an admittance that is zero at every sample");

    // one sample off zero is enough to fit
    zero[5].admittance = {0, 1e-6};
    EXPECT_TRUE(std::isfinite(series_fit(zero, 3).residual));
}

TEST(ReduceNetwork, FailsNamingTheInput) {
    expect_error([] { network_of(parse(pair), "c"); }, "net pair: driver c is not a port");
    expect_error([] { network_of(parse(pair), "0"); }, "net pair: driver 0 is not a port");

    auto floating = parse(".subckt pair a b\nR1 a b 1k\nC1 b 0 1f\nC2 island 0 1f\n.ends\n");
    expect_error([&] { network_of(floating, "a"); }, "net pair: floating node island");
    auto open_load = parse(".subckt pair a b c\nR1 a b 1k\nC1 b 0 1f\n.ends\n");
    expect_error([&] { network_of(open_load, "a"); }, "net pair: floating node c");

    auto device = parse(".subckt pair a b\nR1 a b 1k\nX1 b 0 sky130_fd_pr__cap_mim_m3_1\n.ends\n");
    expect_error([&] { network_of(device, "a"); }, "net pair: card X1 is neither a resistor nor a capacitor");

    auto grounded = parse(".subckt pair a b\nR1 a b 1k\nR2 b 0 1meg\nC1 b 0 1f\n.ends\n");
    expect_error([&] { network_of(grounded, "a"); }, "net pair: resistor R2 goes to ground");

    auto coupling = parse(".subckt pair a b\nR1 a b 1k\nC1 a b 1f\n.ends\n");
    expect_error([&] { network_of(coupling, "a"); }, "net pair: capacitor C1 joins a and b");

    auto garbled = parse(pair);
    garbled.cards[1].value = "fast";
    expect_error([&] { network_of(garbled, "a"); }, "net pair: card R1 has value 'fast' that is not a number");
    auto negative = parse(pair);
    negative.cards[2].value = "-100f";
    expect_error([&] { network_of(negative, "a"); }, "net pair: card C2 has value -100f, not a finite positive");
}

TEST(ReduceLadder, ThousandSectionsMatchTheUniformLine) {
    auto net = netlist::find_subcircuit(netlist::read_spice_file(cases + "ladder_1000.sp"), "ladder_1000");
    auto network = network_of(net, "drv");
    const double r = 1340, c = 127 * fF;
    ASSERT_EQ(network.resistors.size(), 1000u);
    expect_share(network.total_capacitance(), c, 1e-12);

    auto pi = pi_of(moments_of(network));
    expect_share(pi.c_near, c / 6, 0.005);
    expect_share(pi.c_far, 5 * c / 6, 0.005);
    expect_share(pi.r_pi, 12 * r / 25, 0.005);
}

TEST(ReduceLadder, FileMatchesItsGenerator) {
    std::string generated;
    FILE* pipe = popen(("tclsh " + cases + "ladder.tcl 2>&1").c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        generated += buffer;
    ASSERT_EQ(pclose(pipe), 0) << generated;

    std::ifstream file(cases + "ladder_1000.sp");
    std::stringstream committed;
    committed << file.rdbuf();
    EXPECT_EQ(generated, committed.str());
}
