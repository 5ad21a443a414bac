#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "spice/deck.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace threadpi::liberty {

namespace {

std::string place(const std::string& path, int line) {
    return path + ":" + std::to_string(line);
}

const Attribute& required(const Group& group, const std::string& name, const std::string& path) {
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        throw std::runtime_error(place(path, group.line) + ": " + group.type + " group lacks " + name);
    return *attribute;
}

std::string simple_text(const Attribute& attribute, const std::string& path) {
    if (attribute.complex || attribute.values.size() != 1)
        throw std::runtime_error(place(path, attribute.line) + ": " + attribute.name +
                                 " must be a simple attribute 'name : value ;'");
    return attribute.values.front();
}

std::string required_text(const Group& group, const std::string& name, const std::string& path) {
    return simple_text(required(group, name, path), path);
}

std::string optional_text(const Group& group, const std::string& name, const std::string& path) {
    const Attribute* attribute = group.attribute(name);
    return attribute ? simple_text(*attribute, path) : std::string();
}

double required_number(const Group& group, const std::string& name, const std::string& path) {
    const Attribute& attribute = required(group, name, path);
    return parse_number(simple_text(attribute, path), place(path, attribute.line) + ": " + name);
}

std::vector<double> index_values(const Group& table, const std::string& name, const std::string& path) {
    const Attribute& attribute = required(table, name, path);
    if (!attribute.complex || attribute.values.size() != 1)
        throw std::runtime_error(place(path, attribute.line) + ": " + name + " must be " + name +
                                 " (\"v1, v2, ...\")");
    auto values = parse_number_list(attribute.values.front(), place(path, attribute.line) + ": " + name);
    if (values.empty())
        throw std::runtime_error(place(path, attribute.line) + ": " + name + " is empty");
    return values;
}

const Group& single_group(const Group& parent, const std::string& type, const std::string& path) {
    auto found = parent.children(type);
    if (found.empty())
        throw std::runtime_error(place(path, parent.line) + ": " + parent.type + " group lacks " + type);
    if (found.size() > 1)
        throw std::runtime_error(place(path, found[1]->line) + ": more than one " + type + " group");
    return *found.front();
}

DriverWaveform driver_waveform(const Group& library, const std::string& path) {
    const Group& group = single_group(library, "normalized_driver_waveform", path);
    DriverWaveform waveform;
    waveform.name = required_text(group, "driver_waveform_name", path);
    waveform.slews = index_values(group, "index_1", path);
    waveform.voltages = index_values(group, "index_2", path);

    const Attribute& values = required(group, "values", path);
    if (!values.complex || values.values.size() != waveform.slews.size())
        throw std::runtime_error(place(path, values.line) + ": normalized_driver_waveform values need " +
                                 std::to_string(waveform.slews.size()) + " rows, one per index_1 slew");
    for (const auto& row_text : values.values) {
        auto row = parse_number_list(row_text, place(path, values.line) + ": values");
        if (row.size() != waveform.voltages.size())
            throw std::runtime_error(place(path, values.line) + ": normalized_driver_waveform row has " +
                                     std::to_string(row.size()) + " values for " +
                                     std::to_string(waveform.voltages.size()) + " index_2 voltages");
        waveform.times.push_back(std::move(row));
    }
    return waveform;
}

TimingIndex timing_index(const Group& timing, const std::string& pin, const std::string& path) {
    TimingIndex index;
    index.pin = pin;
    index.related_pin = required_text(timing, "related_pin", path);
    index.timing_type = required_text(timing, "timing_type", path);
    index.timing_sense = optional_text(timing, "timing_sense", path);
    index.when = optional_text(timing, "when", path);

    auto tables = timing.children("cell_rise");
    if (tables.empty())
        tables = timing.children("cell_fall");
    if (tables.empty())
        throw std::runtime_error(place(path, timing.line) + ": timing group of pin " + pin +
                                 " has neither cell_rise nor cell_fall");
    index.slews = index_values(*tables.front(), "index_1", path);
    index.loads = index_values(*tables.front(), "index_2", path);
    return index;
}

std::string single_name(const Group& group, const std::string& path) {
    if (group.args.size() != 1 || group.args.front().empty())
        throw std::runtime_error(place(path, group.line) + ": " + group.type + " group needs one name");
    return group.args.front();
}

void read_units(const Group& library, const std::string& path, Header& header) {
    header.time_unit = required_text(library, "time_unit", path);
    header.voltage_unit = required_text(library, "voltage_unit", path);
    header.current_unit = required_text(library, "current_unit", path);
    header.pulling_resistance_unit = required_text(library, "pulling_resistance_unit", path);
    header.leakage_power_unit = required_text(library, "leakage_power_unit", path);
    try {
        header.time_scale = time_unit_seconds(header.time_unit);
    } catch (const std::exception& error) {
        throw std::runtime_error(place(path, required(library, "time_unit", path).line) + ": " + error.what());
    }
    const Attribute& load_unit = required(library, "capacitive_load_unit", path);
    if (!load_unit.complex || load_unit.values.size() != 2)
        throw std::runtime_error(place(path, load_unit.line) +
                                 ": capacitive_load_unit must be capacitive_load_unit (value, unit)");
    header.capacitive_load_value =
        parse_number(load_unit.values[0], place(path, load_unit.line) + ": capacitive_load_unit");
    header.capacitive_load_name = load_unit.values[1];
    try {
        header.capacitance_scale =
            capacitance_unit_farads(header.capacitive_load_value, header.capacitive_load_name);
    } catch (const std::exception& error) {
        throw std::runtime_error(place(path, load_unit.line) + ": " + error.what());
    }
}

// the library's own attributes and the one cell group
Group library_with_cell(const std::string& path, const std::string& cell_name) {
    auto filter = [&cell_name](int depth, const std::string& type, const std::vector<std::string>& args) {
        if (depth != 1)
            return Visit::keep;
        if (type == "cell" && args.size() == 1 && args.front() == cell_name)
            return Visit::keep_then_stop;
        return Visit::skip;
    };
    Group library = read_liberty(path, filter).library;
    if (library.children("cell").empty())
        throw std::runtime_error("cell " + cell_name + " not found in " + path);
    return library;
}

std::string scale_text(double scale) {
    std::ostringstream out;
    out << scale;
    return out.str();
}

void check_scales(const Group& library, const Header& header, const std::string& path) {
    Header units;
    read_units(library, path, units);
    auto same = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); };
    if (!same(header.time_scale, units.time_scale))
        throw std::runtime_error(path + ": time_unit " + units.time_unit + " is " + scale_text(units.time_scale) +
                                 " s, the header scales time by " + scale_text(header.time_scale));
    if (!same(header.capacitance_scale, units.capacitance_scale))
        throw std::runtime_error(path + ": capacitive_load_unit " + units.capacitive_load_name + " is " +
                                 scale_text(units.capacitance_scale) + " F, the header scales capacitance by " +
                                 scale_text(header.capacitance_scale));
}

