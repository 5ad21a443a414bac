#include "expect_error.hpp"
#include "reduce/cases.hpp"
#include "reduce/reduction.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <cmath>
#include <map>
#include <string>
#include <utility>
#include <vector>

using namespace threadpi;

namespace {

const std::string heading = "# drawn for a test\n";

}

TEST(ReduceCases, ReadsNetDriverSlewAndLoad) {
    auto cases = reduce::parse_cases(heading + "net_long cell_a 0.1234 5.6  # a comment\n\nnet_short cell_b 1.5 0.5\n",
                                     "cases.txt");
    ASSERT_EQ(cases.size(), 2u);
    EXPECT_EQ(cases[0].net, "net_long");
    EXPECT_EQ(cases[0].driver, "cell_a");
    EXPECT_DOUBLE_EQ(cases[0].slew, 0.1234e-9);
    EXPECT_DOUBLE_EQ(cases[0].load, 5.6e-15);
    EXPECT_EQ(cases[1].net, "net_short");
    EXPECT_DOUBLE_EQ(cases[1].slew, 1.5e-9);
    EXPECT_DOUBLE_EQ(cases[1].load, 0.5e-15);
}

TEST(ReduceCases, GarbledListsFail) {
    expect_error([] { reduce::parse_cases(heading + "net_long cell_a 0.1\n", "cases.txt"); }, "cases.txt:2");
    expect_error([] { reduce::parse_cases("net_long cell_a 0.1 5 extra\n", "cases.txt"); }, "cases.txt:1");
    expect_error([] { reduce::parse_cases("net_long cell_a 0.1ns 5\n", "cases.txt"); }, "0.1ns");
    expect_error([] { reduce::parse_cases("net_long cell_a -0.1 5\n", "cases.txt"); }, "positive");
    expect_error([] { reduce::parse_cases("net_long cell_a 0.1 0\n", "cases.txt"); }, "positive");
    expect_error([] { reduce::parse_cases(heading, "cases.txt"); }, "no cases");
    expect_error([] { reduce::read_cases("/nonexistent/cases.txt"); }, "/nonexistent/cases.txt");
}

TEST(ReduceCases, WrittenListReadsBack) {
    std::vector<reduce::Case> cases{{"net_long", "cell_a", 0.01234e-9, 35.75e-15}, {"net_short", "cell_b", 1.451e-9, 0.5842e-15}};
    auto again = reduce::parse_cases(reduce::cases_text(cases, {"a heading"}), "written");
    ASSERT_EQ(again.size(), 2u);
    for (std::size_t i = 0; i < 2; ++i) {
        EXPECT_EQ(again[i].net, cases[i].net);
        EXPECT_EQ(again[i].driver, cases[i].driver);
        EXPECT_NEAR(again[i].slew / cases[i].slew, 1, 1e-12);
        EXPECT_NEAR(again[i].load / cases[i].load, 1, 1e-12);
    }
}

TEST(ReduceCases, RefinedGridSplitsEachIntervalInEighths) {
    auto grid = reduce::refined_grid({1, 9, 25});
    ASSERT_EQ(grid.size(), 17u);
    EXPECT_DOUBLE_EQ(grid[0], 1);
    EXPECT_DOUBLE_EQ(grid[1], 2);
    EXPECT_DOUBLE_EQ(grid[8], 9);
    EXPECT_DOUBLE_EQ(grid[9], 11);
    EXPECT_DOUBLE_EQ(grid[16], 25);
}

TEST(ReduceCases, NearGridJustInsideAndJustPast) {
    std::vector<double> grid{1.0, 10.0};
    EXPECT_TRUE(reduce::near_grid(1.0199, grid, 0.02));
    EXPECT_FALSE(reduce::near_grid(1.0201, grid, 0.02));
    EXPECT_TRUE(reduce::near_grid(9.801, grid, 0.02));
    EXPECT_FALSE(reduce::near_grid(9.799, grid, 0.02));
    EXPECT_FALSE(reduce::near_grid(5, grid, 0.02));
}

