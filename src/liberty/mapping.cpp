#include "liberty/mapping.hpp"

#include "liberty/library.hpp"
#include "report/open_items.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::liberty {

namespace {

std::string place(const std::string& path, int line) {
    return path + ":" + std::to_string(line);
}

bool blank(const std::string& line) {
    return line.find_first_not_of(" \t") == std::string::npos;
}

// a file's text; a missing or blank file fails
std::string read_file(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << input.rdbuf();
    if (input.bad())
        throw std::runtime_error("cannot read " + path);
    if (text.str().find_first_not_of(" \t\r\n") == std::string::npos)
        throw std::runtime_error(path + " is empty");
    return text.str();
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream input(text);
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    return lines;
}

// log lines

bool alarm(const std::string& line) {
    for (const char* start : {"Warning", "ERROR", "Error", "ABC: Error"})
        if (line.rfind(start, 0) == 0)
            return true;
    return false;
}

// stat section

struct Row {
    int count = 0;
    std::string area, label;
    std::size_t column = 0;
};

Row stat_row(const std::string& line, bool has_area, const std::string& where) {
    static const std::regex with_area(R"(^\s*(\d{1,9})\s+(\S+)\s+(\S|\S.*\S)\s*$)");
    static const std::regex without_area(R"(^\s*(\d{1,9})\s+(\S|\S.*\S)\s*$)");
    std::smatch match;
    if (!std::regex_match(line, match, has_area ? with_area : without_area))
        throw std::runtime_error(where + ": unparsed stat line '" + line + "'");
    Row row;
    row.count = std::stoi(match[1].str());
    auto label_group = has_area ? 3 : 2;
    row.label = match[label_group].str();
    row.column = static_cast<std::size_t>(match.position(label_group));
    if (has_area) {
        row.area = match[2].str();
        std::istringstream number(row.area);
        double value = 0;
        char rest = 0;
        if (row.area != "-" && (!(number >> value) || number >> rest))
            throw std::runtime_error(where + ": unparsed area '" + row.area + "' in stat line '" + line + "'");
    }
    return row;
}

MapStatistics stat_section(const std::vector<std::string>& lines, std::size_t start, std::size_t end,
                           const std::string& path) {
    static const std::regex module_line(R"(^=== (.+) ===$)");
    static const std::regex unknown_area(R"(^\s*Area for cell type \S+ is unknown!$)");
    static const std::regex chip_area(R"(^\s*Chip area for module '\\?\S+': \S+$)");
    static const std::regex sequential(R"(^\s*of which used for sequential elements: .*$)");

    MapStatistics statistics;
    auto index = start;
    auto skip_blank = [&] {
        while (index < end && blank(lines[index]))
            ++index;
    };

    // module
    skip_blank();
    std::smatch match;
    if (index == end || !std::regex_match(lines[index], match, module_line))
        throw std::runtime_error(index == end ? place(path, static_cast<int>(start)) + ": empty stat section"
                                              : place(path, static_cast<int>(index + 1)) +
                                                    ": expected '=== MODULE ===' in the stat section, found '" +
                                                    lines[index] + "'");
    statistics.module = match[1].str();
    statistics.module_line = static_cast<int>(index + 1);
    ++index;

    // column heads
    skip_blank();
    while (index < end && !blank(lines[index]) &&
           std::string("+|").find(lines[index][lines[index].find_first_not_of(" \t")]) != std::string::npos) {
        if (lines[index].find("Area") != std::string::npos)
            statistics.has_area = true;
        ++index;
    }

    // rows, the cell types below the cells row and indented further
    std::optional<std::size_t> top_column;
    bool under_cells = false;
    for (; index < end && !blank(lines[index]); ++index) {
        auto line = static_cast<int>(index + 1);
        auto where = place(path, line);
        auto row = stat_row(lines[index], statistics.has_area, where);
        if (!top_column)
            top_column = row.column;
        if (under_cells && row.column > *top_column) {
            if (row.label.find_first_of(" \t") != std::string::npos)
                throw std::runtime_error(where + ": unparsed cell type in stat line '" + lines[index] + "'");
            statistics.types.push_back({row.label, row.count, row.area, line});
            continue;
        }
        under_cells = false;
        if (row.column != *top_column)
            throw std::runtime_error(where + ": stat line '" + lines[index] + "' is out of its column");
        if (row.label == "cells") {
            statistics.cells = {row.label, row.count, row.area, line};
            under_cells = true;
        }
    }
    if (!top_column)
        throw std::runtime_error(place(path, static_cast<int>(index + 1)) + ": the stat section holds no counts");

    // area lines, then the next step
    for (; index < end; ++index) {
        const auto& text = lines[index];
        if (blank(text) || std::regex_match(text, unknown_area) || std::regex_match(text, chip_area) ||
            std::regex_match(text, sequential))
            continue;
        if (std::regex_match(text, match, module_line))
            throw std::runtime_error(place(path, static_cast<int>(index + 1)) + ": stat counts a second module, " +
                                     match[1].str() + ", and the map step takes one");
        throw std::runtime_error(place(path, static_cast<int>(index + 1)) + ": unparsed stat line '" + text + "'");
    }
    return statistics;
}

// verilog words

struct Word {
    std::string text;
    int line = 0;
    bool name = false;                            // an identifier, escaped or not
};

std::vector<Word> verilog_words(const std::string& text, const std::string& path) {
    std::vector<Word> words;
    int line = 1;
    std::size_t at = 0;
    auto identifier_char = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; };
    while (at < text.size()) {
        char c = text[at];
        if (c == '\n') {
            ++line;
            ++at;
        } else if (std::isspace(static_cast<unsigned char>(c))) {
            ++at;
        } else if (text.compare(at, 2, "/*") == 0) {
            auto close = text.find("*/", at + 2);
            if (close == std::string::npos)
                throw std::runtime_error(place(path, line) + ": a comment that does not end");
            line += static_cast<int>(std::count(text.begin() + at, text.begin() + close, '\n'));
            at = close + 2;
        } else if (c == '\\') {
            auto end = at + 1;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])))
                ++end;
            words.push_back({text.substr(at + 1, end - at - 1), line, true});
            at = end;
        } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            auto end = at;
            while (end < text.size() && identifier_char(text[end]))
                ++end;
            words.push_back({text.substr(at, end - at), line, true});
            at = end;
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            auto end = at;
            while (end < text.size() && (identifier_char(text[end]) || text[end] == '\''))
                ++end;
            words.push_back({text.substr(at, end - at), line, false});
            at = end;
        } else {
            words.push_back({std::string(1, c), line, false});
            ++at;
        }
    }
    return words;
}

