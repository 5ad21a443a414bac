#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "liberty/table.hpp"
#include "liberty/writer.hpp"

#include "expect_error.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>
#include <string>

#include <unistd.h>

using namespace threadpi::liberty;
using nlohmann::json;

namespace {

std::string pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw std::runtime_error("PDK_ROOT is not set");
    return root;
}

std::string kit_liberty() {
    return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string kit_lef() {
    return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

std::string case_file(const std::string& name) {
    return std::string(THREADPI_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::filesystem::path scratch_folder() {
    auto folder = std::filesystem::temp_directory_path() / ("threadpi_liberty_" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    return folder;
}

// v = x*y + 2x + 3y^2 sampled, so no grid cell is a plane
Table curved_table() {
    Table table;
    table.index_1 = {1, 2, 4};
    table.index_2 = {0, 1, 3};
    for (double x : table.index_1) {
        std::vector<double> row;
        for (double y : table.index_2)
            row.push_back(x * y + 2 * x + 3 * y * y);
        table.values.push_back(row);
    }
    return table;
}

Header small_header() {
    Header header;
    header.library_name = "small";
    header.time_unit = "1ns";
    header.voltage_unit = "1V";
    header.current_unit = "1mA";
    header.pulling_resistance_unit = "1kohm";
    header.leakage_power_unit = "1nW";
    header.capacitive_load_value = 1;
    header.capacitive_load_name = "pf";
    header.time_scale = 1e-9;
    header.capacitance_scale = 1e-12;
    header.thresholds = {50, 50, 50, 50, 20, 20, 80, 80, 1};
    header.operating_conditions = "typical";
    header.process = 1;
    header.voltage = 1.8;
    header.temperature = 25;
    header.nom_process = 1;
    header.nom_voltage = 1.8;
    header.nom_temperature = 25;
    header.tree_type = "balanced_tree";
    header.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}};
    header.default_max_transition = 1.5;
    return header;
}

json small_cell() {
    json table = {{"index_1", {1e-11, 1e-10}},
                  {"index_2", {1e-15, 1e-14, 1e-13}},
                  {"values", {{1e-10, 2e-10, 3e-10}, {1.5e-10, 2.5e-10, 3.5e-10}}}};
    return {{"cell", "small_buffer"},
            {"area", 3.75},
            {"pg_pins", {{{"name", "VGND"}, {"pg_type", "primary_ground"}, {"voltage_name", "VGND"},
                          {"related_bias_pin", ""}, {"physical_connection", ""}},
                         {{"name", "VPWR"}, {"pg_type", "primary_power"}, {"voltage_name", "VPWR"}}}},
            {"pins", {{{"name", "A"}, {"direction", "input"}, {"capacitance", 2e-15},
                       {"rise_capacitance", 2.1e-15}, {"fall_capacitance", 1.9e-15},
                       {"related_power_pin", "VPWR"}, {"related_ground_pin", "VGND"}},
                      {{"name", "X"}, {"direction", "output"}, {"function", "(A)"},
                       {"max_capacitance", 1e-13}, {"max_transition", 1.5e-9},
                       {"related_power_pin", "VPWR"}, {"related_ground_pin", "VGND"}}}},
            {"arcs", {{{"pin", "X"}, {"related_pin", "A"}, {"timing_type", "combinational"},
                       {"timing_sense", "positive_unate"}, {"when", ""},
                       {"tables", {{"cell_rise", table}, {"rise_transition", table}}}}}}};
}

std::string written(const std::vector<json>& cells, const Header& header = small_header()) {
    std::ostringstream out;
    write_library(out, "small", header, cells);
    return out.str();
}

const Group& only(const Group& parent, const std::string& type) {
    auto found = parent.children(type);
    if (found.size() != 1)
        throw std::runtime_error("expected one " + type + " group in " + parent.type);
    return *found.front();
}

std::string run(const std::string& command, int& status) {
    std::string output;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        throw std::runtime_error("cannot run " + command);
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    status = pclose(pipe);
    return output;
}

std::string text_of(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// cell_tables.lib with the first from replaced by to, written to the scratch folder
std::string broken_tables(const std::string& from, const std::string& to) {
    std::string text = text_of(case_file("cell_tables.lib"));
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("cell_tables.lib holds no '" + from + "'");
    text.replace(at, from.size(), to);
    auto path = scratch_folder() / "broken.lib";
    std::ofstream(path) << text;
    return path.string();
}

// table k of cell_tables.lib holds 0.kij ns at row i and column j, counted from 1
void expect_pattern(const Table& table, int k, const std::vector<double>& slews, const std::vector<double>& loads) {
    ASSERT_EQ(table.index_1.size(), 3u);
    ASSERT_EQ(table.index_2.size(), 4u);
    for (std::size_t i = 0; i < 3; ++i)
        EXPECT_DOUBLE_EQ(table.index_1[i], slews[i] * 1e-9);
    for (std::size_t j = 0; j < 4; ++j)
        EXPECT_DOUBLE_EQ(table.index_2[j], loads[j] * 1e-12);
    ASSERT_EQ(table.values.size(), 3u);
    for (std::size_t i = 0; i < 3; ++i) {
        ASSERT_EQ(table.values[i].size(), 4u);
        for (std::size_t j = 0; j < 4; ++j)
            EXPECT_DOUBLE_EQ(table.values[i][j], (100 * k + 10 * (i + 1) + (j + 1)) / 1000.0 * 1e-9)
                << "table " << k << " row " << i << " column " << j;
    }
}

}

TEST(LibertyHeader, KitTypicalCorner) {
    Header header = read_header(kit_liberty());
    EXPECT_EQ(header.library_name, "sky130_fd_sc_hd__tt_025C_1v80");
    EXPECT_EQ(header.time_unit, "1ns");
    EXPECT_DOUBLE_EQ(header.time_scale, 1e-9);
    EXPECT_EQ(header.capacitive_load_name, "pf");
    EXPECT_DOUBLE_EQ(header.capacitive_load_value, 1.0);
    EXPECT_DOUBLE_EQ(header.capacitance_scale, 1e-12);
    EXPECT_EQ(header.voltage_unit, "1V");
    EXPECT_EQ(header.current_unit, "1mA");
    EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
    EXPECT_EQ(header.leakage_power_unit, "1nW");

    const Thresholds& t = header.thresholds;
    for (double pct : {t.input_rise, t.input_fall, t.output_rise, t.output_fall})
        EXPECT_DOUBLE_EQ(pct, 50);
    EXPECT_DOUBLE_EQ(t.slew_lower_rise, 20);
    EXPECT_DOUBLE_EQ(t.slew_lower_fall, 20);
    EXPECT_DOUBLE_EQ(t.slew_upper_rise, 80);
    EXPECT_DOUBLE_EQ(t.slew_upper_fall, 80);
    EXPECT_DOUBLE_EQ(t.slew_derate, 1.0);

    EXPECT_EQ(header.operating_conditions, "tt_025C_1v80");
    EXPECT_DOUBLE_EQ(header.voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.temperature, 25);
    EXPECT_DOUBLE_EQ(header.process, 1);
    EXPECT_EQ(header.tree_type, "balanced_tree");
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
    EXPECT_DOUBLE_EQ(header.nom_process, 1);
    EXPECT_EQ(header.voltage_map.size(), 8u);
    EXPECT_EQ(header.driver_model, "ramp");
    EXPECT_DOUBLE_EQ(header.default_max_transition, 1.5);

    const DriverWaveform& waveform = header.driver_waveform;
    EXPECT_EQ(waveform.name, "ramp");
    ASSERT_EQ(waveform.slews.size(), 8u);
    EXPECT_DOUBLE_EQ(waveform.slews.front(), 0.01);
    EXPECT_DOUBLE_EQ(waveform.slews.back(), 1.5);
    ASSERT_EQ(waveform.voltages.size(), 3u);
    ASSERT_EQ(waveform.times.size(), 8u);
    EXPECT_DOUBLE_EQ(waveform.times[7][2], 2.5);
}

TEST(LibertyHeader, MadeUpKitFailsNamingThePath) {
    std::string path = pdk_root() + "/nokit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    expect_error([&] { read_header(path); }, "cannot read Liberty file " + path);
    expect_error([&] { read_cell(path, "sky130_fd_sc_hd__clkbuf_8"); }, path);
}

TEST(LibertyHeader, MissingAttributeIsNamed) {
    expect_error([] { read_header(case_file("no_derate.lib")); }, "slew_derate_from_library");
}

TEST(LibertyCell, KitClockBuffer) {
    auto start = std::chrono::steady_clock::now();
    KitCell cell = read_cell(kit_liberty(), "sky130_fd_sc_hd__clkbuf_8");
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    EXPECT_LT(seconds, 2.0);

    EXPECT_EQ(cell.name, "sky130_fd_sc_hd__clkbuf_8");
    EXPECT_EQ(cell.footprint, "sky130_fd_sc_hd__clkbuf");
    ASSERT_EQ(cell.pg_pins.size(), 4u);
    EXPECT_EQ(cell.pg_pins[0].name, "VGND");
    EXPECT_EQ(cell.pg_pins[0].related_bias_pin, "VNB");
    EXPECT_EQ(cell.pg_pins[1].physical_connection, "device_layer");

    ASSERT_EQ(cell.pins.size(), 2u);
    EXPECT_EQ(cell.pins[0].name, "A");
    EXPECT_EQ(cell.pins[0].direction, "input");
    EXPECT_FALSE(cell.pins[0].clock);
    EXPECT_EQ(cell.pins[1].name, "X");
    EXPECT_EQ(cell.pins[1].direction, "output");
    EXPECT_EQ(cell.pins[1].function, "(A)");
    EXPECT_EQ(cell.pins[1].related_power_pin, "VPWR");
    EXPECT_EQ(cell.pins[1].related_ground_pin, "VGND");
    EXPECT_DOUBLE_EQ(cell.pins[1].max_transition, 1.514247);

    ASSERT_EQ(cell.timing.size(), 1u);
    const TimingIndex& arc = cell.timing[0];
    EXPECT_EQ(arc.pin, "X");
    EXPECT_EQ(arc.related_pin, "A");
    EXPECT_EQ(arc.timing_type, "combinational");
    EXPECT_EQ(arc.timing_sense, "positive_unate");
    EXPECT_EQ(arc.when, "");
    ASSERT_EQ(arc.slews.size(), 7u);
    EXPECT_DOUBLE_EQ(arc.slews.front(), 0.01);
    EXPECT_DOUBLE_EQ(arc.slews.back(), 1.5);
    ASSERT_EQ(arc.loads.size(), 7u);
    EXPECT_DOUBLE_EQ(arc.loads.front(), 0.0005);
    EXPECT_DOUBLE_EQ(arc.loads.back(), 0.909128);
}

TEST(LibertyCell, MissingCellThrows) {
    expect_error([] { read_cell(kit_liberty(), "sky130_fd_sc_hd__nocell_1"); }, "sky130_fd_sc_hd__nocell_1");
}

TEST(LibertyCell, LefAreaMatchesKitLiberty) {
    double area = lef_area(kit_lef(), "sky130_fd_sc_hd__clkbuf_8");
    auto filter = [](int depth, const std::string& type, const std::vector<std::string>& args) {
        if (depth != 1)
            return Visit::keep;
        return type == "cell" && args.at(0) == "sky130_fd_sc_hd__clkbuf_8" ? Visit::keep_then_stop : Visit::skip;
    };
    ParseResult kit = read_liberty(kit_liberty(), filter);
    const Attribute* liberty_area = only(kit.library, "cell").attribute("area");
    ASSERT_NE(liberty_area, nullptr);
    EXPECT_NEAR(area, parse_number(liberty_area->values.at(0), "area"), 1e-9);
    EXPECT_NEAR(area, 13.7632, 1e-9);
}

TEST(LibertyCell, LefAreaFailures) {
    EXPECT_NEAR(lef_area(case_file("macros.lef"), "with_size"), 0.46 * 2.72, 1e-12);
    expect_error([] { lef_area(case_file("macros.lef"), "without_size"); }, "has no SIZE");
    expect_error([] { lef_area(case_file("macros.lef"), "bad_size"); }, "SIZE W BY H");
    expect_error([] { lef_area(case_file("macros.lef"), "absent"); }, "MACRO absent not found");
    expect_error([] { lef_area(case_file("nothing.lef"), "with_size"); }, "cannot read LEF file");
}

TEST(LibertyParser, CommentsContinuationAndQuotes) {
    std::string text =
        "/* leading */ library (test) {\n"
        "  time_unit : \"1ns\" ; /* trailing */\n"
        "  index_1 (\"1, 2\", \\\n"
        "           \"3, 4\");\n"
        "  table : \"L : H,\\\n"
        "H : L\";\n"
        "  cell (\"a b\") { area : 2.5; }\n"
        "}\n";
    Group library = parse_liberty(text, "inline.lib").library;
    EXPECT_EQ(library.args.at(0), "test");
    EXPECT_EQ(library.attribute("time_unit")->values.at(0), "1ns");
    const Attribute* index = library.attribute("index_1");
    ASSERT_NE(index, nullptr);
    EXPECT_TRUE(index->complex);
    ASSERT_EQ(index->values.size(), 2u);
    EXPECT_EQ(index->values[1], "3, 4");
    EXPECT_EQ(index->line, 3);
    EXPECT_EQ(library.attribute("table")->values.at(0), "L : H,H : L");
    const Group& cell = only(library, "cell");
    EXPECT_EQ(cell.args.at(0), "a b");
    EXPECT_EQ(cell.line, 7);
    EXPECT_EQ(cell.attribute("area")->values.at(0), "2.5");
}

TEST(LibertyParser, GarbledTextThrowsWithLine) {
    expect_error([] { read_header(case_file("garbled.lib")); }, "garbled.lib:4:");
    expect_error([] { read_cell(case_file("garbled.lib"), "buffer"); }, "garbled.lib:4:");
    expect_error([] { parse_liberty("library (x) {\n  a : 1;\n", "open.lib"); }, "open.lib:3: missing '}'");
    expect_error([] { parse_liberty("library (x) {\n  a : \"1;\n}\n", "quote.lib"); }, "quote.lib:2: unterminated string");
    expect_error([] { parse_liberty("library (x) {\n /* a : 1;\n}\n", "comment.lib"); }, "comment.lib:2: unterminated comment");
    expect_error([] { parse_liberty("library (x) {\n  a : 1 2;\n}\n", "value.lib"); }, "value.lib:2:");
    expect_error([] { parse_liberty("library (x) {\n  a (1,);\n}\n", "args.lib"); }, "args.lib:2:");
    expect_error([] { parse_liberty("library (x) { }\n}\n", "after.lib"); }, "after.lib:2:");
    expect_error([] { parse_liberty("cell (x) { }\n", "top.lib"); }, "top.lib:1: expected a library group");
    expect_error([] { parse_liberty("library (x) {\n cell (y) {\n  a : 1;\n", "skipped.lib",
                                    [](int, const std::string&, const std::vector<std::string>&) {
                                        return Visit::skip;
                                    }); },
                 "skipped.lib:4: missing '}' of cell group opened at line 2");
    expect_error([] { parse_number_list("1, , 2", "list"); }, "list: empty number");
    expect_error([] { parse_number("1.5x", "number"); }, "'1.5x' is not a number");
}

TEST(LibertyParser, Units) {
    EXPECT_DOUBLE_EQ(time_unit_seconds("1ns"), 1e-9);
    EXPECT_DOUBLE_EQ(time_unit_seconds("10ps"), 1e-11);
    EXPECT_DOUBLE_EQ(capacitance_unit_farads(1, "pf"), 1e-12);
    EXPECT_DOUBLE_EQ(capacitance_unit_farads(1, "ff"), 1e-15);
    expect_error([] { time_unit_seconds("1nv"); }, "time_unit '1nv'");
    expect_error([] { capacitance_unit_farads(1, "nf"); }, "not a capacitance");
}

TEST(LibertyTable, BilinearOnAndOffTheGrid) {
    Table table = curved_table();
    EXPECT_DOUBLE_EQ(bilinear(table, 2, 1), 9);
    EXPECT_DOUBLE_EQ(bilinear(table, 4, 3), 47);

    // first interval of both axes, corners 2, 4, 6, 9
    EXPECT_DOUBLE_EQ(bilinear(table, 1.5, 0.25), 4.125);

    // last interval of both axes, corners 9, 15, 37, 47
    EXPECT_DOUBLE_EQ(bilinear(table, 3, 2), 27);
    EXPECT_DOUBLE_EQ(bilinear(table, 2.5, 2), 0.5 * (0.75 * 9 + 0.25 * 15) + 0.5 * (0.75 * 37 + 0.25 * 47));

    // outside, extrapolated from the end intervals
    EXPECT_DOUBLE_EQ(bilinear(table, 5, 4), 69);
    EXPECT_DOUBLE_EQ(bilinear(table, 0, -1), -3);
}

TEST(LibertyTable, BilinearRejectsBadTables) {
    Table short_index = curved_table();
    short_index.index_1 = {1};
    short_index.values.resize(1);
    expect_error([&] { bilinear(short_index, 1, 1); }, "at least 2");

    Table flat = curved_table();
    flat.index_2 = {0, 1, 1};
    expect_error([&] { bilinear(flat, 1, 1); }, "index_2 is not ascending at point 2");

    Table descending = curved_table();
    descending.index_1 = {4, 2, 1};
    expect_error([&] { bilinear(descending, 1, 1); }, "index_1 is not ascending at point 1");

    Table ragged = curved_table();
    ragged.values[1].pop_back();
    expect_error([&] { bilinear(ragged, 1, 1); }, "table row 1 has 2 values");

    Table missing_row = curved_table();
    missing_row.values.pop_back();
    expect_error([&] { bilinear(missing_row, 1, 1); }, "2 rows for 3 index_1 points");

    Table not_a_number = curved_table();
    not_a_number.values[2][0] = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { bilinear(not_a_number, 1, 1); }, "not a number");
}

TEST(LibertyRefinement, CentreMissesPercentRegime) {
    Table grid = curved_table();
    // interpolated centres: 5.25, 21 / 9, 27
    std::vector<std::vector<double>> centres = {{5.25, 21}, {9, 27}};

    centres[1][0] = 9.48;
    auto misses = centre_misses(grid, centres, 5, 0);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses[0].row, 1u);
    EXPECT_EQ(misses[0].column, 0u);
    EXPECT_DOUBLE_EQ(misses[0].interpolated, 9);
    EXPECT_DOUBLE_EQ(misses[0].simulated, 9.48);
    EXPECT_DOUBLE_EQ(misses[0].allowed, 0.05 * 9.48);

    centres[1][0] = 9.47;
    EXPECT_TRUE(centre_misses(grid, centres, 5, 0).empty());

    centres[1][0] = 8.56;
    EXPECT_EQ(centre_misses(grid, centres, 5, 0).size(), 1u);
    centres[1][0] = 8.58;
    EXPECT_TRUE(centre_misses(grid, centres, 5, 0).empty());
}

TEST(LibertyRefinement, CentreMissesFloorRegime) {
    Table grid = curved_table();
    std::vector<std::vector<double>> centres = {{5.25, 21.21}, {9, 27}};
    auto misses = centre_misses(grid, centres, 0.1, 0.2);
    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses[0].row, 0u);
    EXPECT_EQ(misses[0].column, 1u);
    EXPECT_DOUBLE_EQ(misses[0].allowed, 0.2);

    centres[0][1] = 21.19;
    EXPECT_TRUE(centre_misses(grid, centres, 0.1, 0.2).empty());
    centres[0][1] = 20.79;
    EXPECT_EQ(centre_misses(grid, centres, 0.1, 0.2).size(), 1u);
    centres[0][1] = 20.81;
    EXPECT_TRUE(centre_misses(grid, centres, 0.1, 0.2).empty());
}