TEST(ReduceCases, DrawIsFixedBySeedAndOffEveryGrid) {
    std::map<std::string, reduce::DriverGrid> drivers;
    drivers["cell_a"] = {reduce::refined_grid({0.01e-9, 0.1e-9, 1.5e-9}), reduce::refined_grid({0.5e-15, 5e-15, 50e-15})};
    drivers["cell_b"] = {reduce::refined_grid({0.02e-9, 1.5e-9}), reduce::refined_grid({1e-15, 50e-15})};
    reduce::Draw draw{1481, 8, 0.01e-9, 1.5e-9, 0.5e-15, 50e-15, 0.02};

    auto first = reduce::draw_cases({"net_a", "net_b"}, drivers, draw);
    auto second = reduce::draw_cases({"net_a", "net_b"}, drivers, draw);
    ASSERT_EQ(first.size(), 32u);
    for (std::size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].slew, second[i].slew);
        EXPECT_EQ(first[i].load, second[i].load);
    }
    std::map<std::pair<std::string, std::string>, int> counts;
    for (const auto& point : first) {
        ++counts[{point.net, point.driver}];
        const auto& grid = drivers.at(point.driver);
        EXPECT_FALSE(reduce::near_grid(point.slew, grid.slews, 0.02)) << point.slew;
        EXPECT_FALSE(reduce::near_grid(point.load, grid.loads, 0.02)) << point.load;
        EXPECT_GE(point.slew, 0.01e-9);
        EXPECT_LE(point.slew, 1.5e-9);
        EXPECT_GE(point.load, 0.5e-15);
        EXPECT_LE(point.load, 50e-15);
    }
    for (const auto& [key, count] : counts)
        EXPECT_EQ(count, 8) << key.first << " " << key.second;

    draw.seed = 1482;
    auto other = reduce::draw_cases({"net_a", "net_b"}, drivers, draw);
    EXPECT_NE(other.front().slew, first.front().slew);
}

TEST(ReduceCases, DrawThatCannotLeaveTheGridFails) {
    std::map<std::string, reduce::DriverGrid> drivers;
    drivers["cell_a"] = {{1e-9}, {1e-15}};
    reduce::Draw draw{1, 1, 0.999e-9, 1.001e-9, 0.5e-15, 50e-15, 0.02};
    expect_error([&] { reduce::draw_cases({"net_a"}, drivers, draw); }, "off the grids");
    draw.slew_high = draw.slew_low;
    expect_error([&] { reduce::draw_cases({"net_a"}, drivers, draw); }, "rising positive ranges");
}

TEST(ReduceListing, MissMustBeListedAndListedNetMustMiss) {
    std::vector<liberty::OpenItem> listed{{"flow:reduce:net_long", "misses far-end delay"}};
    std::vector<liberty::OpenItem> other{{"flow:reduce:net_short", "misses"}};
    std::vector<std::string> misses{"far-end delay +7.00% (a point), past 5% or 2 ps"};

    reduce::judge_listing("net_long", misses, listed);
    reduce::judge_listing("net_long", {}, other);
    expect_error([&] { reduce::judge_listing("net_long", misses, other); }, "net_long misses: far-end delay +7.00%");
    expect_error([&] { reduce::judge_listing("net_long", {}, listed); }, "must drop its row flow:reduce:net_long");
}

TEST(ReduceBounds, JustInsideAndJustPast) {
    EXPECT_TRUE(reduce::sum_within(127.2864e-15, 127.786e-15));
    EXPECT_FALSE(reduce::sum_within(127.2855e-15, 127.786e-15));
    EXPECT_TRUE(reduce::sum_within(128.2855e-15, 127.786e-15));
    EXPECT_FALSE(reduce::sum_within(128.2865e-15, 127.786e-15));

    EXPECT_TRUE(reduce::moment_within(-5.0e-24, -5.0499e-24));
    EXPECT_FALSE(reduce::moment_within(-5.0e-24, -5.0501e-24));
    EXPECT_TRUE(reduce::moment_within(4.0e-34, 3.9601e-34));
    EXPECT_FALSE(reduce::moment_within(4.0e-34, 3.9599e-34));

    EXPECT_DOUBLE_EQ(reduce::pole_allowance(400e-12), 2e-12);
    EXPECT_DOUBLE_EQ(reduce::pole_allowance(-400e-12), 2e-12);
    EXPECT_DOUBLE_EQ(reduce::pole_allowance(10e-12), 0.1e-12);
    EXPECT_DOUBLE_EQ(reduce::pole_allowance(20.2e-12), 0.101e-12);
}