std::vector<double> scaled_index(const Group& table, const std::string& name, double scale, const std::string& path) {
    auto values = index_values(table, name, path);
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1]))
            throw std::runtime_error(place(path, required(table, name, path).line) + ": " + table.type + " " + name +
                                     " is not ascending at point " + std::to_string(i));
    for (double& value : values)
        value *= scale;
    return values;
}

Table scaled_table(const Group& timing, const std::string& type, const std::string& what, const Header& header,
                   const std::string& path) {
    auto found = timing.children(type);
    if (found.empty())
        throw std::runtime_error(place(path, timing.line) + ": " + what + " lacks " + type);
    if (found.size() > 1)
        throw std::runtime_error(place(path, found[1]->line) + ": " + what + " has more than one " + type);
    const Group& group = *found.front();

    // a scalar table holds one value and no index
    Table table;
    if (group.args.size() == 1 && group.args.front() == "scalar") {
        const Attribute& values = required(group, "values", path);
        std::string where = place(path, values.line) + ": scalar " + type + " values";
        if (!values.complex || values.values.size() != 1)
            throw std::runtime_error(where + " must be one value");
        auto value = parse_number_list(values.values.front(), where);
        if (value.size() != 1)
            throw std::runtime_error(where + " must be one value");
        table.values = {{value.front() * header.time_scale}};
        return table;
    }
    table.index_1 = scaled_index(group, "index_1", header.time_scale, path);
    table.index_2 = scaled_index(group, "index_2", header.capacitance_scale, path);

    const Attribute& values = required(group, "values", path);
    std::string where = place(path, values.line) + ": " + type + " values";
    if (!values.complex)
        throw std::runtime_error(where + " must be values (\"v1, v2, ...\", ...)");
    if (values.values.size() != table.index_1.size())
        throw std::runtime_error(where + " have " + std::to_string(values.values.size()) + " rows for " +
                                 std::to_string(table.index_1.size()) + " index_1 slews");
    for (std::size_t i = 0; i < values.values.size(); ++i) {
        auto row = parse_number_list(values.values[i], where);
        if (row.size() != table.index_2.size())
            throw std::runtime_error(where + " row " + std::to_string(i) + " has " + std::to_string(row.size()) +
                                     " values for " + std::to_string(table.index_2.size()) + " index_2 loads");
        for (double& value : row)
            value *= header.time_scale;
        table.values.push_back(std::move(row));
    }
    return table;
}