TEST(LibertyRefinement, CentreMissesRejectsBadShapes) {
    Table grid = curved_table();
    expect_error([&] { centre_misses(grid, {{5.25, 21}}, 5, 0); }, "1 rows for 2 grid intervals");
    expect_error([&] { centre_misses(grid, {{5.25, 21}, {9}}, 5, 0); }, "centre row 1 has 1 values");
    expect_error([&] { centre_misses(grid, {{5.25, 21}, {9, std::nan("")}}, 5, 0); }, "centre (1, 1)");
    expect_error([&] { centre_misses(grid, {{5.25, 21}, {9, 27}}, -1, 0); }, "at least zero");
}

TEST(LibertyRefinement, MidpointsSortedAndUnique) {
    Table grid = curved_table();
    std::vector<CentreMiss> misses(3);
    misses[0].row = 1;
    misses[0].column = 1;
    misses[1].row = 1;
    misses[1].column = 0;
    misses[2].row = 0;
    misses[2].column = 1;
    Refinement added = refinement(grid, misses);
    EXPECT_EQ(added.slews, (std::vector<double>{1.5, 3}));
    EXPECT_EQ(added.loads, (std::vector<double>{0.5, 2}));

    EXPECT_TRUE(refinement(grid, {}).slews.empty());
    misses[2].column = 2;
    expect_error([&] { refinement(grid, misses); }, "outside the grid");
}