namespace {

const std::string inverter = "sky130_fd_sc_hd__inv_1";

reduce::Compared compared(const std::string& kind, const std::string& pin, double reduced_ps, double full_ps) {
    return {"net_long", inverter, "rise", pin, kind, 0.05e-9, 3e-15, reduced_ps * 1e-12, full_ps * 1e-12};
}

// every class just within 5% of 100 ps or 2 ps of 10 ps, on either side
std::vector<reduce::Compared> just_within() {
    return {compared("near_delay", "A", 104.999, 100), compared("near_slew", "A", 95.001, 100),
            compared("far_delay", "Y", 11.999, 10), compared("far_slew", "Y", 8.001, 10)};
}

reduce::PoleCrossing pole(const std::string& pin, const std::string& level, double computed_ps, double simulated_ps) {
    const double start = 100e-12;
    return {pin, level, start + computed_ps * 1e-12, start + simulated_ps * 1e-12};
}

reduce::Moments wire_moments() {
    reduce::Moments wire;
    wire.y1 = 10e-15;
    wire.y2 = -5e-24;
    wire.y3 = 4e-34;
    return wire;
}

reduce::SeriesFit fit_of(double y1, double y2, double y3) {
    reduce::SeriesFit fit;
    fit.y1 = y1;
    fit.y2 = y2;
    fit.y3 = y3;
    fit.terms = 6;
    return fit;
}

// two tables whose indices share no value, in ns and pF
liberty::KitCell kit_cell() {
    liberty::KitCell kit;
    kit.name = inverter;
    kit.timing.push_back({"Y", "A", "combinational", "negative_unate", "", {0.01, 0.17}, {0.0005, 0.0165}});
    kit.timing.push_back({"Y", "A", "combinational", "negative_unate", "", {0.5, 1.3}, {0.002, 0.034}});
    return kit;
}

liberty::Header kit_header() {
    liberty::Header header;
    header.time_scale = 1e-9;
    header.capacitance_scale = 1e-12;
    return header;
}

// seven cases off every refined value of kit_cell, slews in ns and loads in fF
std::vector<reduce::Case> off_grid_cases() {
    std::vector<reduce::Case> cases;
    for (auto [slew, load] : std::vector<std::pair<double, double>>{
             {0.04, 1.5}, {0.08, 3.5}, {0.12, 5.3}, {0.16, 7.5}, {0.3, 20}, {0.55, 24}, {0.95, 28}})
        cases.push_back({"net_long", inverter, slew * 1e-9, load * 1e-15});
    return cases;
}

}

TEST(ReduceChecks, MomentRowsJustWithinAndJustPast) {
    auto wire = wire_moments();
    auto held = reduce::check_moments(wire, fit_of(10.099e-15, -5.0495e-24, 3.9604e-34));
    EXPECT_TRUE(held.within);
    EXPECT_TRUE(held.misses.empty());
    ASSERT_EQ(held.rows.size(), 3u);
    EXPECT_EQ(held.rows[1]["moment"], "y2");
    EXPECT_TRUE(held.rows[1]["within"].get<bool>());

    auto y1 = reduce::check_moments(wire, fit_of(10.101e-15, -5.0495e-24, 3.9604e-34));
    EXPECT_FALSE(y1.within);
    EXPECT_FALSE(y1.rows[0]["within"].get<bool>());
    EXPECT_EQ(y1.misses, (std::vector<std::string>{
                             "y1 from the graph 1e-14 against 1.0101e-14 from the ac sweep, +1.01%, past 1%"}));

    auto y2 = reduce::check_moments(wire, fit_of(10.099e-15, -4.9495e-24, 3.9604e-34));
    EXPECT_EQ(y2.misses, (std::vector<std::string>{
                             "y2 from the graph -5e-24 against -4.9495e-24 from the ac sweep, -1.01%, past 1%"}));

    auto y3 = reduce::check_moments(wire, fit_of(10.099e-15, -5.0495e-24, 4.0404e-34));
    EXPECT_EQ(y3.misses, (std::vector<std::string>{
                             "y3 from the graph 4e-34 against 4.0404e-34 from the ac sweep, +1.01%, past 1%"}));

    expect_error([&] { reduce::check_moments(wire, fit_of(std::nan(""), -5.0495e-24, 3.9604e-34)); }, "not finite");
}

