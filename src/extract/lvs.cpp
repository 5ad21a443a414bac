#include "extract/lvs.hpp"

#include "spice/deck.hpp"

#include <filesystem>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace threadpi::extract {

namespace {

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t");
    return text.substr(first, last - first + 1);
}

std::string squeeze(const std::string& text) {
    std::istringstream words(text);
    std::string word, joined;
    while (words >> word)
        joined += (joined.empty() ? "" : " ") + word;
    return joined;
}

}

LvsResult parse_lvs_result(const std::string& text, const std::string& source) {
    std::istringstream input(text);
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(source + ": empty lvs result");
    std::istringstream words(line);
    LvsResult result;
    std::string verdict, extra;
    if (!(words >> result.cell >> verdict) || (words >> extra) || (verdict != "pass" && verdict != "fail"))
        throw std::runtime_error(source + ": first line is not 'CELL pass' or 'CELL fail': " + line);
    result.matched = verdict == "pass";
    while (std::getline(input, line))
        if (!trim(line).empty())
            result.lines.push_back(line);
    if (result.lines.empty() || result.lines.front() != "Subcircuit summary:")
        throw std::runtime_error(source + ": no netgen subcircuit summary after the first line");

    // device classes: "name (fingers->merged)" or "name (count)" in each column
    static const std::regex device_class(R"(^\s*\S+ \((\d+)(?:->(\d+))?\)\s*$)");
    static const std::regex devices(R"(^Number of devices: (\d+)\s*$)");
    bool counted = false;
    for (const auto& row : result.lines) {
        auto bar = row.find('|');
        if (bar == std::string::npos)
            continue;
        auto left = row.substr(0, bar), right = row.substr(bar + 1);
        std::smatch match;
        if (std::regex_match(left, match, device_class))
            result.extracted_devices += std::stoi(match[1]);
        std::smatch right_match;
        if (std::regex_match(left, match, devices) && std::regex_match(right, right_match, devices)) {
            if (counted)
                break;
            result.merged_devices = std::stoi(match[1]);
            counted = true;
            if (result.matched && match[1] != right_match[1])
                throw std::runtime_error(source + ": a match with " + match[1].str() + " and " + right_match[1].str() +
                                         " devices");
        }
    }
    if (!counted || result.extracted_devices == 0)
        throw std::runtime_error(source + ": no device counts in the netgen summary");
    return result;
}

LvsResult read_lvs_result(const std::string& path) {
    if (!std::filesystem::is_regular_file(path))
        throw std::runtime_error("no lvs result " + path);
    auto result = parse_lvs_result(spice::read_text(path), path);
    auto stem = std::filesystem::path(path).stem().string();
    if (stem != result.cell)
        throw std::runtime_error(path + ": holds the result of " + result.cell);
    return result;
}

std::string lvs_mismatch(const LvsResult& result) {
    std::vector<std::string> parts;
    std::string pair;
    for (const auto& line : result.lines) {
        auto text = squeeze(line);
        if (text.find(" vs. ") != std::string::npos && text.back() == ':')
            pair = text;
        else if (text.find("circuit1: ") != std::string::npos && text.find("circuit2: ") != std::string::npos)
            parts.push_back(pair + " " + text);
    }
    if (parts.empty())
        for (const auto& line : result.lines) {
            auto text = squeeze(line);
            if (text.find("**Mismatch**") != std::string::npos || text.rfind("Final result:", 0) == 0 ||
                text.rfind("Netlists do not match", 0) == 0 || text.find("mismatches") != std::string::npos)
                parts.push_back(text);
        }
    std::string joined;
    for (const auto& part : parts)
        joined += (joined.empty() ? "" : "; ") + part;
    return joined.empty() ? "netgen found no match" : joined;
}

}
