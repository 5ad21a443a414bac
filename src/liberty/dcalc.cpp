#include "liberty/dcalc.hpp"

#include "liberty/parser.hpp"

#include <cstdio>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace threadpi::liberty {

namespace {

struct Printed {
    std::string type, rise, fall;
};

Printed printed(const std::string& timing_type) {
    if (timing_type == "combinational")
        return {"combinational", "^", "v"};
    if (timing_type == "three_state_enable")
        return {"tristate enable", "Z1", "Z0"};
    throw std::runtime_error("no report_dcalc reading of timing_type " + timing_type);
}

bool starts(const std::string& line, const std::string& prefix) {
    return line.rfind(prefix, 0) == 0;
}

std::string fixed(double value, int digits) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
    return buffer;
}

// the reduced nets' bound, with OpenSTA in the place of the reduced figure and ngspice in that of the full net
reduce::Compared as_reduced(const DcalcCompared& figure) {
    reduce::Compared compared;
    compared.net = figure.arc;
    compared.kind = figure.figure;
    compared.edge = figure.edge;
    compared.slew = figure.slew;
    compared.load = figure.load;
    compared.reduced = figure.sta;
    compared.full = figure.spice;
    return compared;
}

}

std::vector<DcalcArc> read_dcalc(const std::string& report, const std::string& source) {
    static const std::regex arc_line(R"((\S+) (\S+) -> (\S+) (\S+))");
    static const std::regex dots(R"(\.{10,})");

    std::vector<DcalcArc> arcs;
    std::string cell, type;
    bool open = false, has_delay = false, has_slew = false, has_input_slew = false, has_load = false;
    int open_line = 0;

    auto name = [&](const DcalcArc& arc) {
        return arc.from + " " + arc.from_edge + " -> " + arc.to + " " + arc.to_edge;
    };
    auto close = [&] {
        if (!open)
            return;
        open = false;
        const auto& arc = arcs.back();
        if (!has_delay || !has_slew)
            throw std::runtime_error(source + " line " + std::to_string(open_line) + ": arc " + name(arc) + " has no " +
                                     (has_delay ? "Slew" : "Delay") + " line");
    };

    std::istringstream lines(report);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        std::string where = source + " line " + std::to_string(number);
        auto figure = [&](const std::string& label, double& value, bool& seen) {
            auto at = line.find(label + " = ");
            if (at == std::string::npos)
                throw std::runtime_error(where + ": '" + line + "' is not of the form " + label + " = number");
            if (seen)
                throw std::runtime_error(where + ": a second " + label + " in arc " + name(arcs.back()));
            value = parse_number(line.substr(at + label.size() + 3), where + ": " + line);
            seen = true;
        };
        // the delay and the slew table print the same indices, and the first is kept
        auto index = [&](const std::string& label, double& value, bool& seen) {
            double parsed = 0;
            bool once = false;
            figure(label, parsed, once);
            if (!seen)
                value = parsed;
            seen = true;
        };

        std::smatch found;
        if (starts(line, "Cell: ")) {
            close();
            cell = line.substr(6);
        } else if (starts(line, "Arc type: ")) {
            close();
            type = line.substr(10);
        } else if (std::regex_match(line, found, arc_line)) {
            close();
            if (type.empty())
                throw std::runtime_error(where + ": arc " + line + " comes before any Arc type line");
            DcalcArc arc;
            arc.cell = cell;
            arc.type = type;
            arc.from = found[1];
            arc.from_edge = found[2];
            arc.to = found[3];
            arc.to_edge = found[4];
            arcs.push_back(arc);
            open = true;
            has_delay = has_slew = has_input_slew = has_load = false;
            open_line = number;
        } else if (!open) {
            continue;
        } else if (starts(line, "Delay")) {
            figure("Delay", arcs.back().delay, has_delay);
        } else if (starts(line, "Slew")) {
            figure("Slew", arcs.back().slew, has_slew);
        } else if (starts(line, "------- input_net_transition")) {
            index("input_net_transition", arcs.back().input_slew, has_input_slew);
        } else if (starts(line, "|") && line.find("total_output_net_capacitance") != std::string::npos) {
            index("total_output_net_capacitance", arcs.back().load, has_load);
        } else if (std::regex_match(line, dots)) {
            close();
        }
    }
    close();
    return arcs;
}

const DcalcArc& dcalc_arc(const std::vector<DcalcArc>& arcs, const std::string& from, const std::string& to,
                          const std::string& timing_type, bool rising) {
    auto wanted = printed(timing_type);
    const std::string& edge = rising ? wanted.rise : wanted.fall;
    std::string name = timing_type + " arc from " + from + " to " + to + " " + (rising ? "rising" : "falling") +
                       " (" + to + " " + edge + ")";

    const DcalcArc* match = nullptr;
    for (const auto& arc : arcs)
        if (arc.type == wanted.type && arc.from == from && arc.to == to && arc.to_edge == edge) {
            if (match)
                throw std::runtime_error("report_dcalc holds more than one " + name);
            match = &arc;
        }
    if (!match)
        throw std::runtime_error("report_dcalc holds no " + name);
    return *match;
}

bool within(const DcalcCompared& figure, const reduce::Bound& bound) {
    return bound.within(as_reduced(figure));
}

double error_pct(const DcalcCompared& figure) {
    return reduce::error_pct(as_reduced(figure));
}

std::vector<DcalcCompared> misses(const std::vector<DcalcCompared>& figures, const reduce::Bound& bound) {
    std::vector<DcalcCompared> missed;
    for (const auto& figure : figures)
        if (!within(figure, bound))
            missed.push_back(figure);
    return missed;
}

std::string dcalc_table(const std::vector<DcalcCompared>& figures, const reduce::Bound& bound) {
    std::ostringstream out;
    out << "| arc | edge | figure | slew, ps | load, fF | OpenSTA, ps | ngspice, ps | error | within |\n"
        << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | --- |\n";
    for (const auto& figure : figures) {
        double error = error_pct(figure);
        out << "| " << figure.arc << " | " << figure.edge << " | " << figure.figure << " | "
            << fixed(figure.slew * 1e12, 1) << " | " << fixed(figure.load * 1e15, 2) << " | "
            << fixed(figure.sta * 1e12, 2) << " | " << fixed(figure.spice * 1e12, 2) << " | "
            << (error >= 0 ? "+" : "") << fixed(error, 1) << "% | " << (within(figure, bound) ? "yes" : "no")
            << " |\n";
    }
    return out.str();
}

}
