#include "report/cell_medians.hpp"

#include "expect_error.hpp"
#include "liberty/table.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

using namespace threadpi;
using nlohmann::json;
using report::CellMedian;
using report::kit_errors;
using report::least;
using report::leave_out;
using report::median_error;
using report::View;

namespace {

// corners all differ, so a swapped axis or edge moves the figure
liberty::Table table(double base) {
    return {{1e-11, 1e-9}, {1e-15, 1e-13}, {{base, 2 * base}, {3 * base, 5 * base}}};
}

liberty::Arc kit_arc(const std::string& related, double rise, double fall, double rise_slew, double fall_slew) {
    liberty::Arc arc;
    arc.pin = "Y";
    arc.related_pin = related;
    arc.timing_type = "combinational";
    arc.cell_rise = table(rise);
    arc.cell_fall = table(fall);
    arc.rise_transition = table(rise_slew);
    arc.fall_transition = table(fall_slew);
    return arc;
}

json one_point(double slew, double load, double value) {
    return {{"index_1", {slew}}, {"index_2", {load}}, {"values", {{value}}}};
}

json result(const std::string& related, const std::string& name, double slew, double load, double value) {
    return {{"cell", "nokit_mux2i"},
            {"arcs", {{{"related_pin", related}, {"pin", "Y"}, {"tables", {{name, one_point(slew, load, value)}}}}}}};
}

}

TEST(CellMedians, ErrorAgainstTheKitOffTheGridInTheLastInterval) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    kit.arcs.push_back(kit_arc("A0", 1e-10, 7e-11, 4e-11, 3e-11));
    // three quarters along the slews, half along the loads: 3.375 times the first corner
    auto errors = kit_errors(result("A0", "cell_rise", 7.525e-10, 5.05e-14, 3.375e-10 * 1.1), kit).errors;
    ASSERT_EQ(errors.size(), 1u);
    EXPECT_NEAR(errors[0], 10.0, 1e-9);
    errors = kit_errors(result("A0", "fall_transition", 7.525e-10, 5.05e-14, 3e-11 * 3.375 * 0.8), kit).errors;
    EXPECT_NEAR(errors[0], -20.0, 1e-9);
}

TEST(CellMedians, SplitArcTakesTheGreaterGroupTableByTableInBothOrders) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto slow = kit_arc("S", 2e-10, 1e-10, 4e-11, 5e-11);
    auto fast = kit_arc("S", 1e-10, 2e-10, 6e-11, 7e-11);
    for (int order = 0; order < 2; ++order) {
        kit.arcs = order ? std::vector<liberty::Arc>{slow, fast} : std::vector<liberty::Arc>{fast, slow};
        // the slow group's delay, the fast group's greater transition
        EXPECT_NEAR(kit_errors(result("S", "cell_rise", 1e-11, 1e-15, 2e-10), kit).errors[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "rise_transition", 1e-11, 1e-15, 6e-11), kit).errors[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "cell_fall", 1e-11, 1e-15, 2e-10), kit).errors[0], 0, 1e-9);
        EXPECT_NEAR(kit_errors(result("S", "fall_transition", 1e-11, 1e-15, 7e-11), kit).errors[0], 0, 1e-9);
    }
}

TEST(CellMedians, NegativeKitFigureCountsAndZeroHasNoShare) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto arc = kit_arc("A0", 1e-10, 1e-10, 1e-10, 1e-10);
    arc.cell_fall.values = {{-2e-11, 1e-10}, {0, 3e-10}};
    kit.arcs.push_back(arc);
    auto both = result("A0", "cell_fall", 1e-11, 1e-15, 5e-11);
    both["arcs"][0]["tables"]["cell_rise"] = one_point(1e-11, 1e-15, 1.1e-10);
    auto found = kit_errors(both, kit);
    EXPECT_EQ(found.without_share, 0u);
    // tables in name order: cell_fall against -20 ps, then cell_rise
    ASSERT_EQ(found.errors.size(), 2u);
    EXPECT_NEAR(found.errors[0], -350, 1e-9);
    EXPECT_NEAR(found.errors[1], 10, 1e-9);
    auto zero = result("A0", "cell_fall", 1e-9, 1e-15, 5e-11);
    zero["arcs"][0]["tables"]["cell_rise"] = one_point(1e-11, 1e-15, 1.1e-10);
    found = kit_errors(zero, kit);
    EXPECT_EQ(found.without_share, 1u);
    ASSERT_EQ(found.errors.size(), 1u);
    expect_error([&] { kit_errors(result("A0", "cell_fall", 1e-9, 1e-15, 5e-11), kit); },
                 "nokit_mux2i: no table entries with a figure other than zero in the kit");
}

