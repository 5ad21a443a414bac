#include "report/signoff_figures.hpp"

#include "liberty/arc_class.hpp"
#include "liberty/parser.hpp"
#include "report/format.hpp"
#include "report/histogram.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace threadpi::report {

namespace {

const std::vector<std::string> reference_columns = {"cell", "arc", "timing_type", "table",
                                                    "index", "own_ps", "kit_ps"};

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::size_t start = 0;
    while (true) {
        std::size_t found = text.find(separator, start);
        parts.push_back(text.substr(start, found - start));
        if (found == std::string::npos)
            return parts;
        start = found + 1;
    }
}

bool ends_with(const std::string& text, const std::string& suffix) {
    return text.size() >= suffix.size() && text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

double finite_number(const nlohmann::json& value, const std::string& where) {
    if (!value.is_number())
        throw std::runtime_error(where + " is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number))
        throw std::runtime_error(where + " is not finite");
    return number;
}

std::string deck_table(const DeckDifference& difference) {
    if (difference.edge != "rise" && difference.edge != "fall")
        throw std::runtime_error(difference.name + ": edge '" + difference.edge + "' is neither rise nor fall");
    if (difference.kind == "delay")
        return "cell_" + difference.edge;
    return difference.edge + "_transition";
}

using ArcKey = std::tuple<std::string, std::string, std::string>;

// the class of each grid-point item, taken from the reference rows of its cell, arc and table
std::vector<std::string> deck_classes(const std::vector<DeckDifference>& differences,
                                      const std::vector<ReferenceRow>& rows, const std::string& reference_path) {
    std::map<ArcKey, std::set<std::string>> classes;
    for (const auto& row : rows)
        classes[{row.cell, row.arc, row.table}].insert(row.arc_class);

    std::vector<std::string> found;
    for (const auto& difference : differences) {
        std::string table = deck_table(difference);
        // signoff names a pin pair of two timing groups by sense (TE_B-Z~neg), the reference by pins alone
        auto arc = difference.arc.substr(0, difference.arc.find('~'));
        auto entry = classes.find({difference.cell, arc, table});
        if (entry == classes.end())
            throw std::runtime_error(reference_path + " has no " + table + " rows for " + difference.cell + " " +
                                     difference.arc + ", which " + difference.name + " needs for its class");
        if (entry->second.size() != 1)
            throw std::runtime_error(reference_path + ": the " + table + " rows for " + difference.cell + " " +
                                     difference.arc + " fall in more than one class");
        found.push_back(*entry->second.begin());
    }
    return found;
}

std::string class_section(const std::string& class_name, const std::vector<double>& values, const std::string& unit,
                          double low, double high, double width) {
    std::ostringstream out;
    out << "### " << class_name << "\n\n";
    out << values.size() << " " << unit << ", median " << fixed(median(values), 2) << "%\n\n";
    out << "```\n" << histogram_text(histogram(values, low, high, width)) << "```\n\n";
    return out.str();
}

}

nlohmann::json read_report(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read report " + path);
    try {
        return nlohmann::json::parse(input);
    } catch (const nlohmann::json::parse_error& error) {
        throw std::runtime_error(path + ": not valid JSON: " + error.what());
    }
}

std::vector<DeckDifference> deck_differences(const nlohmann::json& report, const std::string& source, double pct,
                                             double floor_ps, const std::vector<liberty::OpenItem>& tool_rows) {
    if (!report.is_object() || !report.contains("checks") || !report["checks"].is_object() ||
        !report["checks"].contains("arcs") || !report["checks"]["arcs"].is_object())
        throw std::runtime_error(source + ": the report has no checks.arcs");
    const auto& arcs = report["checks"]["arcs"];
    if (!arcs.contains("items") || !arcs["items"].is_array())
        throw std::runtime_error(source + ": checks.arcs has no items list");

    std::vector<DeckDifference> differences;
    std::size_t position = 0;
    for (const auto& item : arcs["items"]) {
        ++position;
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string())
            throw std::runtime_error(source + ": checks.arcs item " + std::to_string(position) + " has no name");
        std::string name = item["name"].get<std::string>();
        if (ends_with(name, "/between"))
            continue;

        auto parts = split(name, '/');
        std::string kind = parts.size() > 2 ? parts[2] : "";
        bool timed = kind == "delay" || kind == "slew";
        if (!item.contains("table_ps") && !timed)
            continue;

        std::string where = source + ": " + name;
        if (!timed)
            throw std::runtime_error(where + ": kind '" + kind + "' carries table_ps; only delay and slew are read");
        if (parts.size() != 5 || std::any_of(parts.begin(), parts.end(), [](const auto& p) { return p.empty(); }))
            throw std::runtime_error(where + ": name is not CELL/CORNER/KIND/ARC/EDGE");
        if (!item.contains("table_ps"))
            throw std::runtime_error(where + ": no table_ps");
        if (!item.contains("ngspice_ps"))
            throw std::runtime_error(where + ": no ngspice_ps");
        const auto& runs = item["ngspice_ps"];
        if (!runs.is_array())
            throw std::runtime_error(where + ": ngspice_ps is not a list");
        if (runs.empty())
            throw std::runtime_error(where + ": ngspice_ps is empty");

        DeckDifference difference;
        difference.name = name;
        difference.cell = parts[0];
        difference.corner = parts[1];
        difference.kind = kind;
        difference.arc = parts[3];
        difference.edge = parts[4];
        difference.table_ps = finite_number(item["table_ps"], where + ": table_ps");

        // signoff gives the range over the side states, and a written entry is the greatest of them
        for (std::size_t run = 0; run < runs.size(); ++run) {
            double value = finite_number(runs[run], where + ": ngspice_ps[" + std::to_string(run) + "]");
            if (run == 0 || value > difference.ngspice_ps)
                difference.ngspice_ps = value;
        }
        if (difference.ngspice_ps == 0)
            throw std::runtime_error(where + ": ngspice gives 0 ps, so the difference has no share");

        difference.difference_ps = difference.ngspice_ps - difference.table_ps;
        difference.difference_pct = 100 * difference.difference_ps / std::fabs(difference.ngspice_ps);
        difference.allowed_ps = std::max(pct / 100 * std::fabs(difference.ngspice_ps), floor_ps);
        difference.within = std::fabs(difference.difference_ps) <= difference.allowed_ps;
        for (const auto& row : tool_rows)
            if (difference.tool.empty() && liberty::item_matches(row.key, name))
                difference.tool = row.reason;
        differences.push_back(difference);
    }

    if (differences.empty())
        throw std::runtime_error(source + ": checks.arcs holds no grid-point delay or slew item");
    return differences;
}