TEST(LibertyWriter, RoundTripInLibraryUnits) {
    std::string text = written({small_cell()});
    EXPECT_EQ(text.rfind("/* generated by thread-pi liberty", 0), 0u);
    Group library = parse_liberty(text, "written.lib").library;
    EXPECT_EQ(library.args.at(0), "small");
    EXPECT_EQ(library.attribute("time_unit")->values.at(0), "1ns");
    EXPECT_EQ(library.attribute("capacitive_load_unit")->values.at(1), "pf");
    EXPECT_EQ(library.attribute("delay_model")->values.at(0), "table_lookup");
    EXPECT_EQ(library.attribute("default_operating_conditions")->values.at(0), "typical");
    EXPECT_EQ(only(library, "operating_conditions").attribute("tree_type")->values.at(0), "balanced_tree");
    EXPECT_EQ(library.attribute("slew_upper_threshold_pct_fall")->values.at(0), "80");
    EXPECT_TRUE(library.children("normalized_driver_waveform").empty());

    auto templates = library.children("lu_table_template");
    ASSERT_EQ(templates.size(), 1u);
    EXPECT_EQ(templates[0]->args.at(0), "delay_template_2x3");
    EXPECT_EQ(templates[0]->attribute("variable_2")->values.at(0), "total_output_net_capacitance");

    const Group& cell = only(library, "cell");
    EXPECT_EQ(cell.attribute("area")->values.at(0), "3.75");
    EXPECT_EQ(cell.attribute("driver_waveform_rise"), nullptr);
    auto pg_pins = cell.children("pg_pin");
    ASSERT_EQ(pg_pins.size(), 2u);
    EXPECT_EQ(pg_pins[0]->attribute("related_bias_pin"), nullptr);
    EXPECT_EQ(pg_pins[0]->attribute("physical_connection"), nullptr);

    auto pins = cell.children("pin");
    ASSERT_EQ(pins.size(), 2u);
    EXPECT_DOUBLE_EQ(parse_number(pins[0]->attribute("capacitance")->values.at(0), "capacitance"), 0.002);
    EXPECT_DOUBLE_EQ(parse_number(pins[1]->attribute("max_transition")->values.at(0), "max_transition"), 1.5);
    EXPECT_DOUBLE_EQ(parse_number(pins[1]->attribute("max_capacitance")->values.at(0), "max_capacitance"), 0.1);

    const Group& timing = only(*pins[1], "timing");
    EXPECT_EQ(timing.attribute("related_pin")->values.at(0), "A");
    EXPECT_EQ(timing.attribute("when"), nullptr);
    const Group& rise = only(timing, "cell_rise");
    EXPECT_EQ(rise.args.at(0), "delay_template_2x3");
    auto slews = parse_number_list(rise.attribute("index_1")->values.at(0), "index_1");
    auto loads = parse_number_list(rise.attribute("index_2")->values.at(0), "index_2");
    EXPECT_EQ(slews, (std::vector<double>{0.01, 0.1}));
    EXPECT_EQ(loads, (std::vector<double>{0.001, 0.01, 0.1}));
    const Attribute* values = rise.attribute("values");
    ASSERT_EQ(values->values.size(), 2u);
    auto first = parse_number_list(values->values[0], "values");
    EXPECT_DOUBLE_EQ(first.at(0), 0.1);
    EXPECT_DOUBLE_EQ(parse_number_list(values->values[1], "values").at(2), 0.35);
    EXPECT_TRUE(timing.children("cell_fall").empty());
}