TEST(CellMedians, ArcMissingFromTheKitFails) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    kit.arcs.push_back(kit_arc("A0", 1e-10, 1e-10, 1e-10, 1e-10));
    expect_error([&] { kit_errors(result("A1", "cell_rise", 1e-11, 1e-15, 1e-10), kit); },
                 "nokit_mux2i: the kit has no combinational arc from A1 to Y");
    expect_error([&] { kit_errors(result("A0", "cell_rose", 1e-11, 1e-15, 1e-10), kit); }, "cell_rose");
    auto ragged = result("A0", "cell_rise", 1e-11, 1e-15, 1e-10);
    ragged["arcs"][0]["tables"]["cell_rise"]["values"] = json::array();
    expect_error([&] { kit_errors(ragged, kit); }, "rows differ from index_1");
}

TEST(CellMedians, MedianOfMagnitudes) {
    EXPECT_DOUBLE_EQ(median_error({-12, 3, 5}), 5);
    EXPECT_DOUBLE_EQ(median_error({-12, -9, 3}), 9);
    EXPECT_DOUBLE_EQ(median_error({-4, 2}), 3);
    expect_error([] { median_error({}); }, "median of no values");
}

TEST(CellMedians, HoldingLibraryLeavesNothingOut) {
    EXPECT_TRUE(leave_out({{"a", {20, 20, 20}}, {"b", {1, 1, 1, 1, 1}}}, 10).empty());
}

TEST(CellMedians, MissingLibraryLeavesTheFurthestFirst) {
    // without a, the pooled median is 10.5, just past the bound
    std::map<std::string, std::vector<double>> errors{
        {"a", {-30, 30, 30}}, {"b", {10.5, 10.5}}, {"c", {1, 2}}, {"d", {11, 12}}};
    EXPECT_EQ(leave_out(errors, 10), (std::vector<std::string>{"a", "d"}));
    errors = {{"a", {1, 2}}, {"b", {30, 30, 30}}, {"c", {11, 11}}};
    EXPECT_EQ(leave_out(errors, 10), (std::vector<std::string>{"b"}));
    EXPECT_TRUE(leave_out({{"a", {10, 10}}}, 10).empty());
    expect_error([] { leave_out({{"a", {11, 11}}}, 10); }, "every cell left out");
}

namespace {

// a cell's magnitude medians on the views given, below 0 for a view not run
CellMedian cell_of(const std::string& name, double capacitance, double rc = -1, double device = -1, double plain = -1) {
    CellMedian cell{name, {}};
    std::vector<std::pair<View, double>> figures{
        {View::capacitance, capacitance}, {View::rc, rc}, {View::device, device}, {View::plain, plain}};
    for (const auto& [view, figure] : figures)
        if (figure >= 0)
            cell.views[view].magnitude_pct = figure;
    return cell;
}

}

TEST(CellMedians, LeastPicksTheSmallestOnTheCapacitanceViewInBothOrders) {
    // the RC view would pick the other
    std::vector<CellMedian> medians{cell_of("inv_1", 6.9, 7.0, 8.0, 9.0), cell_of("inv_2", 7.1, 3.0, 4.0, 8.0)};
    EXPECT_EQ(least(medians, {"inv_1", "inv_2"}).cell, "inv_1");
    EXPECT_EQ(least(medians, {"inv_2", "inv_1"}).cell, "inv_1");
    medians[0].views[View::capacitance].magnitude_pct = 7.2;
    EXPECT_EQ(least(medians, {"inv_1", "inv_2"}).cell, "inv_2");
    EXPECT_EQ(least(medians, {"inv_2", "inv_1"}).cell, "inv_2");
    expect_error([&] { least(medians, {"inv_1", "nokit_inv"}); }, "candidate nokit_inv was not characterised");
    medians.push_back(cell_of("inv_4", -1, 2.0));
    expect_error([&] { least(medians, {"inv_1", "inv_4"}); }, "inv_4 has no capacitance view result");
}

namespace {

// buf holds the sample's median down; inv_a and inv_b each hold it alone, inv_a with more
// room, while inv_c and nand_a leave with any inverter
const std::map<std::string, std::vector<double>> sample_errors{
    {"buf", {1, 2, 3, 4}},      {"inv_a", {11, 12}},       {"inv_b", {11, 13, 14}},
    {"inv_c", {30, 30, 30, 30}}, {"nand_a", {20, 20, 20}}, {"nand_b", {25, 25, 25}}};

std::vector<CellMedian> sample_medians() {
    std::vector<CellMedian> medians;
    for (const auto& [cell, errors] : sample_errors) {
        medians.push_back(cell_of(cell, median_error(errors)));
        medians.back().views[View::capacitance].entries = errors.size();
    }
    return medians;
}

}

