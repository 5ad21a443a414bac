#pragma once

#include "liberty/table.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace threadpi::liberty {

struct Thresholds {
    double input_rise = 0, input_fall = 0;
    double output_rise = 0, output_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;
};

struct DriverWaveform {
    std::string name;
    std::vector<double> slews;                    // library time unit
    std::vector<double> voltages;                 // normalised
    std::vector<std::vector<double>> times;       // [slew][voltage], library time unit
};

struct Header {
    std::string library_name;
    std::string time_unit, voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
    double capacitive_load_value = 0;
    std::string capacitive_load_name;
    double time_scale = 0;                        // seconds per library time unit
    double capacitance_scale = 0;                 // farads per library capacitance unit
    Thresholds thresholds;
    std::string operating_conditions;
    double process = 0, voltage = 0, temperature = 0;
    double nom_process = 0, nom_voltage = 0, nom_temperature = 0;
    std::string tree_type;
    std::vector<std::pair<std::string, double>> voltage_map;
    DriverWaveform driver_waveform;
    std::string driver_model;
    double default_max_transition = 0;
};

struct PgPin {
    std::string name, pg_type, voltage_name, related_bias_pin, physical_connection;
};

struct Pin {
    std::string name, direction, function, three_state;
    std::string related_power_pin, related_ground_pin;
    bool clock = false;
    double max_transition = 0;                    // structure only, library units
};

struct TimingIndex {
    std::string pin, related_pin, timing_type, timing_sense, when;
    std::vector<double> slews;                    // index_1 of cell_rise, library units
    std::vector<double> loads;                    // index_2 of cell_rise, library units
};

struct KitCell {
    std::string name;
    std::vector<PgPin> pg_pins;
    std::vector<Pin> pins;
    std::vector<TimingIndex> timing;              // index values only, never table values
    std::string footprint;
};

struct Arc {
    std::string pin, related_pin, timing_sense, timing_type, when;
    Table cell_rise, cell_fall, rise_transition, fall_transition;   // seconds against seconds and farads
};

struct InputPin {
    std::string name;
    double capacitance = 0;                       // farads
};

struct CellTables {
    std::string name, liberty_path;
    std::vector<InputPin> inputs;
    std::vector<Arc> arcs;                        // in the order of the file
};

Header read_header(const std::string& liberty_path);

// volts of a voltage_map name
double voltage_of(const Header& header, const std::string& name);
KitCell read_cell(const std::string& liberty_path, const std::string& cell_name);

// the file's time_unit and capacitive_load_unit must give the header's scales
CellTables read_cell_tables(const std::string& liberty_path, const std::string& cell_name, const Header& header);

// names of the cells a library holds, in its order
std::vector<std::string> cell_names(const std::string& liberty_path);

// the one arc from related_pin to pin
const Arc& arc_of(const CellTables& cell, const std::string& related_pin, const std::string& pin);

// an arc's table by its Liberty name; throws on any other name
const Table& table_of(const Arc& arc, const std::string& name);

// the input edge of a slew in seconds: the nearest row of the header's driver
// waveform, stretched so that its slew thresholds lie the derated slew apart,
// starting at start; times in seconds, volts from 0 to the header's voltage
std::vector<std::pair<double, double>> input_edge(const Header& header, double slew, double start, bool rising);

double lef_area(const std::string& lef_path, const std::string& macro_name);

}