TEST(ReduceChecks, PoleRowsJustWithinAndJustPast) {
    // 0.5% of 400 ps, and the 0.1 ps floor at 10 ps
    auto held = reduce::check_poles({pole("A", "mid", 401.999, 400), pole("A", "high", 398.001, 400),
                                     pole("B", "low", 10.0999, 10), pole("B", "mid", 9.9001, 10)},
                                    100e-12);
    EXPECT_TRUE(held.within);
    EXPECT_TRUE(held.misses.empty());
    ASSERT_EQ(held.rows.size(), 4u);
    EXPECT_NEAR(held.rows[0]["computed_ps"].get<double>(), 401.999, 1e-6);
    EXPECT_NEAR(held.rows[0]["ngspice_ps"].get<double>(), 400, 1e-6);
    EXPECT_NEAR(held.rows[0]["allowed_ps"].get<double>(), 2, 1e-9);
    EXPECT_NEAR(held.rows[2]["allowed_ps"].get<double>(), 0.1, 1e-9);

    auto cases = std::vector<std::pair<reduce::PoleCrossing, std::string>>{
        {pole("A", "mid", 402.001, 400), "pole response at A mid threshold 402.001 ps here against 400.000 ps in ngspice"},
        {pole("A", "high", 397.999, 400), "pole response at A high threshold 397.999 ps here against 400.000 ps in ngspice"},
        {pole("B", "low", 10.1001, 10), "pole response at B low threshold 10.100 ps here against 10.000 ps in ngspice"},
        {pole("B", "mid", 9.8999, 10), "pole response at B mid threshold 9.900 ps here against 10.000 ps in ngspice"}};
    for (const auto& [crossing, text] : cases) {
        auto past = reduce::check_poles({pole("A", "low", 200, 200), crossing}, 100e-12);
        EXPECT_FALSE(past.within) << text;
        EXPECT_TRUE(past.rows[0]["within"].get<bool>()) << text;
        EXPECT_FALSE(past.rows[1]["within"].get<bool>()) << text;
        EXPECT_EQ(past.misses, std::vector<std::string>{text});
    }

    // ngspice gave no number
    auto garbled = reduce::check_poles({pole("A", "mid", 400, std::nan(""))}, 100e-12);
    EXPECT_FALSE(garbled.within);
    EXPECT_EQ(garbled.misses.size(), 1u);
}

TEST(ReduceChecks, ProofWorstJustWithinAndJustPast) {
    auto held = reduce::check_proof("net_long", just_within(), reduce::Bound{});
    EXPECT_TRUE(held.within);
    EXPECT_TRUE(held.misses.empty());
    ASSERT_EQ(held.rows.size(), 4u);
    for (std::size_t k = 0; k < 4; ++k) {
        EXPECT_EQ(held.rows[k]["kind"], reduce::figure_classes()[k]);
        EXPECT_TRUE(held.rows[k]["within"].get<bool>());
    }

    auto past = just_within();
    past[0].reduced = 105.001e-12;
    auto near_delay = reduce::check_proof("net_long", past, reduce::Bound{});
    EXPECT_FALSE(near_delay.within);
    EXPECT_FALSE(near_delay.rows[0]["within"].get<bool>());
    EXPECT_EQ(near_delay.misses,
              (std::vector<std::string>{"near-end delay +5.00% (" + inverter +
                                        " rise, slew 0.05 ns, load 3 fF, pin A: 105.00 ps against 100.00 ps), past 5% "
                                        "or 2 ps"}));

    past = just_within();
    past[1].reduced = 94.999e-12;
    EXPECT_EQ(reduce::check_proof("net_long", past, reduce::Bound{}).misses,
              (std::vector<std::string>{"near-end slew -5.00% (" + inverter +
                                        " rise, slew 0.05 ns, load 3 fF, pin A: 95.00 ps against 100.00 ps), past 5% "
                                        "or 2 ps"}));

    past = just_within();
    past[2].reduced = 12.001e-12;
    EXPECT_EQ(reduce::check_proof("net_long", past, reduce::Bound{}).misses,
              (std::vector<std::string>{"far-end delay +20.01% (" + inverter +
                                        " rise, slew 0.05 ns, load 3 fF, pin Y: 12.00 ps against 10.00 ps), past 5% "
                                        "or 2 ps"}));

    past = just_within();
    past[3].reduced = 7.999e-12;
    EXPECT_EQ(reduce::check_proof("net_long", past, reduce::Bound{}).misses,
              (std::vector<std::string>{"far-end slew -20.01% (" + inverter +
                                        " rise, slew 0.05 ns, load 3 fF, pin Y: 8.00 ps against 10.00 ps), past 5% "
                                        "or 2 ps"}));
}

