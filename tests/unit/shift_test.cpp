#include "characterise/shift.hpp"
#include "characterise/shift_step.hpp"
#include "expect_error.hpp"
#include "report/wiring_shift.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <limits>
#include <string>

using namespace threadpi;
using namespace threadpi::characterise;
using nlohmann::json;

namespace {

constexpr double ps = 1e-12;
const std::string cell = "sky130_fd_sc_hd__nokit_1";

// a 2 by 2 grid whose four tables each add their own offset to base
json result_of(double base, double step) {
    json tables;
    double offset = 0;
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        tables[name] = {{"index_1", {10e-12, 100e-12}},
                        {"index_2", {1e-15, 10e-15}},
                        {"values", {{base + offset, base + offset + step}, {base + offset + 2 * step, base + offset + 3 * step}}}};
        offset += 100 * ps;
    }
    return {{"cell", cell},
            {"arcs", {{{"related_pin", "A"}, {"pin", "Y"}, {"timing_type", "combinational"}, {"tables", tables}}}}};
}

ShiftPoint point(double rc, double device, double plain) {
    return {"A", "Y", "cell_rise", "combinational delay", 10 * ps, 1e-15, rc, device, plain};
}

}

// rc 30 + 4k ps, device 20 + 3k ps, plain 17 + 3k ps on cell_rise
TEST(WiringShift, KnownTables) {
    auto points = shift_points(cell, result_of(30 * ps, 4 * ps), result_of(20 * ps, 3 * ps), result_of(17 * ps, 3 * ps));
    ASSERT_EQ(points.size(), 16u);
    const auto& first = points.front();
    EXPECT_EQ(first.table, "cell_rise");
    EXPECT_EQ(first.arc_class, "combinational delay");
    EXPECT_NEAR(first.wiring(), 10 * ps, 1e-18);
    EXPECT_NEAR(first.junction(), 3 * ps, 1e-18);
    EXPECT_NEAR(points[3].wiring(), 13 * ps, 1e-18);
    EXPECT_DOUBLE_EQ(points[3].slew, 100e-12);
    EXPECT_DOUBLE_EQ(points[3].load, 10e-15);
    EXPECT_EQ(points[8].arc_class, "transition");

    auto summaries = summarise(points);
    ASSERT_EQ(summaries.size(), 2u);
    EXPECT_EQ(summaries[0].arc_class, "combinational delay");
    EXPECT_EQ(summaries[0].count, 8u);
    // wiring 10, 11, 12, 13 ps on both delay tables
    EXPECT_NEAR(summaries[0].median_wiring, 11.5 * ps, 1e-18);
    EXPECT_NEAR(summaries[0].median_junction, 3 * ps, 1e-18);
    EXPECT_NEAR(summaries[0].largest_wiring.wiring(), 13 * ps, 1e-18);
    EXPECT_DOUBLE_EQ(summaries[0].largest_wiring.slew, 100e-12);
    EXPECT_EQ(summaries[0].without_share, 0u);
}

TEST(WiringShift, LargestInBothOrders) {
    std::vector<ShiftPoint> points{point(30 * ps, 20 * ps, 17 * ps), point(40 * ps, 25 * ps, 24 * ps)};
    EXPECT_EQ(largest(points, Part::wiring), 1u);
    EXPECT_EQ(largest(points, Part::junction), 0u);
    std::swap(points[0], points[1]);
    EXPECT_EQ(largest(points, Part::wiring), 0u);
    EXPECT_EQ(largest(points, Part::junction), 1u);

    // a negative shift counts by its size, the first of equals wins
    std::vector<ShiftPoint> signs{point(30 * ps, 20 * ps, 17 * ps), point(20 * ps, 32 * ps, 30 * ps),
                                  point(20 * ps, 8 * ps, 5 * ps)};
    EXPECT_EQ(largest(signs, Part::wiring), 1u);
    expect_error([] { largest({}, Part::wiring); }, "no shift to rank");
}

// a delay at or below zero on the RC view carries no share but still counts in ps
TEST(WiringShift, DelayAtOrBelowZeroHasNoShare) {
    auto rc = result_of(-5 * ps, 10 * ps);
    auto points = shift_points(cell, rc, result_of(-8 * ps, 10 * ps), result_of(-9 * ps, 10 * ps));
    auto summaries = summarise(points);
    EXPECT_EQ(summaries[0].without_share, 1u);
    EXPECT_NEAR(summaries[0].median_wiring, 3 * ps, 1e-18);
}

