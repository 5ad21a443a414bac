#include "characterise/three_state.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>

using namespace threadpi;
using namespace threadpi::characterise;

namespace {

const PointName where{"nokit_ebufn", "TE_B to Z three_state_enable", "rise", 1e-11, 5.7e-15};

// the whole text of the error that action throws
std::string message_of(const std::function<void()>& action) {
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no error";
    return "";
}


netlist::Subcircuit cell_of(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.spice").subcircuits.at(0);
}

// a drain on the pin's wiring, a source on the port, a gate and a channel of the net to itself,
// with wiring between the pin's nodes and a coupling capacitor
const std::string buffer =
    ".subckt nokit_ebufn A TE_B VGND VNB VPB VPWR Z\n"
    "X0 Z.t1 gate up VPB nokit_pfet w=1 l=0.15\n"
    "X1 VGND Z VGND VNB nokit_nfet w=0.65 l=0.15\n"
    "X2 down gate Z VNB nokit_nfet w=0.65 l=0.15\n"
    "X3 Z.t1 TE_B Z VNB nokit_nfet w=0.65 l=0.15\n"
    "R0 Z Z.t1 12.5\n"
    "C0 Z TE_B 1e-15\n"
    ".ends\n";

}

TEST(ThreeStatePoint, NameGivesCellArcEdgeAndPoint) {
    EXPECT_EQ(where.text(), "nokit_ebufn: TE_B to Z three_state_enable, output rise, slew 0.0100 ns, load 5.700 fF");
}

TEST(ThreeStatePoint, HoldIsATenthOfTheSwingFromTheDrivenRail) {
    EXPECT_DOUBLE_EQ(hold_volts(true, 1.8), 1.62);
    EXPECT_DOUBLE_EQ(hold_volts(false, 1.8), 0.18);
    EXPECT_DOUBLE_EQ(release_time(20e-12), 10e-12);
    expect_error([] { release_time(1e-12); }, "too early");
}

TEST(ThreeStatePoint, EnabledOutputMustStartAtTheFarRail) {
    check_enable_point(where, 0.0179, true, 1.8, 1e-12, -1e-12);
    check_enable_point(where, 1.7821, false, 1.8, 1e-12, -1e-12);
    expect_error([] { check_enable_point(where, 0.0181, true, 1.8, 0, 0); },
                 "nokit_ebufn: TE_B to Z three_state_enable, output rise, slew 0.0100 ns, load 5.700 fF: the output "
                 "starts at 0.0181 V");
    // an output that never left its rail before a falling edge
    expect_error([] { check_enable_point(where, 0.0, false, 1.8, 0, 0); }, "not within 1% of the swing of 1.80 V");
}

TEST(ThreeStatePoint, PullElementLeftOnFails) {
    check_enable_point(where, 0, true, 1.8, 0.99e-9, -0.99e-9);
    expect_error([] { check_enable_point(where, 0, true, 1.8, 1.01e-9, 0); },
                 "slew 0.0100 ns, load 5.700 fF: the pull element carries 1.01e-09 A during the edge");
    expect_error([] { check_enable_point(where, 0, true, 1.8, 0, -2e-4); },
                 "the pull element carries 2.00e-04 A during the edge");
}

// the larger current is named whichever element carries it, against a limit of one digit
TEST(ThreeStatePoint, PullElementMessageInFull) {
    const std::string head = "nokit_ebufn: TE_B to Z three_state_enable, output rise, slew 0.0100 ns, load 5.700 fF: ";
    EXPECT_EQ(message_of([] { check_enable_point(where, 0, true, 1.8, 1.5e-9, -2.5e-9); }),
              head + "the pull element carries 2.50e-09 A during the edge, over 1e-09 A");
    EXPECT_EQ(message_of([] { check_enable_point(where, 0, true, 1.8, 2.5e-9, -1.5e-9); }),
              head + "the pull element carries 2.50e-09 A during the edge, over 1e-09 A");
}

TEST(ThreeStatePoint, DisabledCurrentMustFallToATenth) {
    check_disable_point(where, 5e-5, 4.99e-6, true);
    check_disable_point(where, -5e-5, -4.99e-6, false);
    expect_error([] { check_disable_point(where, 5e-5, 5.01e-6, true); },
                 "nokit_ebufn: TE_B to Z three_state_enable, output rise, slew 0.0100 ns, load 5.700 fF: the output "
                 "devices' current never falls to 10% of its 5.00e-05 A");
    expect_error([] { check_disable_point(where, -5e-5, 5.01e-6, false); }, "never falls to 10%");
    expect_error([] { check_disable_point(where, 0.99e-7, 0, true); }, "carry 9.90e-08 A before the edge");
    check_disable_point(where, -1.01e-7, 0, false);
}

// the summed current before the edge must flow toward the rail the output was driven to
TEST(ThreeStatePoint, DisabledCurrentAgainstItsRailFails) {
    expect_error([] { check_disable_point(where, -5e-5, 0, true); },
                 "load 5.700 fF: the output devices carry -5.00e-05 A into the output before the edge, against its "
                 "high rail");
    expect_error([] { check_disable_point(where, 5e-5, 0, false); },
                 "carry 5.00e-05 A into the output before the edge, against its low rail");
    expect_error([] { check_disable_point(where, std::nan(""), 0, true); }, "carry nan A before the edge");
    expect_error([] { check_disable_point(where, 5e-5, std::nan(""), true); }, "never falls to 10%");
}

