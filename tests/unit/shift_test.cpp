#include "characterise/shift.hpp"
#include "characterise/shift_step.hpp"
#include "expect_error.hpp"
#include "report/wiring_shift.hpp"
#include "temp_folder.hpp"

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

// a 2 by 2 grid; each table adds spacing to the one before, so that no two parts tie
json result_of(double base, double step, double spacing = 100 * ps) {
    json tables;
    double offset = 0;
    for (const char* name : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}) {
        tables[name] = {{"index_1", {10e-12, 100e-12}},
                        {"index_2", {1e-15, 10e-15}},
                        {"values", {{base + offset, base + offset + step}, {base + offset + 2 * step, base + offset + 3 * step}}}};
        offset += spacing;
    }
    return {{"cell", cell},
            {"arcs", {{{"related_pin", "A"}, {"pin", "Y"}, {"timing_type", "combinational"}, {"tables", tables}}}}};
}

// on cell_rise: capacitance view 30 + 4k ps, RC view 36 + 5k, device view 20 + 3k, plain netlist 17 + 2.5k,
// so resistance 6 + k, capacitance 10 + k and junction 3 + 0.5k; each later table adds 1 ps to the
// resistance part, 1 ps to the capacitance part and 1 ps to the junction part
const json capacitance_result = result_of(30 * ps, 4 * ps);
const json rc_result = result_of(36 * ps, 5 * ps, 101 * ps);
const json device_result = result_of(20 * ps, 3 * ps, 99 * ps);
const json plain_result = result_of(17 * ps, 2.5 * ps, 98 * ps);

std::vector<ShiftPoint> four_views() {
    return shift_points(cell, capacitance_result, rc_result, &device_result, &plain_result);
}

ShiftPoint point(double capacitance, double rc, double device, double plain) {
    return {"A", "Y", "cell_rise", "combinational delay", 10 * ps, 1e-15, capacitance, rc, device, plain};
}

double part(const ShiftPoint& point, Part which) {
    return *part_of(point, which);
}

}

TEST(WiringShift, ThreePartsOnKnownTables) {
    auto points = four_views();
    ASSERT_EQ(points.size(), 16u);
    const auto& first = points.front();
    EXPECT_EQ(first.table, "cell_rise");
    EXPECT_EQ(first.arc_class, "combinational delay");
    EXPECT_NEAR(part(first, Part::resistance), 6 * ps, 1e-18);
    EXPECT_NEAR(part(first, Part::capacitance), 10 * ps, 1e-18);
    EXPECT_NEAR(part(first, Part::junction), 3 * ps, 1e-18);
    EXPECT_NEAR(*base_of(first, Part::resistance), 30 * ps, 1e-18);
    EXPECT_NEAR(*base_of(first, Part::capacitance), 20 * ps, 1e-18);
    EXPECT_NEAR(*base_of(first, Part::junction), 17 * ps, 1e-18);
    EXPECT_NEAR(part(points[3], Part::resistance), 9 * ps, 1e-18);
    EXPECT_NEAR(part(points[3], Part::capacitance), 13 * ps, 1e-18);
    EXPECT_NEAR(part(points[3], Part::junction), 4.5 * ps, 1e-18);
    EXPECT_DOUBLE_EQ(points[3].slew, 100e-12);
    EXPECT_DOUBLE_EQ(points[3].load, 10e-15);
    EXPECT_NEAR(points[5].rc, 142 * ps, 1e-18);
    EXPECT_NEAR(*points[5].device, 122 * ps, 1e-18);
    EXPECT_NEAR(*points[5].plain, 117.5 * ps, 1e-18);
    EXPECT_EQ(points[8].arc_class, "transition");

    auto summaries = summarise(points);
    ASSERT_EQ(summaries.size(), 2u);
    const auto& delay = summaries[0];
    EXPECT_EQ(delay.arc_class, "combinational delay");
    EXPECT_EQ(delay.count, 8u);
    ASSERT_EQ(delay.parts.size(), 3u);
    // 6 to 9 ps on cell_rise, 7 to 10 ps on cell_fall
    EXPECT_NEAR(delay.parts.at(Part::resistance).median, 8 * ps, 1e-18);
    EXPECT_NEAR(delay.parts.at(Part::capacitance).median, 12 * ps, 1e-18);
    EXPECT_NEAR(delay.parts.at(Part::junction).median, 4.25 * ps, 1e-18);
    // over 30 to 42 ps and 130 to 142 ps: 10 of 142 and 6 of 30 in the middle
    EXPECT_NEAR(delay.parts.at(Part::resistance).median_pct, (100.0 * 10 / 142 + 100.0 * 6 / 30) / 2, 1e-9);
    // over 20 to 29 ps and 119 to 128 ps
    EXPECT_NEAR(delay.parts.at(Part::capacitance).median_pct, (100.0 * 14 / 128 + 100.0 * 13 / 29) / 2, 1e-9);
    // over 17 to 24.5 ps and 115 to 122.5 ps
    EXPECT_NEAR(delay.parts.at(Part::junction).median_pct, (100.0 * 5.5 / 122.5 + 100.0 * 3 / 17) / 2, 1e-9);
    for (auto each : parts()) {
        const auto& top = delay.parts.at(each).largest;
        EXPECT_EQ(top.table, "cell_fall") << part_name(each);
        EXPECT_DOUBLE_EQ(top.slew, 100e-12);
        EXPECT_DOUBLE_EQ(top.load, 10e-15);
        EXPECT_EQ(delay.parts.at(each).without_share, 0u);
    }
    EXPECT_EQ(summaries[1].arc_class, "transition");
    EXPECT_EQ(summaries[1].count, 8u);
    EXPECT_NEAR(summaries[1].parts.at(Part::resistance).median, 10 * ps, 1e-18);
    EXPECT_EQ(summaries[1].parts.at(Part::resistance).largest.table, "fall_transition");
    EXPECT_EQ(largest(points, Part::resistance), 15u);
}

