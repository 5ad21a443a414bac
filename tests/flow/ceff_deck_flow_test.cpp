#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "netlist/spice_netlist.hpp"
#include "reduce/bench.hpp"
#include "reduce/driver.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "spice/results.hpp"

#include "flow_support.hpp"

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

using namespace flow;
using namespace threadpi;
using namespace threadpi::reduce;

namespace {

const std::string inverter = "sky130_fd_sc_hd__inv_1";

std::string kit_liberty() {
    return pdk() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

// the deck's one result row, run by ngspice in a folder of its own
spice::ResultRow run_deck(const Deck& deck, const std::string& name) {
    auto folder = scratch(name);
    spice::write_text(folder + "/" + name + ".sp", deck.text);
    auto outcome = run("cd " + folder + " && OMP_NUM_THREADS=1 ngspice -b " + name + ".sp");
    if (outcome.status != 0)
        throw std::runtime_error("ngspice failed on " + folder + "/" + name + ".sp:\n" + outcome.output);
    return spice::parse_results(outcome.output, deck.keys, deck.names).at(0);
}

// rise and fall thresholds that differ in volts and in shares, so a swapped edge shows
Bench charge_bench() {
    Bench bench;
    bench.header.voltage = 1.8;
    auto& thresholds = bench.header.thresholds;
    thresholds.output_rise = 60;
    thresholds.output_fall = 35;
    thresholds.slew_lower_rise = 20;
    thresholds.slew_upper_rise = 80;
    thresholds.slew_lower_fall = 30;
    thresholds.slew_upper_fall = 70;
    thresholds.slew_derate = 1;
    bench.version = spice::ngspice_version();
    bench.network.name = "net_short";
    return bench;
}

// the kit's own cell_rise of the inverter in seconds
double kit_delay(double slew, double load) {
    auto filter = [](int depth, const std::string& type, const std::vector<std::string>& args) {
        if (depth != 1)
            return liberty::Visit::keep;
        return type == "cell" && args.size() == 1 && args.front() == inverter ? liberty::Visit::keep_then_stop
                                                                              : liberty::Visit::skip;
    };
    auto parsed = liberty::read_liberty(kit_liberty(), filter);
    for (const auto* cell : parsed.library.children("cell"))
        for (const auto* pin : cell->children("pin"))
            for (const auto* timing : pin->children("timing"))
                for (const auto* table : timing->children("cell_rise")) {
                    liberty::Table found;
                    found.index_1 = liberty::parse_number_list(table->attribute("index_1")->values.at(0), "index_1");
                    found.index_2 = liberty::parse_number_list(table->attribute("index_2")->values.at(0), "index_2");
                    for (const auto& row : table->attribute("values")->values)
                        found.values.push_back(liberty::parse_number_list(row, "values"));
                    return liberty::bilinear(found, slew * 1e9, load * 1e12) * 1e-9;
                }
    throw std::runtime_error(kit_liberty() + " has no cell_rise for " + inverter);
}

}

// a factor of 2 in the charge or a swapped edge lies far outside 0.1%
TEST(CeffDeckFlow, ChargeDeckAgreesWithThePiDrive) {
    auto bench = charge_bench();
    Ramp ramp{-12e-12, 37e-12, 1.2e3};
    Pi pi{25e-15, 820, 138e-15};
    auto text = spice::read_text(source + "/decks/ceff_charge.sp");
    for (bool rising : {true, false}) {
        auto edge = std::string(rising ? "rise" : "fall");
        auto run = charge_of(bench, run_deck(charge_deck(text, bench, ramp, pi, rising), "ceff_charge_" + edge));

        PiDrive drive(ramp, pi);
        double mid_time = drive.near_crossing(edge_levels(bench.header, rising).mid);
        double charge = drive.charge(mid_time) * bench.header.voltage;
        EXPECT_NEAR(run.mid_time, mid_time, 1e-3 * mid_time)
            << edge << ": ngspice " << run.mid_time * 1e12 << " ps, pi drive " << mid_time * 1e12 << " ps";
        EXPECT_NEAR(run.charge, charge, 1e-3 * charge)
            << edge << ": ngspice " << run.charge * 1e15 << " fC, pi drive " << charge * 1e15 << " fC";
    }
}

// a deck check, not an accuracy gate, so the mid crossing need only lie in a wide window about the kit's delay
TEST(CeffDeckFlow, LumpedDeckOfTheInverter) {
    auto view = source + "/build/netlist/" + inverter + ".sp";
    Bench bench;
    bench.header = liberty::read_header(kit_liberty());
    bench.models = pdk() + "/sky130A/libs.tech/combined/sky130.lib.spice";
    bench.corner = "tt";
    bench.version = spice::ngspice_version();
    bench.network.name = "net_short";
    auto driver = driver_of(inverter, view, netlist::read_subcircuit(view, inverter).ports,
                            liberty::read_cell(kit_liberty(), inverter), bench.header);

    const double slew = 50e-12, load = 20e-15;
    auto deck = lumped_deck(spice::read_text(source + "/decks/ceff_lumped.sp"), bench, driver, true, slew, load);
    auto crossings = lumped_crossings_of(bench, true, run_deck(deck, "ceff_lumped_inv_1"));
    double kit = kit_delay(slew, load);
    EXPECT_GT(crossings.mid, 50e-12) << "kit delay " << kit * 1e12 << " ps";
    EXPECT_LT(crossings.mid, 400e-12) << "kit delay " << kit * 1e12 << " ps";
}
