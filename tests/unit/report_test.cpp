#include "expect_error.hpp"
#include "report/extraction.hpp"
#include "report/lumped.hpp"
#include "report/lvs.hpp"
#include "report/open_items.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <algorithm>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

using namespace threadpi;
using nlohmann::json;

namespace {

void expect_holds(const std::string& text, const std::string& part) {
    EXPECT_NE(text.find(part), std::string::npos) << "no '" << part << "' in\n" << text;
}

json net_figures(const std::string& net, bool signal, double resistance_ohm, double capacitance_ff, double width_um) {
    return {{"net", net},
            {"port", true},
            {"signal", signal},
            {"terminals", 2},
            {"capacitance_ff", capacitance_ff},
            {"resistance_ohm", resistance_ohm},
            {"resistance_path", "port to every terminal"},
            {"diffusion_width_um", width_um}};
}

json against_ext(const std::string& net, double netlist_ff, double extracted_ff) {
    return {{"net", net}, {"netlist_ff", netlist_ff}, {"extracted_ff", extracted_ff}, {"within", true}};
}

// an inverter whose Y is the probed output, every check within its bound
json cell_check(const std::string& cell, double width_um = 1, double resistance_ohm = 100,
                double capacitance_ff = 0.4) {
    return {{"cell", cell},
            {"nets",
             {net_figures("A", true, 250, 0.25, 0), net_figures("Y", true, resistance_ohm, capacitance_ff, width_um),
              net_figures("VGND", false, 400, 0.75, 0.65)}},
            {"labels",
             {{{"pin", "Y"}, {"label", "Y.label2"}, {"node", true}, {"resistance_ohm", 18.5}},
              {{"pin", "VGND"}, {"label", "VGND.label2"}, {"node", false}}}},
            {"extraction", {against_ext("A", 0.25, 0.25), against_ext("Y", 0.4, 0.4)}},
            {"terminal_differences", json::array()},
            {"library_view",
             {{"netlist", "build/netlist/" + cell + ".sp"},
              {"nets", 3},
              {"bound_ff", 0.01},
              {"largest_difference_ff", -0.0031},
              {"largest_difference_net", "Y"},
              {"dropped", json::array()},
              {"resistors", 0},
              {"devices", 2}}},
            {"second",
             {{"net", "Y"},
              {"capacitance", {{"graph_ff", 0.4}, {"ngspice_ff", 0.401}, {"within", true}}},
              {"resistance", {{"graph_ohm", 100.0}, {"ngspice_ohm", 100.05}, {"within", true}}}}}};
}

json net_check(const std::string& net) {
    return {{"net", net},
            {"sections", 4},
            {"sections_least", 4},
            {"capacitance", {{"extracted_ff", 1.75}, {"hand_ff", 1.75}, {"magic_ff", 1.75}, {"within", true}}},
            {"loads",
             {{{"pin", "load"}, {"extracted_ohm", 17.876}, {"hand_ohm", 17.75}, {"difference_pct", 0.7},
               {"within", true}}}},
            {"within", true}};
}

report::ExtractionChecks extraction_checks(const std::vector<json>& cells, const std::vector<json>& nets = {}) {
    return {cells, nets};
}

const std::string inverter = "sky130_fd_sc_hd__inv_1";
const std::vector<std::string> strengths{inverter, "sky130_fd_sc_hd__inv_2"};

// the inverter's second strength, with the same z' and c'
json second_strength() {
    return cell_check("sky130_fd_sc_hd__inv_2", 2, 50, 0.8);
}

}

TEST(ReportOpenItems, ListAgainstChecks) {
    std::vector<report::OpenItem> items{{"flow:layout:net_long", "misses"},
                                        {"flow:check:drive_scaling", "not built yet"},
                                        {"flow:other", "kept"}};
    report::Verdicts verdicts{{"flow:layout:net_long", "flow:layout:net_short"},
                              {{"flow:layout:net_short", "5.1% off"}},
                              {"flow:check:drive_scaling"}};
    EXPECT_EQ(report::open_item_problems(items, verdicts),
              (std::vector<std::string>{"flow:layout:net_long is listed but passes",
                                        "flow:check:drive_scaling says the check is not built, but it ran",
                                        "flow:layout:net_short fails and is not listed: 5.1% off"}));
    EXPECT_TRUE(report::open_item_problems({{"flow:layout:net_short", "5.1% off"}},
                                           {{"flow:layout:net_short"}, {{"flow:layout:net_short", "5.1% off"}}, {}})
                    .empty());

    report::throw_open_item_problems({}, "nothing to say");
    expect_error([] { report::throw_open_item_problems({"one", "two"}, "pending:"); }, "pending:\n  one\n  two");
}