TEST(WiringShift, ResistancePartAlone) {
    auto points = shift_points(cell, capacitance_result, rc_result, nullptr, nullptr);
    ASSERT_EQ(points.size(), 16u);
    EXPECT_FALSE(points[0].device);
    EXPECT_FALSE(points[0].plain);
    EXPECT_FALSE(part_of(points[0], Part::junction));
    EXPECT_FALSE(part_of(points[0], Part::capacitance));
    EXPECT_NEAR(part(points[2], Part::resistance), 8 * ps, 1e-18);

    auto summaries = summarise(points);
    ASSERT_EQ(summaries[0].parts.size(), 1u);
    EXPECT_NEAR(summaries[0].parts.at(Part::resistance).median, 8 * ps, 1e-18);
    expect_error([&] { largest(points, Part::capacitance); }, "the capacitance part was not run");
}

TEST(WiringShift, DeviceWithoutPlainFails) {
    expect_error([] { shift_points(cell, capacitance_result, rc_result, &device_result, nullptr); },
                 cell + ": the device view result is given without the plain netlist result");
    expect_error([] { shift_points(cell, capacitance_result, rc_result, nullptr, &plain_result); },
                 cell + ": the plain netlist result is given without the device view result");

    ShiftInputs inputs;
    inputs.cell = cell;
    inputs.device_result = "device.json";
    expect_error([&] { wiring_shift(inputs); },
                 cell + ": the device view result is given without the plain netlist result");
    inputs.device_result.clear();
    inputs.plain_result = "plain.json";
    expect_error([&] { wiring_shift(inputs); },
                 cell + ": the plain netlist result is given without the device view result");
}

TEST(WiringShift, MissingResultFailsNamingTheFile) {
    TempFolder folder;
    ShiftInputs inputs;
    inputs.cell = "sky130_fd_sc_hd__inv_1";
    inputs.rc_view = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/characterise/inv_1.sp";
    inputs.capacitance_view = folder.file("inv_1.capacitance.sp",
                                          ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                                          "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 "
                                          "ps=1.82 w=0.65 l=0.15\n"
                                          "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 "
                                          "ps=2.52 w=1 l=0.15\nC0 A Y 1f\n.ends\n");
    inputs.capacitance_result = folder.path("absent.json");
    inputs.rc_result = folder.path("absent.rc.json");
    expect_error([&] { wiring_shift(inputs); },
                 "sky130_fd_sc_hd__inv_1: the capacitance view result: cannot read " + folder.path("absent.json"));
}

