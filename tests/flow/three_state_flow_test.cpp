#include "characterise/characterise.hpp"
#include "characterise/disable_check.hpp"
#include "characterise/three_state.hpp"
#include "netlist/spice_netlist.hpp"
#include "report/three_state.hpp"
#include "spice/deck.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <string>

using namespace threadpi;
using nlohmann::json;

namespace {

using namespace flow;

const std::string cell = "sky130_fd_sc_hd__ebufn_4";

json result() {
    return spice::read_json(source + "/build/char/" + cell + ".json");
}

const json& arc_of(const json& characterised, const std::string& related, const std::string& type) {
    for (const auto& arc : characterised.at("arcs"))
        if (arc.at("related_pin") == related && arc.at("timing_type") == type)
            return arc;
    throw std::runtime_error(cell + " has no " + type + " arc from " + related);
}

double second_figure(const std::string& deck, const std::string& name) {
    auto path = source + "/build/three_state/" + deck + ".out";
    return report::second_figure(spice::read_text(path), name, path);
}

// the hand deck's slew and the kit's first load of Z, which the disable edge does not see
constexpr double hand_slew = 1.22474e-10;
constexpr double first_load = 5.7039e-15;

std::string view() {
    return source + "/build/netlist/" + cell + ".sp";
}

// ngspice on each deck of a cache, as make's run-decks does
void run_decks(const std::string& cache, const std::vector<std::string>& keys) {
    for (const auto& key : keys) {
        auto folder = cache + "/run/" + key;
        std::filesystem::create_directories(folder);
        auto outcome = run("cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b " + cache + "/" + key + ".sp");
        spice::write_text(cache + "/" + key + (outcome.status == 0 ? ".out" : ".err"), outcome.output);
    }
}

// the characterise step's disable arc at one slew and edge of a netlist, run in a cache of its own
json disable_run(const std::string& netlist, double slew, bool rising, const std::string& cache) {
    auto kit = pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd";
    characterise::Inputs inputs;
    inputs.cell = cell;
    inputs.kit_liberty = kit + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    inputs.lef = kit + "/lef/sky130_fd_sc_hd.lef";
    inputs.netlist = netlist;
    inputs.deck_template = source + "/decks/delay.sp";
    inputs.disable_template = source + "/decks/three_state_disable.sp";
    inputs.cache = cache;
    inputs.fixed_grid[{"TE_B", "Z", "three_state_disable"}] = characterise::Grid{{slew}, {first_load}};
    inputs.probe = characterise::Inputs::Probe{"TE_B", "Z", rising, "three_state_disable"};
    for (int round = 0; round < 2; ++round) {
        auto outcome = characterise::characterise_cell(inputs);
        if (outcome.complete)
            return outcome.cell;
        run_decks(cache, outcome.pending);
    }
    throw std::runtime_error("the disable run of " + netlist + " did not finish in two rounds");
}

double disable_delay(const std::string& netlist, double slew, bool rising, const std::string& cache) {
    auto characterised = disable_run(netlist, slew, rising, cache);
    if (!characterised.at("left_out").empty())
        throw std::runtime_error(characterised.at("left_out").at(0).at("reason").get<std::string>());
    const auto& tables = arc_of(characterised, "TE_B", "three_state_disable").at("tables");
    return tables.at(rising ? "cell_rise" : "cell_fall").at("values").at(0).at(0).get<double>();
}

// a hand deck of tests/cases/three_state filled with the models and a netlist, and its second figure
double hand_delay(const std::string& deck, const std::string& netlist, const std::string& folder) {
    auto text = spice::read_text(source + "/tests/cases/three_state/" + deck + ".sp");
    for (const auto& [field, value] :
         {std::pair<std::string, std::string>{"{models}", pdk() + "/sky130A/libs.tech/combined/sky130.lib.spice"},
          {"{netlist}", netlist}}) {
        auto at = text.find(field);
        if (at == std::string::npos)
            throw std::runtime_error(deck + " has no " + field);
        text.replace(at, field.size(), value);
    }
    spice::write_text(folder + "/" + deck + ".sp", text);
    auto outcome = run("cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b " + deck + ".sp");
    if (outcome.status != 0)
        throw std::runtime_error("ngspice failed on " + folder + "/" + deck + ".sp:\n" + outcome.output);
    return report::second_figure(outcome.output, "delay", folder + "/" + deck + ".sp");
}

// a copy of the cell's view with one more card before its .ends
std::string with_card(const std::string& netlist, const std::string& card, const std::string& target) {
    auto text = spice::read_text(netlist);
    auto end = text.find("\n.ends");
    if (end == std::string::npos || text.find("\n.ends", end + 1) != std::string::npos)
        throw std::runtime_error(netlist + " does not hold one .ends");
    text.insert(end + 1, card + "\n");
    spice::write_text(target, text);
    return target;
}

double at_slew(const json& table, double slew) {
    const auto& slews = table.at("index_1");
    for (std::size_t i = 0; i < slews.size(); ++i)
        if (std::abs(slews[i].get<double>() - slew) <= 1e-6 * slew)
            return table.at("values").at(i).at(0).get<double>();
    throw std::runtime_error("no slew " + std::to_string(slew) + " in the table");
}

}

