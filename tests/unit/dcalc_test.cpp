#include "liberty/dcalc.hpp"

#include "expect_error.hpp"
#include "spice/deck.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

using namespace threadpi;

namespace {

const std::string case_path = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/liberty/report_dcalc_ebufn_4.txt";

// sta's own output for ebufn_4 at 0.03 ns and 0.0073 pF, from A and from TE_B to Z
std::string real_report() {
    return spice::read_text(case_path);
}

// the report with the first occurrence of from replaced by to
std::string changed(const std::string& from, const std::string& to) {
    auto text = real_report();
    auto at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("the captured report has no " + from);
    return text.replace(at, from.size(), to);
}

liberty::DcalcCompared compared(double sta, double spice) {
    return {"A to Z", "rise", "delay", 3e-11, 7.3e-15, sta, spice};
}

}

TEST(Dcalc, ReadsEveryArcOfARealReport) {
    auto arcs = liberty::read_dcalc(real_report(), "report");
    ASSERT_EQ(arcs.size(), 6u);

    std::vector<std::string> names, types;
    for (const auto& arc : arcs) {
        names.push_back(arc.from + " " + arc.from_edge + " -> " + arc.to + " " + arc.to_edge);
        types.push_back(arc.type);
        EXPECT_EQ(arc.cell, "sky130_fd_sc_hd__ebufn_4");
        EXPECT_DOUBLE_EQ(arc.input_slew, 0.03);
        EXPECT_DOUBLE_EQ(arc.load, 0.016371);
    }
    EXPECT_EQ(names, (std::vector<std::string>{"A ^ -> Z ^", "A v -> Z v", "TE_B ^ -> Z 0Z", "TE_B ^ -> Z 1Z",
                                                "TE_B v -> Z Z1", "TE_B v -> Z Z0"}));
    EXPECT_EQ(types, (std::vector<std::string>{"combinational", "combinational", "tristate disable",
                                                "tristate disable", "tristate enable", "tristate enable"}));
    EXPECT_DOUBLE_EQ(arcs[2].delay, 0.056634);
    EXPECT_DOUBLE_EQ(arcs[2].slew, 0);
}

TEST(Dcalc, PicksEachFigureByArcAndEdge) {
    auto arcs = liberty::read_dcalc(real_report(), "report");
    const auto& data_rise = liberty::dcalc_arc(arcs, "A", "Z", "combinational", true);
    const auto& data_fall = liberty::dcalc_arc(arcs, "A", "Z", "combinational", false);
    const auto& enable_rise = liberty::dcalc_arc(arcs, "TE_B", "Z", "three_state_enable", true);
    const auto& enable_fall = liberty::dcalc_arc(arcs, "TE_B", "Z", "three_state_enable", false);
    EXPECT_DOUBLE_EQ(data_rise.delay, 0.161795);
    EXPECT_DOUBLE_EQ(data_rise.slew, 0.118783);
    EXPECT_DOUBLE_EQ(data_fall.delay, 0.172534);
    EXPECT_DOUBLE_EQ(data_fall.slew, 0.056165);
    EXPECT_DOUBLE_EQ(enable_rise.delay, 0.119489);
    EXPECT_DOUBLE_EQ(enable_rise.slew, 0.118222);
    EXPECT_DOUBLE_EQ(enable_fall.delay, 0.127638);
    EXPECT_DOUBLE_EQ(enable_fall.slew, 0.049515);
}

TEST(Dcalc, MissingArcOrEdgeFailsByName) {
    auto without_z0 = liberty::read_dcalc(changed("TE_B v -> Z Z0", "TE_B v -> Z Z1"), "report");
    expect_error([&] { liberty::dcalc_arc(without_z0, "TE_B", "Z", "three_state_enable", false); },
                 "report_dcalc holds no three_state_enable arc from TE_B to Z falling (Z Z0)");
    expect_error([&] { liberty::dcalc_arc(without_z0, "TE_B", "Z", "three_state_enable", true); },
                 "report_dcalc holds more than one three_state_enable arc from TE_B to Z rising (Z Z1)");

    auto without_fall = liberty::read_dcalc(changed("A v -> Z v", "A v -> Y v"), "report");
    EXPECT_NO_THROW(liberty::dcalc_arc(without_fall, "A", "Z", "combinational", true));
    expect_error([&] { liberty::dcalc_arc(without_fall, "A", "Z", "combinational", false); },
                 "holds no combinational arc from A to Z falling (Z v)");

    auto arcs = liberty::read_dcalc(real_report(), "report");
    expect_error([&] { liberty::dcalc_arc(arcs, "B", "Z", "combinational", true); },
                 "holds no combinational arc from B to Z rising");
    expect_error([&] { liberty::dcalc_arc(arcs, "TE_B", "Z", "combinational", true); },
                 "holds no combinational arc from TE_B to Z");
    expect_error([&] { liberty::dcalc_arc(arcs, "TE_B", "Z", "three_state_disable", true); },
                 "no report_dcalc reading of timing_type three_state_disable");
    expect_error([] { liberty::dcalc_arc(liberty::read_dcalc("", "empty"), "A", "Z", "combinational", true); },
                 "holds no combinational arc from A to Z rising");
}