TEST(ReduceChecks, ProofWorstInBothOrders) {
    // 4 ps of 5 ps allowed at pin A against 1.8 ps of the 2 ps floor at pin B
    for (bool swapped : {false, true}) {
        auto figures = just_within();
        auto a = compared("far_delay", "A", 104, 100), b = compared("far_delay", "B", 11.8, 10);
        figures.push_back(swapped ? b : a);
        figures.push_back(swapped ? a : b);
        figures[2].reduced = 10.5e-12;
        auto check = reduce::check_proof("net_long", figures, reduce::Bound{});
        EXPECT_EQ(check.rows[2]["pin"], "B") << swapped;
        EXPECT_NEAR(check.rows[2]["reduced_ps"].get<double>(), 11.8, 1e-9) << swapped;
        EXPECT_NEAR(check.rows[2]["ratio"].get<double>(), 0.9, 1e-9) << swapped;
    }

    for (bool swapped : {false, true}) {
        auto figures = just_within();
        figures[0].reduced = 101e-12;
        auto worse = compared("near_delay", "B", 97, 100);
        figures.insert(swapped ? figures.begin() : figures.begin() + 1, worse);
        auto check = reduce::check_proof("net_long", figures, reduce::Bound{});
        EXPECT_EQ(check.rows[0]["pin"], "B") << swapped;
        EXPECT_NEAR(check.rows[0]["error_pct"].get<double>(), -3, 1e-9) << swapped;
    }
}

TEST(ReduceChecks, ProofFailsOnAMissingClassOrFigure) {
    auto figures = just_within();
    figures.pop_back();
    expect_error([&] { reduce::check_proof("net_long", figures, reduce::Bound{}); },
                 "net_long: the proof has no far-end slew figure");

    figures = just_within();
    figures[1].full = std::nan("");
    expect_error([&] { reduce::check_proof("net_long", figures, reduce::Bound{}); }, "net_long A near_slew rise");
}

TEST(ReduceChecks, DriverGridHoldsBothTablesRefinedAndScaled) {
    auto grid = reduce::driver_grid(kit_cell(), kit_header());
    std::vector<double> slews, loads;
    for (int k = 0; k <= 8; ++k) {
        slews.push_back((0.01 + 0.02 * k) * 1e-9);
        loads.push_back((0.0005 + 0.002 * k) * 1e-12);
    }
    for (int k = 0; k <= 8; ++k) {
        slews.push_back((0.5 + 0.1 * k) * 1e-9);
        loads.push_back((0.002 + 0.004 * k) * 1e-12);
    }
    ASSERT_EQ(grid.slews.size(), slews.size());
    ASSERT_EQ(grid.loads.size(), loads.size());
    for (std::size_t k = 0; k < slews.size(); ++k) {
        EXPECT_NEAR(grid.slews[k], slews[k], 1e-12 * slews[k]) << k;
        EXPECT_NEAR(grid.loads[k], loads[k], 1e-12 * loads[k]) << k;
    }

    EXPECT_TRUE(reduce::driver_grid(liberty::KitCell{}, kit_header()).slews.empty());
}

TEST(ReduceChecks, CaseJustWithinAGridValueFails) {
    auto grid = reduce::driver_grid(kit_cell(), kit_header());
    auto cases = off_grid_cases();
    cases.push_back({"net_long", inverter, 0.3e-9, 12e-15});
    reduce::require_cases("cases.txt", "net_long", inverter, cases, grid);

    // 0.07 ns, an eighth of the first table, and 10 fF, of the second
    cases.back() = {"net_long", inverter, 0.071407e-9, 12e-15};
    reduce::require_cases("cases.txt", "net_long", inverter, cases, grid);
    cases.back() = {"net_long", inverter, 0.071393e-9, 12e-15};
    expect_error([&] { reduce::require_cases("cases.txt", "net_long", inverter, cases, grid); },
                 "cases.txt: net_long " + inverter + " slew 0.071393 ns, load 12 fF lies on a characterisation grid");

    cases.back() = {"net_long", inverter, 0.3e-9, 9.799e-15};
    reduce::require_cases("cases.txt", "net_long", inverter, cases, grid);
    cases.back() = {"net_long", inverter, 0.3e-9, 9.801e-15};
    expect_error([&] { reduce::require_cases("cases.txt", "net_long", inverter, cases, grid); },
                 "cases.txt: net_long " + inverter + " slew 0.3 ns, load 9.801 fF lies on a characterisation grid");
}

TEST(ReduceChecks, TooFewCasesFail) {
    auto grid = reduce::driver_grid(kit_cell(), kit_header());
    expect_error([&] { reduce::require_cases("cases.txt", "net_long", inverter, off_grid_cases(), grid); },
                 "cases.txt: net_long and " + inverter + " have 7 cases, fewer than 8");
    expect_error([&] { reduce::require_cases("cases.txt", "net_long", inverter, {}, grid); }, "have 0 cases");
}