// every arc of the kit, with the senses OpenSTA expects and Z's three_state
TEST(ThreeStateFlow, ArcsSensesAndPin) {
    auto characterised = result();
    ASSERT_EQ(characterised.at("arcs").size(), 3u);
    EXPECT_TRUE(characterised.at("left_out").empty());
    EXPECT_EQ(arc_of(characterised, "A", "combinational").at("timing_sense"), "positive_unate");
    EXPECT_EQ(arc_of(characterised, "TE_B", "three_state_enable").at("timing_sense"), "negative_unate");
    const auto& disable = arc_of(characterised, "TE_B", "three_state_disable");
    EXPECT_EQ(disable.at("timing_sense"), "positive_unate");
    EXPECT_EQ(disable.at("tables").at("rise_transition"), json({{"values", {{0.0}}}}));
    for (const auto& pin : characterised.at("pins"))
        if (pin.at("name") == "Z")
            EXPECT_EQ(pin.at("three_state"), "(TE_B)");
    // the data arc runs enabled, the enable arc with the data at its output level
    EXPECT_EQ(arc_of(characterised, "A", "combinational").at("side_states").at(0).at("side"), json({{"TE_B", false}}));
    for (const auto& state : arc_of(characterised, "TE_B", "three_state_enable").at("side_states"))
        EXPECT_EQ(state.at("side").at("A").get<bool>(), state.at("output") == "rise");
}

// a disable table is flat in load and every row holds one figure. The output devices
// can turn off before a slow TE_B edge reaches its 50% point, so a delay may be negative,
// as some of the kit's own disable entries are
TEST(ThreeStateFlow, DisableIsFlatInLoad) {
    auto characterised = result();
    const auto& disable = arc_of(characterised, "TE_B", "three_state_disable");
    for (const char* name : {"cell_rise", "cell_fall"})
        for (const auto& row : disable.at("tables").at(name).at("values")) {
            EXPECT_TRUE(std::isfinite(row.at(0).get<double>())) << name;
            for (const auto& value : row)
                EXPECT_EQ(value, row.at(0)) << name;
        }
}

// the enable arc at 10 ps and the first load, whose capacitor on Z is the smallest load,
// against a run with no pull element at all
TEST(ThreeStateFlow, EnableAgreesWithARunWithoutPull) {
    auto characterised = result();
    const auto& enable = arc_of(characterised, "TE_B", "three_state_enable");
    const auto& tables = enable.at("tables");
    double written_delay = tables.at("cell_rise").at("values").at(0).at(0).get<double>();
    double written_transition = tables.at("rise_transition").at("values").at(0).at(0).get<double>();
    ASSERT_NEAR(tables.at("cell_rise").at("index_1").at(0).get<double>(), 1e-11, 1e-17);
    ASSERT_NEAR(tables.at("cell_rise").at("index_2").at(0).get<double>() - enable.at("pin_capacitance").get<double>(),
                0.5e-15, 1e-21);
    double delay = second_figure("enable_no_pull", "delay");
    double transition = second_figure("enable_no_pull", "transition");
    EXPECT_LE(std::abs(written_delay / delay - 1), 0.01) << written_delay << " against " << delay;
    EXPECT_LE(std::abs(written_transition / transition - 1), 0.01) << written_transition << " against " << transition;
}

// one disable point against a hand-written deck of another form: the devices signed by
// kind, a mean current before the edge, and two crossings of its own
TEST(ThreeStateFlow, DisablePointAgreesWithAHandDeck) {
    auto characterised = result();
    const auto& tables = arc_of(characterised, "TE_B", "three_state_disable").at("tables");
    double written = at_slew(tables.at("cell_fall"), 1.22474e-10);
    double hand = second_figure("disable_point", "delay");
    EXPECT_GT(second_figure("disable_point", "before"), 0);
    EXPECT_LE(std::abs(written - hand), std::max(0.01 * std::abs(hand), 0.5e-12)) << written << " against " << hand;
}

// 1 fF from TE_B to Z in a copy of the view: Z is held by an ideal source, so the copy moves
// the current of that source by the coupling and leaves the devices' currents as they were
TEST(ThreeStateFlow, CouplingToTheOutputMovesOnlyTheHoldingSource) {
    auto folder = scratch("three_state_coupling");
    auto coupled = with_card(view(), "Ccoupling TE_B Z 1f", folder + "/coupled.sp");

    double plain = disable_delay(view(), hand_slew, false, folder + "/cache");
    double moved = disable_delay(coupled, hand_slew, false, folder + "/cache");
    std::filesystem::create_directories(folder + "/plain");
    std::filesystem::create_directories(folder + "/coupled");
    double held = hand_delay("disable_holding_source", view(), folder + "/plain");
    double held_moved = hand_delay("disable_holding_source", coupled, folder + "/coupled");

    EXPECT_GT(plain, 0);
    EXPECT_LT(std::abs(moved - plain), 1e-12) << plain << " and " << moved << " by the devices";
    EXPECT_GT(std::abs(held_moved - held), 1e-12) << held << " and " << held_moved << " by the holding source";
}

