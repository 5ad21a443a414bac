#include "liberty/dcalc.hpp"
#include "liberty/library.hpp"
#include "report/three_state.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace threadpi;

namespace {

using namespace flow;

const std::string cell = "sky130_fd_sc_hd__ebufn_4";
const std::string written = source + "/build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string view = source + "/build/netlist/" + cell + ".sp";

// loads and slews that no grid of the kit or the written library holds
const std::vector<double> slews{30e-12, 300e-12};
const std::vector<double> loads{7.3e-15, 41.3e-15};

// one arc and output edge, and the levels of the hand deck that drive it
struct Case {
    std::string deck, arc, from, timing_type;
    bool rising = true;
    std::string a_from, a_to, te_b_from, te_b_to, input, input_edge, initial;
};

// the enable edges start Z at the other rail with no pull element, as enable_no_pull.sp does
const std::vector<Case> cases{
    {"data_rise", "A to Z", "A", "combinational", true, "0", "1.8", "0", "0", "a", "rise", ""},
    {"data_fall", "A to Z", "A", "combinational", false, "1.8", "0", "0", "0", "a", "fall", ""},
    {"enable_rise", "TE_B to Z", "TE_B", "three_state_enable", true, "1.8", "1.8", "1.8", "0", "te_b", "fall",
     ".ic v(z)=0"},
    {"enable_fall", "TE_B to Z", "TE_B", "three_state_enable", false, "0", "0", "1.8", "0", "te_b", "fall",
     ".ic v(z)=1.8"},
};

using Point = std::pair<std::size_t, std::size_t>;        // slew, load

struct Figures {
    double delay = 0, transition = 0;
};

std::string number(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string joined(const std::vector<double>& values) {
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : " ") + number(value);
    return text;
}

std::size_t position(const std::vector<double>& values, double value, const std::string& what) {
    for (std::size_t k = 0; k < values.size(); ++k)
        if (std::fabs(value - values[k]) <= 1e-6 * values[k])
            return k;
    throw std::runtime_error(what + " " + number(value) + " is not one of the points");
}

std::string filled(std::string text, const std::vector<std::pair<std::string, std::string>>& fields,
                   const std::string& name) {
    for (const auto& [field, value] : fields) {
        auto at = text.find(field);
        if (at == std::string::npos)
            throw std::runtime_error(name + " has no " + field);
        for (; at != std::string::npos; at = text.find(field, at + value.size()))
            text.replace(at, field.size(), value);
    }
    auto left = text.find('{');
    if (left != std::string::npos)
        throw std::runtime_error(name + " keeps a field after filling: " + text.substr(left, 20));
    return text;
}

// the hand deck of one case, every point in one ngspice run
std::map<Point, Figures> spice_figures(const Case& drive, const std::string& folder) {
    auto name = "tests/cases/three_state/sta_points.sp for " + drive.deck;
    auto deck = filled(spice::read_text(source + "/tests/cases/three_state/sta_points.sp"),
                       {{"{models}", pdk() + "/sky130A/libs.tech/combined/sky130.lib.spice"},
                        {"{netlist}", view},
                        {"{a_from}", drive.a_from},
                        {"{a_to}", drive.a_to},
                        {"{te_b_from}", drive.te_b_from},
                        {"{te_b_to}", drive.te_b_to},
                        {"{input}", drive.input},
                        {"{input_edge}", drive.input_edge},
                        {"{edge}", drive.rising ? "rise" : "fall"},
                        {"{initial}", drive.initial},
                        {"{slews}", joined(slews)},
                        {"{loads}", joined(loads)}},
                       name);
    auto run_folder = folder + "/" + drive.deck;
    std::filesystem::create_directories(run_folder);
    spice::write_text(run_folder + "/deck.sp", deck);

    auto outcome = run("cd " + run_folder + " && OMP_NUM_THREADS=1 ngspice -b deck.sp");
    spice::write_text(run_folder + "/ngspice.out", outcome.output);
    auto where = run_folder + "/ngspice.out";
    if (outcome.status != 0)
        throw std::runtime_error("ngspice ended with status " + std::to_string(outcome.status) + ", see " + where);

    std::istringstream lines(outcome.output);
    std::string line;
    std::map<Point, Figures> figures;
    while (std::getline(lines, line)) {
        if (line.rfind("Error", 0) == 0 || line.rfind("Warning", 0) == 0 || line.find("failed") != std::string::npos)
            throw std::runtime_error(where + ": " + line);
        if (line.rfind("second point ", 0) != 0)
            continue;
        Point point{position(slews, report::second_figure(line, "slew", where), "slew"),
                    position(loads, report::second_figure(line, "load", where), "load")};
        if (figures.count(point))
            throw std::runtime_error(where + " gives a second figure at " + line);
        figures[point] = {report::second_figure(line, "delay", where), report::second_figure(line, "transition", where)};
    }
    if (figures.size() != slews.size() * loads.size())
        throw std::runtime_error(where + " holds " + std::to_string(figures.size()) + " of " +
                                 std::to_string(slews.size() * loads.size()) + " points");
    return figures;
}

// report_dcalc of both arcs at every point in one sta run, the arcs of each point
std::map<Point, std::vector<liberty::DcalcArc>> sta_arcs(const liberty::Header& header, const std::string& folder) {
    spice::write_text(folder + "/point.v", "module point (A, TE_B, Z);\n  input A;\n  input TE_B;\n  output Z;\n  " +
                                               cell + " dut (.A(A), .TE_B(TE_B), .Z(Z));\nendmodule\n");
    std::string script = "read_liberty " + written + "\nread_verilog " + folder + "/point.v\nlink_design point\n";
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            script += "set_input_transition " + number(slews[i] / header.time_scale) + " [get_ports {A TE_B}]\n" +
                      "set_load " + number(loads[j] / header.capacitance_scale) + " [get_ports Z]\n" + "puts \"point " +
                      std::to_string(i) + " " + std::to_string(j) + "\"\n" +
                      "report_dcalc -from [get_pins dut/A] -to [get_pins dut/Z] -digits 6\n" +
                      "report_dcalc -from [get_pins dut/TE_B] -to [get_pins dut/Z] -digits 6\n";
    spice::write_text(folder + "/points.tcl", script);

    auto outcome = run("sta -no_init -exit " + folder + "/points.tcl");
    spice::write_text(folder + "/sta.out", outcome.output);
    if (outcome.status != 0)
        throw std::runtime_error("sta ended with status " + std::to_string(outcome.status) + ":\n" + outcome.output);
    if (!warnings(outcome.output).empty())
        throw std::runtime_error("sta warned:\n" + warnings(outcome.output));

    // split the output at the point lines
    std::map<Point, std::string> reports;
    std::istringstream lines(outcome.output);
    std::string line;
    std::string* current = nullptr;
    while (std::getline(lines, line)) {
        std::size_t i = 0, j = 0;
        char tail = 0;
        if (std::sscanf(line.c_str(), "point %zu %zu%c", &i, &j, &tail) == 2) {
            if (i >= slews.size() || j >= loads.size() || reports.count({i, j}))
                throw std::runtime_error(folder + "/sta.out: unexpected " + line);
            current = &reports[{i, j}];
        } else if (current) {
            *current += line + "\n";
        }
    }
    if (reports.size() != slews.size() * loads.size())
        throw std::runtime_error(folder + "/sta.out holds " + std::to_string(reports.size()) + " points");

    std::map<Point, std::vector<liberty::DcalcArc>> arcs;
    for (const auto& [point, text] : reports)
        arcs[point] = liberty::read_dcalc(text, folder + "/sta.out at point " + number(slews[point.first]) + " s " +
                                                    number(loads[point.second]) + " F");
    return arcs;
}

}