TEST(CellMedians, LibraryOfKeepsWhatHolds) {
    auto library = report::library_of(sample_errors, {"buf", "inv_a", "nand_a"}, 10);
    EXPECT_EQ(library.left, (std::vector<std::string>{"nand_a"}));
    EXPECT_EQ(library.kept, (std::vector<std::string>{"buf", "inv_a"}));
    EXPECT_DOUBLE_EQ(library.median_pct, 3.5);
    expect_error([] { report::library_of(sample_errors, {"buf", "nokit_inv"}, 10); }, "nokit_inv was not characterised");
}

TEST(CellMedians, ChoiceStaysInTheLibraryWithTheMostRoomInBothOrders) {
    report::Library full{{"buf", "inv_a", "inv_b"}, {}, 0};
    for (const auto& candidates : {std::vector<std::string>{"inv_a", "inv_b"}, std::vector<std::string>{"inv_b", "inv_a"}}) {
        auto weighed = report::weigh(sample_errors, {"buf", "inv_b", "nand_a"}, candidates, full, 10);
        ASSERT_EQ(weighed.size(), 2u);
        for (const auto& one : weighed)
            EXPECT_TRUE(one.kept && one.kept_in_full) << one.cell;
        EXPECT_EQ(report::choose(weighed, sample_medians()), "inv_a");
    }
    // inv_c leaves, so inv_b is chosen although inv_c's library keeps a lower median
    auto weighed = report::weigh(sample_errors, {"buf", "inv_b", "nand_a"}, {"inv_c", "inv_b"}, full, 10);
    EXPECT_FALSE(weighed[0].kept);
    EXPECT_EQ(report::choose(weighed, sample_medians()), "inv_b");
}

TEST(CellMedians, ChoiceMustStayInTheFullLibraryTooInBothOrders) {
    // inv_a gives the sample more room, but the full library leaves it out
    report::Library full{{"buf", "inv_b"}, {"inv_a"}, 0};
    for (const auto& candidates : {std::vector<std::string>{"inv_a", "inv_b"}, std::vector<std::string>{"inv_b", "inv_a"}}) {
        auto weighed = report::weigh(sample_errors, {"buf", "inv_b", "nand_a"}, candidates, full, 10);
        EXPECT_EQ(report::choose(weighed, sample_medians()), "inv_b");
    }
}

TEST(CellMedians, NoCandidateStaysTakesTheLeastOwnMedianInBothOrders) {
    report::Library full{{"buf", "inv_a", "nand_a", "nand_b"}, {}, 0};
    for (const auto& candidates :
         {std::vector<std::string>{"nand_a", "nand_b"}, std::vector<std::string>{"nand_b", "nand_a"}}) {
        auto weighed = report::weigh(sample_errors, {"buf", "inv_a", "nand_b"}, candidates, full, 10);
        for (const auto& one : weighed)
            EXPECT_FALSE(one.kept) << one.cell;
        EXPECT_EQ(report::choose(weighed, sample_medians()), "nand_a");
    }
}

