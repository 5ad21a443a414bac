#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "spice/deck.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi;

namespace {

const std::string source = THREADPI_SOURCE_DIR;
const std::string library = source + "/build/lib/tt/thread_pi_sky130_fd_sc_hd__tt_025C_1v80.lib";

liberty::Table written_table(const std::string& cell, const std::string& pin, const std::string& kind) {
    auto parsed = liberty::read_liberty(library);
    for (const auto* group : parsed.library.children("cell")) {
        if (group->args.empty() || group->args[0] != cell)
            continue;
        for (const auto* pin_group : group->children("pin")) {
            if (pin_group->args.empty() || pin_group->args[0] != pin)
                continue;
            for (const auto* timing : pin_group->children("timing"))
                for (const auto* table : timing->children(kind)) {
                    liberty::Table found;
                    found.index_1 = liberty::parse_number_list(table->attribute("index_1")->values.at(0), kind);
                    found.index_2 = liberty::parse_number_list(table->attribute("index_2")->values.at(0), kind);
                    for (const auto& row : table->attribute("values")->values)
                        found.values.push_back(liberty::parse_number_list(row, kind));
                    return found;
                }
        }
    }
    throw std::runtime_error(library + " has no " + kind + " for " + cell + " " + pin);
}

// the characterisation result, in seconds and farads, also for a cell left out of the library
liberty::Table characterised_table(const std::string& cell, const std::string& kind) {
    auto path = source + "/build/char/" + cell + ".json";
    auto document = nlohmann::json::parse(spice::read_text(path));
    const auto& table = document.at("arcs").at(0).at("tables").at(kind);
    return {table.at("index_1").get<std::vector<double>>(), table.at("index_2").get<std::vector<double>>(),
            table.at("values").get<std::vector<std::vector<double>>>()};
}

// runs a hand-written deck behind the model library line; returns name = value of its measures
double measured(const std::string& output, const std::string& name) {
    std::smatch match;
    std::regex line("(?:^|\\n)" + name + "\\s*=\\s*([-+0-9.eE]+)");
    if (!std::regex_search(output, match, line))
        throw std::runtime_error("no measure " + name + " in ngspice output");
    return std::stod(match[1]);
}

std::string run_hand_deck(const std::string& deck) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    fs::path folder = fs::path(source) / "build/test/second";
    fs::create_directories(folder);
    auto stem = fs::path(deck).stem().string();
    auto wrapper = folder / (stem + ".sp");
    spice::write_text(wrapper.string(), "* second simulation " + stem + "\n.lib " + std::string(root) +
                                            "/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include " + source + "/" +
                                            deck + "\n");
    auto output = folder / (stem + ".out");
    auto command =
        "cd " + source + " && OMP_NUM_THREADS=1 ngspice -b " + wrapper.string() + " > " + output.string() + " 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on " + wrapper.string());
    return spice::read_text(output.string());
}

// the figure on the grid itself, not one read between points
double figure_at(const liberty::Table& table, double slew, double load) {
    auto position = [](const std::vector<double>& index, double value, const char* what) {
        for (std::size_t i = 0; i < index.size(); ++i)
            if (std::abs(index[i] - value) <= 1e-6 * value)
                return i;
        throw std::runtime_error(std::string("no ") + what + " " + std::to_string(value) +
                                 " in the characterised index");
    };
    return table.values.at(position(table.index_1, slew, "slew")).at(position(table.index_2, load, "load"));
}

// the views share one subcircuit name, so each is copied under its own; returns its ports
std::string write_renamed_view(const std::string& from, const std::string& cell, const std::string& name) {
    std::istringstream lines(spice::read_text(from));
    std::string line, ports, text;
    bool inside = false;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, subcircuit;
        words >> keyword >> subcircuit;
        if (!inside && keyword == ".subckt" && subcircuit == cell) {
            for (std::string port; words >> port;)
                ports += (ports.empty() ? "" : " ") + port;
            text = "* " + cell + " from " + from + " as " + name + "\n.subckt " + name + " " + ports + "\n";
            inside = true;
        } else if (inside && keyword.rfind('+', 0) == 0) {
            throw std::runtime_error(from + ": continued line in " + cell + " is not copied");
        } else if (inside) {
            text += line + "\n";
            if (keyword == ".ends") {
                fs::path folder = fs::path(source) / "build/test/second";
                fs::create_directories(folder);
                spice::write_text((folder / (name + ".sp")).string(), text);
                return ports;
            }
        }
    }
    throw std::runtime_error(from + " has no whole subcircuit " + cell);
}

void expect_close(double table, double simulated) {
    double allowed = std::max(0.02 * std::abs(simulated), 1e-12);
    EXPECT_NEAR(table, simulated, allowed) << "table " << table * 1e12 << " ps, hand deck " << simulated * 1e12 << " ps";
}

}

double written_pin_attribute(const std::string& cell, const std::string& pin, const std::string& name) {
    auto parsed = liberty::read_liberty(library);
    for (const auto* group : parsed.library.children("cell"))
        if (!group->args.empty() && group->args[0] == cell)
            for (const auto* pin_group : group->children("pin"))
                if (!pin_group->args.empty() && pin_group->args[0] == pin && pin_group->attribute(name))
                    return liberty::parse_number(pin_group->attribute(name)->values.at(0), name);
    throw std::runtime_error(library + " has no " + name + " on " + cell + " " + pin);
}

