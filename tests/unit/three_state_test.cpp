#include "characterise/three_state.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>
#include <string>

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
    check_disable_point(where, 5e-5, 4.99e-6);
    check_disable_point(where, -5e-5, -4.99e-6);
    expect_error([] { check_disable_point(where, 5e-5, 5.01e-6); },
                 "nokit_ebufn: TE_B to Z three_state_enable, output rise, slew 0.0100 ns, load 5.700 fF: the output "
                 "device's current never falls to 10% of its 5.00e-05 A");
    expect_error([] { check_disable_point(where, -5e-5, 5.01e-6); }, "never falls to 10%");
    expect_error([] { check_disable_point(where, 0.99e-7, 0); }, "carries 9.90e-08 A before the edge");
    check_disable_point(where, -1.01e-7, 0);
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
