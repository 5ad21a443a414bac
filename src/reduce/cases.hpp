#pragma once

#include <cstdint>
#include <map>
#include <random>
#include <string>
#include <vector>

namespace threadpi::reduce {

// one unseen point: the driver's input slew and the capacitor on every load pin
struct Case {
    std::string net, driver;
    double slew = 0, load = 0;                   // seconds, farads
};

// lines "net driver slew_ns load_ff" after # comments; throws naming the line
std::vector<Case> parse_cases(const std::string& text, const std::string& source);
std::vector<Case> read_cases(const std::string& path);
std::string cases_text(const std::vector<Case>& cases, const std::vector<std::string>& heading);

// an index with each interval split in eighths, every point that three
// midpoint refinements of the characterisation can add
std::vector<double> refined_grid(const std::vector<double>& index);

// within share of a grid value, relative to that value
bool near_grid(double value, const std::vector<double>& grid, double share);

// log-uniform values of a fixed sequence: mt19937_64's sequence is fixed by the
// standard, the library's distributions are not, so the draw is done by hand
class LogUniform {
public:
    explicit LogUniform(std::uint64_t seed) : engine_(seed) {}
    double operator()(double low, double high);

private:
    std::mt19937_64 engine_;
};

struct Draw {
    std::uint64_t seed = 0;
    int count = 0;                               // points per net and driver
    double slew_low = 0, slew_high = 0;          // seconds
    double load_low = 0, load_high = 0;          // farads
    double share = 0;                            // least distance from a grid value
};

struct DriverGrid {
    std::vector<double> slews, loads;            // refined, seconds and farads
};

// log-uniform points rounded to four digits, each off every grid of its driver
std::vector<Case> draw_cases(const std::vector<std::string>& nets, const std::map<std::string, DriverGrid>& drivers,
                             const Draw& draw);

}