// ebufn_4's data and enable arcs in OpenSTA against ngspice of the capacitance view
// at two slews and two loads off the grid, 32 figures in all
TEST(ThreeStateSta, OffGridPointsAgreeWithNgspice) {
    ASSERT_TRUE(std::filesystem::exists(written)) << written;
    ASSERT_TRUE(std::filesystem::exists(view)) << view;

    // the hand deck measures at 0.9, 0.36 and 1.44 V of a 1.8 V swing and ramps in slew / 0.6
    auto header =
        liberty::read_header(pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    const auto& thresholds = header.thresholds;
    ASSERT_EQ(header.voltage, 1.8);
    for (double value : {thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall})
        ASSERT_EQ(value, 50);
    for (double value : {thresholds.slew_lower_rise, thresholds.slew_lower_fall})
        ASSERT_EQ(value, 20);
    for (double value : {thresholds.slew_upper_rise, thresholds.slew_upper_fall})
        ASSERT_EQ(value, 80);
    ASSERT_EQ(thresholds.slew_derate, 1);

    auto folder = scratch("three_state_sta");
    auto arcs = sta_arcs(header, folder);

    std::vector<liberty::DcalcCompared> figures;
    for (const auto& drive : cases) {
        auto spice = spice_figures(drive, folder);
        std::string edge = drive.rising ? "rise" : "fall";
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                const auto& arc = liberty::dcalc_arc(arcs.at({i, j}), drive.from, "Z", drive.timing_type, drive.rising);
                ASSERT_NEAR(arc.input_slew * header.time_scale, slews[i], 1e-6 * slews[i])
                    << drive.arc << " " << edge << " was looked up at another slew";
                const auto& measured = spice.at({i, j});
                figures.push_back({drive.arc, edge, "delay", slews[i], loads[j], arc.delay * header.time_scale,
                                   measured.delay});
                figures.push_back({drive.arc, edge, "transition", slews[i], loads[j], arc.slew * header.time_scale,
                                   measured.transition});
            }
    }
    ASSERT_EQ(figures.size(), 32u);

    reduce::Bound bound;
    auto table = liberty::dcalc_table(figures, bound);
    spice::write_text(folder + "/compared.md", table);
    std::cout << table;
    auto missed = liberty::misses(figures, bound);
    EXPECT_TRUE(missed.empty()) << missed.size() << " of " << figures.size()
                                << " figures outside 5% or 2 ps of ngspice:\n"
                                << liberty::dcalc_table(missed, bound);
}