TEST(WiringShift, GarbledResultsFailNamingTheCell) {
    auto good = result_of(30 * ps, 4 * ps);
    auto no_table = good;
    no_table["arcs"][0]["tables"].erase("fall_transition");
    expect_error([&] { shift_points(cell, good, good, no_table); },
                 cell + ": the plain netlist result: ");
    auto other_grid = good;
    other_grid["arcs"][0]["tables"]["cell_fall"]["index_2"] = {1e-15, 20e-15};
    expect_error([&] { shift_points(cell, good, other_grid, good); },
                 cell + ": cell_fall of A to Y lies on another grid in the device view result");
    auto short_row = good;
    short_row["arcs"][0]["tables"]["cell_rise"]["values"][1] = {30e-12};
    expect_error([&] { shift_points(cell, good, short_row, good); }, "has a row of 1 values for 2 loads");
    auto other_arc = good;
    other_arc["arcs"][0]["related_pin"] = "B";
    expect_error([&] { shift_points(cell, good, good, other_arc); },
                 cell + ": A to Y is missing from the plain netlist result");
    auto other_cell = good;
    other_cell["cell"] = "sky130_fd_sc_hd__inv_1";
    expect_error([&] { shift_points(cell, other_cell, good, good); }, "it is of sky130_fd_sc_hd__inv_1");
    auto not_a_number = good;
    not_a_number["arcs"][0]["tables"]["cell_rise"]["values"][0][0] = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { shift_points(cell, not_a_number, good, good); }, "not a finite number");
}

// 9 of 12 ps put back by one net's wiring is three quarters of the shift
TEST(WiringShift, CarriedShareByHand) {
    auto top = point(29 * ps, 17 * ps, 15 * ps);
    auto carried = carried_by("Y", 26 * ps, top);
    EXPECT_NEAR(carried.carried, 9 * ps, 1e-18);
    EXPECT_NEAR(carried.share, 0.75, 1e-12);
    expect_error([&] { carried_by("Y", 20 * ps, point(17 * ps, 17 * ps, 15 * ps)); }, "no wiring shift");
}

TEST(WiringShiftReport, TablesSentenceAndHistograms) {
    auto points = shift_points(cell, result_of(30 * ps, 4 * ps), result_of(20 * ps, 3 * ps), result_of(17 * ps, 3 * ps));
    json all = json::array();
    for (const auto& each : points)
        all.push_back({{"related_pin", each.related_pin}, {"pin", each.pin}, {"table", each.table},
                       {"arc_class", each.arc_class}, {"slew_ns", each.slew * 1e9}, {"load_ff", each.load * 1e15},
                       {"rc_ps", each.rc * 1e12}, {"device_ps", each.device * 1e12}, {"plain_ps", each.plain * 1e12},
                       {"wiring_ps", each.wiring() * 1e12}, {"junction_ps", each.junction() * 1e12}});
    json largest_point = all[3];
    json summary{{"arc_class", "combinational delay"}, {"points", 8}, {"without_share", 0},
                 {"median_wiring_ps", 11.5}, {"median_wiring_pct", 30.1}, {"median_junction_ps", 3.0},
                 {"median_junction_pct", 7.8}, {"largest_wiring", largest_point}, {"largest_junction", all[0]}};
    json result{{"cell", cell}, {"classes", {summary}}, {"largest", largest_point}, {"points", all},
                {"carried", {{{"net", "A"}, {"restored_ps", 0.0}, {"carried_ps", 2.6}, {"share", 0.2}},
                             {{"net", "Y"}, {"restored_ps", 0.0}, {"carried_ps", 9.75}, {"share", 0.75}}}}};
    auto text = report::wiring_shift_report({result}, "a test run");
    EXPECT_NE(text.find("from a test run"), std::string::npos);
    EXPECT_NE(text.find("## nokit_1"), std::string::npos) << text;
    EXPECT_NE(text.find("| combinational delay | 8 | +11.50 ps (+30.1%) | +13.00 ps | cell_rise of A to Y at 0.1000 ns and 10.000 fF |"),
              std::string::npos) << text;
    EXPECT_NE(text.find("9.75 ps of it come from Y's wiring"), std::string::npos) << text;
    EXPECT_NE(text.find("| Y | 0.00 | +9.75 | +75.0% |"), std::string::npos) << text;
    EXPECT_NE(text.find("The nets' parts add to 12.35 ps of the 13.00 ps"), std::string::npos) << text;
    EXPECT_NE(text.find("### combinational delay, wiring shift"), std::string::npos) << text;
    EXPECT_NE(text.find("### transition, junction part"), std::string::npos) << text;
    // wiring 10 to 13 ps over cell_rise 30 to 42 ps and cell_fall 130 to 142 ps: 9.15% and 30.95% in the middle
    EXPECT_NE(text.find("### combinational delay, wiring shift\n\n8 points, median 20.1%\n"), std::string::npos)
        << text;
    // 3 ps of junction over 42 and 130 ps in the middle
    EXPECT_NE(text.find("### combinational delay, junction part\n\n8 points, median 4.7%\n"), std::string::npos)
        << text;

    auto swapped = result;
    std::swap(swapped["carried"][0], swapped["carried"][1]);
    EXPECT_NE(report::wiring_shift_report({swapped}, "run").find("9.75 ps of it come from Y's wiring"),
              std::string::npos);

    auto no_carried = result;
    no_carried["carried"] = json::array();
    expect_error([&] { report::wiring_shift_report({no_carried}, "run"); }, "carries the shift on no net");
    auto no_classes = result;
    no_classes.erase("classes");
    expect_error([&] { report::wiring_shift_report({no_classes}, "run"); }, cell + " has no classes");
    expect_error([] { report::wiring_shift_report({}, "run"); }, "no results");
}

