#include "spice/deck.hpp"

#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <stdexcept>

namespace threadpi::spice {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& fields) {
    std::string out;
    std::set<std::string> used;
    std::size_t at = 0;
    while (at < text.size()) {
        auto open = text.find('{', at);
        if (open == std::string::npos) {
            out += text.substr(at);
            break;
        }
        auto close = text.find('}', open);
        if (close == std::string::npos)
            throw std::runtime_error("deck template: unclosed field at offset " + std::to_string(open));
        out += text.substr(at, open - at);
        auto name = text.substr(open + 1, close - open - 1);
        auto found = fields.find(name);
        if (found == fields.end())
            throw std::runtime_error("deck template: no value for field {" + name + "}");
        out += found->second;
        used.insert(name);
        at = close + 1;
    }
    for (const auto& [name, value] : fields)
        if (!used.count(name))
            throw std::runtime_error("deck template: field {" + name + "} is not in the template");
    return out;
}

std::string read_text(const std::string& path) {
    std::ifstream input(path, std::ios::binary);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

nlohmann::json read_json(const std::string& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read " + path);
    try {
        return nlohmann::json::parse(input);
    } catch (const std::exception& error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

void write_text(const std::string& path, const std::string& text) {
    auto partial = path + ".partial";
    {
        std::ofstream output(partial, std::ios::binary);
        if (!output)
            throw std::runtime_error("cannot write " + path);
        output << text;
        if (!output)
            throw std::runtime_error("cannot write " + path);
    }
    if (std::rename(partial.c_str(), path.c_str()) != 0)
        throw std::runtime_error("cannot move " + partial + " to " + path);
}

std::vector<std::pair<double, double>> edge_points(const std::vector<double>& shape_times,
                                                   const std::vector<double>& shape_shares,
                                                   double lower_share, double upper_share,
                                                   double slew, double start, double low, double high,
                                                   bool rising) {
    if (shape_times.size() != shape_shares.size() || shape_times.size() < 2)
        throw std::runtime_error("driver waveform: times and shares differ in length");
    for (std::size_t i = 1; i < shape_times.size(); ++i)
        if (!(shape_times[i] > shape_times[i - 1]) || !(shape_shares[i] > shape_shares[i - 1]))
            throw std::runtime_error("driver waveform: not rising");
    if (!(slew > 0))
        throw std::runtime_error("driver waveform: slew must be positive");

    auto time_at = [&](double share) {
        for (std::size_t i = 1; i < shape_shares.size(); ++i)
            if (share <= shape_shares[i]) {
                double fraction = (share - shape_shares[i - 1]) / (shape_shares[i] - shape_shares[i - 1]);
                return shape_times[i - 1] + fraction * (shape_times[i] - shape_times[i - 1]);
            }
        throw std::runtime_error("driver waveform: share outside the shape");
    };

    // a falling edge takes the rising shape upside down, so its thresholds swap
    double from = rising ? lower_share : 1 - upper_share;
    double to = rising ? upper_share : 1 - lower_share;
    double scale = slew / (time_at(to) - time_at(from));
    double origin = shape_times.front();

    std::vector<std::pair<double, double>> points;
    for (std::size_t i = 0; i < shape_times.size(); ++i) {
        double share = (shape_shares[i] - shape_shares.front()) / (shape_shares.back() - shape_shares.front());
        double volts = rising ? low + share * (high - low) : high - share * (high - low);
        points.emplace_back(start + (shape_times[i] - origin) * scale, volts);
    }
    return points;
}

std::string number(double value) {
    if (!std::isfinite(value))
        throw std::runtime_error("deck: a value is not finite");
    std::ostringstream text;
    text << std::setprecision(9) << value;
    return text.str();
}

std::string node_name(const std::string& pin) {
    std::string name;
    for (char character : pin)
        name += std::isalnum(static_cast<unsigned char>(character))
                    ? static_cast<char>(std::tolower(static_cast<unsigned char>(character)))
                    : '_';
    return name;
}

}