TEST(WiringShift, LargestInBothOrders) {
    std::vector<ShiftPoint> points{point(30 * ps, 40 * ps, 20 * ps, 17 * ps), point(25 * ps, 37 * ps, 21 * ps, 16 * ps)};
    EXPECT_EQ(largest(points, Part::resistance), 1u);
    EXPECT_EQ(largest(points, Part::capacitance), 0u);
    EXPECT_EQ(largest(points, Part::junction), 1u);
    std::swap(points[0], points[1]);
    EXPECT_EQ(largest(points, Part::resistance), 0u);
    EXPECT_EQ(largest(points, Part::capacitance), 1u);
    EXPECT_EQ(largest(points, Part::junction), 0u);

    // a negative part counts by its size, the first of equals wins
    std::vector<ShiftPoint> signs{point(30 * ps, 40 * ps, 20 * ps, 17 * ps), point(30 * ps, 18 * ps, 20 * ps, 17 * ps),
                                  point(20 * ps, 32 * ps, 8 * ps, 6 * ps)};
    EXPECT_EQ(largest(signs, Part::resistance), 1u);
    EXPECT_EQ(largest(signs, Part::capacitance), 2u);
    EXPECT_EQ(largest(signs, Part::junction), 0u);
    expect_error([] { largest({}, Part::resistance); }, "no resistance part to rank");
}

// a figure at or below zero under a part carries no share of it but still counts in ps
TEST(WiringShift, FigureAtOrBelowZeroHasNoShare) {
    auto capacitance = result_of(-5 * ps, 10 * ps);
    auto rc = result_of(-2 * ps, 10 * ps);
    auto device = result_of(-8 * ps, 10 * ps);
    auto plain = result_of(0.0, 10 * ps);
    auto summaries = summarise(shift_points(cell, capacitance, rc, &device, &plain));
    const auto& delay = summaries[0];
    EXPECT_EQ(delay.parts.at(Part::resistance).without_share, 1u);
    EXPECT_EQ(delay.parts.at(Part::capacitance).without_share, 1u);
    EXPECT_EQ(delay.parts.at(Part::junction).without_share, 1u);
    EXPECT_NEAR(delay.parts.at(Part::resistance).median, 3 * ps, 1e-18);
    EXPECT_NEAR(delay.parts.at(Part::capacitance).median, 3 * ps, 1e-18);
    EXPECT_NEAR(delay.parts.at(Part::junction).median, -8 * ps, 1e-18);
    EXPECT_EQ(summaries[1].parts.at(Part::junction).without_share, 0u);
}