TEST(CellMedians, ReportNamesTheChoiceAndTheSample) {
    report::MedianInputs inputs;
    inputs.run = "a test run";
    inputs.cells = sample_medians();
    inputs.cells[1].views[View::device].magnitude_pct = 4.5;
    inputs.cells[1].views[View::plain].magnitude_pct = 3.5;
    inputs.library_errors = sample_errors;
    inputs.families = {{"inverter", {"inv_a", "inv_b"}}};
    inputs.sample = {"buf", "inv_b", "nand_a"};
    auto text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| cell | entries | without share | capacitance view | RC view | device view | plain netlist |\n"
                        "| --- | ---: | ---: | ---: | ---: | ---: | ---: |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| inv_a | 2 | 0 | 11.5% | not run | 4.5% | 3.5% |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("| inv_c | 4 | 0 | 30.0% | not run | not run (`make cells=full` only) | "
                        "not run (`make cells=full` only) |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("With every cell above written, the library median on the capacitance view over all 19 "
                        "entries is 20.0% by this count, against a bound of 10%. It misses, so these cells are left "
                        "out, furthest first on the capacitance view, until it holds: inv_c, nand_b, nand_a, inv_b. "
                        "The rest hold 3.5%.\n"),
              std::string::npos)
        << text;
    // the library of every cell keeps buf and inv_a only
    EXPECT_NE(text.find("| inverter | inv_a | 11.5% | not run | 4.5% | 3.5% | 3.5% | nand_a | kept | yes |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| inverter | inv_b | 13.0% | not run | not run (`make cells=full` only) | "
                        "not run (`make cells=full` only) | 4.0% | nand_a | left out |  |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("The CI sample (buf, inv_b, nand_a) keeps buf, inv_b with a library median of 4.0% on the "
                        "capacitance view by this count, and leaves out nand_a.\n"),
              std::string::npos)
        << text;
    // views that no cell or only some cells ran
    EXPECT_NE(text.find("### RC view\n\nNot run on the RC view: buf, inv_a, inv_b, inv_c, nand_a, nand_b.\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| inv_a | +0.0% | – | – | – | – | – | – | – | – |\n\nNot run on the device view, which "
                        "`make cells=full` runs for every cell: buf, inv_b, inv_c, nand_a, nand_b.\n"),
              std::string::npos)
        << text;

    inputs.signoff_pct = 9.5;
    inputs.signoff_source = "report.json";
    inputs.written = {"buf", "inv_a", "inv_b", "inv_c", "nand_a", "nand_b"};
    inputs.signoff_cells = {{"buf", 2.4}, {"inv_a", 11.4}, {"inv_b", 13.1}, {"inv_c", 30}, {"nand_a", 20}};
    expect_error([&] { report::cell_medians_report(inputs); }, "report.json has no entries of nand_b");
    inputs.signoff_cells["nand_b"] = 24.9;
    text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| nand_b | 3 | 0 | 25.0% | not run | not run (`make cells=full` only) | "
                        "not run (`make cells=full` only) | 24.9% |\n"),
              std::string::npos)
        << text;

    // a left-out cell has no figures of signoff's, and must have none
    inputs.written = {"buf", "inv_a", "inv_b", "inv_c", "nand_a"};
    expect_error([&] { report::cell_medians_report(inputs); },
                 "report.json has entries of nand_b, which the written library leaves out");
    inputs.signoff_cells.erase("nand_b");
    text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| nand_b | 3 | 0 | 25.0% | not run | not run (`make cells=full` only) | "
                        "not run (`make cells=full` only) | left out |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("signoff's library median of the written library (buf, inv_a, inv_b, inv_c, nand_a) "
                        "is 9.50% (report.json).\n"),
              std::string::npos)
        << text;

    // a written cell that no result characterises
    inputs.written.push_back("nokit_inv");
    expect_error([&] { report::cell_medians_report(inputs); },
                 "the written library holds nokit_inv, which no result here characterises");

    // every cell needs its capacitance view
    inputs.written.pop_back();
    inputs.cells[2].views.erase(View::capacitance);
    expect_error([&] { report::cell_medians_report(inputs); }, "inv_b has no capacitance view result");
}

// enable and disable arcs of one pin each against the kit group of their own type,
// and a scalar zero transition counted without a share
TEST(CellMedians, ThreeStateArcsPairByTimingType) {
    liberty::CellTables kit;
    kit.name = "nokit_mux2i";
    auto enable = kit_arc("S", 1e-10, 1e-10, 4e-11, 4e-11);
    enable.timing_type = "three_state_enable";
    auto disable = kit_arc("S", 4e-11, 4e-11, 0, 0);
    disable.timing_type = "three_state_disable";
    for (int order = 0; order < 2; ++order) {
        kit.arcs = order ? std::vector<liberty::Arc>{enable, disable} : std::vector<liberty::Arc>{disable, enable};
        json arcs = json::array();
        arcs.push_back({{"related_pin", "S"}, {"pin", "Y"}, {"timing_type", "three_state_enable"},
                        {"tables", {{"cell_rise", one_point(1e-11, 1e-15, 1.1e-10)}}}});
        arcs.push_back({{"related_pin", "S"}, {"pin", "Y"}, {"timing_type", "three_state_disable"},
                        {"tables", {{"cell_rise", one_point(1e-11, 1e-15, 3e-11)},
                                    {"rise_transition", {{"values", {{0.0}}}}}}}});
        auto found = kit_errors(json{{"cell", "nokit_mux2i"}, {"arcs", arcs}}, kit, true);
        ASSERT_EQ(found.errors.size(), 2u);
        EXPECT_NEAR(found.errors[0], 10, 1e-9);
        EXPECT_NEAR(found.errors[1], -25, 1e-9);
        EXPECT_EQ(found.without_share, 1u);
        // the library's count leaves the disable arc out, as signoff's reference check does
        auto counted = kit_errors(json{{"cell", "nokit_mux2i"}, {"arcs", arcs}}, kit);
        ASSERT_EQ(counted.errors.size(), 1u);
        EXPECT_NEAR(counted.errors[0], 10, 1e-9);
        EXPECT_EQ(counted.without_share, 0u);
    }
    kit.arcs = {enable};
    json lone{{"cell", "nokit_mux2i"},
              {"arcs", {{{"related_pin", "S"}, {"pin", "Y"}, {"timing_type", "three_state_disable"},
                         {"tables", {{"cell_rise", one_point(1e-11, 1e-15, 3e-11)}}}}}}};
    expect_error([&] { kit_errors(lone, kit, true); }, "the kit has no three_state_disable arc from S to Y");
}