TEST(ExtractionReport, FailuresInTheirOrder) {
    auto cell = cell_check(inverter);
    EXPECT_TRUE(report::cell_failures(cell).empty());
    cell["extraction"][1]["within"] = false;
    cell["terminal_differences"] = {{{"net", "A"}}};
    cell["second"]["resistance"] = {{"failure", "no output"}};
    EXPECT_EQ(report::cell_failures(cell),
              (std::vector<std::string>{"capacitance of Y is 0.4000 fF in the netlist against 0.4000 fF extracted",
                                        "terminals of A differ from the PDK netlist",
                                        "resistance run failed: no output"}));

    auto net = net_check("net_short");
    EXPECT_TRUE(report::net_failures(net).empty());
    net["within"] = false;
    EXPECT_EQ(report::net_failures(net), std::vector<std::string>{"fails its check"});
    net["sections"] = 3;
    net["loads"][0]["within"] = false;
    EXPECT_EQ(report::net_failures(net),
              (std::vector<std::string>{"3 sections in the netlist, drawn for at least 4",
                                        "resistance to load 0.70% from the hand figure"}));
}

TEST(ExtractionReport, JudgedUnderTheirKeysWithTheFirstReason) {
    auto failing = cell_check(inverter);
    failing["second"]["capacitance"]["within"] = false;
    failing["second"]["resistance"]["within"] = false;
    auto checks = extraction_checks({failing, second_strength()}, {net_check("net_short")});
    auto judgement = report::judge_extraction(checks, strengths);
    EXPECT_EQ(judgement.verdicts.judged,
              (std::set<std::string>{"flow:check:wiring_rc:" + inverter, "flow:check:wiring_rc:" + strengths[1],
                                     "flow:layout:net_short", "flow:check:drive_scaling:" + inverter,
                                     "flow:check:drive_scaling:" + strengths[1]}));
    EXPECT_EQ(judgement.verdicts.failing,
              (std::map<std::string, std::string>{{"flow:check:wiring_rc:" + inverter, "capacitance of Y misses its "
                                                                                       "ngspice run"}}));
    EXPECT_EQ(judgement.verdicts.built.count("flow:check:drive_scaling"), 1u);

    expect_error([] { report::judge_extraction(extraction_checks({cell_check(inverter)}), {"sky130_fd_sc_hd__inv_2"}); },
                 "drive-strength cell sky130_fd_sc_hd__inv_2 has no check result");
    auto without_output = cell_check(inverter);
    without_output["second"]["net"] = "Z";
    expect_error([&] { report::judge_extraction(extraction_checks({without_output}), {inverter}); },
                 inverter + " has no figures for its output Z");
}

TEST(ExtractionReport, ChecksAreCellsOrNets) {
    TempFolder folder;
    auto cell = folder.file("cell.json", cell_check(inverter).dump());
    auto net = folder.file("net.json", net_check("net_short").dump());
    auto checks = report::read_extraction_checks({net, cell});
    EXPECT_EQ(checks.cells.size(), 1u);
    EXPECT_EQ(checks.nets.size(), 1u);

    auto other = folder.file("other.json", json{{"two_port", "extrinsic"}}.dump());
    expect_error([&] { report::read_extraction_checks({cell, other}); }, "other.json is neither a cell nor a net check");
    expect_error([&] { report::read_extraction_checks({net}); }, "no cell checks given");
    expect_error([&] { report::read_extraction_checks({folder.path("absent.json")}); }, "cannot read");
}

TEST(ExtractionReport, TableOfEveryNet) {
    auto csv = report::extraction_csv(extraction_checks({cell_check(inverter)}, {net_check("net_short")}));
    expect_holds(csv, "source,net,kind,terminals,capacitance_ff,resistance_ohm,resistance_path,second_figure,"
                      "second_value,difference_pct\n");
    expect_holds(csv, inverter + ",A,port,2,0.25000,250.000,port to every terminal,,,\n");
    expect_holds(csv, inverter + ",Y,port,2,0.40000,100.000,port to every terminal,ngspice ac capacitance ff and dc "
                                 "resistance ohm,0.40100 100.050,0.2500\n");
    expect_holds(csv, "net_short,net_short,drawn,4,1.75000,17.876,driver to load,hand resistance ohm,17.750,0.7000\n");
}

