#include "report/three_state.hpp"

#include "expect_error.hpp"
#include "liberty/library.hpp"
#include "liberty/table.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

using namespace threadpi;
using nlohmann::json;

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

namespace {

const std::string ebufn = "sky130_fd_sc_hd__ebufn_4";

std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

const liberty::CellTables& kit() {
    static const liberty::CellTables tables =
        liberty::read_cell_tables(kit_liberty(), ebufn, liberty::read_header(kit_liberty()));
    return tables;
}

const liberty::Table& kit_table(const std::string& related, const std::string& type, const std::string& name) {
    for (const auto& arc : kit().arcs)
        if (arc.related_pin == related && arc.timing_type == type)
            return liberty::table_of(arc, name);
    throw std::runtime_error("the kit has no " + type + " arc from " + related);
}

// one row at slew, the kit's first loads, each entry off the kit's figure by its error times scale
json off_kit(const std::string& related, const std::string& type, const std::string& name,
             const std::vector<double>& errors_pct, double scale, double slew = 1e-11) {
    const auto& table = kit_table(related, type, name);
    std::vector<double> loads, row;
    for (std::size_t i = 0; i < errors_pct.size(); ++i) {
        loads.push_back(table.index_2.at(i));
        row.push_back(liberty::bilinear(table, slew, loads.back()) * (1 + scale * errors_pct[i] / 100));
    }
    return {{"index_1", {slew}}, {"index_2", loads}, {"values", {row}}};
}

// data arc 4 -6 2 3 -5, enable -10 12 8 1 -2, disable 30 -20, each times scale
json written(double scale, const std::string& cell = ebufn) {
    json zero{{"values", {{0.0}}}};
    auto arc = [](const std::string& related, const std::string& type, const std::string& sense, const json& tables) {
        return json{{"related_pin", related}, {"pin", "Z"},         {"timing_type", type},
                    {"timing_sense", sense}, {"pin_capacitance", 5.2e-15}, {"tables", tables}};
    };
    json data = arc("A", "combinational", "positive_unate",
                    {{"cell_rise", off_kit("A", "combinational", "cell_rise", {4, -6}, scale)},
                     {"cell_fall", off_kit("A", "combinational", "cell_fall", {2}, scale)},
                     {"rise_transition", off_kit("A", "combinational", "rise_transition", {3}, scale)},
                     {"fall_transition", off_kit("A", "combinational", "fall_transition", {-5}, scale)}});
    std::string enable_type = "three_state_enable", disable_type = "three_state_disable";
    json enable = arc("TE_B", enable_type, "negative_unate",
                      {{"cell_rise", off_kit("TE_B", enable_type, "cell_rise", {-10, 12}, scale)},
                       {"cell_fall", off_kit("TE_B", enable_type, "cell_fall", {8}, scale)},
                       {"rise_transition", off_kit("TE_B", enable_type, "rise_transition", {1}, scale)},
                       {"fall_transition", off_kit("TE_B", enable_type, "fall_transition", {-2}, scale)}});
    json disable = arc("TE_B", disable_type, "positive_unate",
                       {{"cell_rise", off_kit("TE_B", disable_type, "cell_rise", {30}, scale)},
                        {"cell_fall", off_kit("TE_B", disable_type, "cell_fall", {-20}, scale, 1.22474e-10)},
                        {"rise_transition", zero},
                        {"fall_transition", zero}});
    json grids = {{{"arc", "A to Z"}, {"refinements", 1}},
                  {{"arc", "TE_B to Z three_state_enable"}, {"refinements", 0}},
                  {{"arc", "TE_B to Z three_state_disable"}, {"refinements", 3}}};
    return {{"cell", cell}, {"arcs", {data, enable, disable}}, {"grids", grids}};
}

std::string figure(double value) {
    char text[64];
    std::snprintf(text, sizeof text, "%.12e", value);
    return text;
}

// every input of the report in a folder, the device view and plain netlist when asked
report::ThreeStateInputs inputs_in(const TempFolder& folder, bool every_view) {
    report::ThreeStateInputs inputs;
    inputs.kit_liberty = kit_liberty();
    inputs.run = "a test run";
    auto library = written(1);
    inputs.capacitance = folder.file("ebufn_4.json", library.dump());
    inputs.rc = folder.file("ebufn_4.rc.json", written(2).dump());
    if (every_view) {
        inputs.device = folder.file("ebufn_4.device.json", written(3).dump());
        inputs.plain = folder.file("ebufn_4.plain.json", written(0.5).dump());
    }
    json points = {{{"edge", "rise"}, {"slew", 2.75e-11}, {"written", 7.235e-11}, {"direct", 7.233e-11}},
                   {{"edge", "fall"}, {"slew", 1.2134e-9}, {"written", 7.43e-12}, {"direct", 7.33e-12}}};
    inputs.disable = folder.file("ebufn_4.disable.json", json{{"points", points}}.dump());
    json level{{"state", "A=1"}, {"rise_capacitance", 9.062e-15}, {"fall_capacitance", 9.065e-15},
               {"integrated_capacitance", 9.24e-15}, {"sweep", json::array({1, 2, 3})}};
    json z{{"pin", "Z"},          {"ramp_s", 1e-10},         {"flat_s", 3e-9},
           {"frequency_hz", 5.305e7}, {"levels", {level}},       {"check", {{"error_pct", -1.89}, {"bound_pct", 2}}},
           {"capacitance", 9.065e-15}, {"state", "A=1"},         {"edge", "fall"}};
    inputs.z_capacitance = folder.file("ebufn_4.zcap.json", z.dump());

    // the second runs agree with the written figures to the digit
    const auto& arcs = library.at("arcs");
    double delay = arcs[1]["tables"]["cell_rise"]["values"][0][0].get<double>();
    double transition = arcs[1]["tables"]["rise_transition"]["values"][0][0].get<double>();
    double disable = arcs[2]["tables"]["cell_fall"]["values"][0][0].get<double>();
    inputs.enable_second =
        folder.file("enable.out", "second enable delay=" + figure(delay) + " transition=" + figure(transition) + "\n");
    inputs.disable_second = folder.file("disable.out", "second disable delay=" + figure(disable) + "\n");
    return inputs;
}

const std::string arcs_heading =
    "| arc | sense | slews x loads | refinements | capacitance view | RC view | device view | plain netlist |\n"
    "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";

}