TEST(WiringShift, GarbledResultsFailNamingTheCell) {
    const auto& good = capacitance_result;
    auto no_table = good;
    no_table["arcs"][0]["tables"].erase("fall_transition");
    expect_error([&] { shift_points(cell, good, good, &good, &no_table); }, cell + ": the plain netlist result: ");
    expect_error([&] { shift_points(cell, no_table, good, nullptr, nullptr); },
                 cell + ": the capacitance view result: ");
    auto other_grid = good;
    other_grid["arcs"][0]["tables"]["cell_fall"]["index_2"] = {1e-15, 20e-15};
    expect_error([&] { shift_points(cell, good, other_grid, nullptr, nullptr); },
                 cell + ": cell_fall of A to Y lies on another grid in the RC view result");
    expect_error([&] { shift_points(cell, good, good, &other_grid, &good); },
                 cell + ": cell_fall of A to Y lies on another grid in the device view result");
    auto short_row = good;
    short_row["arcs"][0]["tables"]["cell_rise"]["values"][1] = {30e-12};
    expect_error([&] { shift_points(cell, good, short_row, nullptr, nullptr); },
                 cell + ": the RC view result: cell_rise of A to Y has a row of 1 values for 2 loads");
    auto other_arc = good;
    other_arc["arcs"][0]["related_pin"] = "B";
    expect_error([&] { shift_points(cell, good, good, &good, &other_arc); },
                 cell + ": the plain netlist result holds B to Y, which the capacitance view result lacks");
    auto both_arcs = good;
    both_arcs["arcs"].push_back(other_arc["arcs"][0]);
    expect_error([&] { shift_points(cell, both_arcs, good, nullptr, nullptr); },
                 cell + ": B to Y is missing from the RC view result");
    expect_error([&] { shift_points(cell, good, both_arcs, nullptr, nullptr); },
                 cell + ": the RC view result holds B to Y, which the capacitance view result lacks");
    expect_error([&] { shift_points(cell, good, good, &both_arcs, &good); },
                 cell + ": the device view result holds B to Y, which the capacitance view result lacks");
    auto other_cell = good;
    other_cell["cell"] = "sky130_fd_sc_hd__inv_1";
    expect_error([&] { shift_points(cell, good, other_cell, nullptr, nullptr); },
                 cell + ": the RC view result: it is of sky130_fd_sc_hd__inv_1");
    auto not_a_number = good;
    not_a_number["arcs"][0]["tables"]["cell_rise"]["values"][0][0] = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { shift_points(cell, good, not_a_number, nullptr, nullptr); }, "not a finite number");
    auto no_arcs = good;
    no_arcs["arcs"] = json::array();
    expect_error([&] { shift_points(cell, good, no_arcs, nullptr, nullptr); }, cell + ": the RC view result has no arcs");
}

// 9 of 12 ps put back by one net's resistors is three quarters of the resistance part
TEST(WiringShift, NetShareByHand) {
    auto top = point(17 * ps, 29 * ps, 15 * ps, 13 * ps);
    auto share = net_share("Y", 26.5 * ps, 17.5 * ps, top);
    EXPECT_EQ(share.net, "Y");
    EXPECT_NEAR(share.restored, 26.5 * ps, 1e-18);
    EXPECT_NEAR(share.share, 9 * ps, 1e-18);
    EXPECT_NEAR(share.fraction, 0.75, 1e-12);
    expect_error([&] { net_share("Y", 20 * ps, 17 * ps, point(17 * ps, 17 * ps, 15 * ps, 13 * ps)); },
                 "no resistance part");
}

TEST(WiringShift, GroupSumsInBothOrders) {
    EXPECT_EQ(net_group("VPWR"), "supply");
    EXPECT_EQ(net_group("VGND"), "supply");
    EXPECT_EQ(net_group("VPB"), "body");
    EXPECT_EQ(net_group("VNB"), "body");
    EXPECT_EQ(net_group("Y"), "signal");
    EXPECT_EQ(net_group("a_27_47#"), "signal");
    EXPECT_EQ(net_group("VPWRX"), "signal");

    std::vector<NetShare> shares{{"VPWR", 0, 5 * ps, 0}, {"Y", 0, 3 * ps, 0},     {"VGND", 0, 2 * ps, 0},
                                 {"A", 0, -1 * ps, 0},   {"VPB", 0, 0.5 * ps, 0}, {"a_27_47#", 0, 0.25 * ps, 0}};
    for (int order = 0; order < 2; ++order) {
        auto sums = group_sums(shares);
        ASSERT_EQ(sums.size(), 3u);
        EXPECT_NEAR(sums.at("supply"), 7 * ps, 1e-18);
        EXPECT_NEAR(sums.at("signal"), 2.25 * ps, 1e-18);
        EXPECT_NEAR(sums.at("body"), 0.5 * ps, 1e-18);
        std::reverse(shares.begin(), shares.end());
    }
    auto none = group_sums({});
    EXPECT_EQ(none.at("supply"), 0.0);
    EXPECT_EQ(none.at("signal"), 0.0);
}