namespace {

// a one-row table at the kit's first slew, one load a share, each entry off the kit's figure by its error
json off_kit(const liberty::Table& kit, const std::vector<double>& errors_pct, double scale = 1) {
    double slew = kit.index_1.front();
    std::vector<double> loads;
    std::vector<double> row;
    for (std::size_t i = 0; i < errors_pct.size(); ++i) {
        double share = errors_pct.size() > 1 ? static_cast<double>(i) / static_cast<double>(errors_pct.size() - 1) : 0;
        double load = kit.index_2.front() + share * (kit.index_2.back() - kit.index_2.front());
        loads.push_back(load);
        row.push_back(liberty::bilinear(kit, slew, load) * (1 + scale * errors_pct[i] / 100));
    }
    return {{"index_1", {slew}}, {"index_2", loads}, {"values", {row}}};
}

liberty::CellTables inverter_kit() {
    liberty::CellTables kit;
    kit.name = "nokit_inv";
    kit.arcs.push_back(kit_arc("A", 1e-10, 7e-11, 4e-11, 3e-11));
    return kit;
}

liberty::CellTables buffer_kit() {
    liberty::CellTables kit;
    kit.name = "nokit_ebufn";
    auto data = kit_arc("A", 1e-10, 9e-11, 5e-11, 4e-11);
    auto enable = kit_arc("TE_B", 1.2e-10, 1.1e-10, 6e-11, 5e-11);
    enable.timing_type = "three_state_enable";
    auto disable = kit_arc("TE_B", 4e-11, 3e-11, 0, 0);
    disable.timing_type = "three_state_disable";
    kit.arcs = {data, enable, disable};
    return kit;
}

// cell_rise -6 -4 +10, cell_fall +3 +5 +7, rise_transition +2, fall_transition -1, all times scale
json inverter(double scale) {
    auto arc = inverter_kit().arcs[0];
    return {{"cell", "nokit_inv"},
            {"arcs",
             {{{"related_pin", "A"},
               {"pin", "Y"},
               {"timing_type", "combinational"},
               {"tables",
                {{"cell_rise", off_kit(arc.cell_rise, {-6, -4, 10}, scale)},
                 {"cell_fall", off_kit(arc.cell_fall, {3, 5, 7}, scale)},
                 {"rise_transition", off_kit(arc.rise_transition, {2}, scale)},
                 {"fall_transition", off_kit(arc.fall_transition, {-1}, scale)}}}}}}};
}

// data cell_rise +1; enable cell_rise -2 +4 +6, cell_fall -3, rise_transition +8;
// disable cell_rise +20 +30, cell_fall -40, scalar zero transitions
json buffer(double scale) {
    auto kit = buffer_kit();
    json zero{{"values", {{0.0}}}};
    return {{"cell", "nokit_ebufn"},
            {"arcs",
             {{{"related_pin", "A"},
               {"pin", "Y"},
               {"timing_type", "combinational"},
               {"tables", {{"cell_rise", off_kit(kit.arcs[0].cell_rise, {1}, scale)}}}},
              {{"related_pin", "TE_B"},
               {"pin", "Y"},
               {"timing_type", "three_state_enable"},
               {"tables",
                {{"cell_rise", off_kit(kit.arcs[1].cell_rise, {-2, 4, 6}, scale)},
                 {"cell_fall", off_kit(kit.arcs[1].cell_fall, {-3}, scale)},
                 {"rise_transition", off_kit(kit.arcs[1].rise_transition, {8}, scale)}}}},
              {{"related_pin", "TE_B"},
               {"pin", "Y"},
               {"timing_type", "three_state_disable"},
               {"tables",
                {{"cell_rise", off_kit(kit.arcs[2].cell_rise, {20, 30}, scale)},
                 {"cell_fall", off_kit(kit.arcs[2].cell_fall, {-40}, scale)},
                 {"rise_transition", zero},
                 {"fall_transition", zero}}}}}}};
}

liberty::CellTables kit_of(const std::string& cell) {
    if (cell == "nokit_inv")
        return inverter_kit();
    if (cell == "nokit_ebufn")
        return buffer_kit();
    throw std::runtime_error("the kit has no cell " + cell);
}

}