TEST(ThreeStateReport, ArcsOnTheViewsGivenAndNotRunInCi) {
    TempFolder folder;
    auto text = report::three_state_markdown(inputs_in(folder, false));
    EXPECT_NE(text.find("on the capacitance view (the written tables), and on the RC view, the device view and the "
                        "kit's plain netlist at the written grid. The device view and the plain netlist are run by "
                        "`make cells=full` only.\n\n" +
                        arcs_heading +
                        "| A to Z | positive_unate | 1 x 2 | 1 | 4.0% | 8.0% | not run in CI | not run in CI |\n"
                        "| TE_B to Z three_state_enable | negative_unate | 1 x 2 | 0 | 8.0% | 16.0% | not run in CI | "
                        "not run in CI |\n"
                        "| TE_B to Z three_state_disable | positive_unate | 1 x 1 | 3 | 25.0% | 50.0% | not run in CI "
                        "| not run in CI |\n"),
              std::string::npos)
        << text;

    // the written figures are the capacitance view's
    EXPECT_NE(text.find("| +0.00% | 1% |\n| enable rise_transition, same run | "), std::string::npos) << text;
    EXPECT_NE(text.find("| +0.00% | 1% |\n| disable cell_fall at 0.1225 ns, hand-written deck | "), std::string::npos)
        << text;
    EXPECT_NE(text.find("| +0.00% | 1% or 0.5 ps |\n"), std::string::npos) << text;
    EXPECT_NE(text.find("Error of every written entry (capacitance view) against the kit's table"), std::string::npos)
        << text;
    EXPECT_NE(text.find("### combinational delay\n\n3 entries, median magnitude 4.0%.\n"), std::string::npos) << text;
    EXPECT_NE(text.find("### transition\n\n4 entries, median magnitude 2.5%.\n"), std::string::npos) << text;
    EXPECT_NE(text.find("### three-state enable\n\n3 entries, median magnitude 10.0%.\n"), std::string::npos) << text;
    EXPECT_NE(text.find("### three-state disable\n\n2 entries, median magnitude 25.0%.\n"), std::string::npos) << text;
    EXPECT_NE(text.find("| 0 to Z | 0.0275 | 72.35 | 72.33 | +0.02 | 3.62 | yes |\n"), std::string::npos) << text;
}

