#include "report/cell_medians.hpp"

#include "report/histogram.hpp"
#include "liberty/table.hpp"
#include "report/format.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::report {

namespace {

const liberty::Table& kit_table(const liberty::Arc& arc, const std::string& name) {
    if (name == "cell_rise")
        return arc.cell_rise;
    if (name == "cell_fall")
        return arc.cell_fall;
    if (name == "rise_transition")
        return arc.rise_transition;
    if (name == "fall_transition")
        return arc.fall_transition;
    throw std::runtime_error("no kit table " + name);
}

// the delay table of a table's output edge
std::string delay_of(const std::string& name) {
    if (name == "cell_rise" || name == "rise_transition")
        return "cell_rise";
    if (name == "cell_fall" || name == "fall_transition")
        return "cell_fall";
    throw std::runtime_error("no table " + name);
}

const CellMedian& find_cell(const std::vector<CellMedian>& medians, const std::string& cell) {
    auto it = std::find_if(medians.begin(), medians.end(), [&](const CellMedian& m) { return m.cell == cell; });
    if (it == medians.end())
        throw std::runtime_error("candidate " + cell + " was not characterised");
    return *it;
}

std::string percent(double value) {
    return fixed(value, 1) + "%";
}

}

std::vector<double> kit_errors(const json& result, const liberty::CellTables& kit) {
    std::vector<double> errors;
    std::string cell = result.at("cell").get<std::string>();
    for (const auto& arc : result.at("arcs")) {
        auto related = arc.at("related_pin").get<std::string>(), pin = arc.at("pin").get<std::string>();
        std::vector<const liberty::Arc*> groups;
        for (const auto& group : kit.arcs)
            if (group.related_pin == related && group.pin == pin)
                groups.push_back(&group);
        if (groups.empty())
            throw std::runtime_error(cell + ": the kit has no arc from " + related + " to " + pin);

        for (const auto& [name, table] : arc.at("tables").items()) {
            auto slews = table.at("index_1").get<std::vector<double>>();
            auto loads = table.at("index_2").get<std::vector<double>>();
            const auto& values = table.at("values");
            if (values.size() != slews.size())
                throw std::runtime_error(cell + " " + related + " to " + pin + " " + name + ": rows differ from index_1");
            for (std::size_t i = 0; i < slews.size(); ++i) {
                if (values.at(i).size() != loads.size())
                    throw std::runtime_error(cell + " " + related + " to " + pin + " " + name +
                                             ": a row differs from index_2");
                for (std::size_t j = 0; j < loads.size(); ++j) {
                    const liberty::Arc* slower = groups.front();
                    for (const auto* group : groups)
                        if (liberty::bilinear(kit_table(*group, delay_of(name)), slews[i], loads[j]) >
                            liberty::bilinear(kit_table(*slower, delay_of(name)), slews[i], loads[j]))
                            slower = group;
                    double reference = liberty::bilinear(kit_table(*slower, name), slews[i], loads[j]);
                    if (!(reference > 0))
                        throw std::runtime_error(cell + " " + related + " to " + pin + " " + name +
                                                 ": the kit's figure is not positive at entry " + std::to_string(i) +
                                                 " " + std::to_string(j));
                    errors.push_back(100 * (values[i][j].get<double>() / reference - 1));
                }
            }
        }
    }
    if (errors.empty())
        throw std::runtime_error(cell + ": no table entries");
    return errors;
}

double median_error(const std::vector<double>& errors) {
    std::vector<double> sizes;
    for (double error : errors)
        sizes.push_back(std::abs(error));
    return median(sizes);
}

std::vector<std::string> leave_out(const std::map<std::string, std::vector<double>>& errors, double bound_pct) {
    auto kept = errors;
    std::vector<std::string> left;
    for (;;) {
        std::vector<double> pooled;
        for (const auto& [cell, values] : kept)
            pooled.insert(pooled.end(), values.begin(), values.end());
        if (pooled.empty())
            throw std::runtime_error("every cell left out and the library median still misses");
        if (median_error(pooled) <= bound_pct)
            return left;
        auto furthest = kept.begin();
        for (auto it = kept.begin(); it != kept.end(); ++it)
            if (median_error(it->second) > median_error(furthest->second))
                furthest = it;
        left.push_back(furthest->first);
        kept.erase(furthest);
    }
}

