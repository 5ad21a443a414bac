#include "report/cell_medians.hpp"

#include "characterise/side_states.hpp"
#include "report/histogram.hpp"
#include "liberty/table.hpp"
#include "report/format.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>
#include <stdexcept>

using nlohmann::json;

namespace threadpi::report {

namespace {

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

const std::vector<std::string>& edge_classes() {
    static const std::vector<std::string> classes = {"delay rise",  "delay fall",  "transition rise", "transition fall",
                                                     "enable rise", "enable fall", "disable rise",    "disable fall"};
    return classes;
}

std::string edge_class(const std::string& table, const std::string& timing_type) {
    bool rise = table == "cell_rise" || table == "rise_transition";
    bool fall = table == "cell_fall" || table == "fall_transition";
    bool delay = table == "cell_rise" || table == "cell_fall";
    std::string edge = rise ? " rise" : " fall";
    if (!rise && !fall)
        throw std::runtime_error("table " + table + " has no edge class");

    if (timing_type == "three_state_disable") {
        if (!delay)
            throw std::runtime_error("a three_state_disable " + table + " holds a table, not the scalar zero");
        return "disable" + edge;
    }
    if (!delay)
        return "transition" + edge;
    if (timing_type == "three_state_enable")
        return "enable" + edge;
    if (timing_type == "combinational" || timing_type == "rising_edge" || timing_type == "falling_edge")
        return "delay" + edge;
    throw std::runtime_error("table " + table + " with timing_type " + timing_type + " has no edge class");
}

KitErrors kit_errors(const json& result, const liberty::CellTables& kit, bool with_disable) {
    KitErrors found;
    std::string cell = result.at("cell").get<std::string>();
    for (const auto& arc : result.at("arcs")) {
        auto related = arc.at("related_pin").get<std::string>(), pin = arc.at("pin").get<std::string>();
        auto type = arc.value("timing_type", std::string("combinational"));
        bool counted = type != "three_state_disable" || with_disable;
        std::vector<const liberty::Arc*> groups;
        for (const auto& group : kit.arcs)
            if (group.related_pin == related && group.pin == pin && group.timing_type == type)
                groups.push_back(&group);
        if (groups.empty())
            throw std::runtime_error(cell + ": the kit has no " + type + " arc from " + related + " to " + pin);

        for (const auto& [name, table] : arc.at("tables").items()) {
            // a scalar zero transition of a disable arc, as the kit writes it
            if (!table.contains("index_1")) {
                if (counted)
                    ++found.without_share;
                continue;
            }
            auto edge = edge_class(name, type);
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
                    std::vector<double> figures;
                    for (const auto* group : groups)
                        figures.push_back(liberty::bilinear(liberty::table_of(*group, name), slews[i], loads[j]));
                    double reference = figures[characterise::slowest(figures)];
                    if (reference == 0) {
                        if (counted)
                            ++found.without_share;
                        continue;
                    }
                    double error = 100 * (values[i][j].get<double>() / reference - 1);
                    found.by_edge[edge].push_back(error);
                    if (counted)
                        found.errors.push_back(error);
                }
            }
        }
    }
    if (found.errors.empty())
        throw std::runtime_error(cell + ": no table entries with a figure other than zero in the kit");
    return found;
}

double median_error(const std::vector<double>& errors) {
    std::vector<double> sizes;
    for (double error : errors)
        sizes.push_back(std::abs(error));
    return median(sizes);
}

