#include "expect_error.hpp"
#include "report/reduction.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace threadpi;

TEST(ReductionReport, SwapSectionQuotesTheFaultsMisses) {
    std::string log = "make: entering\nthread-pi: net_long: net_long misses and signoff/pending has no row flow:reduce:net_long:\n"
                      "  net_long misses: near-end delay +32.11% (a point), past 5% or 2 ps\n"
                      "  net_long misses: far-end delay +17.09% (a point), past 5% or 2 ps\n";
    auto section = report::swap_section(log, "command.log");
    EXPECT_NE(section.find("- far-end delay +17.09% (a point)"), std::string::npos) << section;
    EXPECT_NE(section.find("- near-end delay +32.11% (a point)"), std::string::npos) << section;
    EXPECT_NE(section.find("command.log"), std::string::npos) << section;

    expect_error([] { report::swap_section("  net_long misses: near-end delay +32.11%\n", "near.log"); },
                 "near.log holds no far-end delay miss");
    expect_error([] { report::swap_section("", "empty.log"); }, "empty.log");
    expect_error([] { report::swap_section("  net_short misses: far-end delay +9.00%\n", "other.log"); }, "other.log");
}

namespace {

using nlohmann::json;

json figure(const std::string& kind, const std::string& pin, double ours_ps, double full_ps) {
    return {{"kind", kind}, {"pin", pin}, {"ours_ps", ours_ps}, {"full_ps", full_ps},
            {"error_pct", 100 * (ours_ps / full_ps - 1)}, {"within", true}};
}

json ceff_point(const std::string& edge, int index, double slew_ns, double load_ff, double ceff_ff, int steps,
                const json& ramp, double residual_ps, const json& figures) {
    return {{"edge", edge}, {"point", index}, {"slew_ns", slew_ns}, {"load_ff", load_ff},
            {"pi", {{"c_near_ff", 2.0}, {"c_far_ff", 8.0}, {"r_pi_ohm", 50.0}}}, {"ceff_ff", ceff_ff},
            {"steps", steps}, {"iterates_ff", {ceff_ff}}, {"ramp", ramp},
            {"residual_ps", {{"low", residual_ps}, {"mid", 0.0}, {"high", residual_ps}}}, {"figures", figures}};
}

// near-end delay +1% at the rise point and -3% at the fall point; far-end slew
// +20%, +0.5% and -16%
json rise_point() {
    return ceff_point("rise", 0, 0.2, 5, 6.5, 4, {{"t0_ps", 20.0}, {"dt_ps", 40.0}, {"rd_ohm", 900.0}}, 1.25,
                      {figure("near_delay", "out", 101, 100), figure("near_slew", "out", 50, 50),
                       figure("far_delay", "load", 103, 100), figure("far_slew", "load", 120, 100),
                       figure("far_delay", "load_b", 100, 100), figure("far_slew", "load_b", 100.5, 100)});
}

json fall_point() {
    return ceff_point("fall", 1, 0.9, 20, 7.25, 5, {{"t0_ps", 30.0}, {"dt_ps", 60.0}, {"rd_ohm", 1100.0}}, -0.5,
                      {figure("near_delay", "out", 97, 100), figure("near_slew", "out", 49.75, 50),
                       figure("far_delay", "load", 99.5, 100), figure("far_slew", "load", 84, 100),
                       figure("far_delay", "load_b", 100, 100), figure("far_slew", "load_b", 100, 100)});
}

json single(const std::string& kind, double table_ps, double full_ps) {
    return {{"driver", "cell_a"}, {"edge", "rise"}, {"kind", kind}, {"slew_ns", 0.2}, {"load_ff", 5.0},
            {"table_ps", table_ps}, {"full_ps", full_ps}, {"error_pct", 100 * (table_ps / full_ps - 1)}};
}

// net_alpha with cell_a figured and cell_b not in the library, and net_beta left out
std::vector<json> ceff_results(const json& points) {
    json alpha{
        {"net", "net_alpha"},
        {"written", true},
        {"load_pins",
         {{"written", true},
          {"pins",
           {{{"pin", "load"}, {"cell", "cell_c"}, {"cell_pin", "A"}, {"capacitance_ff", 1.5}},
            {{"pin", "load_b"}, {"cell", "cell_d"}, {"cell_pin", "B"}, {"capacitance_ff", 2.25}}}},
          {"pi", {{"c_near_ff", 2.5}, {"r_pi_ohm", 50.0}, {"c_far_ff", 10.0}}},
          {"loads", json::array()}}},
        {"drivers",
         {{{"cell", "cell_a"}, {"written", false}, {"points", points}},
          {{"cell", "cell_b"}, {"written", false}, {"reason", "not in the written library"}}}},
        {"single",
         {single("near_delay", 98, 100), single("near_delay", 95, 100), single("near_slew", 45, 50),
          single("near_slew", 60, 50)}},
        {"second",
         {{"driver", "cell_a"},
          {"edge", "rise"},
          {"point", 0},
          {"ceff_ff", 6.5},
          {"rows",
           {{{"figure", "mid crossing ps"}, {"ours", 101.0}, {"ngspice", 100.0}, {"difference_pct", 1.0},
             {"within", true}},
            {{"figure", "pi charge fC"}, {"ours", 10.0}, {"ngspice", 10.25}, {"difference_pct", -2.439},
             {"within", false}}}}}},
        {"open",
         {{{"key", "flow:ceff:net_alpha:cell_b"},
           {"reason", "cell_b is not in the written library, so its ceff figures are open"}},
          {{"key", "flow:ceff:net_alpha:second"}, {"reason", "misses 1%: pi charge fC 10 against 10.25 in ngspice"}}}}};
    json beta{{"net", "net_beta"}, {"written", false}, {"reason", "the reduce step left the net out"}};
    return {alpha, beta};
}

std::string between(const std::string& text, const std::string& from, const std::string& to) {
    auto start = text.find(from);
    if (start == std::string::npos)
        return "";
    auto end = text.find(to, start + from.size());
    return text.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

void expect_holds(const std::string& text, const std::string& part) {
    EXPECT_NE(text.find(part), std::string::npos) << "no '" << part << "' in\n" << text;
}

}

TEST(CeffReport, EverySectionWithItsNumbers) {
    auto text = report::ceff_report(ceff_results({rise_point(), fall_point()}), "a test run");

    expect_holds(text, "# Delay calculation through Ceff\n\nGenerated by thread-pi reduction-report from the ceff step "
                       "of a test run.");
    expect_holds(text, "| net_beta | the reduce step left the net out |");

    auto capacitance = between(text, "## Effective capacitance", "## Fitted driver");
    expect_holds(capacitance, "| net_alpha | cell_a | rise | 0 | 0.2000 | 5.000 | 10.000 | 6.500 | 0.650 | 4 |");
    expect_holds(capacitance, "| net_alpha | cell_a | fall | 1 | 0.9000 | 20.000 | 10.000 | 7.250 | 0.725 | 5 |");
    EXPECT_EQ(capacitance.find("net_beta"), std::string::npos);
    EXPECT_EQ(capacitance.find("cell_b"), std::string::npos);

    auto fitted = between(text, "## Fitted driver", "## Pi with load pins");
    expect_holds(fitted, "residuals at the low and high crossings are equal");
    expect_holds(fitted, "| net_alpha | cell_a | rise | 0 | 20.00 | 40.00 | 900.0 | +1.250 |");
    expect_holds(fitted, "| net_alpha | cell_a | fall | 1 | 30.00 | 60.00 | 1100.0 | -0.500 |");

    expect_holds(between(text, "## Pi with load pins", "## The project's"),
                 "| net_alpha | load on cell_c A 1.500 fF, load_b on cell_d B 2.250 fF | 2.500 | 50.00 | 10.000 |");

    auto calculation = between(text, "## The project's delay calculation", "## Single-Ceff");
    expect_holds(calculation, "| net_alpha | cell_a | near-end slew | -0.50% | 49.75 | 50.00 | fall point 1, 0.9000 ns, "
                              "20.000 fF, out | yes | left out |");
    expect_holds(calculation, "| net_alpha | cell_a | far-end delay | +3.00% | 103.00 | 100.00 | rise point 0, 0.2000 ns, "
                              "5.000 fF, load | yes | left out |");
    expect_holds(calculation, "| net_alpha | cell_a | far-end slew | +20.00% | 120.00 | 100.00 | rise point 0, 0.2000 "
                              "ns, 5.000 fF, load | no | left out |");
    expect_holds(calculation, "| net_alpha | cell_b | not in the written library |");
    for (const std::string heading : {"### near-end delay", "### near-end slew", "### far-end delay", "### far-end slew"})
        expect_holds(calculation, heading + "\n\n");
    expect_holds(calculation, "### far-end delay\n\n4 figures, median 0.00%, 0 beyond 15% either way");

    auto single_figures = between(text, "## Single-Ceff figures", "## Second figures");
    expect_holds(single_figures, "gate nothing, because OpenSTA computes its own Ceff");
    expect_holds(single_figures, "### net_alpha, cell_a, near-end delay\n\n2 figures, median -3.50%, 0 beyond 15%");
    expect_holds(single_figures, "### net_alpha, cell_a, near-end slew\n\n2 figures, median 5.00%, 1 beyond 15%");
    EXPECT_EQ(single_figures.find("cell_b"), std::string::npos);

    auto second = between(text, "## Second figures", "## Open items");
    expect_holds(second, "| net_alpha | cell_a | rise | 0 | 6.500 | mid crossing ps | 101.000 | 100.000 | +1.000% | yes |");
    expect_holds(second, "| net_alpha | cell_a | rise | 0 | 6.500 | pi charge fC | 10.000 | 10.250 | -2.439% | no |");

    auto open = between(text, "## Open items of the ceff step", "\n## ");
    expect_holds(open, "| flow:ceff:net_alpha:cell_b | cell_b is not in the written library, so its ceff figures are "
                       "open |");
    expect_holds(open, "| flow:ceff:net_alpha:second | misses 1%: pi charge fC 10 against 10.25 in ngspice |");
}

TEST(CeffReport, PiWithLoadPinsOpenNamesTheMissingCells) {
    auto results = ceff_results({rise_point(), fall_point()});
    results[0]["load_pins"] = {{"written", false}, {"missing", {"cell_c", "cell_d"}}};
    auto text = report::ceff_report(results, "a test run");
    expect_holds(text, "| net_alpha | open, cell_c, cell_d missing | open | open | open |");

    results[0]["second"] = nullptr;
    expect_holds(report::ceff_report(results, "a test run"), "There are no second figures of net_alpha.");
}

TEST(CeffReport, WorstRowWhicheverPointComesFirst) {
    const std::string worst_delay = "| net_alpha | cell_a | near-end delay | -3.00% | 97.00 | 100.00 | fall point 1, "
                                    "0.9000 ns, 20.000 fF, out | yes | left out |";
    const std::string worst_slew = "| net_alpha | cell_a | far-end slew | +20.00% | 120.00 | 100.00 | rise point 0, "
                                   "0.2000 ns, 5.000 fF, load | no | left out |";
    for (const auto& points : {json{rise_point(), fall_point()}, json{fall_point(), rise_point()}}) {
        auto text = report::ceff_report(ceff_results(points), "a test run");
        expect_holds(text, worst_delay);
        expect_holds(text, worst_slew);
        EXPECT_EQ(text.find("| near-end delay | +1.00%"), std::string::npos);
        EXPECT_EQ(text.find("| far-end slew | -16.00%"), std::string::npos);
    }
}

TEST(CeffReport, HistogramCountsFiguresBeyondTheBins) {
    auto text = report::ceff_report(ceff_results({rise_point(), fall_point()}), "a test run");
    auto far_slew = between(text, "### far-end slew", "## Single-Ceff");
    expect_holds(far_slew, "4 figures, median 0.25%, 2 beyond 15% either way");

    std::map<std::string, std::string> counts;
    std::istringstream lines(far_slew);
    for (std::string line; std::getline(lines, line);) {
        auto close = line.find_first_of(")");
        if (line.rfind("  ", 0) == 0 && close != std::string::npos)
            counts[line.substr(2, close - 1)] = line.substr(line.find_last_of(' ') + 1);
    }
    ASSERT_EQ(counts.size(), 32u) << far_slew;
    EXPECT_EQ(counts["(-inf, -15)"], "1");
    EXPECT_EQ(counts["[0, 1)"], "2");
    EXPECT_EQ(counts["[15, inf)"], "1");
    EXPECT_EQ(counts["[-1, 0)"], "0");
    EXPECT_EQ(counts["[14, 15)"], "0");
}

TEST(CeffReport, MissingSectionNamesNetAndSection) {
    for (const auto& [key, section] : std::vector<std::pair<std::string, std::string>>{
             {"load_pins", "pi with load pins"},
             {"drivers", "effective capacitance"},
             {"single", "single-Ceff figures"},
             {"second", "second figures"},
             {"open", "open items"}}) {
        auto results = ceff_results({rise_point(), fall_point()});
        results[0].erase(key);
        expect_error([&] { report::ceff_report(results, "a test run"); },
                     "ceff result of net_alpha, " + section + ": no " + key);
    }

    auto results = ceff_results({rise_point(), fall_point()});
    results[0].erase("written");
    expect_error([&] { report::ceff_report(results, "a test run"); }, "ceff result of net_alpha: no written");

    results = ceff_results({rise_point(), fall_point()});
    results[1].erase("reason");
    expect_error([&] { report::ceff_report(results, "a test run"); }, "ceff result of net_beta, nets left out: no reason");

    auto point = fall_point();
    point.erase("ramp");
    expect_error([&] { report::ceff_report(ceff_results({rise_point(), point}), "a test run"); },
                 "ceff result of net_alpha, fitted driver: no ramp");

    point = fall_point();
    point["residual_ps"]["high"] = -0.25;
    expect_error([&] { report::ceff_report(ceff_results({rise_point(), point}), "a test run"); },
                 "ceff result of net_alpha, fitted driver: cell_a fall point 1: residuals -0.500000 ps at low and -0.250000 ps at high differ");

    results = ceff_results({rise_point(), fall_point()});
    results[0]["drivers"][1].erase("reason");
    expect_error([&] { report::ceff_report(results, "a test run"); }, "ceff result of net_alpha, effective capacitance");

    results = ceff_results({rise_point(), fall_point()});
    results[0]["single"] = json::array();
    expect_error([&] { report::ceff_report(results, "a test run"); },
                 "ceff result of net_alpha, single-Ceff figures: cell_a has no single-Ceff near-end delay figure");

    results = ceff_results({rise_point(), fall_point()});
    results.push_back(results[0]);
    expect_error([&] { report::ceff_report(results, "a test run"); }, "two results of net_alpha");
    expect_error([] { report::ceff_report({}, "a test run"); }, "no results");
}

namespace {

json proof_figure(const std::string& driver, const std::string& kind, const std::string& edge, double slew_ns,
                  double reduced_ps, double full_ps) {
    return {{"driver", driver}, {"edge", edge}, {"kind", kind}, {"pin", "load"}, {"slew_ns", slew_ns},
            {"load_ff", 4.0}, {"reduced_ps", reduced_ps}, {"full_ps", full_ps}};
}

// one net driven by cell_a, every figure but the near-end delays exact
json reduced_net(const std::string& net, bool written, const std::vector<json>& near_delays) {
    json figures = near_delays;
    for (const std::string kind : {"near_slew", "far_delay", "far_slew"})
        figures.push_back(proof_figure("cell_a", kind, "rise", 0.1, 100, 100));
    return {{"net", net},
            {"sections", 4},
            {"written", written},
            {"wire_pi",
             {{"c_near_ff", 0.25}, {"r_pi_ohm", 9.5}, {"c_far_ff", 1.5}, {"sum_ff", 1.75}, {"extracted_ff", 1.75},
              {"difference_ff", 0.0}}},
            {"moment_check",
             {{"rows",
               {{{"moment", "y1"}, {"difference_pct", -0.00001}}, {{"moment", "y2"}, {"difference_pct", 0.0125}}}}}},
            {"wire_loads",
             {{{"pin", "load"}, {"m1_ps", -0.015}, {"m2_ps2", 0.0002}, {"b2_ps2", 0.00004}, {"form", "two poles"},
               {"time_constants_ps", {0.0126, 0.003}}}}},
            {"pole_check",
             {{"driver", "cell_a"},
              {"rows",
               {{{"pin", "load"}, {"level", "mid"}, {"computed_ps", 218.125}, {"ngspice_ps", 218.25},
                 {"difference_ps", -0.125}, {"allowed_ps", 1.0}}}}}},
            {"proof", {{"figures", figures}}},
            {"misses", written ? json::array() : json::array({"near-end delay -4.00%, past 5% or 2 ps"})}};
}

// near-end delay +1% at one point and -4% at another
json first_delay() {
    return proof_figure("cell_a", "near_delay", "rise", 0.1, 101, 100);
}

json second_delay() {
    return proof_figure("cell_a", "near_delay", "fall", 0.5, 96, 100);
}

}

TEST(ReductionReport, TablesOfEveryNet) {
    auto text = report::reduction_report({reduced_net("net_alpha", true, {first_delay(), second_delay()})},
                                         "a test run");
    expect_holds(text, "Generated by thread-pi reduction-report from the reduce step of a test run.");
    expect_holds(text, "| net_alpha | 4 | 0.250 | 9.50 | 1.500 | 1.750 | 1.750 | +0.0000 | y1 -0.0000%, y2 +0.0125% | "
                       "yes |");
    expect_holds(text, "| net_alpha | load | -0.015 | 0.000 | 0.000 | two poles | 0.013, 0.003 |");
    expect_holds(text, "| net_alpha | cell_a | load | mid | 218.125 | 218.250 | -0.1250 | 1.000 |");
    expect_holds(text, "### near_delay\n\n2 figures, median -1.50%");
    expect_holds(text, "## Nets left out\n\nNone.\n");
}

TEST(ReductionReport, WorstRowWhicheverFigureComesFirst) {
    const std::string worst =
        "| net_alpha | cell_a | near_delay | -4.00% | 96.00 | 100.00 | fall, 0.5000 ns, 4.000 fF, load | yes |";
    std::vector<std::vector<json>> orders{{first_delay(), second_delay()}, {second_delay(), first_delay()}};
    for (const auto& delays : orders) {
        auto text = report::reduction_report({reduced_net("net_alpha", true, delays)}, "a test run");
        expect_holds(text, worst);
        EXPECT_EQ(text.find("| near_delay | +1.00%"), std::string::npos) << text;
    }
}

TEST(ReductionReport, NetLeftOutWithItsMisses) {
    auto text = report::reduction_report({reduced_net("net_alpha", true, {first_delay()}),
                                          reduced_net("net_beta", false, {second_delay()})},
                                         "a test run");
    expect_holds(text, "## Nets left out\n\n- net_beta: near-end delay -4.00%, past 5% or 2 ps\n");
}

TEST(ReductionReport, GarbledResultsFail) {
    auto result = reduced_net("net_alpha", true, {first_delay()});
    result.erase("wire_pi");
    expect_error([&] { report::reduction_report({result}, "a test run"); },
                 "reduction result of net_alpha has no wire_pi");

    result = reduced_net("net_alpha", true, {first_delay()});
    result["proof"]["figures"] = json::array({proof_figure("cell_a", "near_slew", "rise", 0.1, 100, 100)});
    expect_error([&] { report::reduction_report({result}, "a test run"); }, "no near_delay figures");
    expect_error([] { report::reduction_report({}, "a test run"); }, "no results");
}

TEST(ReductionReport, CeffResultsMustBeOfTheReducedNets) {
    TempFolder folder;
    auto reduced = folder.file("net_alpha.json", reduced_net("net_alpha", true, {first_delay()}).dump());
    auto results = ceff_results({rise_point(), fall_point()});
    auto alpha = folder.file("ceff_alpha.json", results[0].dump());
    auto beta = folder.file("ceff_beta.json", results[1].dump());

    report::ReductionSources sources{{reduced}, {alpha}, ""};
    auto text = report::reduction_markdown(sources, "a test run");
    expect_holds(text, "# Reduced nets");
    expect_holds(text, "\n# Delay calculation through Ceff");
    EXPECT_EQ(text.find("## Swap of c_near and c_far"), std::string::npos);

    sources.ceffs = {alpha, beta};
    expect_error([&] { report::reduction_markdown(sources, "a test run"); },
                 "the ceff results are of net_alpha, net_beta, the reduce results of net_alpha");

    sources.ceffs = {};
    sources.fault_log = folder.file("command.log", "  net_long misses: far-end delay +17.09% (a point)\n");
    expect_holds(report::reduction_markdown(sources, "a test run"), "\n## Swap of c_near and c_far on net_long");
    sources.fault_log = folder.path("absent.log");
    expect_error([&] { report::reduction_markdown(sources, "a test run"); }, "absent.log");
}