TEST(LibertyWriter, SevenSignificantDigits) {
    json cell = small_cell();
    cell["arcs"][0]["tables"]["cell_rise"]["values"][0][0] = 1.23456789e-10;
    std::string text = written({cell});
    EXPECT_NE(text.find("\"0.1234568, 0.2, 0.3\""), std::string::npos);
}

TEST(LibertyWriter, MissingOrNotANumberThrows) {
    json not_a_number = small_cell();
    not_a_number["arcs"][0]["tables"]["cell_rise"]["values"][1][2] = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { written({not_a_number}); }, "cell_rise row 1[2] is not a number");

    json null_value = small_cell();
    null_value["arcs"][0]["tables"]["rise_transition"]["values"][0][1] = nullptr;
    expect_error([&] { written({null_value}); }, "rise_transition row 0[1] is not a number");

    json short_row = small_cell();
    short_row["arcs"][0]["tables"]["cell_rise"]["values"][0].erase(2);
    expect_error([&] { written({short_row}); }, "cell_rise row 0 needs 3 values");

    json no_capacitance = small_cell();
    no_capacitance["pins"][0].erase("capacitance");
    expect_error([&] { written({no_capacitance}); }, "input without \"capacitance\"");

    json stray_arc = small_cell();
    stray_arc["arcs"][0]["pin"] = "Y";
    expect_error([&] { written({stray_arc}); }, "arc to pin Y");

    json unknown_table = small_cell();
    unknown_table["arcs"][0]["tables"]["rise_constraint"] = unknown_table["arcs"][0]["tables"]["cell_rise"];
    expect_error([&] { written({unknown_table}); }, "a table other than");

    expect_error([&] { written({small_cell(), small_cell()}); }, "given twice");

    Header wrong_scale = small_header();
    wrong_scale.time_scale = 1e-12;
    expect_error([&] { written({small_cell()}, wrong_scale); }, "disagrees with time_unit");
}