bool punctuation(const Word& word, const char* text) {
    return !word.name && word.text == text;
}

bool keyword(const Word& word, const char* text) {
    return word.name && word.text == text;
}

}

MapStatistics read_map_log(const std::string& path) {
    auto lines = split_lines(read_file(path));

    std::string alarms;
    for (std::size_t index = 0; index < lines.size(); ++index)
        if (alarm(lines[index]))
            alarms += "\n  " + place(path, static_cast<int>(index + 1)) + ": " + lines[index];
    if (!alarms.empty())
        throw MapMiss("Yosys reports problems in " + path + ":" + alarms);

    // the top-level step of the map script's stat; synth's own statistics are a substep
    static const std::regex stat_heading(R"(^\d+\. Printing statistics\.$)");
    static const std::regex next_step(R"(^\d+(\.\d+)*\. \S.*$)");
    std::optional<std::size_t> start;
    for (std::size_t index = 0; index < lines.size(); ++index)
        if (std::regex_match(lines[index], stat_heading)) {
            if (start)
                throw std::runtime_error(place(path, static_cast<int>(index + 1)) +
                                         ": a second stat section, and the map script runs stat once");
            start = index + 1;
        }
    if (!start)
        throw std::runtime_error(path + " holds no stat section ('N. Printing statistics.')");

    auto closing = [](const std::string& line) { return line.rfind("End of script.", 0) == 0; };
    auto end = *start;
    while (end < lines.size() && !std::regex_match(lines[end], next_step) && !closing(lines[end]))
        ++end;
    if (std::find_if(lines.begin() + static_cast<std::ptrdiff_t>(end), lines.end(), closing) == lines.end())
        throw std::runtime_error(path + " stops before Yosys's 'End of script.' line");

    return stat_section(lines, *start, end, path);
}

