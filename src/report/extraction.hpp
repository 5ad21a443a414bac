#pragma once

#include "extract/scaling.hpp"
#include "report/open_items.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace threadpi::report {

// results of thread-pi check, one per cell, and of check-net, one per drawn net
struct ExtractionChecks {
    std::vector<nlohmann::json> cells, nets;
};

// throws on a result that is neither a cell's nor a net's, and when no cell is given
ExtractionChecks read_extraction_checks(const std::vector<std::string>& paths);

// a cell's failures: capacitance against magic's .ext, terminal sets, then the two second runs
std::vector<std::string> cell_failures(const nlohmann::json& cell);

// a drawn net's failures: sections, then capacitance and each load against the hand figures
std::vector<std::string> net_failures(const nlohmann::json& net);

// each cell judged under flow:check:wiring_rc:CELL, each net under
// flow:layout:NET and each drive strength under flow:check:drive_scaling:CELL,
// a failing one with its first reason
struct ExtractionJudgement {
    Verdicts verdicts;
    extract::Scaling scaling;
};

// scaled: the drive strengths of one cell, full names, whose output nets the scaling check compares
ExtractionJudgement judge_extraction(const ExtractionChecks& checks, const std::vector<std::string>& scaled);

// one row per net of each cell and per load of each drawn net
std::string extraction_csv(const ExtractionChecks& checks);

std::string extraction_markdown(const ExtractionChecks& checks, const ExtractionJudgement& judgement,
                                const std::string& run);

}
