#pragma once

#include <map>
#include <string>
#include <vector>

namespace threadpi::liberty {

struct OpenItem {
    std::string key, reason;
};

// the rows of signoff/pending; a row without a reason is an error
std::vector<OpenItem> read_open_items(const std::string& path);

// cells that the open-items list names as absent from a corner, with each row's reason:
// rows of every variant (thread-pi:liberty:CELL/CORNER/present) and of this one
// (thread-pi-ci:...), as signoff reads them
std::map<std::string, OpenItem> absent_cells(const std::string& pending_path, const std::string& corner,
                                             const std::string& variant = "");

// the 'tool:' rows of one signoff check, each keyed by its item pattern: rows of every variant
// (thread-pi:CHECK:ITEM) and of this one (VARIANT:CHECK:ITEM)
std::vector<OpenItem> tool_rows(const std::string& pending_path, const std::string& check, const std::string& variant);

// an item name against a row's pattern, where * stands for any run of characters, slashes too
bool item_matches(const std::string& pattern, const std::string& name);

}