TEST(ExtractionReport, WorstNetAndLargestPinsInBothOrders) {
    for (bool reversed : {false, true}) {
        auto cell = cell_check(inverter);
        cell["extraction"] = {against_ext("A", 0.25, 0.2505), against_ext("Y", 0.4, 0.4002)};
        cell["nets"] = {net_figures("A", true, 250, 0.25, 0), net_figures("Y", true, 100, 0.4, 1)};
        if (reversed) {
            std::swap(cell["extraction"][0], cell["extraction"][1]);
            std::swap(cell["nets"][0], cell["nets"][1]);
        }
        auto checks = extraction_checks({cell, second_strength()});
        auto text = report::extraction_markdown(checks, report::judge_extraction(checks, strengths), "a test run");
        expect_holds(text, "| inv_1 | 2 | 0.1996% (A) | equal | 250.0 (A) | 0.400 (Y) |");
    }
}

TEST(ExtractionReport, FurthestStrengthInBothOrders) {
    std::vector<json> cells{cell_check("sky130_fd_sc_hd__clkbuf_1", 1, 100, 0.4),
                            cell_check("sky130_fd_sc_hd__clkbuf_2", 2, 52, 0.8),
                            cell_check("sky130_fd_sc_hd__clkbuf_4", 4, 20, 1.6)};
    std::vector<std::string> scaled{"sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__clkbuf_2",
                                    "sky130_fd_sc_hd__clkbuf_4"};
    for (bool reversed : {false, true}) {
        if (reversed)
            std::reverse(scaled.begin(), scaled.end());
        auto checks = extraction_checks(cells);
        auto judgement = report::judge_extraction(checks, scaled);
        auto text = report::extraction_markdown(checks, judgement, "a test run");
        expect_holds(text, "Medians: z' 100.0 Ohm um, c' 0.4000 fF/um. Furthest from its median: clkbuf_4.\n");
        expect_holds(text, "| clkbuf_4 | 4.00 | 20.00 | 1.600 | 80.0 | 0.4000 | -20.0% | 0.0% | yes |");
        EXPECT_TRUE(judgement.verdicts.failing.empty());
    }
}

TEST(ExtractionReport, SectionsAndMisses) {
    auto failing = net_check("net_long");
    failing["sections"] = 3;
    auto checks = extraction_checks({cell_check(inverter), second_strength()}, {failing});
    auto text = report::extraction_markdown(checks, report::judge_extraction(checks, strengths), "a test run");
    expect_holds(text, "Generated by `thread-pi extraction-report` from a test run.\n\n# Extraction figures\n");
    expect_holds(text, "| inv_1 | Y | label2 18.50 |  |\n");
    expect_holds(text, "| inv_1 | VGND |  | label2 |\n");
    expect_holds(text, "| inv_1 | Y | 0.4000 | 0.4010 | 100.000 | 100.050 | yes |\n");
    expect_holds(text, "| net_long | 3 | 4 | load | 17.88 | 17.75 | 1.750 | 1.750 | no |\n");
    expect_holds(text, "## Misses\n\n| key | reason |\n| --- | --- |\n"
                       "| flow:layout:net_long | 3 sections in the netlist, drawn for at least 4 |\n");

    expect_holds(text, "## Library view\n");
    expect_holds(text, "| inv_1 | 3 | -0.0031 (Y) | none | 2 |\n");
    expect_holds(text, "| inv_2 | 3 | -0.0031 (Y) | none | 2 |\n");

    auto unlabelled = cell_check(inverter);
    unlabelled.erase("labels");
    auto bare = extraction_checks({unlabelled, second_strength()});
    expect_error([&] { report::extraction_markdown(bare, report::judge_extraction(bare, strengths), "run"); },
                 inverter + " has no pin labels in its check result");

    auto unchecked = cell_check(inverter);
    unchecked.erase("library_view");
    auto without_view = extraction_checks({second_strength(), unchecked});
    expect_error(
        [&] { report::extraction_markdown(without_view, report::judge_extraction(without_view, strengths), "run"); },
        inverter + " has no library view figures in its check result");
}