TEST(Dcalc, GarbledReportFails) {
    expect_error([] { liberty::read_dcalc(changed("Delay = 0.161795", "Delay = 0.16x795"), "report"); },
                 "report line 22: Delay = 0.16x795: '0.16x795' is not a number");
    expect_error([] { liberty::read_dcalc(changed("Slew = 0.118222", "Slew = nan"), "report"); },
                 "'nan' is not a number");
    expect_error([] { liberty::read_dcalc(changed("Delay = 0.172534", "Delay: 0.172534"), "report"); },
                 "report line 47: 'Delay: 0.172534' is not of the form Delay = number");
    expect_error([] { liberty::read_dcalc(changed("Delay = 0.127638", "Delay = "), "report"); }, "empty number");
    expect_error(
        [] {
            liberty::read_dcalc(changed("|       total_output_net_capacitance = 0.016371",
                                        "|       total_output_net_capacitance = pF"),
                                "report");
        },
        "report line 15");
}

TEST(Dcalc, ArcWithoutItsFiguresFails) {
    expect_error([] { liberty::read_dcalc(changed("Delay = 0.161795", "Table delay"), "report"); },
                 "report line 12: arc A ^ -> Z ^ has no Delay line");
    expect_error([] { liberty::read_dcalc(changed("Slew = 0.049515", "Rate 0.049515"), "report"); },
                 "arc TE_B v -> Z Z0 has no Slew line");
    expect_error([] { liberty::read_dcalc(changed("Slew = 0.118783", "Delay = 0.118783"), "report"); },
                 "report line 32: a second Delay in arc A ^ -> Z ^");
    expect_error([] { liberty::read_dcalc(changed("Arc type: combinational", "Arc kind: combinational"), "report"); },
                 "report line 12: arc A ^ -> Z ^ comes before any Arc type line");
}

// 5% of 100 ps is 5 ps, more than the 2 ps floor
TEST(Dcalc, BoundAtItsShare) {
    reduce::Bound bound;
    EXPECT_TRUE(liberty::within(compared(104.9e-12, 100e-12), bound));
    EXPECT_FALSE(liberty::within(compared(105.1e-12, 100e-12), bound));
    EXPECT_TRUE(liberty::within(compared(95.1e-12, 100e-12), bound));
    EXPECT_FALSE(liberty::within(compared(94.9e-12, 100e-12), bound));
}

// 5% of 20 ps is 1 ps, so the 2 ps floor holds
TEST(Dcalc, BoundAtItsFloor) {
    reduce::Bound bound;
    EXPECT_TRUE(liberty::within(compared(21.9e-12, 20e-12), bound));
    EXPECT_FALSE(liberty::within(compared(22.1e-12, 20e-12), bound));
    EXPECT_TRUE(liberty::within(compared(18.1e-12, 20e-12), bound));
    EXPECT_FALSE(liberty::within(compared(17.9e-12, 20e-12), bound));
}

TEST(Dcalc, MissesInTheirOrderWithTheirError) {
    reduce::Bound bound;
    std::vector<liberty::DcalcCompared> figures{compared(161.8e-12, 123.5e-12), compared(100e-12, 100e-12),
                                                compared(118.8e-12, 69.8e-12)};
    figures[2].figure = "transition";
    auto missed = liberty::misses(figures, bound);
    ASSERT_EQ(missed.size(), 2u);
    EXPECT_DOUBLE_EQ(missed[0].sta, 161.8e-12);
    EXPECT_DOUBLE_EQ(missed[1].sta, 118.8e-12);
    EXPECT_NEAR(liberty::error_pct(missed[0]), 31.01, 0.01);
    EXPECT_TRUE(liberty::misses({figures[1]}, bound).empty());

    auto table = liberty::dcalc_table(missed, bound);
    EXPECT_NE(table.find("| A to Z | rise | delay | 30.0 | 7.30 | 161.80 | 123.50 | +31.0% | no |"), std::string::npos)
        << table;
    EXPECT_NE(table.find("| A to Z | rise | transition | 30.0 | 7.30 | 118.80 | 69.80 | +70.2% | no |"),
              std::string::npos)
        << table;
}

TEST(Dcalc, FigureThatIsNotANumberFails) {
    reduce::Bound bound;
    expect_error([&] { liberty::within(compared(std::nan(""), 100e-12), bound); }, "not a finite number");
    expect_error([&] { liberty::misses({compared(100e-12, std::nan(""))}, bound); }, "not a finite number");
    expect_error([] { liberty::error_pct(compared(1e-12, 0)); }, "no percentage");
}