namespace {

// a three-state buffer's enable and disable arcs from one pin; the disable arc's
// transitions are scalar zeros
json buffer_of(double base) {
    json enable = result_of(base, 1 * ps).at("arcs").at(0);
    enable["related_pin"] = "TE_B";
    enable["pin"] = "Z";
    enable["timing_type"] = "three_state_enable";
    json disable = enable;
    disable["timing_type"] = "three_state_disable";
    disable["tables"]["cell_rise"]["values"] = {{base + 7 * ps, base + 7 * ps}, {base + 9 * ps, base + 9 * ps}};
    disable["tables"]["rise_transition"] = {{"values", {{0.0}}}};
    disable["tables"]["fall_transition"] = {{"values", {{0.0}}}};
    return {{"cell", cell}, {"arcs", {enable, disable}}};
}

}

TEST(WiringShift, EnableAndDisableOfOnePinStayApart) {
    auto points = shift_points(cell, buffer_of(50 * ps), buffer_of(40 * ps), buffer_of(38 * ps));
    // enable: four tables of four points; disable: its two delay tables alone
    ASSERT_EQ(points.size(), 24u);
    std::size_t enable = 0, disable = 0;
    for (const auto& point : points) {
        if (point.timing_type == "three_state_enable")
            ++enable;
        if (point.timing_type == "three_state_disable") {
            ++disable;
            EXPECT_TRUE(point.table == "cell_rise" || point.table == "cell_fall") << point.table;
            EXPECT_EQ(point.arc_class, "three-state disable");
        }
    }
    EXPECT_EQ(enable, 16u);
    EXPECT_EQ(disable, 8u);
    EXPECT_EQ(points[8].arc_class, "three-state enable");
    EXPECT_EQ(points[8].timing_type, "three_state_enable");
    auto summaries = summarise(points);
    ASSERT_EQ(summaries.size(), 3u);
    EXPECT_EQ(summaries[1].arc_class, "three-state enable");
    EXPECT_EQ(summaries[2].arc_class, "three-state disable");
    EXPECT_NEAR(summaries[2].median_wiring, 10 * ps, 1e-18);

    // a disable arc the device view lacks is named with its type
    auto lacking = buffer_of(40 * ps);
    lacking["arcs"].erase(1);
    expect_error([&] { shift_points(cell, buffer_of(50 * ps), lacking, buffer_of(38 * ps)); },
                 "TE_B to Z three_state_disable is missing from the device view result");
}