MappedNetlist read_mapped_netlist(const std::string& path) {
    auto words = verilog_words(read_file(path), path);

    MappedNetlist netlist;
    std::size_t at = 0;

    // one statement from at to its semicolon, outside parentheses
    auto statement_end = [&](std::size_t from) {
        int depth = 0;
        for (auto index = from; index < words.size(); ++index) {
            const auto& word = words[index];
            if (word.name)
                continue;
            if (word.text == "(")
                ++depth;
            else if (word.text == ")" && --depth < 0)
                break;
            else if (word.text == ";" && depth == 0)
                return index;
        }
        throw std::runtime_error(place(path, words[from].line) + ": a statement that does not end");
    };

    while (at < words.size()) {
        const auto& first = words[at];
        if (!keyword(first, "module"))
            throw std::runtime_error(place(path, first.line) + ": expected module, found '" + first.text + "'");
        if (!netlist.module.empty())
            throw std::runtime_error(place(path, first.line) + ": a second module, and the map step writes one");
        if (at + 1 == words.size() || !words[at + 1].name)
            throw std::runtime_error(place(path, first.line) + ": a module without a name");
        netlist.module = words[at + 1].text;
        netlist.module_line = first.line;
        at = statement_end(at) + 1;

        while (true) {
            if (at == words.size())
                throw std::runtime_error(path + ": module " + netlist.module + " has no endmodule");
            const auto& word = words[at];
            if (keyword(word, "endmodule")) {
                ++at;
                break;
            }
            auto end = statement_end(at);
            bool declaration = keyword(word, "input") || keyword(word, "output") || keyword(word, "inout") ||
                               keyword(word, "wire") || keyword(word, "assign");
            bool instance = word.name && end > at + 2 && words[at + 1].name && punctuation(words[at + 2], "(") &&
                            punctuation(words[end - 1], ")");
            if (!declaration && !instance)
                throw std::runtime_error(place(path, word.line) + ": '" + word.text +
                                         "' starts neither a declaration nor a cell instance");
            if (instance) {
                if (!netlist.counts[word.text]++)
                    netlist.first_lines[word.text] = word.line;
            }
            at = end + 1;
        }
    }
    if (netlist.module.empty())
        throw std::runtime_error(path + " holds no module");
    return netlist;
}