TEST(ThreeStatePoint, FailingPointIsTheLastBeforeTheFailure) {
    std::string output = "point 1e-11 5e-15\nresult 1e-11 5e-15 delay=1\npoint 1e-11 9e-15\n"
                         "delay                =  failed\npoint 2e-11 5e-15\n";
    EXPECT_EQ(failing_point(output), "1e-11 9e-15");
    EXPECT_EQ(failing_point("point 1 2\nall fine\n"), "");
    EXPECT_EQ(failing_point("Error: no such vector\npoint 1 2\n"), "");
}

// an enabled Z that never leaves its rail fails its delay measurement, and the
// arc is left out naming the cell, arc and the point where it failed
TEST(ThreeStatePoint, OutputThatNeverLeavesItsRailIsNamedByPoint) {
    std::string output = "point 1e-11 5.7039e-15\nresult 1e-11 5.7039e-15 delay=8.8e-11\npoint 1e-11 6.58256e-15\n"
                         "meas tran delay failed\n";
    EXPECT_EQ(failure_message("nokit_ebufn", "TE_B to Z three_state_enable", "rise, side A=1", output,
                              "ngspice output line 4 shows a failure"),
              "nokit_ebufn: TE_B to Z three_state_enable, output rise, side A=1, at slew and load 1e-11 6.58256e-15: "
              "ngspice output line 4 shows a failure");
    EXPECT_EQ(failure_message("nokit_ebufn", "A to Z", "fall", "no points\n", "garbled"),
              "nokit_ebufn: A to Z, output fall: garbled");
}

TEST(ThreeStateDevices, DrainAndSourceOnThePinNet) {
    auto devices = pin_devices(cell_of(buffer), "Z");
    ASSERT_EQ(devices.size(), 2u);
    EXPECT_EQ(devices[0].card, "X0");
    EXPECT_EQ(devices[0].model, "nokit_pfet");
    EXPECT_TRUE(devices[0].drain_on_pin);
    EXPECT_EQ(devices[0].pin_node, "Z.t1");
    EXPECT_EQ(devices[0].other_node, "up");
    EXPECT_EQ(devices[1].card, "X2");
    EXPECT_FALSE(devices[1].drain_on_pin);
    EXPECT_EQ(devices[1].pin_node, "Z");
    EXPECT_EQ(devices[1].other_node, "down");
}

TEST(ThreeStateDevices, VectorsOfTheChannelCurrentsAndNodes) {
    auto subcircuit = cell_of(buffer);
    auto devices = pin_devices(subcircuit, "Z");
    EXPECT_EQ(channel_current(devices[0], "xdut"), "@m.xdut.x0.mnokit_pfet[id]");
    EXPECT_EQ(node_voltage("Z", subcircuit.ports, "xdut"), "v(z)");
    EXPECT_EQ(node_voltage("TE_B", subcircuit.ports, "xdut"), "v(te_b)");
    EXPECT_EQ(node_voltage("Z.t1", subcircuit.ports, "xdut"), "v(xdut.z.t1)");
    EXPECT_EQ(node_voltage("a_320_309#", subcircuit.ports, "XDUT"), "v(xdut.a_320_309#)");
}

// each channel current signed by its far terminal over its pin terminal, whichever of drain and source is on the pin
TEST(ThreeStateDevices, SumSignsEachDeviceByItsFarTerminal) {
    auto subcircuit = cell_of(buffer);
    EXPECT_EQ(pin_current(pin_devices(subcircuit, "Z"), subcircuit.ports, "xdut"),
              "((v(xdut.up) gt v(xdut.z.t1)) - (v(xdut.up) lt v(xdut.z.t1))) * @m.xdut.x0.mnokit_pfet[id] + "
              "((v(xdut.down) gt v(z)) - (v(xdut.down) lt v(z))) * @m.xdut.x2.mnokit_nfet[id]");
    expect_error([] { pin_current({}, {"Z"}, "xdut"); }, "no device current to sum");
}

TEST(ThreeStateDevices, PinWithoutADeviceFailsNamingCellAndPin) {
    expect_error([] { pin_devices(cell_of(buffer), "A"); }, "nokit_ebufn: no device has its drain or source on pin A");
    // a gate alone is no channel onto the net
    expect_error([] { pin_devices(cell_of(buffer), "TE_B"); }, "nokit_ebufn: no device has its drain or source on pin TE_B");
}

TEST(ThreeStateDevices, OtherCardsOnThePinFail) {
    expect_error([] { pin_devices(cell_of(".subckt c Z A\nM0 Z A 0 0 nmos\n.ends\n"), "Z"); },
                 "c: card M0 on pin Z is neither a resistor, a capacitor nor an X card");
    expect_error([] { pin_devices(cell_of(".subckt c Z A\nX0 Z A 0 nokit_fet\n.ends\n"), "Z"); },
                 "c: card X0 on pin Z has 3 nodes, not a drain, gate, source and bulk");
    // away from the pin neither matters
    EXPECT_EQ(pin_devices(cell_of(".subckt c Z A\nM0 A A 0 0 nmos\nX1 Z A 0 0 nokit_fet\n.ends\n"), "Z").size(), 1u);
}