const DeckDifference& worst_difference(const std::vector<DeckDifference>& differences) {
    const DeckDifference* worst = nullptr;
    for (const auto& difference : differences)
        if (difference.tool.empty() &&
            (!worst || std::fabs(difference.difference_ps) / difference.allowed_ps >
                           std::fabs(worst->difference_ps) / worst->allowed_ps))
            worst = &difference;
    if (!worst)
        throw std::runtime_error("no deck difference to rank");
    return *worst;
}

void require_within_bound(const std::vector<DeckDifference>& differences) {
    std::string past;
    std::size_t count = 0;
    for (const auto& difference : differences) {
        if (difference.within || !difference.tool.empty())
            continue;
        ++count;
        past += "\n  " + difference.name + ": " + fixed(difference.difference_ps, 3) + " ps, allowed " +
                fixed(difference.allowed_ps, 3) + " ps";
    }
    if (count)
        throw std::runtime_error(std::to_string(count) + " deck difference" + (count == 1 ? "" : "s") +
                                 " past the allowed value:" + past);
}

std::vector<ReferenceRow> read_reference(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read reference " + path);

    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(path + ": empty file, no header");
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
    auto header = split(line, ',');
    std::map<std::string, std::size_t> column;
    for (std::size_t i = 0; i < header.size(); ++i)
        column[header[i]] = i;
    for (const auto& name : reference_columns)
        if (!column.count(name))
            throw std::runtime_error(path + ":1: no column " + name + " in the header");

    std::vector<ReferenceRow> rows;
    int number = 1;
    while (std::getline(input, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string where = path + ":" + std::to_string(number);
        if (line.empty())
            throw std::runtime_error(where + ": empty line");
        if (line.find('"') != std::string::npos)
            throw std::runtime_error(where + ": quoted fields are not read");
        auto fields = split(line, ',');
        if (fields.size() != header.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields, the header has " +
                                     std::to_string(header.size()));

        ReferenceRow row;
        row.line = number;
        row.cell = fields[column["cell"]];
        row.arc = fields[column["arc"]];
        row.timing_type = fields[column["timing_type"]];
        row.table = fields[column["table"]];
        row.index = fields[column["index"]];
        if (row.cell.empty() || row.arc.empty())
            throw std::runtime_error(where + ": empty cell or arc");
        row.own_ps = liberty::parse_number(fields[column["own_ps"]], where + ": own_ps");
        row.kit_ps = liberty::parse_number(fields[column["kit_ps"]], where + ": kit_ps");
        if (row.kit_ps == 0)
            throw std::runtime_error(where + ": kit_ps is 0, so the error has no share");
        try {
            row.arc_class = liberty::arc_class(row.table, row.timing_type);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(where + ": " + error.what());
        }
        row.error_pct = 100 * (row.own_ps / row.kit_ps - 1);
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no rows under the header");
    return rows;
}

SignoffFigures signoff_figures(const std::string& report_path, const std::string& reference_path,
                               const std::string& pending_path, double pct, double floor_ps) {
    SignoffFigures figures;
    auto report = read_report(report_path);
    std::vector<liberty::OpenItem> tool_rows;
    if (!pending_path.empty()) {
        if (!report.contains("name") || !report["name"].is_string() || report["name"].get<std::string>().empty())
            throw std::runtime_error(report_path + ": the report has no name to read " + pending_path + "'s rows under");
        tool_rows = liberty::tool_rows(pending_path, "arcs", report["name"].get<std::string>());
    }
    figures.differences = deck_differences(report, report_path, pct, floor_ps, tool_rows);
    auto rows = read_reference(reference_path);
    auto classes = deck_classes(figures.differences, rows, reference_path);
    std::ostringstream out;

    // deck difference table
    out << "# Sign-off figures\n\n";
    out << "## Deck difference at grid points\n\n";
    out << "These are the delay and slew items of signoff's arcs check taken at grid points, from " << report_path
        << ". The difference is ngspice minus the table, with the greatest of signoff's runs over the side states, which is the one the written entry holds, and its "
        << "share is of the ngspice value. The allowed difference is the larger of " << short_number(pct)
        << "% of the ngspice value and " << short_number(floor_ps) << " ps.\n\n";
    out << "| cell | arc/edge | kind | table ps | ngspice ps | difference ps | difference % | allowed ps | within |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |\n";
    std::size_t past = 0;
    std::vector<std::string> tool_items;
    for (const auto& difference : figures.differences) {
        bool held = difference.tool.empty();
        out << "| " << difference.cell << " | " << difference.arc << "/" << difference.edge << " | "
            << difference.kind << " | " << fixed(difference.table_ps, 3) << " | " << fixed(difference.ngspice_ps, 3)
            << " | " << fixed(difference.difference_ps, 3) << " | " << fixed(difference.difference_pct, 2) << " | "
            << fixed(difference.allowed_ps, 3) << " | "
            << (held ? (difference.within ? "yes" : "no") : "not held, tool: row") << " |\n";
        if (!held)
            tool_items.push_back(difference.name);
        else if (!difference.within)
            ++past;
    }
    const auto& worst = worst_difference(figures.differences);
    out << "\n" << figures.differences.size() - tool_items.size() << " grid points held, " << past
        << " past the allowed difference. Nearest its bound: " << worst.name << ", " << fixed(worst.difference_ps, 3)
        << " ps of " << fixed(worst.allowed_ps, 3) << " ps allowed.\n\n";
    if (!tool_items.empty()) {
        out << tool_items.size() << " grid points stand on a 'tool:' row of signoff/pending, where signoff runs "
            << "another load than the entry's, so they are not held to the allowed difference and are left out of "
            << "the histograms below:";
        for (const auto& name : tool_items)
            out << " " << name;
        out << ".\n\n";
    }

    // deck difference per class
    for (const auto& class_name : liberty::arc_classes()) {
        std::vector<double> values;
        for (std::size_t i = 0; i < figures.differences.size(); ++i)
            if (classes[i] == class_name && figures.differences[i].tool.empty())
                values.push_back(figures.differences[i].difference_pct);
        if (!values.empty())
            out << class_section(class_name, values, "grid points", -5, 5, 0.5);
    }

    // error against the kit
    out << "## Error against the kit's tables\n\n";
    out << "The error of each table entry in " << reference_path << " is 100 (own / kit - 1) %.\n\n";
    std::vector<double> all;
    for (const auto& row : rows)
        all.push_back(row.error_pct);
    out << rows.size() << " entries, median " << fixed(median(all), 2) << "%.\n\n";
    for (const auto& class_name : liberty::arc_classes()) {
        std::vector<double> values;
        for (const auto& row : rows)
            if (row.arc_class == class_name)
                values.push_back(row.error_pct);
        if (!values.empty())
            out << class_section(class_name, values, "entries", -50, 50, 5);
    }

    figures.text = out.str();
    figures.text.pop_back();
    return figures;
}

}