TEST(WiringShift, NetsWithResistorsPortsFirst) {
    std::istringstream text(".subckt pair A Y VSS\n"
                            "X0 Y.t0 n_1.t0 VSS VSS nfet w=1 l=0.15\n"
                            "R0 n_1.t0 n_1.n0 5\n"
                            "R1 Y Y.t0 10\n"
                            "R2 b_2.t0 b_2 7\n"
                            "C0 A VSS 1f\n"
                            "R3 VSS.t0 VSS 1\n"
                            ".ends\n");
    auto view = netlist::read_spice(text, "case.spice").subcircuits.at(0);
    EXPECT_EQ(nets_with_resistors(view), (std::vector<std::string>{"Y", "VSS", "b_2", "n_1"}));
}

namespace {

// the four-view result of the known tables; at the largest resistance part, 12 ps on fall_transition,
// VPWR carries half of it and Y a quarter
json four_view_result() {
    auto points = four_views();
    auto top = points.at(largest(points, Part::resistance));
    PerNet per_net;
    per_net.reference = 342.5 * ps;
    for (auto [net, restored] : {std::pair{"A", 342.75}, {"VGND", 342.5}, {"VPWR", 348.5}, {"Y", 345.5}}) {
        per_net.shares.push_back(net_share(net, restored * ps, per_net.reference, top));
        per_net.views[net] = std::string("build/shift/") + net + ".sp";
    }
    return shift_result(cell, {{"capacitance", "c.json"}, {"rc", "rc.json"}}, points, per_net);
}

}

TEST(WiringShiftResult, PartsLargestAndSplit) {
    auto result = four_view_result();
    EXPECT_EQ(result.at("parts"), (json{"junction", "capacitance", "resistance"}));
    const auto& top = result.at("largest");
    EXPECT_EQ(top.at("table"), "fall_transition");
    EXPECT_NEAR(top.at("resistance_ps").get<double>(), 12, 1e-9);
    EXPECT_NEAR(top.at("capacitance_view_ps").get<double>(), 342, 1e-9);
    EXPECT_NEAR(top.at("rc_view_ps").get<double>(), 354, 1e-9);
    EXPECT_NEAR(top.at("device_view_ps").get<double>(), 326, 1e-9);
    EXPECT_NEAR(top.at("plain_ps").get<double>(), 318.5, 1e-9);
    EXPECT_NEAR(top.at("capacitance_ps").get<double>(), 16, 1e-9);
    EXPECT_NEAR(top.at("junction_ps").get<double>(), 7.5, 1e-9);
    EXPECT_NEAR(top.at("resistance_pct").get<double>(), 100.0 * 12 / 342, 1e-9);
    EXPECT_NEAR(top.at("capacitance_pct").get<double>(), 100.0 * 16 / 326, 1e-9);
    EXPECT_NEAR(top.at("junction_pct").get<double>(), 100.0 * 7.5 / 318.5, 1e-9);
    const auto& split = result.at("per_net");
    EXPECT_NEAR(split.at("reference_ps").get<double>(), 342.5, 1e-9);
    EXPECT_NEAR(split.at("sums").at("supply_ps").get<double>(), 6, 1e-9);
    EXPECT_NEAR(split.at("sums").at("signal_ps").get<double>(), 3.25, 1e-9);
    EXPECT_NEAR(split.at("sums").at("body_ps").get<double>(), 0, 1e-9);
    EXPECT_EQ(split.at("nets").at(2).at("net"), "VPWR");
    EXPECT_EQ(split.at("nets").at(2).at("group"), "supply");
    EXPECT_EQ(split.at("nets").at(2).at("view"), "build/shift/VPWR.sp");
    EXPECT_NEAR(split.at("nets").at(2).at("fraction").get<double>(), 0.5, 1e-9);
    const auto& delay = result.at("classes").at(0);
    EXPECT_EQ(delay.at("points"), 8);
    EXPECT_NEAR(delay.at("parts").at("capacitance").at("median_ps").get<double>(), 12, 1e-9);
    EXPECT_EQ(delay.at("parts").at("resistance").at("largest").at("table"), "cell_fall");

    auto alone = shift_result(cell, json::object(), shift_points(cell, capacitance_result, rc_result, nullptr, nullptr),
                              std::nullopt);
    EXPECT_EQ(alone.at("parts"), (json{"resistance"}));
    EXPECT_TRUE(alone.at("per_net").is_null());
    EXPECT_FALSE(alone.at("largest").contains("junction_ps"));
    EXPECT_FALSE(alone.at("largest").contains("device_view_ps"));
    EXPECT_FALSE(alone.at("classes").at(0).at("parts").contains("junction"));
}