// inv_1 is read from its characterisation result because the library leaves it out for now
// a swapped edge or a factor of 2 is far outside 2% or 1 ps
TEST(SecondSimulation, Clkbuf8Rise) {
    auto output = run_hand_deck("tests/cases/second/clkbuf_8_rise.sp");
    auto delay = written_table("sky130_fd_sc_hd__clkbuf_8", "X", "cell_rise");
    auto transition = written_table("sky130_fd_sc_hd__clkbuf_8", "X", "rise_transition");
    expect_close(liberty::bilinear(delay, 0.0531329, 0.0213205) * 1e-9, measured(output, "delay"));
    expect_close(liberty::bilinear(transition, 0.0531329, 0.0213205) * 1e-9, measured(output, "transition"));
    auto characterised = characterised_table("sky130_fd_sc_hd__clkbuf_8", "cell_rise");
    expect_close(liberty::bilinear(characterised, 53.1329e-12, 21.3205e-15), measured(output, "delay"));
}

TEST(SecondSimulation, Inv1Fall) {
    auto output = run_hand_deck("tests/cases/second/inv_1_fall.sp");
    auto delay = characterised_table("sky130_fd_sc_hd__inv_1", "cell_fall");
    auto transition = characterised_table("sky130_fd_sc_hd__inv_1", "fall_transition");
    expect_close(liberty::bilinear(delay, 122.4745e-12, 25.4232e-15), measured(output, "delay"));
    expect_close(liberty::bilinear(transition, 122.4745e-12, 25.4232e-15), measured(output, "transition"));
}

// charge over swing of the input edge, against rise_capacitance in pF
TEST(SecondSimulation, Clkbuf8PinCapacitance) {
    auto output = run_hand_deck("tests/cases/second/clkbuf_8_pin_charge.sp");
    double farads = std::abs(measured(output, "charge")) / 1.8;
    double written = written_pin_attribute("sky130_fd_sc_hd__clkbuf_8", "A", "rise_capacitance") * 1e-12;
    EXPECT_NEAR(written, farads, 0.02 * farads) << "Liberty " << written * 1e15 << " fF, hand deck " << farads * 1e15 << " fF";
}

// device view less plain netlist is the junction part, capacitance view less device view the
// capacitance part, RC view less capacitance view the resistance part
TEST(SecondSimulation, Inv1WiringShiftThreeViews) {
    const char* root = std::getenv("PDK_ROOT");
    if (!root)
        throw std::runtime_error("PDK_ROOT is not set");
    const std::string cell = "sky130_fd_sc_hd__inv_1";
    const std::string ports = "A VGND VNB VPB VPWR Y";
    EXPECT_EQ(ports, write_renamed_view(source + "/build/netlist/" + cell + ".rc.sp", cell, "inv_1_rc_view"));
    EXPECT_EQ(ports, write_renamed_view(source + "/build/netlist/" + cell + ".sp", cell, "inv_1_capacitance_view"));
    EXPECT_EQ(ports, write_renamed_view(source + "/build/netlist/" + cell + ".lvs.sp", cell, "inv_1_device_view"));
    auto kit = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    EXPECT_EQ(ports, write_renamed_view(kit, cell, "inv_1_plain"));
    auto output = run_hand_deck("tests/cases/second/inv_1_four_views.sp");
    double rc = measured(output, "delay_rc");
    double capacitance = measured(output, "delay_capacitance");
    double device = measured(output, "delay_device");
    double plain = measured(output, "delay_plain");

    // smallest slew and load of the kit index: 0.01 ns, 0.0005 pF
    double slew = 10e-12, load = 0.5e-15, allowed = 0.5e-12;
    struct View {
        const char* name;
        std::string result;
        double hand;
        double table = 0;
    };
    std::vector<View> views{{"rc view", cell + ".rc", rc},
                            {"capacitance view", cell, capacitance},
                            {"device view", cell + ".device", device},
                            {"kit netlist", cell + ".plain", plain}};
    for (auto& view : views) {
        view.table = figure_at(characterised_table(view.result, "cell_rise"), slew, load);
        EXPECT_NEAR(view.table, view.hand, allowed)
            << view.name << ": table " << view.table * 1e12 << " ps, hand deck " << view.hand * 1e12 << " ps";
    }
    double rc_table = views[0].table, capacitance_table = views[1].table, device_table = views[2].table,
           plain_table = views[3].table;

    // a common offset cancels in the parts; 1 ps is both allowances
    EXPECT_GT(rc - capacitance, 0) << "resistance part in the hand deck " << (rc - capacitance) * 1e12 << " ps";
    EXPECT_GT(capacitance - device, 0) << "capacitance part in the hand deck " << (capacitance - device) * 1e12 << " ps";
    EXPECT_GT(device - plain, 0) << "junction part in the hand deck " << (device - plain) * 1e12 << " ps";
    EXPECT_NEAR(rc_table - capacitance_table, rc - capacitance, 2 * allowed) << "resistance part";
    EXPECT_NEAR(capacitance_table - device_table, capacitance - device, 2 * allowed) << "capacitance part";
    EXPECT_NEAR(device_table - plain_table, device - plain, 2 * allowed) << "junction part";
}