const CellMedian& least(const std::vector<CellMedian>& medians, const std::vector<std::string>& candidates) {
    const CellMedian* found = nullptr;
    for (const auto& candidate : candidates) {
        const auto& cell = find_cell(medians, candidate);
        if (!found || cell.rc_pct < found->rc_pct)
            found = &cell;
    }
    if (!found)
        throw std::runtime_error("no candidates");
    return *found;
}

std::string cell_medians_report(const MedianInputs& inputs) {
    std::ostringstream out;
    out << "# Cell medians against the kit\n\n"
        << "Generated by thread-pi cell-medians from " << inputs.run << ". Each written table entry is compared with "
        << "the kit's tt table interpolated at the same slew and load, as 100 (own / kit - 1) %, and a median is "
        << "taken over the magnitudes. The RC view is the written library. The plain netlist is the kit's own SPICE "
        << "netlist run at the written grid without refinement, so the two columns differ by the extraction alone. "
        << "Where the kit splits a non-unate arc into one group a sense, its figure at a point is that of the slower "
        << "group.\n\n";

    out << "| cell | entries | RC view | plain netlist |" << (inputs.signoff_cells.empty() ? "" : " signoff |") << "\n"
        << "| --- | ---: | ---: | ---: |" << (inputs.signoff_cells.empty() ? "" : " ---: |") << "\n";
    std::vector<double> pooled;
    for (const auto& cell : inputs.cells) {
        out << "| " << cell.cell << " | " << cell.entries << " | " << percent(cell.rc_pct) << " | "
            << percent(cell.plain_pct) << " |";
        if (!inputs.signoff_cells.empty()) {
            auto found = inputs.signoff_cells.find(cell.cell);
            if (found == inputs.signoff_cells.end())
                throw std::runtime_error(inputs.signoff_source + " has no entries of " + cell.cell);
            out << " " << percent(found->second) << " |";
        }
        out << "\n";
        const auto& errors = inputs.rc_errors.at(cell.cell);
        pooled.insert(pooled.end(), errors.begin(), errors.end());
    }

    out << "\nThe library median over all " << pooled.size() << " entries above is " << percent(median_error(pooled))
        << " by this count";
    if (inputs.signoff_pct >= 0)
        out << ", and " << fixed(inputs.signoff_pct, 2) << "% by signoff (" << inputs.signoff_source << ")";
    out << ", against a bound of " << fixed(inputs.bound_pct, 0) << "%.";
    auto left = leave_out(inputs.rc_errors, inputs.bound_pct);
    if (left.empty()) {
        out << " It holds, so no cell is left out for its own median.\n";
    } else {
        out << " It misses, so these cells are left out, furthest first, until it holds:";
        for (const auto& cell : left)
            out << " " << cell;
        out << ".\n";
    }

    if (!inputs.families.empty()) {
        out << "\n## Mapping cells\n\n"
            << "Yosys maps to, and the timed paths use, the candidate of each kind with the least median on its RC "
            << "view, so that the CI sample's library median keeps the most room under the bound.\n\n"
            << "| kind | candidates (RC view, plain netlist) | chosen |\n| --- | --- | --- |\n";
        for (const auto& [kind, candidates] : inputs.families) {
            const auto& chosen = least(inputs.cells, candidates);
            out << "| " << kind << " |";
            for (std::size_t i = 0; i < candidates.size(); ++i) {
                const auto& cell = find_cell(inputs.cells, candidates[i]);
                out << (i ? ", " : " ") << cell.cell << " (" << percent(cell.rc_pct) << ", " << percent(cell.plain_pct)
                    << ")";
            }
            out << " | " << chosen.cell << " |\n";
        }
    }

    if (!inputs.sample.empty()) {
        std::vector<double> sample;
        for (const auto& cell : inputs.sample) {
            auto found = inputs.rc_errors.find(cell);
            if (found == inputs.rc_errors.end())
                throw std::runtime_error("sample cell " + cell + " was not characterised");
            sample.insert(sample.end(), found->second.begin(), found->second.end());
        }
        out << "\nThe CI sample (";
        for (std::size_t i = 0; i < inputs.sample.size(); ++i)
            out << (i ? ", " : "") << inputs.sample[i];
        out << ") holds " << sample.size() << " of these entries, with a median of " << percent(median_error(sample))
            << " by this count.\n";
    }
    return out.str();
}

}