TEST(LibertyWriter, NothingWrittenOnError) {
    json not_a_number = small_cell();
    not_a_number["area"] = std::numeric_limits<double>::quiet_NaN();
    std::ostringstream out;
    EXPECT_THROW(write_library(out, "small", small_header(), {not_a_number}), std::runtime_error);
    EXPECT_TRUE(out.str().empty());
}

TEST(LibertyWriter, OpenStaAndYosysReadKitShapedLibrary) {
    Header header = read_header(kit_liberty());
    KitCell kit = read_cell(kit_liberty(), "sky130_fd_sc_hd__clkbuf_8");

    json cell = {{"cell", kit.name}, {"area", lef_area(kit_lef(), kit.name)}};
    cell["pg_pins"] = json::array();
    for (const auto& pg : kit.pg_pins)
        cell["pg_pins"].push_back({{"name", pg.name}, {"pg_type", pg.pg_type}, {"voltage_name", pg.voltage_name},
                                   {"related_bias_pin", pg.related_bias_pin},
                                   {"physical_connection", pg.physical_connection}});
    cell["pins"] = {{{"name", "A"}, {"direction", "input"}, {"capacitance", 3.9e-15},
                     {"rise_capacitance", 4.1e-15}, {"fall_capacitance", 3.7e-15},
                     {"related_power_pin", "VPWR"}, {"related_ground_pin", "VGND"}},
                    {{"name", "X"}, {"direction", "output"}, {"function", "(A)"},
                     {"max_capacitance", 9.09e-13}, {"max_transition", 1.5e-9},
                     {"related_power_pin", "VPWR"}, {"related_ground_pin", "VGND"}}};

    // made-up delays on the kit index, in SI units
    const TimingIndex& arc = kit.timing.at(0);
    json slews = json::array(), loads = json::array(), values = json::array();
    for (double slew : arc.slews)
        slews.push_back(slew * header.time_scale);
    for (double load : arc.loads)
        loads.push_back(load * header.capacitance_scale);
    for (double slew : arc.slews) {
        json row = json::array();
        for (double load : arc.loads)
            row.push_back((0.08 + 0.2 * slew + 1.2 * load) * header.time_scale);
        values.push_back(row);
    }
    json table = {{"index_1", slews}, {"index_2", loads}, {"values", values}};
    cell["arcs"] = {{{"pin", "X"}, {"related_pin", "A"}, {"timing_type", "combinational"},
                     {"timing_sense", "positive_unate"}, {"when", ""},
                     {"tables", {{"cell_rise", table}, {"rise_transition", table},
                                 {"cell_fall", table}, {"fall_transition", table}}}}};

    auto folder = scratch_folder();
    auto library = folder / "kit_shaped.lib";
    {
        std::ofstream out(library);
        write_library(out, "thread_pi_tt", header, {cell});
    }
    auto script = folder / "read.tcl";
    {
        std::ofstream out(script);
        out << "read_liberty " << library.string() << "\n";
    }

    int status = 0;
    std::string sta = run("sta -no_init -exit " + script.string(), status);
    EXPECT_EQ(status, 0) << sta;
    std::istringstream lines(sta);
    std::string line;
    while (std::getline(lines, line))
        EXPECT_FALSE(line.rfind("Warning", 0) == 0 || line.rfind("Error", 0) == 0) << line;

    std::string yosys = run("yosys -q -p \"read_liberty -lib " + library.string() + "\"", status);
    EXPECT_EQ(status, 0) << yosys;
    std::filesystem::remove_all(folder);
}

