#include "spice/wrdata.hpp"

#include "spice/deck.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace threadpi::spice {

namespace {

double parse_number(const std::string& word, const std::string& where) {
    errno = 0;
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + ": not a number: " + word);
    return value;
}

}

std::vector<std::vector<double>> parse_wrdata_columns(const std::string& text, const std::string& source,
                                                      const std::vector<std::string>& names) {
    std::istringstream input(text);
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(source + ": empty file");
    std::istringstream header(line);
    std::vector<std::string> found;
    for (std::string word; header >> word;)
        found.push_back(word);
    if (found != names) {
        std::string expected;
        for (const auto& name : names)
            expected += " " + name;
        throw std::runtime_error(source + ": header is not" + expected + ": " + line);
    }

    // ngspice can write the stop time twice; the later sample stands, and a
    // repeat anywhere else fails
    std::vector<std::vector<double>> columns(names.size());
    int line_number = 1;
    std::string repeat;
    while (std::getline(input, line)) {
        ++line_number;
        auto where = source + ":" + std::to_string(line_number);
        std::istringstream row(line);
        std::vector<double> values;
        for (std::string word; row >> word;)
            values.push_back(parse_number(word, where));
        if (values.empty())
            continue;
        if (values.size() != names.size())
            throw std::runtime_error(where + ": " + std::to_string(values.size()) + " columns, not " +
                                     std::to_string(names.size()));
        if (!repeat.empty())
            throw std::runtime_error(repeat);
        if (!columns[0].empty() && values[0] == columns[0].back()) {
            repeat = where + ": " + names[0] + " " + number(values[0]) + " repeats before the last row";
            for (std::size_t column = 0; column < values.size(); ++column)
                columns[column].back() = values[column];
            continue;
        }
        if (!columns[0].empty() && values[0] < columns[0].back())
            throw std::runtime_error(where + ": " + names[0] + " " + number(values[0]) + " goes back from " +
                                     number(columns[0].back()));
        for (std::size_t column = 0; column < values.size(); ++column)
            columns[column].push_back(values[column]);
    }
    if (columns[0].empty())
        throw std::runtime_error(source + ": no rows");
    return columns;
}

std::vector<std::vector<double>> read_wrdata_columns(const std::string& path, const std::vector<std::string>& names) {
    return parse_wrdata_columns(read_text(path), path, names);
}

}
