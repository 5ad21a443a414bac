#include "expect_error.hpp"
#include "fit/fit_step.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <sstream>
#include <string>
#include <utility>
#include <vector>

using namespace threadpi;
using nlohmann::json;

namespace {

const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/fit/";

netlist::Subcircuit parse(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.spice").subcircuits.at(0);
}

const std::string branch = ".subckt net_branch drv trunk side\nR0 drv tap 10\nR1 tap trunk 90\nR2 tap side 40\n.ends\n";

json net_check(const std::vector<std::pair<std::string, double>>& loads) {
    json check{{"net", "net_branch"}, {"driver", "drv"}, {"loads", json::array()}};
    for (const auto& [pin, ohm] : loads)
        check["loads"].push_back({{"pin", pin}, {"extracted_ohm", ohm}});
    return check;
}

}

TEST(FitStep, NetworkBenchReadsTheElements) {
    fit::FitInputs inputs;
    inputs.netlist = cases + "extrinsic.sp";
    auto network = netlist::read_subcircuit(inputs.netlist, "extrinsic");
    auto bench = fit::network_bench(inputs, network);
    EXPECT_EQ(bench.port1, "p1");
    EXPECT_EQ(bench.port2, "p2");
    EXPECT_EQ(bench.nodes, (std::vector<std::string>{"port1", "port2"}));
    EXPECT_DOUBLE_EQ(bench.temperature, fit::linear_temperature);
    EXPECT_DOUBLE_EQ(bench.expected.at("rg_ohm").get<double>(), 80);
    EXPECT_DOUBLE_EQ(bench.expected.at("rd_ohm").get<double>(), 35);
    EXPECT_NEAR(bench.expected.at("lg_h").get<double>(), 205e-12, 1e-24);
    EXPECT_NEAR(bench.expected.at("ls_h").get<double>(), 53e-12, 1e-24);

    expect_error([&] { fit::network_bench(inputs, parse(".subckt extrinsic p1 p2\nrg p1 p2 80\n.ends\n")); },
                 "extrinsic has no element rd");
    expect_error([&] { fit::network_bench(inputs, parse(".subckt extrinsic p1 p2 p3\nrg p1 p2 80\n.ends\n")); },
                 "extrinsic is not a two-port (3 ports)");
}

TEST(FitStep, NetBenchRunsToTheFarLoadInBothOrders) {
    TempFolder folder;
    fit::FitInputs inputs;
    inputs.netlist = "net_branch.spice";
    for (const auto& loads : {std::vector<std::pair<std::string, double>>{{"trunk", 100}, {"side", 50}},
                              std::vector<std::pair<std::string, double>>{{"side", 50}, {"trunk", 100}}}) {
        inputs.check = folder.file("check.json", net_check(loads).dump());
        auto bench = fit::net_bench(inputs, parse(branch));
        EXPECT_EQ(bench.port1, "drv");
        EXPECT_EQ(bench.port2, "trunk");
        EXPECT_EQ(bench.nodes, (std::vector<std::string>{"port1", "port2", "open_0"}));
        EXPECT_EQ(bench.title, "net_branch from drv to its far load trunk");
    }

    inputs.check = folder.file("check.json", net_check({{"trunk", 100}, {"side", 100}}).dump());
    expect_error([&] { fit::net_bench(inputs, parse(branch)); }, "tie for the far load");
    inputs.check = folder.file("check.json", net_check({{"far", 100}, {"side", 50}}).dump());
    expect_error([&] { fit::net_bench(inputs, parse(branch)); }, "net_branch lacks the pins drv and far");
    inputs.check = folder.path("absent.json");
    expect_error([&] { fit::net_bench(inputs, parse(branch)); }, "cannot read " + inputs.check);
}

TEST(FitStep, FiguresWithTheLargestResidual) {
    fit::ExtrinsicFit figures;
    figures.rg = 80;
    figures.lg = 205e-12;
    figures.frequencies = 53;
    figures.residual[1] = 0.5;
    figures.residual[3] = 0.25;
    auto result = fit::fit_figures(figures);
    EXPECT_DOUBLE_EQ(result.at("rg_ohm").get<double>(), 80);
    EXPECT_DOUBLE_EQ(result.at("lg_h").get<double>(), 205e-12);
    EXPECT_EQ(result.at("frequencies"), 53);
    EXPECT_DOUBLE_EQ(result.at("largest_residual").get<double>(), 0.5);
    EXPECT_EQ(result.at("residual").size(), 5u);
}

TEST(FitStep, UnknownKindFails) {
    fit::FitInputs inputs;
    inputs.kind = "wire";
    expect_error([&] { fit::fit_two_port(inputs); }, "--kind is network, cell or net, not wire");
}