TEST(ThreeStateReport, ArcsOnEveryView) {
    TempFolder folder;
    auto text = report::three_state_markdown(inputs_in(folder, true));
    EXPECT_NE(text.find("at the written grid.\n\n" + arcs_heading +
                        "| A to Z | positive_unate | 1 x 2 | 1 | 4.0% | 8.0% | 12.0% | 2.0% |\n"
                        "| TE_B to Z three_state_enable | negative_unate | 1 x 2 | 0 | 8.0% | 16.0% | 24.0% | 4.0% |\n"
                        "| TE_B to Z three_state_disable | positive_unate | 1 x 1 | 3 | 25.0% | 50.0% | 75.0% | "
                        "12.5% |\n"),
              std::string::npos)
        << text;
    EXPECT_EQ(text.find("not run"), std::string::npos) << text;

    auto device_only = inputs_in(folder, true);
    device_only.plain.clear();
    text = report::three_state_markdown(device_only);
    EXPECT_NE(text.find("at the written grid. The device view and the plain netlist are run by `make cells=full` "
                        "only.\n\n" +
                        arcs_heading +
                        "| A to Z | positive_unate | 1 x 2 | 1 | 4.0% | 8.0% | 12.0% | not run in CI |\n"),
              std::string::npos)
        << text;
}

// the enable point of the run without a pull element, named by its load and the capacitor on Z
TEST(ThreeStateReport, SecondFiguresNameTheLoadAndTheCapacitorOnZ) {
    TempFolder folder;
    auto inputs = inputs_in(folder, false);
    auto text = report::three_state_markdown(inputs);
    EXPECT_NE(text.find("| enable cell_rise at 0.0100 ns and 5.704 fF, 0.504 fF of it on Z's capacitor, run with no "
                        "pull element | "),
              std::string::npos)
        << text;

    auto bare = written(1);
    bare["arcs"][1].erase("pin_capacitance");
    inputs.capacitance = folder.file("bare.json", bare.dump());
    expect_error([&] { report::three_state_markdown(inputs); },
                 inputs.capacitance + ": the enable arc has no figure pin_capacitance");
}

TEST(ThreeStateReport, MissingOrGarbledResultFailsNamingTheFile) {
    TempFolder folder;
    auto inputs = inputs_in(folder, true);

    auto missing = inputs;
    missing.device = folder.path("nothing.json");
    expect_error([&] { report::three_state_markdown(missing); }, "cannot read " + missing.device);

    auto garbled = inputs;
    garbled.rc = folder.file("empty.json", "{}");
    expect_error([&] { report::three_state_markdown(garbled); },
                 garbled.rc + " is not a characterisation result with a cell and its arcs");
    garbled = inputs;
    garbled.capacitance = folder.file("cut.json", written(1).dump().substr(0, 60));
    expect_error([&] { report::three_state_markdown(garbled); }, garbled.capacitance + ": ");
    garbled = inputs;
    garbled.plain = folder.file("other.json", written(1, "sky130_fd_sc_hd__inv_1").dump());
    expect_error([&] { report::three_state_markdown(garbled); },
                 garbled.plain + " is a result of sky130_fd_sc_hd__inv_1, not of sky130_fd_sc_hd__ebufn_4");

    auto short_of_arcs = written(3);
    short_of_arcs["arcs"].erase(2);
    garbled = inputs;
    garbled.device = folder.file("short.json", short_of_arcs.dump());
    expect_error([&] { report::three_state_markdown(garbled); },
                 garbled.device + " has no three_state_disable arc from TE_B");
    auto no_sense = written(2);
    no_sense["arcs"][0].erase("timing_sense");
    garbled = inputs;
    garbled.capacitance = folder.file("no_sense.json", no_sense.dump());
    expect_error([&] { report::three_state_markdown(garbled); }, garbled.capacitance + ": ");
    auto no_grid = written(1);
    no_grid["grids"].erase(1);
    garbled = inputs;
    garbled.capacitance = folder.file("no_grid.json", no_grid.dump());
    expect_error([&] { report::three_state_markdown(garbled); },
                 garbled.capacitance + ": no grid entry for TE_B to Z three_state_enable");

    garbled = inputs;
    garbled.rc.clear();
    expect_error([&] { report::three_state_markdown(garbled); },
                 "needs the capacitance view's and the RC view's results");
}