TEST(WiringShiftReport, ThreePartsSplitAndHistograms) {
    auto text = report::wiring_shift_report({four_view_result()}, "a test run", "full");
    EXPECT_NE(text.find("from a test run"), std::string::npos);
    EXPECT_NE(text.find("## nokit_1"), std::string::npos) << text;
    EXPECT_NE(text.find("| combinational delay | junction | 8 | +4.25 ps (+11.1%) | +5.50 ps | "
                        "cell_fall of A to Y at 0.1000 ns and 10.000 fF |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| combinational delay | capacitance | 8 | +12.00 ps (+27.9%) | +14.00 ps | "
                        "cell_fall of A to Y at 0.1000 ns and 10.000 fF |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| combinational delay | resistance | 8 | +8.00 ps (+13.5%) | +10.00 ps | "
                        "cell_fall of A to Y at 0.1000 ns and 10.000 fF |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| transition | resistance | 8 | +10.00 ps (+3.5%) | +12.00 ps | "
                        "fall_transition of A to Y at 0.1000 ns and 10.000 fF |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("The largest resistance part, +12.00 ps on a capacitance-view figure of 342.00 ps, lies in "
                        "fall_transition of A to Y at 0.1000 ns and 10.000 fF. There the junction part is +7.50 ps "
                        "and the capacitance part +16.00 ps."),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("which gives 342.50 ps there"), std::string::npos) << text;
    EXPECT_NE(text.find("| VPWR | supply | 348.50 | +6.00 | +50.0% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| A | signal | 342.75 | +0.25 | +2.1% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| supply (VPWR, VGND) | +6.00 | +50.0% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| signal | +3.25 | +27.1% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| body (VPB, VNB) | +0.00 | +0.0% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| all nets | +9.25 | +77.1% |"), std::string::npos) << text;
    EXPECT_NE(text.find("| whole resistance part | +12.00 | +100.0% |"), std::string::npos) << text;
    EXPECT_EQ(text.find("not run"), std::string::npos) << text;
    EXPECT_EQ(text.find("carry no share"), std::string::npos) << text;
    EXPECT_NE(text.find("### transition, junction part"), std::string::npos) << text;
    EXPECT_NE(text.find("### combinational delay, resistance part\n\n8 points, median 13.5%\n"), std::string::npos)
        << text;
    EXPECT_NE(text.find("### combinational delay, capacitance part\n\n8 points, median 27.9%\n"), std::string::npos)
        << text;
    EXPECT_NE(text.find("### combinational delay, junction part\n\n8 points, median 11.1%\n"), std::string::npos)
        << text;
}

