#pragma once

#include <functional>
#include <string>
#include <vector>

namespace threadpi::liberty {

struct Attribute {
    std::string name;
    std::vector<std::string> values;              // one value for a simple attribute
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;
    std::vector<std::string> args;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const;
    std::vector<const Group*> children(const std::string& type) const;
};

enum class Visit { keep, skip, keep_then_stop };

// called before a group body is read; the library group has depth 0
using GroupFilter =
    std::function<Visit(int depth, const std::string& type, const std::vector<std::string>& args)>;

struct ParseResult {
    Group library;
    bool stopped = false;                         // a keep_then_stop group was closed
};

ParseResult parse_liberty(const std::string& text, const std::string& source,
                          const GroupFilter& filter = {});
ParseResult read_liberty(const std::string& path, const GroupFilter& filter = {});

// numbers of a values/index string such as "0.01, 0.02"
std::vector<double> parse_number_list(const std::string& text, const std::string& where);
double parse_number(const std::string& text, const std::string& where);

// "1ns" -> 1e-9; (1.0, "pf") -> 1e-12
double time_unit_seconds(const std::string& unit);
double capacitance_unit_farads(double value, const std::string& unit);

}