Mapping check_mapping(const std::string& log_path, const std::string& netlist_path, const std::string& liberty_path) {
    Mapping mapping;
    mapping.library = liberty_path;
    mapping.statistics = read_map_log(log_path);
    mapping.netlist = read_mapped_netlist(netlist_path);
    const auto& statistics = mapping.statistics;
    const auto& netlist = mapping.netlist;
    auto names = cell_names(liberty_path);
    std::set<std::string> cells(names.begin(), names.end());

    if (netlist.module != statistics.module)
        throw std::runtime_error(place(netlist_path, netlist.module_line) + ": module " + netlist.module +
                                 ", where stat counted " + statistics.module + " (" +
                                 place(log_path, statistics.module_line) + ")");

    // cell types
    for (const auto& [type, count] : netlist.counts)
        if (!cells.count(type))
            throw MapMiss(place(netlist_path, netlist.first_lines.at(type)) + ": an instance of " + type +
                                     ", which is not a cell of " + liberty_path);
    for (const auto& row : statistics.types)
        if (!cells.count(row.type))
            throw MapMiss(place(log_path, row.line) + ": stat counts " + row.type +
                                     ", which is not a cell of " + liberty_path);

    // counts by type and in all
    int sum = 0;
    for (const auto& row : statistics.types) {
        sum += row.count;
        auto found = netlist.counts.find(row.type);
        int held = found == netlist.counts.end() ? 0 : found->second;
        if (held != row.count)
            throw MapMiss(place(log_path, row.line) + ": stat counts " + std::to_string(row.count) + " " +
                                     row.type + ", and " + netlist_path + " holds " + std::to_string(held));
    }
    for (const auto& [type, count] : netlist.counts) {
        auto counted = std::find_if(statistics.types.begin(), statistics.types.end(),
                                    [&](const StatRow& row) { return row.type == type; });
        if (counted == statistics.types.end())
            throw MapMiss(place(netlist_path, netlist.first_lines.at(type)) + ": " + std::to_string(count) +
                                     " instances of " + type + ", which stat does not count in " + log_path);
    }
    if (sum != statistics.cells.count)
        throw MapMiss(place(log_path, statistics.cells.line) + ": stat counts " +
                                 std::to_string(statistics.cells.count) +
                                 " cells, and its rows by cell type add up to " + std::to_string(sum));
    if (statistics.cells.count == 0)
        throw MapMiss(place(log_path, statistics.module_line) + ": " + statistics.module + " mapped to no cells");
    return mapping;
}

MapVerdict judge_mapping(const std::string& log_path, const std::string& netlist_path,
                         const std::string& liberty_path, const std::string& pending_path) {
    const std::string key = "flow:map:yosys";
    auto items = read_open_items(pending_path);
    MapVerdict verdict;
    report::Verdicts verdicts;
    verdicts.judged.insert(key);
    try {
        verdict.mapping = check_mapping(log_path, netlist_path, liberty_path);
    } catch (const MapMiss& miss) {
        verdict.miss = miss.what();
        verdicts.failing[key] = verdict.miss;
    }
    report::throw_open_item_problems(report::open_item_problems(items, verdicts),
                                     pending_path + " does not match the map step:");
    for (const auto& item : items)
        if (item.key == key)
            verdict.reason = item.reason;
    return verdict;
}

std::string map_report(const MapVerdict& verdict, const std::string& run) {
    std::ostringstream text;
    text << "# Yosys mapping\n\n";
    if (!verdict.mapping) {
        text << "Generated by thread-pi map-check from the Yosys log of " << run
             << ". The map is open, and the open-items list holds it as flow:map:yosys: " << verdict.reason
             << "\n\nThe map check found:\n\n```\n" << verdict.miss << "\n```\n";
        return text.str();
    }
    const auto& mapping = *verdict.mapping;
    const auto& statistics = mapping.statistics;
    text << "Generated by thread-pi map-check from the Yosys log and mapped netlist of " << run << ". Yosys "
         << "synthesised " << statistics.module << " and abc mapped it onto " << mapping.library
         << ". Every instance in the netlist is a cell of that library, and the netlist holds as many of each cell "
            "type as stat counted.\n\n";
    if (statistics.has_area) {
        text << "| cell type | count | area |\n| --- | ---: | ---: |\n";
        for (const auto& row : statistics.types)
            text << "| " << row.type << " | " << row.count << " | " << row.area << " |\n";
        text << "| total | " << statistics.cells.count << " | " << statistics.cells.area << " |\n";
    } else {
        text << "| cell type | count |\n| --- | ---: |\n";
        for (const auto& row : statistics.types)
            text << "| " << row.type << " | " << row.count << " |\n";
        text << "| total | " << statistics.cells.count << " |\n";
    }
    return text.str();
}

}
