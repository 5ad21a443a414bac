#include "app/registry.hpp"
#include "netlist/spice_netlist.hpp"

#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using namespace threadpi::netlist;

struct PrepareOptions {
    std::string cell;
    std::string extracted;
    std::string kit;
    std::string capacitance;
    std::string rc;
    std::string devices;
};

void prepare(const PrepareOptions& options) {
    Subcircuit extracted = read_subcircuit(options.extracted, options.cell);
    Subcircuit reference = read_subcircuit(options.kit, options.cell);

    Subcircuit rc_view;
    try {
        rc_view = canonical_order(reorder_ports(extracted, reference.ports));
    } catch (const std::exception& error) {
        throw std::runtime_error(options.extracted + " against " + options.kit + ": " + error.what());
    }
    Subcircuit devices;
    try {
        devices = device_view(rc_view);
    } catch (const std::exception& error) {
        throw std::runtime_error(options.extracted + ": " + error.what());
    }
    Subcircuit capacitances;
    std::vector<DroppedCapacitor> dropped;
    try {
        capacitances = capacitance_view(rc_view, dropped);
    } catch (const std::exception& error) {
        throw std::runtime_error(options.extracted + ": " + error.what());
    }

    std::vector<std::string> notes;
    for (const auto& capacitor : dropped) {
        notes.push_back(dropped_note(capacitor));
        std::cout << options.cell << ": " << notes.back() << "\n";
    }

    write_spice_file(options.capacitance, capacitances,
                     options.cell + " capacitance view with parasitic resistors shorted", notes);
    write_spice_file(options.rc, rc_view, options.cell + " rc view extracted by magic");
    write_spice_file(options.devices, devices, options.cell + " device view with parasitic resistors shorted");
}

}

static threadpi::app::Registration registration{[](CLI::App& app) {
    auto options = std::make_shared<PrepareOptions>();
    auto* command = app.add_subcommand("prepare", "capacitance, rc and device views of one extracted cell");
    command->add_option("--cell", options->cell, "full cell name")->required();
    command->add_option("--extracted", options->extracted, "netlist written by magic")->required();
    command->add_option("--kit", options->kit, "kit spice netlist (port order)")->required();
    command->add_option("--capacitance", options->capacitance, "capacitance view to write, the library view")
        ->required();
    command->add_option("--rc", options->rc, "rc view to write")->required();
    command->add_option("--devices", options->devices, "device view to write")->required();
    command->callback([options] { prepare(*options); });
}};