TEST(CellMedians, SignedMediansByClassAndEdge) {
    auto medians = report::view_medians(kit_errors(inverter(1), inverter_kit()));
    EXPECT_EQ(medians.entries, 8u);
    EXPECT_EQ(medians.without_share, 0u);
    // -6 -4 -1 +2 +3 +5 +7 +10, magnitudes 1 to 7 and 10
    EXPECT_NEAR(medians.magnitude_pct, 4.5, 1e-9);
    EXPECT_NEAR(medians.signed_pct, 2.5, 1e-9);
    ASSERT_EQ(medians.by_edge_pct.size(), 4u);
    EXPECT_NEAR(medians.by_edge_pct.at("delay rise"), -4, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("delay fall"), 5, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("transition rise"), 2, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("transition fall"), -1, 1e-9);

    // the disable arc stands apart from the count
    medians = report::view_medians(kit_errors(buffer(1), buffer_kit()));
    EXPECT_EQ(medians.entries, 6u);
    EXPECT_EQ(medians.without_share, 0u);
    EXPECT_NEAR(medians.magnitude_pct, 3.5, 1e-9);
    EXPECT_NEAR(medians.signed_pct, 2.5, 1e-9);
    ASSERT_EQ(medians.by_edge_pct.size(), 6u);
    EXPECT_NEAR(medians.by_edge_pct.at("delay rise"), 1, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("enable rise"), 4, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("enable fall"), -3, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("transition rise"), 8, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("disable rise"), 25, 1e-9);
    EXPECT_NEAR(medians.by_edge_pct.at("disable fall"), -40, 1e-9);

    // with the disable arc counted, as the three-state report counts it
    auto counted = kit_errors(buffer(1), buffer_kit(), true);
    EXPECT_EQ(counted.errors.size(), 9u);
    EXPECT_EQ(counted.without_share, 2u);
    // magnitudes 1 2 3 4 6 8 20 30 40
    EXPECT_NEAR(median_error(counted.errors), 6, 1e-9);
}

TEST(CellMedians, EdgeClasses) {
    EXPECT_EQ(report::edge_class("cell_rise", "combinational"), "delay rise");
    EXPECT_EQ(report::edge_class("cell_fall", "rising_edge"), "delay fall");
    EXPECT_EQ(report::edge_class("rise_transition", "three_state_enable"), "transition rise");
    EXPECT_EQ(report::edge_class("fall_transition", "combinational"), "transition fall");
    EXPECT_EQ(report::edge_class("cell_fall", "three_state_enable"), "enable fall");
    EXPECT_EQ(report::edge_class("cell_rise", "three_state_disable"), "disable rise");
    expect_error([] { report::edge_class("rise_transition", "three_state_disable"); },
                 "a three_state_disable rise_transition holds a table, not the scalar zero");
    expect_error([] { report::edge_class("rise_constraint", "setup_rising"); }, "rise_constraint has no edge class");
    expect_error([] { report::edge_class("cell_rise", "setup_rising"); },
                 "cell_rise with timing_type setup_rising has no edge class");
}

TEST(CellMedians, ResultsMatchByCellNameInBothOrders) {
    TempFolder folder;
    auto write = [&](const std::string& name, const json& result) { return folder.file(name, result.dump()); };
    auto inverter_capacitance = write("inv.json", inverter(1)), buffer_capacitance = write("ebufn.json", buffer(1));
    auto inverter_rc = write("inv.rc.json", inverter(2)), buffer_rc = write("ebufn.rc.json", buffer(2));
    auto inverter_device = write("inv.device.json", inverter(3));
    auto inverter_plain = write("inv.plain.json", inverter(-1));

    for (int order = 0; order < 2; ++order) {
        report::ResultFiles files{
            {View::capacitance, order ? std::vector<std::string>{buffer_capacitance, inverter_capacitance}
                                      : std::vector<std::string>{inverter_capacitance, buffer_capacitance}},
            {View::rc, order ? std::vector<std::string>{inverter_rc, buffer_rc}
                             : std::vector<std::string>{buffer_rc, inverter_rc}},
            {View::device, {inverter_device}},
            {View::plain, {inverter_plain}}};
        auto measured = report::measure(files, kit_of);
        ASSERT_EQ(measured.cells.size(), 2u);
        const auto& inverter_cell = measured.cells[order ? 1 : 0];
        const auto& buffer_cell = measured.cells[order ? 0 : 1];
        EXPECT_EQ(inverter_cell.cell, "nokit_inv");
        EXPECT_EQ(buffer_cell.cell, "nokit_ebufn");

        EXPECT_NEAR(inverter_cell.views.at(View::capacitance).magnitude_pct, 4.5, 1e-9);
        EXPECT_NEAR(inverter_cell.views.at(View::rc).magnitude_pct, 9, 1e-9);
        EXPECT_NEAR(inverter_cell.views.at(View::device).magnitude_pct, 13.5, 1e-9);
        EXPECT_NEAR(inverter_cell.views.at(View::plain).signed_pct, -2.5, 1e-9);
        EXPECT_NEAR(inverter_cell.views.at(View::plain).by_edge_pct.at("delay rise"), 4, 1e-9);
        EXPECT_NEAR(buffer_cell.views.at(View::capacitance).magnitude_pct, 3.5, 1e-9);
        EXPECT_NEAR(buffer_cell.views.at(View::rc).magnitude_pct, 7, 1e-9);
        EXPECT_EQ(buffer_cell.views.count(View::device), 0u);
        EXPECT_EQ(buffer_cell.views.count(View::plain), 0u);

        // the library's errors are the capacitance view's
        ASSERT_EQ(measured.library_errors.size(), 2u);
        EXPECT_NEAR(median_error(measured.library_errors.at("nokit_inv")), 4.5, 1e-9);
        EXPECT_NEAR(median_error(measured.library_errors.at("nokit_ebufn")), 3.5, 1e-9);
    }
}

