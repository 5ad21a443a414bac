#pragma once

#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace threadpi::liberty {

struct StatRow {
    std::string type;
    int count = 0;
    std::string area;                             // as stat printed it, "-" for none, empty without an area column
    int line = 0;
};

// the one stat section of a Yosys log
struct MapStatistics {
    std::string module;
    int module_line = 0;
    bool has_area = false;
    StatRow cells;                                // the "cells" row, count 0 and line 0 if stat printed none
    std::vector<StatRow> types;                   // in stat's order
};

struct MappedNetlist {
    std::string module;
    int module_line = 0;
    std::map<std::string, int> counts;            // instances by cell type
    std::map<std::string, int> first_lines;       // line of each type's first instance
};

struct Mapping {
    std::string library;                          // the Liberty file mapped onto
    MapStatistics statistics;
    MappedNetlist netlist;
};

// a map that ran and missed, which the open-items list may hold; a missing or garbled input is a plain error
class MapMiss : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// the outcome of the map step held against the open-items list
struct MapVerdict {
    std::optional<Mapping> mapping;               // a map that passed
    std::string miss, reason;                     // a listed miss and its row's reason
};

// misses on a Warning or Error line; fails on a missing or garbled stat section and a log that stops before Yosys's end
MapStatistics read_map_log(const std::string& log_path);

MappedNetlist read_mapped_netlist(const std::string& netlist_path);

// every instance a cell of the library, stat's counts equal to the netlist's and at least one cell
Mapping check_mapping(const std::string& log_path, const std::string& netlist_path, const std::string& liberty_path);

// a miss must stand in the list as flow:map:yosys, and a map that passes must not
MapVerdict judge_mapping(const std::string& log_path, const std::string& netlist_path,
                         const std::string& liberty_path, const std::string& pending_path);

std::string map_report(const MapVerdict& verdict, const std::string& run);

}
