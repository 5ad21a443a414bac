#include "expect_error.hpp"
#include "extract/check_step.hpp"
#include "spice/deck.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <algorithm>
#include <sstream>
#include <string>
#include <vector>

using namespace threadpi;

namespace {

const std::string cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/extract/";

netlist::Subcircuit parse(const std::string& text) {
    std::istringstream input(text);
    return netlist::read_spice(input, "case.spice").subcircuits.at(0);
}

liberty::Pin pin(const std::string& name, const std::string& direction) {
    liberty::Pin entry;
    entry.name = name;
    entry.direction = direction;
    return entry;
}

extract::NetCheckInputs chain_inputs(const TempFolder& folder, const std::string& netlist) {
    return {"chain", cases + netlist, cases + "chain.ext", cases + "chain.geometry", cases + "mini.tech",
            folder.path("chain.json")};
}

}

TEST(ExtractCheckStep, OutputPinIsTheFirstOutput) {
    liberty::KitCell kit;
    kit.name = "sky130_fd_sc_hd__ha_1";
    kit.pins = {pin("A", "input"), pin("SUM", "output"), pin("B", "input"), pin("COUT", "output")};
    EXPECT_EQ(extract::output_pin(kit), "SUM");

    kit.pins = {pin("A", "input")};
    expect_error([&] { extract::output_pin(kit); }, "sky130_fd_sc_hd__ha_1: the kit gives no output pin");
}

// net a_20_10 reaches the devices as a_20_10# and through extresist nodes
// a_20_10.n1 and a_20_10.n2; net b has only the nodes b.n1 and b.n2
TEST(ExtractCheckStep, NetPortsPreferTheNetsOwnNameElseTheLeast) {
    std::vector<std::string> cards{"R0 a_20_10.n2 a_20_10# 5", "R1 a_20_10.n1 a_20_10.n2 5", "R2 b.n2 b.n1 5",
                                   "C0 Y b.n2 1f", "C1 A a_20_10.n1 1f"};
    for (bool reversed : {false, true}) {
        if (reversed)
            std::reverse(cards.begin(), cards.end());
        std::string text = ".subckt cell A Y\n";
        for (const auto& card : cards)
            text += card + "\n";
        auto probe = extract::with_net_ports(parse(text + ".ends\n"), "cell_probe", {"Y", "a_20_10", "b", "A"});
        EXPECT_EQ(probe.name, "cell_probe");
        EXPECT_EQ(probe.ports, (std::vector<std::string>{"Y", "a_20_10#", "b.n1", "A"}));
        EXPECT_EQ(probe.cards.size(), cards.size());
    }
}

TEST(ExtractCheckStep, NetPortsMustMatchTheNets) {
    auto subcircuit = parse(".subckt cell A Y\nR0 A Y 5\nC0 a_20_10# 0 1f\n.ends\n");
    expect_error([&] { extract::with_net_ports(subcircuit, "probe", {"A", "Y"}); }, "cell has 4 nets, the rc view 2");
    expect_error([&] { extract::with_net_ports(subcircuit, "probe", {"A", "Y", "0", "b"}); }, "cell has no net b");
}

TEST(ExtractCheckStep, DrawnChainAgainstItsHandFigures) {
    TempFolder folder;
    extract::check_net(chain_inputs(folder, "chain.spice"));
    auto result = spice::read_json(folder.path("chain.json"));
    EXPECT_EQ(result.at("driver"), "drv");
    EXPECT_EQ(result.at("sections"), 4);
    EXPECT_EQ(result.at("sections_least"), 4);
    EXPECT_NEAR(result.at("capacitance").at("extracted_ff").get<double>(), 1.706344, 1e-9);
    EXPECT_NEAR(result.at("capacitance").at("magic_ff").get<double>(), 1.70634, 1e-9);
    ASSERT_EQ(result.at("loads").size(), 1u);
    EXPECT_EQ(result.at("loads")[0].at("pin"), "load");
    EXPECT_NEAR(result.at("loads")[0].at("extracted_ohm").get<double>(), 17.85716, 1e-9);
    EXPECT_TRUE(result.at("within").get<bool>());

    // the same wire in one section fewer than drawn
    extract::check_net(chain_inputs(folder, "chain_fewer.spice"));
    auto fewer = spice::read_json(folder.path("chain.json"));
    EXPECT_EQ(fewer.at("sections"), 3);
    EXPECT_TRUE(fewer.at("capacitance").at("within").get<bool>());
    EXPECT_FALSE(fewer.at("within").get<bool>());
}

TEST(ExtractCheckStep, DrawnNetWithoutItsSubcircuitFails) {
    TempFolder folder;
    auto inputs = chain_inputs(folder, "chain.spice");
    inputs.net = "branch";
    expect_error([&] { extract::check_net(inputs); }, cases + "chain.spice: ");
    inputs = chain_inputs(folder, "chain.spice");
    inputs.ext = folder.path("absent.ext");
    expect_error([&] { extract::check_net(inputs); }, "absent.ext");
}
