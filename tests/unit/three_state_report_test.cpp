#include "report/three_state.hpp"

#include "expect_error.hpp"

#include <gtest/gtest.h>

using namespace threadpi;

TEST(ThreeStateReport, SecondFigureOfItsOwnLine) {
    std::string output = "Note: a line\nsecond enable delay=8.80172E-11 transition=8.06255E-11\n";
    EXPECT_DOUBLE_EQ(report::second_figure(output, "delay", "run.out"), 8.80172e-11);
    EXPECT_DOUBLE_EQ(report::second_figure(output, "transition", "run.out"), 8.06255e-11);
    expect_error([&] { report::second_figure(output, "before", "run.out"); }, "run.out has no second figure before");
    expect_error([] { report::second_figure("delay=1e-11\n", "delay", "run.out"); }, "no second figure delay");
    expect_error([] { report::second_figure("second disable delay=failed\n", "delay", "run.out"); },
                 "run.out: delay is not a number: failed");
    expect_error([] { report::second_figure("second disable delay=1e-11ps\n", "delay", "run.out"); },
                 "not a number: 1e-11ps");
}