// a device on Z whose model is a subcircuit without an M card of its name has no channel
// current, and the point fails rather than summing the others
TEST(ThreeStateFlow, DisablePointWithoutADeviceCurrentFails) {
    auto folder = scratch("three_state_missing_current");
    auto cut = netlist::read_subcircuit(view(), cell);
    auto device = characterise::pin_devices(cut, "Z").front();

    netlist::Subcircuit wrapper{"nokit_wrapped_fet", {"d", "g", "s", "b"}, {}};
    for (auto& card : cut.cards)
        if (card.name == device.card) {
            wrapper.cards.push_back(card);
            wrapper.cards.back().name = "X0";
            wrapper.cards.back().nodes = wrapper.ports;
            card.model = wrapper.name;
            card.params.clear();
        }
    std::ostringstream text;
    netlist::write_spice(text, cut, cell + " with one device wrapped");
    netlist::write_spice(text, wrapper, "the device alone");
    spice::write_text(folder + "/wrapped.sp", text.str());

    auto characterised = disable_run(folder + "/wrapped.sp", hand_slew, false, folder + "/cache");
    ASSERT_EQ(characterised.at("left_out").size(), 1u) << characterised.dump(1);
    auto reason = characterised.at("left_out").at(0).at("reason").get<std::string>();
    EXPECT_EQ(characterised.at("left_out").at(0).at("arc"), "TE_B to Z three_state_disable");
    EXPECT_NE(reason.find("output fall, side A=1, at slew and load 1.22474e-10 5.7039e-15: ngspice output line"),
              std::string::npos)
        << reason;
    EXPECT_NE(reason.find("shows a failure"), std::string::npos) << reason;
    EXPECT_NE(reason.find("@m.xdut." + spice::node_name(device.card) + ".mnokit_wrapped_fet[id]"), std::string::npos)
        << reason;
}

// the disable check's own result: every unseen slew of both edges within its bound
TEST(ThreeStateFlow, DisableCheckHoldsAtEveryUnseenSlew) {
    auto check = spice::read_json(source + "/build/three_state/" + cell + ".disable.json");
    auto points = characterise::points_from(check.at("points"), "disable check");
    auto slews = characterise::parse_slews(spice::read_text(source + "/tests/cases/three_state/disable_slews.txt"),
                                           "disable slews");
    ASSERT_EQ(points.size(), 2 * slews.size());
    EXPECT_TRUE(check.at("within").get<bool>());
    for (const auto& point : points)
        EXPECT_TRUE(point.within()) << point.edge << " at " << point.slew;
}

// ebufn_4 written alone, as the liberty step writes it, read by OpenSTA and Yosys
// with no warning, and its arcs as OpenSTA takes them
TEST(ThreeStateFlow, WrittenCellReadsInOpenStaAndYosys) {
    auto folder = scratch("three_state_liberty");
    spice::write_text(folder + "/pending", "");
    auto kit = pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    auto written = run(tool + " liberty --kit-liberty " + kit + " --pending " + folder + "/pending --output " + folder +
                       "/cell.lib --left-out " + folder + "/left_out.txt --lvs " + source + "/build/lvs" +
                       " --output-capacitance " + source + "/build/char/" + cell + ".zcap.json --disable-check " +
                       source + "/build/three_state/" + cell + ".disable.json " + source +
                       "/build/char/" + cell + ".json");
    ASSERT_EQ(written.status, 0) << written.output;

    spice::write_text(folder + "/read.tcl", "read_liberty " + folder + "/cell.lib\nreport_lib_cell " +
                                                "thread_pi_sky130_fd_sc_hd__tt_025C_1v80/" + cell + "\nexit\n");
    auto sta = run("sta -no_init -exit " + folder + "/read.tcl");
    ASSERT_EQ(sta.status, 0) << sta.output;
    EXPECT_EQ(warnings(sta.output), "") << sta.output;
    for (const char* line : {"Z tristate enable=!TE_B function=A", "tristate enable\n  v -> Z1\n  v -> Z0",
                             "tristate disable\n  ^ -> 0Z\n  ^ -> 1Z", "combinational\n  ^ -> ^\n  v -> v"})
        EXPECT_NE(sta.output.find(line), std::string::npos) << line << "\n" << sta.output;

    auto yosys = run("yosys -p 'read_liberty -lib " + folder + "/cell.lib'");
    ASSERT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_EQ(warnings(yosys.output), "") << yosys.output;
}