TEST(LibertyCellTables, TwoArcsInSecondsAndFarads) {
    CellTables cell = read_cell_tables(case_file("cell_tables.lib"), "nokit_nand2", small_header());
    EXPECT_EQ(cell.name, "nokit_nand2");
    EXPECT_EQ(cell.liberty_path, case_file("cell_tables.lib"));
    ASSERT_EQ(cell.arcs.size(), 2u);

    const Arc& a = cell.arcs[0];
    EXPECT_EQ(a.pin, "Y");
    EXPECT_EQ(a.related_pin, "A");
    EXPECT_EQ(a.timing_sense, "negative_unate");
    EXPECT_EQ(a.timing_type, "combinational");
    EXPECT_EQ(a.when, "");
    std::vector<double> a_slews = {0.01, 0.1, 0.5}, a_loads = {0.001, 0.01, 0.02, 0.06};
    expect_pattern(a.cell_rise, 1, a_slews, a_loads);
    expect_pattern(a.rise_transition, 2, a_slews, a_loads);
    expect_pattern(a.cell_fall, 3, a_slews, a_loads);
    expect_pattern(a.fall_transition, 4, a_slews, a_loads);

    const Arc& b = cell.arcs[1];
    EXPECT_EQ(b.pin, "Y");
    EXPECT_EQ(b.related_pin, "B");
    EXPECT_EQ(b.timing_sense, "negative_unate");
    EXPECT_EQ(b.timing_type, "combinational");
    EXPECT_EQ(b.when, "");
    std::vector<double> b_slews = {0.02, 0.2, 1}, b_loads = {0.002, 0.005, 0.03, 0.09};
    expect_pattern(b.cell_rise, 5, b_slews, b_loads);
    expect_pattern(b.rise_transition, 6, b_slews, b_loads);
    expect_pattern(b.cell_fall, 7, b_slews, b_loads);
    expect_pattern(b.fall_transition, 8, b_slews, b_loads);

    EXPECT_EQ(&arc_of(cell, "A", "Y"), &a);
    EXPECT_EQ(&arc_of(cell, "B", "Y"), &b);
}

TEST(LibertyCellTables, BilinearInTheLastIntervals) {
    CellTables cell = read_cell_tables(case_file("cell_tables.lib"), "nokit_nand2", small_header());
    const Arc& a = arc_of(cell, "A", "Y");
    const Arc& b = arc_of(cell, "B", "Y");

    // 0.2 ns and 0.05 pf lie a quarter and three quarters into A's last intervals, so cell_rise
    // weighs its corners 0.123, 0.133, 0.124, 0.134 by 3/16, 1/16, 9/16, 3/16
    EXPECT_NEAR(bilinear(a.cell_rise, 0.2e-9, 0.05e-12), 0.12625e-9, 1e-21);
    EXPECT_NEAR(bilinear(a.rise_transition, 0.2e-9, 0.05e-12), 0.22625e-9, 1e-21);
    EXPECT_NEAR(bilinear(a.cell_fall, 0.2e-9, 0.05e-12), 0.32625e-9, 1e-21);
    EXPECT_NEAR(bilinear(a.fall_transition, 0.2e-9, 0.05e-12), 0.42625e-9, 1e-21);

    // 0.8 ns and 0.045 pf lie three quarters and a quarter into B's last intervals
    EXPECT_NEAR(bilinear(b.cell_rise, 0.8e-9, 0.045e-12), 0.53075e-9, 1e-21);
    EXPECT_NEAR(bilinear(b.rise_transition, 0.8e-9, 0.045e-12), 0.63075e-9, 1e-21);
    EXPECT_NEAR(bilinear(b.cell_fall, 0.8e-9, 0.045e-12), 0.73075e-9, 1e-21);
    EXPECT_NEAR(bilinear(b.fall_transition, 0.8e-9, 0.045e-12), 0.83075e-9, 1e-21);
}

TEST(LibertyCellTables, InputCapacitance) {
    CellTables nand = read_cell_tables(case_file("cell_tables.lib"), "nokit_nand2", small_header());
    ASSERT_EQ(nand.inputs.size(), 2u);
    EXPECT_EQ(nand.inputs[0].name, "A");
    EXPECT_DOUBLE_EQ(nand.inputs[0].capacitance, 2.1e-15);
    EXPECT_EQ(nand.inputs[1].name, "B");
    EXPECT_DOUBLE_EQ(nand.inputs[1].capacitance, 2.3e-15);

    CellTables xor_cell = read_cell_tables(case_file("cell_tables.lib"), "nokit_xor2", small_header());
    ASSERT_EQ(xor_cell.inputs.size(), 2u);
    EXPECT_DOUBLE_EQ(xor_cell.inputs[0].capacitance, 3.1e-15);
    EXPECT_DOUBLE_EQ(xor_cell.inputs[1].capacitance, 3.2e-15);
}

TEST(LibertyCellTables, WhenAndDuplicatedArc) {
    CellTables cell = read_cell_tables(case_file("cell_tables.lib"), "nokit_xor2", small_header());
    ASSERT_EQ(cell.arcs.size(), 2u);
    EXPECT_EQ(cell.arcs[0].when, "!B");
    EXPECT_EQ(cell.arcs[0].timing_sense, "positive_unate");
    EXPECT_EQ(cell.arcs[1].when, "B");
    EXPECT_EQ(cell.arcs[1].timing_sense, "negative_unate");
    expect_error([&] { arc_of(cell, "A", "X"); },
                 case_file("cell_tables.lib") + ": cell nokit_xor2 has more than one arc from A to X");
    expect_error([&] { arc_of(cell, "B", "X"); },
                 case_file("cell_tables.lib") + ": cell nokit_xor2 has no arc from B to X");
}