TEST(ExtractionReport, LibraryViewWithDroppedCapacitors) {
    auto cell = cell_check(inverter);
    cell["library_view"]["largest_difference_ff"] = 0.0045;
    cell["library_view"]["largest_difference_net"] = "A";
    cell["library_view"]["dropped"] = {
        {{"name", "C7"}, {"nodes", {"Y.n0", "Y.t1"}}, {"value", "0.0312f"}, {"capacitance_ff", 0.0312}, {"net", "Y"}},
        {{"name", "C9"}, {"nodes", {"A", "A.t0"}}, {"value", "0.002f"}, {"capacitance_ff", 0.002}, {"net", "A"}}};
    auto checks = extraction_checks({cell, second_strength()});
    auto text = report::extraction_markdown(checks, report::judge_extraction(checks, strengths), "a test run");
    expect_holds(text, "| inv_1 | 3 | +0.0045 (A) | C7 0.0312 fF on Y, C9 0.0020 fF on A | 2 |\n");
}

namespace {

json fit_result(const std::string& name, const std::string& kind, const std::string& port1, const std::string& port2) {
    return {{"two_port", name},
            {"kind", kind},
            {"port1", port1},
            {"port2", port2},
            {"fit",
             {{"rg_ohm", 80.0}, {"rd_ohm", 35.0}, {"ls_h", 53e-12}, {"ld_h", 204e-12}, {"lg_h", 205e-12},
              {"b_rad2_per_s2", 0.0}, {"largest_residual", 0.0015}, {"condition", 34.0}, {"frequencies", 53}}}};
}

}

TEST(LumpedReport, CellsNetsAndTheProof) {
    TempFolder folder;
    auto network = fit_result("extrinsic", "network", "port1", "port2");
    network["recovered"] = {{"rg_ohm", {{"expected", 80.0}, {"recovered", 80.0000002}, {"error_pct", 2.5e-7}}}};
    folder.file("inv.json", json{{"nets", {{{"net", "A"}, {"resistance_ohm", 100.0}},
                                                                   {{"net", "Y"}, {"resistance_ohm", 50.0}}}}}
                                                       .dump());
    folder.file("wire.json", json{{"loads", {{{"pin", "far"}, {"extracted_ohm", 230.0}}}}}.dump());
    auto failed = fit_result("broken", "net", "drv", "far");
    failed["failure"] = "rank-deficient system";
    std::vector<std::string> fits{folder.file("fit_extrinsic.json", network.dump()),
                                  folder.file("fit_inv.json", fit_result("inv", "cell", "A", "Y").dump()),
                                  folder.file("fit_wire.json", fit_result("wire", "net", "drv", "far").dump()),
                                  folder.file("fit_broken.json", failed.dump())};
    auto lumped = report::lumped_report(fits, folder.path().string(), "a test run");

    expect_holds(lumped.markdown, "Generated by thread-pi lumped-report from the fits of a test run.");
    expect_holds(lumped.markdown, "| Rg (Ohm) | 80 | 80.0000002 | 2.5e-07% |\n");
    expect_holds(lumped.markdown, "\nLargest residual 0.15%, condition number 34.0, 53 frequencies.\n");
    expect_holds(lumped.markdown, "| inv | A to Y | 80.00 | 35.00 | 100.00 / 50.00 | -20.0% / -30.0% | 205.0 / 53.0 / "
                                  "204.0 |  | 0.150% | 34 |\n");
    expect_holds(lumped.markdown, "| wire | drv to far | 80.00 | 35.00 | 230.00 through | -50.0% (Rg + Rd) |");
    expect_holds(lumped.markdown, "| broken | net | fit failed: rank-deficient system | | | | | | | | |\n");
    expect_holds(lumped.csv, "inv,cell,A,Y,80.0000,35.0000,53.000,204.000,205.000,,0.1500,34.0,100.000,50.000,,-20.0,"
                             "-30.0,,\n");
    expect_holds(lumped.csv, "wire,net,drv,far,80.0000,35.0000,53.000,204.000,205.000,,0.1500,34.0,,,230.000,,,-50.0,\n");
    expect_holds(lumped.csv, "broken,net,drv,far," + std::string(14, ',') + "rank-deficient system\n");

    EXPECT_EQ(lumped.verdicts.judged, (std::set<std::string>{"flow:fit:extrinsic", "flow:fit:inv", "flow:fit:wire",
                                                             "flow:fit:broken"}));
    EXPECT_EQ(lumped.verdicts.failing,
              (std::map<std::string, std::string>{{"flow:fit:broken", "rank-deficient system"}}));
    EXPECT_EQ(lumped.verdicts.built, std::set<std::string>{"flow:fit:z_parameters"});
}