TEST(CellMedians, ResultsWithoutTheirCapacitanceViewOrTwiceFail) {
    TempFolder folder;
    auto write = [&](const std::string& name, const json& result) { return folder.file(name, result.dump()); };
    auto measure = [](const report::ResultFiles& files) { report::measure(files, kit_of); };
    auto capacitance = write("inv.json", inverter(1));
    auto device = write("ebufn.device.json", buffer(3));
    auto rc = write("inv.rc.json", inverter(2)), rc_again = write("inv.rc.again.json", inverter(2));

    expect_error([&] { measure({{View::capacitance, {capacitance}}, {View::device, {device}}}); },
                 device + ": nokit_ebufn has no capacitance view result");
    expect_error([&] { measure({{View::capacitance, {capacitance}}, {View::rc, {rc, rc_again}}}); },
                 rc_again + ": a second RC view result of nokit_inv, after " + rc);
    expect_error([&] { measure({{View::capacitance, {capacitance, capacitance}}}); },
                 capacitance + ": a second capacitance view result of nokit_inv, after " + capacitance);
    expect_error([&] { measure({{View::rc, {rc}}}); }, "no capacitance view results");
    expect_error([&] { measure({{View::capacitance, {}}, {View::rc, {rc}}}); }, "no capacitance view results");
}

TEST(CellMedians, MissingOrGarbledResultFailsNamingTheFile) {
    TempFolder folder;
    auto measure = [](const report::ResultFiles& files) { report::measure(files, kit_of); };
    auto capacitance = folder.file("inv.json", inverter(1).dump());
    auto missing = folder.path("inv.device.json");
    expect_error([&] { measure({{View::capacitance, {capacitance}}, {View::device, {missing}}}); },
                 "cannot read " + missing);

    auto cut = folder.file("cut.json", inverter(1).dump().substr(0, 40));
    expect_error([&] { measure({{View::capacitance, {cut}}}); }, cut + ": ");
    auto no_arcs = folder.file("no_arcs.json", json{{"cell", "nokit_inv"}}.dump());
    expect_error([&] { measure({{View::capacitance, {no_arcs}}}); }, no_arcs + ": ");
    auto no_cell = folder.file("no_cell.json", json{{"arcs", json::array()}}.dump());
    expect_error([&] { measure({{View::capacitance, {no_cell}}}); }, no_cell + ": ");
    auto no_kit = folder.file("no_kit.json", json{{"cell", "nokit_nand"}, {"arcs", json::array()}}.dump());
    expect_error([&] { measure({{View::capacitance, {no_kit}}}); }, no_kit + ": the kit has no cell nokit_nand");
    auto ragged = inverter(1);
    ragged["arcs"][0]["tables"]["cell_rise"]["index_2"] = {1e-15};
    auto ragged_rc = folder.file("ragged.rc.json", ragged.dump());
    expect_error([&] { measure({{View::capacitance, {capacitance}}, {View::rc, {ragged_rc}}}); },
                 ragged_rc + ": nokit_inv A to Y cell_rise: a row differs from index_2");
}