Arc arc_tables(const Group& timing, const std::string& pin, const Header& header, const std::string& path) {
    Arc arc;
    arc.pin = pin;
    arc.related_pin = required_text(timing, "related_pin", path);
    arc.timing_sense = required_text(timing, "timing_sense", path);
    arc.timing_type = required_text(timing, "timing_type", path);
    arc.when = optional_text(timing, "when", path);

    std::string what = "timing group from " + arc.related_pin + " to " + pin;
    arc.cell_rise = scaled_table(timing, "cell_rise", what, header, path);
    arc.cell_fall = scaled_table(timing, "cell_fall", what, header, path);
    arc.rise_transition = scaled_table(timing, "rise_transition", what, header, path);
    arc.fall_transition = scaled_table(timing, "fall_transition", what, header, path);
    return arc;
}

}

Header read_header(const std::string& liberty_path) {
    const std::string& path = liberty_path;
    auto filter = [](int depth, const std::string& type, const std::vector<std::string>&) {
        return depth == 1 && type == "cell" ? Visit::skip : Visit::keep;
    };
    const Group library = read_liberty(path, filter).library;

    Header header;
    header.library_name = single_name(library, path);

    read_units(library, path, header);

    // thresholds
    Thresholds& thresholds = header.thresholds;
    thresholds.input_rise = required_number(library, "input_threshold_pct_rise", path);
    thresholds.input_fall = required_number(library, "input_threshold_pct_fall", path);
    thresholds.output_rise = required_number(library, "output_threshold_pct_rise", path);
    thresholds.output_fall = required_number(library, "output_threshold_pct_fall", path);
    thresholds.slew_lower_rise = required_number(library, "slew_lower_threshold_pct_rise", path);
    thresholds.slew_lower_fall = required_number(library, "slew_lower_threshold_pct_fall", path);
    thresholds.slew_upper_rise = required_number(library, "slew_upper_threshold_pct_rise", path);
    thresholds.slew_upper_fall = required_number(library, "slew_upper_threshold_pct_fall", path);
    thresholds.slew_derate = required_number(library, "slew_derate_from_library", path);

    // operating point
    header.operating_conditions = required_text(library, "default_operating_conditions", path);
    const Group* conditions = nullptr;
    for (const Group* group : library.children("operating_conditions"))
        if (single_name(*group, path) == header.operating_conditions)
            conditions = group;
    if (!conditions)
        throw std::runtime_error(place(path, library.line) + ": no operating_conditions group named " +
                                 header.operating_conditions);
    header.process = required_number(*conditions, "process", path);
    header.voltage = required_number(*conditions, "voltage", path);
    header.temperature = required_number(*conditions, "temperature", path);
    header.tree_type = required_text(*conditions, "tree_type", path);
    header.nom_process = required_number(library, "nom_process", path);
    header.nom_voltage = required_number(library, "nom_voltage", path);
    header.nom_temperature = required_number(library, "nom_temperature", path);

    // supplies
    for (const auto& attribute : library.attributes) {
        if (attribute.name != "voltage_map")
            continue;
        if (!attribute.complex || attribute.values.size() != 2)
            throw std::runtime_error(place(path, attribute.line) + ": voltage_map must be voltage_map (name, volts)");
        header.voltage_map.emplace_back(
            attribute.values[0], parse_number(attribute.values[1], place(path, attribute.line) + ": voltage_map"));
    }
    if (header.voltage_map.empty())
        throw std::runtime_error(place(path, library.line) + ": library group lacks voltage_map");

    // driver
    header.driver_model = required_text(library, "driver_model", path);
    header.default_max_transition = required_number(library, "default_max_transition", path);
    header.driver_waveform = driver_waveform(library, path);
    return header;
}