TEST(LibertyCellTables, OtherTimeUnit) {
    std::string path = broken_tables("time_unit : \"1ns\"", "time_unit : \"1ps\"");
    Header header = small_header();
    header.time_unit = "1ps";
    header.time_scale = 1e-12;
    CellTables cell = read_cell_tables(path, "nokit_nand2", header);
    EXPECT_DOUBLE_EQ(cell.arcs.at(0).cell_rise.index_1.at(1), 0.1e-12);
    EXPECT_DOUBLE_EQ(cell.arcs.at(0).cell_rise.index_2.at(1), 0.01e-12);
    EXPECT_DOUBLE_EQ(cell.arcs.at(0).cell_rise.values.at(1).at(2), 0.123e-12);
    EXPECT_DOUBLE_EQ(cell.inputs.at(0).capacitance, 2.1e-15);

    expect_error([&] { read_cell_tables(path, "nokit_nand2", small_header()); },
                 path + ": time_unit 1ps is 1e-12 s, the header scales time by 1e-09");
    Header femtofarads = small_header();
    femtofarads.capacitance_scale = 1e-15;
    expect_error([&] { read_cell_tables(case_file("cell_tables.lib"), "nokit_nand2", femtofarads); },
                 "capacitive_load_unit pf is 1e-12 F, the header scales capacitance by 1e-15");
    std::filesystem::remove_all(scratch_folder());
}

TEST(LibertyCellTables, WrittenLibraryReadsBack) {
    json cell = small_cell();
    json fall = {{"index_1", {1e-11, 1e-10}},
                 {"index_2", {1e-15, 1e-14, 1e-13}},
                 {"values", {{1.2e-10, 2.2e-10, 3.2e-10}, {1.7e-10, 2.7e-10, 3.7e-10}}}};
    cell["arcs"][0]["tables"]["cell_fall"] = fall;
    cell["arcs"][0]["tables"]["fall_transition"] = fall;
    cell["arcs"][0]["tables"]["fall_transition"]["values"][1][2] = 4.1e-10;

    auto path = scratch_folder() / "written.lib";
    std::ofstream(path) << written({cell});
    CellTables tables = read_cell_tables(path.string(), "small_buffer", small_header());
    ASSERT_EQ(tables.inputs.size(), 1u);
    EXPECT_NEAR(tables.inputs[0].capacitance, 2e-15, 1e-24);

    const Arc& arc = arc_of(tables, "A", "X");
    EXPECT_EQ(arc.timing_sense, "positive_unate");
    const json& given = cell["arcs"][0]["tables"];
    const std::pair<const char*, const Table*> read[] = {{"cell_rise", &arc.cell_rise},
                                                         {"rise_transition", &arc.rise_transition},
                                                         {"cell_fall", &arc.cell_fall},
                                                         {"fall_transition", &arc.fall_transition}};
    for (const auto& [name, table] : read) {
        const json& expected = given.at(name);
        ASSERT_EQ(table->index_1.size(), 2u) << name;
        ASSERT_EQ(table->index_2.size(), 3u) << name;
        for (std::size_t i = 0; i < 2; ++i)
            EXPECT_NEAR(table->index_1[i], expected["index_1"][i].get<double>(), 1e-20) << name;
        for (std::size_t j = 0; j < 3; ++j)
            EXPECT_NEAR(table->index_2[j], expected["index_2"][j].get<double>(), 1e-24) << name;
        for (std::size_t i = 0; i < 2; ++i)
            for (std::size_t j = 0; j < 3; ++j)
                EXPECT_NEAR(table->values.at(i).at(j), expected["values"][i][j].get<double>(), 1e-20) << name;
    }
    std::filesystem::remove_all(scratch_folder());
}

TEST(LibertyCellTables, FailuresNameTheFile) {
    std::string good = case_file("cell_tables.lib");
    expect_error([&] { read_cell_tables(good, "sky130_fd_sc_hd__nokit_1", small_header()); },
                 "cell sky130_fd_sc_hd__nokit_1 not found in " + good);

    auto absent = (scratch_folder() / "absent.lib").string();
    expect_error([&] { read_cell_tables(absent, "nokit_nand2", small_header()); },
                 "cannot read Liberty file " + absent);

    CellTables cell = read_cell_tables(good, "nokit_nand2", small_header());
    expect_error([&] { arc_of(cell, "Y", "A"); }, good + ": cell nokit_nand2 has no arc from Y to A");

    struct Change {
        std::string from, to, error;
    };
    const Change changes[] = {
        {"fall_transition (", "fall_power (", "timing group from A to Y lacks fall_transition"},
        {"\"0.121, 0.122, 0.123, 0.124\"", "\"0.121, 0.122, 0.123\"",
         "cell_rise values row 1 has 3 values for 4 index_2 loads"},
        {"\"0.511, 0.512, 0.513, 0.514\",", "\"0.511, 0.512, 0.513, 0.514\", \"0.5, 0.5, 0.5, 0.5\",",
         "cell_rise values have 4 rows for 3 index_1 slews"},
        {"0.612", "0.6l2", "rise_transition values: '0.6l2' is not a number"},
        {"            capacitance : 0.0023;\n", "", "input pin B of nokit_nand2 lacks capacitance"},
        {"capacitance : 0.0021;", "capacitance : 0;", "capacitance of pin A is not positive"},
        {"index_1 (\"0.01, 0.1, 0.5\")", "index_1 (\"0.01, 0.5, 0.1\")",
         "cell_rise index_1 is not ascending at point 2"},
        {"direction : \"input\";", "direction : \"inout\";",
         "pin A of nokit_nand2 has direction 'inout', expected input or output"},
        {"rise_capacitance : 0.00215;",
         "rise_capacitance : 0.00215;\n timing () { related_pin : \"B\"; timing_type : \"setup_rising\"; }",
         "input pin A of nokit_nand2 has a timing group"},
        {"timing_sense : \"negative_unate\";", "", "timing group lacks timing_sense"},
    };
    for (const auto& change : changes) {
        SCOPED_TRACE(change.from);
        std::string path = broken_tables(change.from, change.to);
        expect_error([&] { read_cell_tables(path, "nokit_nand2", small_header()); }, path + ":");
        expect_error([&] { read_cell_tables(path, "nokit_nand2", small_header()); }, change.error);
    }
    std::filesystem::remove_all(scratch_folder());
}