TEST(CellMedians, LeaveOutRuleRunsOnTheCapacitanceView) {
    // a and b pool at 10.05% on the capacitance view, just past the bound, and a leaves;
    // on the RC view they would hold
    auto result = [](const std::string& cell, const std::vector<double>& errors) {
        auto arc = inverter_kit().arcs[0];
        return json{{"cell", cell},
                    {"arcs",
                     {{{"related_pin", "A"},
                       {"pin", "Y"},
                       {"timing_type", "combinational"},
                       {"tables", {{"cell_rise", off_kit(arc.cell_rise, errors)}}}}}}};
    };
    auto kit = [](const std::string&) { return inverter_kit(); };
    TempFolder folder;
    report::ResultFiles files{
        {View::capacitance,
         {folder.file("a.json", result("nokit_a", {10.2, 10.2}).dump()),
          folder.file("b.json", result("nokit_b", {9.9, -9.9}).dump())}},
        {View::rc,
         {folder.file("a.rc.json", result("nokit_a", {1, 1}).dump()),
          folder.file("b.rc.json", result("nokit_b", {2, 2}).dump())}}};
    auto measured = report::measure(files, kit);
    report::MedianInputs inputs;
    inputs.run = "a test run";
    inputs.cells = measured.cells;
    inputs.library_errors = measured.library_errors;
    auto text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("| nokit_a | 2 | 0 | 10.2% | 1.0% | not run (`make cells=full` only) | "
                        "not run (`make cells=full` only) |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("the library median on the capacitance view over all 4 entries is 10.1% by this count, "
                        "against a bound of 10%. It misses, so these cells are left out, furthest first on the "
                        "capacitance view, until it holds: nokit_a. The rest hold 9.9%.\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("| nokit_b | +0.0% | +0.0% | – | – | – | – | – | – | – |\n"), std::string::npos) << text;

    // with a at 9.7% the library holds and no cell leaves
    files[View::capacitance][0] = folder.file("a.json", result("nokit_a", {9.7, 9.7}).dump());
    measured = report::measure(files, kit);
    inputs.cells = measured.cells;
    inputs.library_errors = measured.library_errors;
    text = report::cell_medians_report(inputs);
    EXPECT_NE(text.find("over all 4 entries is 9.8% by this count, against a bound of 10%. It holds, so no cell is "
                        "left out for its own median.\n"),
              std::string::npos)
        << text;
}

TEST(CellMedians, ReportGivesSignedMediansByEdgeOnEveryView) {
    TempFolder folder;
    auto write = [&](const std::string& name, const json& result) { return folder.file(name, result.dump()); };
    report::ResultFiles files{{View::capacitance, {write("inv.json", inverter(1)), write("ebufn.json", buffer(1))}},
                              {View::rc, {write("ebufn.rc.json", buffer(2)), write("inv.rc.json", inverter(2))}},
                              {View::device, {write("inv.device.json", inverter(3))}},
                              {View::plain, {write("inv.plain.json", inverter(-1))}}};
    auto measured = report::measure(files, kit_of);
    report::MedianInputs inputs;
    inputs.run = "a test run";
    inputs.cells = measured.cells;
    inputs.library_errors = measured.library_errors;
    auto text = report::cell_medians_report(inputs);

    EXPECT_NE(text.find("| nokit_inv | 8 | 0 | 4.5% | 9.0% | 13.5% | 4.5% |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("| nokit_ebufn | 6 | 0 | 3.5% | 7.0% | not run (`make cells=full` only) | "
                        "not run (`make cells=full` only) |\n"),
              std::string::npos)
        << text;
    std::string heading = "| cell | all | delay rise | delay fall | transition rise | transition fall | enable rise | "
                          "enable fall | disable rise | disable fall |\n"
                          "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
    EXPECT_NE(text.find("### Capacitance view\n\n" + heading +
                        "| nokit_inv | +2.5% | -4.0% | +5.0% | +2.0% | -1.0% | – | – | – | – |\n"
                        "| nokit_ebufn | +2.5% | +1.0% | – | +8.0% | – | +4.0% | -3.0% | +25.0% | -40.0% |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("### RC view\n\n" + heading +
                        "| nokit_inv | +5.0% | -8.0% | +10.0% | +4.0% | -2.0% | – | – | – | – |\n"
                        "| nokit_ebufn | +5.0% | +2.0% | – | +16.0% | – | +8.0% | -6.0% | +50.0% | -80.0% |\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("### Plain netlist\n\n" + heading +
                        "| nokit_inv | -2.5% | +4.0% | -5.0% | -2.0% | +1.0% | – | – | – | – |\n\n"
                        "Not run on the plain netlist, which `make cells=full` runs for every cell: nokit_ebufn.\n"),
              std::string::npos)
        << text;
}

TEST(CellMedians, ZeroKitFigureOfADisableArcCountsOnlyWithIt) {
    auto kit = buffer_kit();
    kit.arcs[2].cell_rise = table(0);
    auto result = buffer(1);
    result["arcs"][2]["tables"]["cell_rise"] = one_point(1e-11, 1e-15, 3e-11);
    auto found = kit_errors(result, kit);
    EXPECT_EQ(found.errors.size(), 6u);
    EXPECT_EQ(found.without_share, 0u);
    EXPECT_EQ(found.by_edge.count("disable rise"), 0u);
    ASSERT_EQ(found.by_edge.at("disable fall").size(), 1u);
    found = kit_errors(result, kit, true);
    EXPECT_EQ(found.errors.size(), 7u);
    EXPECT_EQ(found.without_share, 3u);
}