KitCell read_cell(const std::string& liberty_path, const std::string& cell_name) {
    const std::string& path = liberty_path;
    const Group library = library_with_cell(path, cell_name);
    const Group& group = *library.children("cell").front();

    KitCell cell;
    cell.name = cell_name;
    cell.footprint = optional_text(group, "cell_footprint", path);

    for (const Group* pg : group.children("pg_pin")) {
        PgPin pin;
        pin.name = single_name(*pg, path);
        pin.pg_type = required_text(*pg, "pg_type", path);
        pin.voltage_name = required_text(*pg, "voltage_name", path);
        pin.related_bias_pin = optional_text(*pg, "related_bias_pin", path);
        pin.physical_connection = optional_text(*pg, "physical_connection", path);
        cell.pg_pins.push_back(std::move(pin));
    }

    for (const Group* group_pin : group.children("pin")) {
        Pin pin;
        pin.name = single_name(*group_pin, path);
        pin.direction = required_text(*group_pin, "direction", path);
        pin.function = optional_text(*group_pin, "function", path);
        pin.three_state = optional_text(*group_pin, "three_state", path);
        pin.related_power_pin = optional_text(*group_pin, "related_power_pin", path);
        pin.related_ground_pin = optional_text(*group_pin, "related_ground_pin", path);
        std::string clock = optional_text(*group_pin, "clock", path);
        if (clock == "true")
            pin.clock = true;
        else if (!clock.empty() && clock != "false")
            throw std::runtime_error(place(path, group_pin->line) + ": pin " + pin.name +
                                     " has clock '" + clock + "', expected true or false");
        if (group_pin->attribute("max_transition"))
            pin.max_transition = required_number(*group_pin, "max_transition", path);

        if (pin.direction == "output")
            for (const Group* timing : group_pin->children("timing"))
                cell.timing.push_back(timing_index(*timing, pin.name, path));
        cell.pins.push_back(std::move(pin));
    }
    return cell;
}

CellTables read_cell_tables(const std::string& liberty_path, const std::string& cell_name, const Header& header) {
    const std::string& path = liberty_path;
    const Group library = library_with_cell(path, cell_name);
    check_scales(library, header, path);
    const Group& group = *library.children("cell").front();

    CellTables cell;
    cell.name = cell_name;
    cell.liberty_path = path;
    for (const Group* pin_group : group.children("pin")) {
        std::string name = single_name(*pin_group, path);
        std::string direction = required_text(*pin_group, "direction", path);
        auto timing = pin_group->children("timing");

        if (direction == "output") {
            for (const Group* arc : timing)
                cell.arcs.push_back(arc_tables(*arc, name, header, path));
            continue;
        }
        if (direction != "input")
            throw std::runtime_error(place(path, pin_group->line) + ": pin " + name + " of " + cell_name +
                                     " has direction '" + direction + "', expected input or output");

        // constraints on inputs are not read, so one fails here rather than go missing
        if (!timing.empty())
            throw std::runtime_error(place(path, timing.front()->line) + ": input pin " + name + " of " + cell_name +
                                     " has a timing group");
        const Attribute* capacitance = pin_group->attribute("capacitance");
        if (!capacitance)
            throw std::runtime_error(place(path, pin_group->line) + ": input pin " + name + " of " + cell_name +
                                     " lacks capacitance");
        std::string where = place(path, capacitance->line) + ": capacitance of pin " + name;
        double value = parse_number(simple_text(*capacitance, path), where);
        if (!(value > 0))
            throw std::runtime_error(where + " is not positive");
        cell.inputs.push_back({name, value * header.capacitance_scale});
    }
    return cell;
}