namespace {

json disable_cell() {
    json cell = small_cell();
    json flat = {{"index_1", {1e-11, 1e-10}}, {"index_2", {1e-15, 1e-13}}, {"values", {{4e-11, 4e-11}, {6e-11, 6e-11}}}};
    json zero = {{"values", {{0.0}}}};
    cell["pins"][1]["three_state"] = "(TE_B)";
    cell["pins"][1]["capacitance"] = 9.065e-15;
    json enable{{"name", "TE_B"}, {"direction", "input"}, {"capacitance", 7e-15}};
    cell["pins"].insert(cell["pins"].begin() + 1, enable);
    cell["arcs"].push_back({{"pin", "X"}, {"related_pin", "TE_B"}, {"timing_type", "three_state_disable"},
                            {"timing_sense", "positive_unate"},
                            {"tables", {{"cell_rise", flat}, {"cell_fall", flat}, {"rise_transition", zero},
                                        {"fall_transition", zero}}}});
    return cell;
}

const char* const disable_group = R"lib(library (t) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    cell (nokit_ebufn) {
        pin (Z) {
            direction : output;
            three_state : "(TE_B)";
            timing () {
                related_pin : "TE_B";
                timing_sense : positive_unate;
                timing_type : three_state_disable;
                cell_rise ("t2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.041, 0.042", "0.043, 0.044");
                }
                cell_fall ("t2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.051, 0.052", "0.053, 0.054");
                }
                rise_transition ("scalar") {
                    values ("0.0");
                }
                fall_transition ("scalar") {
                    values ("FALL");
                }
            }
        }
    }
}
)lib";

}

TEST(LibertyWriter, DisableTransitionsAreScalarZero) {
    std::string text = written({disable_cell()});
    Group library = parse_liberty(text, "written.lib").library;
    const Group& cell = only(library, "cell");
    const Group& output = *cell.children("pin").at(2);
    EXPECT_EQ(output.attribute("three_state")->values.at(0), "(TE_B)");
    EXPECT_DOUBLE_EQ(parse_number(output.attribute("capacitance")->values.at(0), "capacitance"), 0.009065);
    const Group& timing = *output.children("timing").at(1);
    EXPECT_EQ(timing.attribute("timing_type")->values.at(0), "three_state_disable");
    const Group& rise = only(timing, "rise_transition");
    EXPECT_EQ(rise.args.at(0), "scalar");
    EXPECT_EQ(rise.attribute("index_1"), nullptr);
    EXPECT_EQ(rise.attribute("values")->values.at(0), "0");
    EXPECT_EQ(only(timing, "cell_fall").args.at(0), "delay_template_2x2");

    json two = disable_cell();
    two["arcs"][1]["tables"]["fall_transition"]["values"] = {{0.0, 0.0}};
    expect_error([&] { written({two}); }, "fall_transition without an index must hold one value");
    json text_value = disable_cell();
    text_value["arcs"][1]["tables"]["rise_transition"]["values"] = {{"zero"}};
    expect_error([&] { written({text_value}); }, "rise_transition value is not a number");
}

TEST(LibertyCellTables, KitScalarTableHoldsOneValue) {
    TempFolder folder;
    std::string text = disable_group;
    auto path = folder.file("ebufn.lib", std::string(text).replace(text.find("\"FALL\""), 6, "\"0.0\""));
    CellTables cell = read_cell_tables(path, "nokit_ebufn", small_header());
    ASSERT_EQ(cell.arcs.size(), 1u);
    EXPECT_EQ(cell.arcs[0].timing_type, "three_state_disable");
    EXPECT_TRUE(cell.arcs[0].rise_transition.index_1.empty());
    EXPECT_EQ(cell.arcs[0].rise_transition.values, (std::vector<std::vector<double>>{{0.0}}));
    EXPECT_NEAR(bilinear(cell.arcs[0].cell_fall, 0.1e-9, 0.01e-12), 0.054e-9, 1e-21);

    auto garbled = folder.file("garbled.lib", text);
    expect_error([&] { read_cell_tables(garbled, "nokit_ebufn", small_header()); }, "garbled.lib");
    auto two = folder.file("two.lib", std::string(text).replace(text.find("\"FALL\""), 6, "\"0.0, 0.0\""));
    expect_error([&] { read_cell_tables(two, "nokit_ebufn", small_header()); }, "scalar fall_transition values must be one value");
}

TEST(LibertyCellTables, TableOfEachNameAndNoOther) {
    Arc arc;
    arc.related_pin = "A";
    arc.pin = "Y";
    arc.cell_rise.values = {{1}};
    arc.cell_fall.values = {{2}};
    arc.rise_transition.values = {{3}};
    arc.fall_transition.values = {{4}};
    EXPECT_EQ(table_of(arc, "cell_rise").values, (std::vector<std::vector<double>>{{1}}));
    EXPECT_EQ(table_of(arc, "cell_fall").values, (std::vector<std::vector<double>>{{2}}));
    EXPECT_EQ(table_of(arc, "rise_transition").values, (std::vector<std::vector<double>>{{3}}));
    EXPECT_EQ(table_of(arc, "fall_transition").values, (std::vector<std::vector<double>>{{4}}));
    expect_error([&] { table_of(arc, "rise_constraint"); }, "no table rise_constraint in the arc from A to Y");
}