TEST(LumpedReport, MissingDcFiguresFail) {
    TempFolder folder;
    auto cell_fit = folder.file("fit_inv.json", fit_result("inv", "cell", "A", "Y").dump());
    expect_error([&] { report::lumped_report({cell_fit}, folder.path().string(), "run"); }, "inv.json");

    folder.file("inv.json", json{{"nets", {{{"net", "A"}, {"resistance_ohm", 100.0}}}}}.dump());
    expect_error([&] { report::lumped_report({cell_fit}, folder.path().string(), "run"); }, "inv.json has no net Y");

    folder.file("wire.json", json{{"loads", {{{"pin", "near"}, {"extracted_ohm", 20.0}}}}}.dump());
    auto net_fit = folder.file("fit_wire.json", fit_result("wire", "net", "drv", "far").dump());
    expect_error([&] { report::lumped_report({net_fit}, folder.path().string(), "run"); }, "wire.json has no load far");
}

namespace {

const std::string lvs_summary =
    "Subcircuit summary:\n"
    "Circuit 1: CELL                            |Circuit 2: CELL                            \n"
    "-------------------------------------------|-------------------------------------------\n"
    "sky130_fd_pr__nfet_01v8 (1)                |nfet_01v8 (1)                              \n"
    "sky130_fd_pr__pfet_01v8_hvt (1)            |pfet_01v8_hvt (1)                          \n"
    "Number of devices: 2                       |Number of devices: 2                       \n"
    "Number of nets: 6                          |Number of nets: 6                          \n"
    "---------------------------------------------------------------------------------------\n";

std::string lvs_file(const TempFolder& folder, const std::string& cell, bool matched) {
    return folder.file(cell + ".result", cell + (matched ? " pass\n" : " fail\n") + lvs_summary +
                                             (matched ? "Netlists match uniquely.\n" : "Netlists do not match.\n") +
                                             "Final result: Circuits match uniquely.\n");
}

}

TEST(LvsReport, TableConsoleAndVerdicts) {
    TempFolder folder;
    auto lvs = report::lvs_report({lvs_file(folder, "sky130_fd_sc_hd__inv_1", true),
                                   lvs_file(folder, "sky130_fd_sc_hd__inv_2", false)},
                                  "a test run");
    expect_holds(lvs.markdown, "from netgen's comparisons of the device views in a test run.\n");
    expect_holds(lvs.markdown, "| sky130_fd_sc_hd__inv_1 | pass | 2 | 2 |  |\n");
    expect_holds(lvs.markdown, "| sky130_fd_sc_hd__inv_2 | fail | 2 | 2 | Netlists do not match.; Final result: "
                               "Circuits match uniquely. |\n");
    EXPECT_EQ(lvs.console.substr(0, lvs.console.find('\n') + 1), "sky130_fd_sc_hd__inv_2: fail\n");
    expect_holds(lvs.console, "Netlists do not match.\n");
    EXPECT_EQ(lvs.console.substr(lvs.console.rfind('\n', lvs.console.size() - 2) + 1),
              "lvs: 1 of 2 cells match the kit CDL\n");
    EXPECT_EQ(lvs.verdicts.judged,
              (std::set<std::string>{"flow:lvs:sky130_fd_sc_hd__inv_1", "flow:lvs:sky130_fd_sc_hd__inv_2"}));
    EXPECT_EQ(lvs.verdicts.failing.size(), 1u);
    EXPECT_EQ(lvs.verdicts.failing.count("flow:lvs:sky130_fd_sc_hd__inv_2"), 1u);
}

TEST(LvsReport, CellWithTwoResultsFails) {
    TempFolder folder;
    auto path = lvs_file(folder, "sky130_fd_sc_hd__inv_1", true);
    expect_error([&] { report::lvs_report({path, path}, "run"); }, "sky130_fd_sc_hd__inv_1 has two lvs results");
    expect_error([&] { report::lvs_report({folder.path("sky130_fd_sc_hd__inv_4.result")}, "run"); }, "no lvs result");
}
