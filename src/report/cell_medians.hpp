#pragma once

#include "liberty/library.hpp"

#include <nlohmann/json.hpp>

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace threadpi::report {

struct KitErrors {
    std::vector<double> errors;                   // the library's count
    std::size_t without_share = 0;                // entries of the count where the kit's figure is zero
    std::map<std::string, std::vector<double>> by_edge;   // every arc's entries, disable included, by class and edge
};

// 100 (own / kit - 1) of every written table entry, the kit's table interpolated at
// the entry's slew and load; where the kit splits an arc by sense, the kit's figure
// is the greater of its groups' at the point, table by table, as the written one is.
// three_state_disable arcs count only when asked, because signoff's reference
// check leaves them out and the kit times them by another definition
KitErrors kit_errors(const nlohmann::json& result, const liberty::CellTables& kit, bool with_disable = false);

// delay rise, delay fall, transition rise, transition fall, enable rise, enable fall, disable rise, disable fall
const std::vector<std::string>& edge_classes();
std::string edge_class(const std::string& table, const std::string& timing_type);

// median of the magnitudes, percent
double median_error(const std::vector<double>& errors);

// median of the errors with their signs, percent
double signed_median(const std::vector<double>& errors);

// cells left out one at a time, furthest own median first, until the median over
// the entries of the rest is at most bound_pct
std::vector<std::string> leave_out(const std::map<std::string, std::vector<double>>& errors, double bound_pct);

enum class View { capacitance, rc, device, plain };

const std::vector<View>& all_views();
std::string view_name(View view);

struct ViewMedians {
    std::size_t entries = 0, without_share = 0;
    double magnitude_pct = 0, signed_pct = 0;
    std::map<std::string, double> by_edge_pct;    // signed, only the classes and edges the cell has
};

ViewMedians view_medians(const KitErrors& errors);

struct CellMedian {
    std::string cell;
    std::map<View, ViewMedians> views;            // a view that was not run is absent

    // the magnitude median on the capacitance view, the written library's
    double library_pct() const;
};

// the candidate of least median on its capacitance view, the first of equals
const CellMedian& least(const std::vector<CellMedian>& medians, const std::vector<std::string>& candidates);

// a library of some cells after the leave-out rule
struct Library {
    std::vector<std::string> kept, left;
    double median_pct = 0;
};

Library library_of(const std::map<std::string, std::vector<double>>& errors, const std::vector<std::string>& cells,
                   double bound_pct);

// one mapping candidate put in the sample in place of its kind's other candidates
struct Weighed {
    std::string cell;
    Library library;
    bool kept = false;                            // in the sample's library
    bool kept_in_full = false;                    // in the library of every cell
};

std::vector<Weighed> weigh(const std::map<std::string, std::vector<double>>& errors,
                           const std::vector<std::string>& sample, const std::vector<std::string>& candidates,
                           const Library& full, double bound_pct);

// the candidate that stays in both libraries with the least median of the sample's,
// the first of equals; where none does, the one of least median on its capacitance view
std::string choose(const std::vector<Weighed>& weighed, const std::vector<CellMedian>& medians);

// result files of each view, matched to their cells by the cell name each holds
using ResultFiles = std::map<View, std::vector<std::string>>;
using KitCell = std::function<liberty::CellTables(const std::string& cell)>;

struct Measured {
    std::vector<CellMedian> cells;                // in the order of the capacitance results
    std::map<std::string, std::vector<double>> library_errors;   // the capacitance view's count
};

Measured measure(const ResultFiles& files, const KitCell& kit);

struct MedianInputs {
    std::string run;
    std::vector<CellMedian> cells;
    std::map<std::string, std::vector<double>> library_errors;
    double bound_pct = 10;
    double signoff_pct = -1;                      // the library median from report.json, below 0 when not given
    std::string signoff_source;
    std::map<std::string, double> signoff_cells;  // each cell's median from reference.tt.csv
    std::vector<std::string> written;             // the cells of the written library, with signoff's figures
    std::map<std::string, std::vector<std::string>> families;   // mapping cell kind: candidates
    std::vector<std::string> sample;
};

std::string cell_medians_report(const MedianInputs& inputs);

}