double signed_median(const std::vector<double>& errors) {
    return median(errors);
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

const std::vector<View>& all_views() {
    static const std::vector<View> views = {View::capacitance, View::rc, View::device, View::plain};
    return views;
}

std::string view_name(View view) {
    switch (view) {
    case View::capacitance:
        return "capacitance view";
    case View::rc:
        return "RC view";
    case View::device:
        return "device view";
    case View::plain:
        return "plain netlist";
    }
    throw std::runtime_error("no such view");
}

ViewMedians view_medians(const KitErrors& errors) {
    ViewMedians medians;
    medians.entries = errors.errors.size();
    medians.without_share = errors.without_share;
    medians.magnitude_pct = median_error(errors.errors);
    medians.signed_pct = signed_median(errors.errors);
    for (const auto& [edge, values] : errors.by_edge)
        medians.by_edge_pct[edge] = signed_median(values);
    return medians;
}

double CellMedian::library_pct() const {
    auto found = views.find(View::capacitance);
    if (found == views.end())
        throw std::runtime_error(cell + " has no capacitance view result");
    return found->second.magnitude_pct;
}

const CellMedian& least(const std::vector<CellMedian>& medians, const std::vector<std::string>& candidates) {
    const CellMedian* found = nullptr;
    for (const auto& candidate : candidates) {
        const auto& cell = find_cell(medians, candidate);
        if (!found || cell.library_pct() < found->library_pct())
            found = &cell;
    }
    if (!found)
        throw std::runtime_error("no candidates");
    return *found;
}

Library library_of(const std::map<std::string, std::vector<double>>& errors, const std::vector<std::string>& cells,
                   double bound_pct) {
    std::map<std::string, std::vector<double>> chosen;
    for (const auto& cell : cells) {
        auto found = errors.find(cell);
        if (found == errors.end())
            throw std::runtime_error(cell + " was not characterised");
        chosen[cell] = found->second;
    }
    Library library;
    library.left = leave_out(chosen, bound_pct);
    std::vector<double> pooled;
    for (const auto& cell : cells)
        if (std::find(library.left.begin(), library.left.end(), cell) == library.left.end()) {
            library.kept.push_back(cell);
            pooled.insert(pooled.end(), chosen[cell].begin(), chosen[cell].end());
        }
    library.median_pct = median_error(pooled);
    return library;
}

std::vector<Weighed> weigh(const std::map<std::string, std::vector<double>>& errors,
                           const std::vector<std::string>& sample, const std::vector<std::string>& candidates,
                           const Library& full, double bound_pct) {
    std::vector<Weighed> weighed;
    for (const auto& candidate : candidates) {
        std::vector<std::string> cells;
        for (const auto& cell : sample)
            if (std::find(candidates.begin(), candidates.end(), cell) == candidates.end())
                cells.push_back(cell);
        cells.push_back(candidate);
        Weighed one{candidate, library_of(errors, cells, bound_pct), false, false};
        one.kept = std::find(one.library.kept.begin(), one.library.kept.end(), candidate) != one.library.kept.end();
        one.kept_in_full = std::find(full.kept.begin(), full.kept.end(), candidate) != full.kept.end();
        weighed.push_back(one);
    }
    return weighed;
}

std::string choose(const std::vector<Weighed>& weighed, const std::vector<CellMedian>& medians) {
    const Weighed* best = nullptr;
    for (const auto& one : weighed)
        if (one.kept && one.kept_in_full && (!best || one.library.median_pct < best->library.median_pct))
            best = &one;
    if (best)
        return best->cell;
    std::vector<std::string> candidates;
    for (const auto& one : weighed)
        candidates.push_back(one.cell);
    return least(medians, candidates).cell;
}

Measured measure(const ResultFiles& files, const KitCell& kit) {
    auto libraries = files.find(View::capacitance);
    if (libraries == files.end() || libraries->second.empty())
        throw std::runtime_error("no capacitance view results");

    Measured measured;
    std::map<std::string, liberty::CellTables> kits;
    std::map<View, std::map<std::string, std::string>> seen;
    for (View view : all_views()) {
        auto listed = files.find(view);
        if (listed == files.end())
            continue;
        for (const auto& path : listed->second) {
            auto result = spice::read_json(path);
            try {
                auto cell = result.at("cell").get<std::string>();
                auto first = seen[view].find(cell);
                if (first != seen[view].end())
                    throw std::runtime_error("a second " + view_name(view) + " result of " + cell + ", after " +
                                             first->second);
                if (view != View::capacitance && !seen[View::capacitance].count(cell))
                    throw std::runtime_error(cell + " has no capacitance view result");
                seen[view][cell] = path;

                if (!kits.count(cell))
                    kits.emplace(cell, kit(cell));
                auto errors = kit_errors(result, kits.at(cell));
                if (view == View::capacitance) {
                    measured.cells.push_back({cell, {}});
                    measured.library_errors[cell] = errors.errors;
                }
                auto& entry = *std::find_if(measured.cells.begin(), measured.cells.end(),
                                            [&](const CellMedian& m) { return m.cell == cell; });
                entry.views[view] = view_medians(errors);
            } catch (const std::exception& error) {
                throw std::runtime_error(path + ": " + error.what());
            }
        }
    }
    return measured;
}

namespace {

std::string listed(const std::vector<std::string>& cells) {
    std::string text;
    for (std::size_t i = 0; i < cells.size(); ++i)
        text += (i ? ", " : "") + cells[i];
    return text.empty() ? "none" : text;
}

// a view that was not run reads so, never as a figure
std::string not_run(View view) {
    return view == View::device || view == View::plain ? "not run (`make cells=full` only)" : "not run";
}

std::string magnitude(const CellMedian& cell, View view) {
    auto found = cell.views.find(view);
    return found == cell.views.end() ? not_run(view) : percent(found->second.magnitude_pct);
}

std::string signed_percent(double value) {
    return signed_fixed(value, 1) + "%";
}

}

std::string cell_medians_report(const MedianInputs& inputs) {
    for (const auto& cell : inputs.cells)
        if (!inputs.library_errors.count(cell.cell) || !cell.views.count(View::capacitance))
            throw std::runtime_error(cell.cell + " has no capacitance view result");
    for (const auto& cell : inputs.written)
        if (std::none_of(inputs.cells.begin(), inputs.cells.end(), [&](const CellMedian& m) { return m.cell == cell; }))
            throw std::runtime_error("the written library holds " + cell + ", which no result here characterises");

    std::ostringstream out;
    out << "# Cell medians against the kit\n\n"
        << "Generated by thread-pi cell-medians from " << inputs.run << ". Each written table entry is compared with "
        << "the kit's tt table interpolated at the same slew and load, as 100 (own / kit - 1) %, and medians are "
        << "taken over the magnitudes and over the signed errors. The capacitance view (every resistor shorted, every "
        << "capacitor kept) is the characterised library, refined. The RC view, the device view (the extracted "
        << "devices with their diffusion geometry and no wiring) and the kit's plain SPICE netlist are run at the "
        << "written grid without refinement, so the capacitance and RC columns differ by the wiring resistance, the "
        << "capacitance and device columns by the wiring capacitance, and the device and plain columns by the "
        << "junctions. Where the kit splits a non-unate arc into one group a sense, its figure at a point is the "
        << "greater of the two groups', table by table, as the written tables take the worst side state. A negative "
        << "kit figure (a slow input into a light load) counts by its magnitude, and an entry where the kit's figure "
        << "is zero has no share and is counted apart. A three_state_disable arc is left out of the count, as "
        << "signoff's reference check leaves it out, because the kit times it by another definition. Its signed "
        << "medians stand apart below, and the three-state report gives it by arc.\n\n";

    // magnitudes
    bool with_signoff = !inputs.signoff_cells.empty();
    out << "| cell | entries | without share |";
    for (View view : all_views())
        out << " " << view_name(view) << " |";
    out << (with_signoff ? " signoff |" : "") << "\n| --- | ---: | ---: |";
    for (std::size_t i = 0; i < all_views().size(); ++i)
        out << " ---: |";
    out << (with_signoff ? " ---: |" : "") << "\n";

    std::vector<std::string> all;
    for (const auto& cell : inputs.cells) {
        const auto& library = cell.views.at(View::capacitance);
        out << "| " << cell.cell << " | " << library.entries << " | " << library.without_share << " |";
        for (View view : all_views())
            out << " " << magnitude(cell, view) << " |";
        if (with_signoff) {
            // only a written cell has signoff's figures, and every written cell has them
            auto found = inputs.signoff_cells.find(cell.cell);
            bool written = std::find(inputs.written.begin(), inputs.written.end(), cell.cell) != inputs.written.end();
            if (written && found == inputs.signoff_cells.end())
                throw std::runtime_error(inputs.signoff_source + " has no entries of " + cell.cell);
            if (!written && found != inputs.signoff_cells.end())
                throw std::runtime_error(inputs.signoff_source + " has entries of " + cell.cell +
                                         ", which the written library leaves out");
            out << " " << (written ? percent(found->second) : std::string("left out")) << " |";
        }
        out << "\n";
        all.push_back(cell.cell);
    }

    // library median
    std::vector<double> pooled;
    for (const auto& cell : all)
        pooled.insert(pooled.end(), inputs.library_errors.at(cell).begin(), inputs.library_errors.at(cell).end());
    out << "\nWith every cell above written, the library median on the capacitance view over all " << pooled.size()
        << " entries is " << percent(median_error(pooled)) << " by this count, against a bound of "
        << fixed(inputs.bound_pct, 0) << "%.";
    auto library = library_of(inputs.library_errors, all, inputs.bound_pct);
    if (library.left.empty())
        out << " It holds, so no cell is left out for its own median.\n";
    else
        out << " It misses, so these cells are left out, furthest first on the capacitance view, until it holds: "
            << listed(library.left) << ". The rest hold " << percent(library.median_pct) << ".\n";
    if (inputs.signoff_pct >= 0)
        out << "\nsignoff's library median of the written library (" << listed(inputs.written) << ") is "
            << fixed(inputs.signoff_pct, 2) << "% (" << inputs.signoff_source << ").\n";

    // signed medians by edge
    out << "\n## Signed medians by edge\n\n"
        << "The signed median of each view over the entries of the count, then over each class and edge apart. A "
        << "positive figure lies above the kit's. Delay is cell_rise and cell_fall of the combinational and clocked "
        << "arcs, enable and disable the same tables of the three-state arcs, and transition every arc's transition "
        << "tables. A class that the cell does not have reads as a dash, and the disable columns stand outside "
        << "the count.\n";
    for (View view : all_views()) {
        std::string name = view_name(view);
        name[0] = static_cast<char>(std::toupper(static_cast<unsigned char>(name[0])));
        out << "\n### " << name << "\n\n";
        std::vector<std::string> missing;
        std::ostringstream table;
        table << "| cell | all |";
        for (const auto& edge : edge_classes())
            table << " " << edge << " |";
        table << "\n| --- | ---: |";
        for (std::size_t i = 0; i < edge_classes().size(); ++i)
            table << " ---: |";
        table << "\n";
        for (const auto& cell : inputs.cells) {
            auto found = cell.views.find(view);
            if (found == cell.views.end()) {
                missing.push_back(cell.cell);
                continue;
            }
            table << "| " << cell.cell << " | " << signed_percent(found->second.signed_pct) << " |";
            for (const auto& edge : edge_classes()) {
                auto figure = found->second.by_edge_pct.find(edge);
                table << " " << (figure == found->second.by_edge_pct.end() ? "–" : signed_percent(figure->second))
                      << " |";
            }
            table << "\n";
        }
        if (missing.size() < inputs.cells.size())
            out << table.str();
        if (!missing.empty())
            out << (missing.size() < inputs.cells.size() ? "\n" : "") << "Not run on the " << view_name(view)
                << (view == View::device || view == View::plain ? ", which `make cells=full` runs for every cell" : "")
                << ": " << listed(missing) << ".\n";
    }

    if (!inputs.families.empty()) {
        out << "\n## Mapping cells\n\n"
            << "Each candidate is put in the CI sample in place of the others of its kind, and the sample is then "
            << "held to the library median on the capacitance view as above. The candidate chosen is the one that "
            << "stays both in that library and in the library of every cell above, with the least median of the "
            << "sample's library, or where none stays in both, the one of least median on its capacitance view.\n\n"
            << "| kind | candidate |";
        for (View view : all_views())
            out << " " << view_name(view) << " |";
        out << " CI library with it | left out of it | in the full library | chosen |\n| --- | --- |";
        for (std::size_t i = 0; i < all_views().size(); ++i)
            out << " ---: |";
        out << " ---: | --- | --- | --- |\n";
        for (const auto& [kind, candidates] : inputs.families) {
            auto weighed = weigh(inputs.library_errors, inputs.sample, candidates, library, inputs.bound_pct);
            auto chosen = choose(weighed, inputs.cells);
            for (const auto& one : weighed) {
                const auto& cell = find_cell(inputs.cells, one.cell);
                out << "| " << kind << " | " << one.cell << " |";
                for (View view : all_views())
                    out << " " << magnitude(cell, view) << " |";
                out << " " << percent(one.library.median_pct) << " | " << listed(one.library.left) << " | "
                    << (one.kept_in_full ? "kept" : "left out") << " | "
                    << (one.cell == chosen ? (one.kept && one.kept_in_full ? "yes" : "yes, no candidate stays in both")
                                           : "")
                    << " |\n";
            }
        }
    }

    if (!inputs.sample.empty()) {
        auto sample = library_of(inputs.library_errors, inputs.sample, inputs.bound_pct);
        out << "\nThe CI sample (" << listed(inputs.sample) << ") keeps " << listed(sample.kept) << " with a library "
            << "median of " << percent(sample.median_pct) << " on the capacitance view by this count, and leaves out "
            << listed(sample.left) << ".\n";
    }
    return out.str();
}

}
