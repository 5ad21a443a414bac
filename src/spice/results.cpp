#include "spice/results.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::spice {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string join(const std::vector<std::string>& items)
{
    std::string text;
    for (const auto& item : items)
        text += (text.empty() ? "" : " ") + item;
    return text;
}

bool digits(const std::string& text, std::size_t& i)
{
    const std::size_t start = i;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i])))
        ++i;
    return i > start;
}

// plain decimal or exponent form only: strtod alone would take "nan", "inf" and hex
bool parse_number(const std::string& text, double& value)
{
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-'))
        ++i;
    bool mantissa = digits(text, i);
    if (i < text.size() && text[i] == '.') {
        ++i;
        mantissa = digits(text, i) || mantissa;
    }
    if (!mantissa)
        return false;
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-'))
            ++i;
        if (!digits(text, i))
            return false;
    }
    if (i != text.size())
        return false;

    value = std::strtod(text.c_str(), nullptr);
    return std::isfinite(value);
}


std::vector<std::string> split_words(const std::string& line)
{
    std::vector<std::string> result;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

}

// ngspice keeps running after most failures, so these texts are the only sign of them
bool shows_failure(const std::string& line)
{
    static const char* const marks[] = {"failed", "error:", "no such vector", "no such variable",
                                        "aborted", "timestep too small", "singular matrix"};
    const auto text = lower(line);
    const auto start = text.find_first_not_of(" \t");
    if (start != std::string::npos && text.compare(start, 5, "error") == 0)
        return true;
    return std::any_of(std::begin(marks), std::end(marks),
                       [&](const char* mark) { return text.find(mark) != std::string::npos; });
}

std::vector<ResultRow> parse_results(const std::string& output,
                                     const std::vector<std::vector<std::string>>& expected_keys,
                                     const std::vector<std::string>& expected_names)
{
    if (output.find_first_not_of(" \t\r\n") == std::string::npos)
        throw std::runtime_error("ngspice output is empty");

    std::vector<std::string> lines;
    {
        std::istringstream stream(output);
        std::string line;
        while (std::getline(stream, line)) {
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            lines.push_back(line);
        }
    }

    // failures first: the garbled result line that follows one says less
    for (std::size_t n = 0; n < lines.size(); ++n) {
        if (shows_failure(lines[n]))
            throw std::runtime_error("ngspice output line " + std::to_string(n + 1) + " shows a failure: "
                                     + lines[n]);
    }

    const std::set<std::string> wanted(expected_names.begin(), expected_names.end());
    std::vector<ResultRow> rows;
    std::size_t last_line = 0;

    for (std::size_t n = 0; n < lines.size(); ++n) {
        const auto tokens = split_words(lines[n]);
        if (tokens.empty() || tokens[0] != "result")
            continue;
        const std::string where = "ngspice output line " + std::to_string(n + 1) + " (" + lines[n] + ")";

        if (rows.size() >= expected_keys.size())
            throw std::runtime_error(where + ": more result lines than the "
                                     + std::to_string(expected_keys.size()) + " expected");

        ResultRow row;
        std::size_t i = 1;
        for (; i < tokens.size() && tokens[i].find('=') == std::string::npos; ++i)
            row.keys.push_back(tokens[i]);
        const auto& keys = expected_keys[rows.size()];
        if (row.keys != keys)
            throw std::runtime_error(where + ": keys \"" + join(row.keys) + "\" differ from the expected \""
                                     + join(keys) + "\"");

        for (; i < tokens.size(); ++i) {
            const auto equals = tokens[i].find('=');
            if (equals == std::string::npos)
                throw std::runtime_error(where + ": word " + tokens[i] + " is not name=value");
            const auto name = tokens[i].substr(0, equals);
            const auto text = tokens[i].substr(equals + 1);
            if (wanted.count(name) == 0)
                throw std::runtime_error(where + ": unexpected name " + name);
            if (row.values.count(name) != 0)
                throw std::runtime_error(where + ": name " + name + " given twice");
            double value = 0.0;
            if (!parse_number(text, value))
                throw std::runtime_error(where + ": value of " + name + " is not a finite number: \"" + text
                                         + "\"");
            row.values[name] = value;
        }
        for (const auto& name : wanted) {
            if (row.values.count(name) == 0)
                throw std::runtime_error(where + ": name " + name + " is missing");
        }

        rows.push_back(std::move(row));
        last_line = n + 1;
    }

    if (rows.size() < expected_keys.size())
        throw std::runtime_error("ngspice output holds " + std::to_string(rows.size()) + " result lines, "
                                 + std::to_string(expected_keys.size()) + " expected"
                                 + (last_line == 0 ? std::string()
                                                   : "; the last is line " + std::to_string(last_line) + " ("
                                                         + lines[last_line - 1] + ")"));
    return rows;
}

}