// a delay at or below zero under each part
TEST(WiringShiftReport, PointsWithoutShare) {
    auto capacitance = result_of(-5 * ps, 10 * ps);
    auto rc = result_of(-2 * ps, 10 * ps, 101 * ps);
    auto device = result_of(-8 * ps, 10 * ps);
    auto plain = result_of(0.0, 10 * ps);
    auto result = shift_result(cell, json::object(), shift_points(cell, capacitance, rc, &device, &plain), std::nullopt);
    auto text = report::wiring_shift_report({result}, "run", "ci");
    EXPECT_NE(text.find("1 combinational delay points have a plain-netlist figure at or below zero and carry no share "
                        "of the junction part."),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("1 combinational delay points have a device-view figure at or below zero"), std::string::npos)
        << text;
    EXPECT_NE(text.find("1 combinational delay points have a capacitance-view figure at or below zero"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("### combinational delay, resistance part\n\n7 points"), std::string::npos) << text;
}

TEST(WiringShiftReport, ResistancePartAloneInCi) {
    auto alone = shift_result("sky130_fd_sc_hd__nokit_2", json::object(),
                              shift_points(cell, capacitance_result, rc_result, nullptr, nullptr), std::nullopt);
    auto text = report::wiring_shift_report({four_view_result(), alone}, "run", "ci");
    EXPECT_NE(text.find("CI runs the device view, the plain netlist and the split by net for nokit_1 only, so the "
                        "junction and capacitance parts of nokit_2 were not run in CI. They come from `make "
                        "cells=full`"),
              std::string::npos)
        << text;
    auto second = text.find("## nokit_2");
    ASSERT_NE(second, std::string::npos) << text;
    EXPECT_NE(text.find("| combinational delay | junction | 8 | not run in CI | | |", second), std::string::npos)
        << text;
    EXPECT_NE(text.find("| combinational delay | capacitance | 8 | not run in CI | | |", second), std::string::npos)
        << text;
    EXPECT_NE(text.find("| combinational delay | resistance | 8 | +8.00 ps (+13.5%) | +10.00 ps | ", second),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("The junction and capacitance parts there were not run in CI.", second), std::string::npos)
        << text;
    EXPECT_NE(text.find("The split by net was not run in CI for nokit_2.", second), std::string::npos) << text;
    EXPECT_NE(text.find("### combinational delay, junction part\n\n8 points"), std::string::npos) << text;
    EXPECT_NE(text.find("### combinational delay, resistance part\n\n16 points, median 13.5%\n"), std::string::npos)
        << text;

    expect_error([&] { report::wiring_shift_report({alone}, "run", "full"); },
                 "sky130_fd_sc_hd__nokit_2 lacks the junction and capacitance parts in a full run");
    auto no_split = four_view_result();
    no_split["per_net"] = nullptr;
    expect_error([&] { report::wiring_shift_report({no_split}, "run", "full"); },
                 cell + " has no split by net in a full run");
}

TEST(WiringShiftReport, GarbledResultsFail) {
    auto result = four_view_result();
    auto no_nets = result;
    no_nets["per_net"]["nets"] = json::array();
    expect_error([&] { report::wiring_shift_report({no_nets}, "run", "ci"); },
                 "splits the resistance part over no net");
    auto no_classes = result;
    no_classes.erase("classes");
    expect_error([&] { report::wiring_shift_report({no_classes}, "run", "ci"); }, cell + " has no classes");
    auto text_share = result;
    text_share["per_net"]["nets"][0]["share_ps"] = "0.25";
    expect_error([&] { report::wiring_shift_report({text_share}, "run", "ci"); }, "share_ps that is not a number");
    auto no_resistance = result;
    no_resistance["parts"] = json{"junction", "capacitance"};
    expect_error([&] { report::wiring_shift_report({no_resistance}, "run", "ci"); }, cell + " has no resistance part");
    expect_error([] { report::wiring_shift_report({}, "run", "ci"); }, "no results");
    expect_error([&] { report::wiring_shift_report({result}, "run", "nokit"); }, "cell set nokit is neither");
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
    auto capacitance = buffer_of(50 * ps), rc = buffer_of(60 * ps), device = buffer_of(40 * ps),
         plain = buffer_of(38 * ps);
    auto points = shift_points(cell, capacitance, rc, &device, &plain);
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
    EXPECT_NEAR(summaries[2].parts.at(Part::resistance).median, 10 * ps, 1e-18);
    EXPECT_NEAR(summaries[2].parts.at(Part::capacitance).median, 10 * ps, 1e-18);
    EXPECT_NEAR(summaries[2].parts.at(Part::junction).median, 2 * ps, 1e-18);

    // a disable arc the RC view lacks is named with its type
    auto lacking = buffer_of(60 * ps);
    lacking["arcs"].erase(1);
    expect_error([&] { shift_points(cell, capacitance, lacking, nullptr, nullptr); },
                 "TE_B to Z three_state_disable is missing from the RC view result");
}