const Table& table_of(const Arc& arc, const std::string& name) {
    if (name == "cell_rise")
        return arc.cell_rise;
    if (name == "cell_fall")
        return arc.cell_fall;
    if (name == "rise_transition")
        return arc.rise_transition;
    if (name == "fall_transition")
        return arc.fall_transition;
    throw std::runtime_error("no table " + name + " in the arc from " + arc.related_pin + " to " + arc.pin);
}

const Arc& arc_of(const CellTables& cell, const std::string& related_pin, const std::string& pin) {
    const Arc* found = nullptr;
    for (const Arc& arc : cell.arcs) {
        if (arc.related_pin != related_pin || arc.pin != pin)
            continue;
        if (found)
            throw std::runtime_error(cell.liberty_path + ": cell " + cell.name + " has more than one arc from " +
                                     related_pin + " to " + pin);
        found = &arc;
    }
    if (!found)
        throw std::runtime_error(cell.liberty_path + ": cell " + cell.name + " has no arc from " + related_pin +
                                 " to " + pin);
    return *found;
}

std::vector<std::string> cell_names(const std::string& liberty_path) {
    std::vector<std::string> names;
    auto filter = [&names, &liberty_path](int depth, const std::string& type, const std::vector<std::string>& args) {
        if (depth != 1)
            return Visit::keep;
        if (type == "cell") {
            if (args.size() != 1)
                throw std::runtime_error(liberty_path + ": a cell group with " + std::to_string(args.size()) +
                                         " names");
            names.push_back(args.front());
        }
        return Visit::skip;
    };
    read_liberty(liberty_path, filter);
    return names;
}

double lef_area(const std::string& lef_path, const std::string& macro_name) {
    std::ifstream input(lef_path);
    if (!input)
        throw std::runtime_error("cannot read LEF file " + lef_path);

    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(input, line)) {
        ++number;
        std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string keyword;
        if (!(words >> keyword))
            continue;
        std::string name;
        if (!inside) {
            inside = keyword == "MACRO" && (words >> name) && name == macro_name;
            continue;
        }
        if (keyword == "END" && (words >> name) && name == macro_name)
            break;
        if (keyword != "SIZE")
            continue;
        std::string width, by, height;
        words >> width >> by >> height;
        std::string where = lef_path + ":" + std::to_string(number) + ": SIZE of " + macro_name;
        if (by != "BY")
            throw std::runtime_error(where + " is not 'SIZE W BY H ;'");
        double width_um = parse_number(width, where);
        double height_um = parse_number(height, where);
        if (!(width_um > 0) || !(height_um > 0))
            throw std::runtime_error(where + " is not positive");
        return width_um * height_um;
    }
    if (!inside)
        throw std::runtime_error("MACRO " + macro_name + " not found in " + lef_path);
    throw std::runtime_error("MACRO " + macro_name + " has no SIZE in " + lef_path);
}

double voltage_of(const Header& header, const std::string& name) {
    for (const auto& [voltage_name, volts] : header.voltage_map)
        if (voltage_name == name)
            return volts;
    throw std::runtime_error("kit header has no voltage_map for " + name);
}

std::vector<std::pair<double, double>> input_edge(const Header& header, double slew, double start, bool rising) {
    const auto& thresholds = header.thresholds;
    const auto& wave = header.driver_waveform;
    if (wave.slews.empty())
        throw std::runtime_error("kit header has no driver waveform");
    std::size_t nearest = 0;
    for (std::size_t i = 0; i < wave.slews.size(); ++i)
        if (std::abs(wave.slews[i] * header.time_scale - slew) < std::abs(wave.slews[nearest] * header.time_scale - slew))
            nearest = i;
    std::vector<double> times;
    for (double time : wave.times.at(nearest))
        times.push_back(time * header.time_scale);
    double lower = (rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) / 100;
    double upper = (rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) / 100;
    return spice::edge_points(times, wave.voltages, lower, upper, slew * thresholds.slew_derate, start, 0,
                              header.voltage, rising);
}

}
