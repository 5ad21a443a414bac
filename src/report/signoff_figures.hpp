#pragma once

#include "liberty/pending.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::report {

struct DeckDifference {
    std::string name;                             // the arcs item
    std::string cell, corner, kind, arc, edge;    // kind is delay or slew
    double table_ps = 0, ngspice_ps = 0;          // ngspice_ps: the greatest over the side states
    double difference_ps = 0;                     // ngspice minus table
    double difference_pct = 0;                    // of |ngspice|
    double allowed_ps = 0;
    bool within = true;
    std::string tool;                             // the reason of the 'tool:' row that holds the item, if any
};

nlohmann::json read_report(const std::string& path);

// grid-point delay and slew items of checks.arcs; allowed is max(pct of |ngspice|, floor_ps). An item
// that a 'tool:' row's pattern matches takes that row's reason
std::vector<DeckDifference> deck_differences(const nlohmann::json& report, const std::string& source,
                                             double pct = 2.5, double floor_ps = 1.0,
                                             const std::vector<liberty::OpenItem>& tool_rows = {});

// the difference with the largest share of its allowed value, the first of equals, among
// those that stand on no 'tool:' row
const DeckDifference& worst_difference(const std::vector<DeckDifference>& differences);

// throws naming every difference past its allowed value; an item that stands on a 'tool:'
// row of signoff/pending is run on another load than its entry, so it is not held
void require_within_bound(const std::vector<DeckDifference>& differences);

struct ReferenceRow {
    int line = 0;
    std::string cell, arc, timing_type, table, index;
    double own_ps = 0, kit_ps = 0;
    std::string arc_class;                        // one of liberty::arc_classes
    double error_pct = 0;                         // 100 (own / kit - 1)
};

std::vector<ReferenceRow> read_reference(const std::string& path);

struct SignoffFigures {
    std::string text;                             // markdown
    std::vector<DeckDifference> differences;
};

// pending_path, when given, is read for the 'tool:' rows of signoff's arcs check under the report's name
SignoffFigures signoff_figures(const std::string& report_path, const std::string& reference_path,
                               const std::string& pending_path = "", double pct = 2.5, double floor_ps = 1.0);

}
