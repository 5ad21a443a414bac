#include "liberty/pending.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>

using threadpi::liberty::absent_cells;

namespace {

std::string written(const std::string& name, const std::string& text) {
    auto path = testing::TempDir() + name;
    std::ofstream(path) << text;
    return path;
}

}

TEST(LibertyPending, ListsAbsentCellsOfTheCorner) {
    auto path = written("pending_a", "# open items\n"
                                     "thread-pi:liberty:sky130_fd_sc_hd__inv_1/tt/present  rise 36% above the kit\n"
                                     "thread-pi:liberty:sky130_fd_sc_hd__nand2_1/ss/present  other corner\n"
                                     "thread-pi:arcs:sky130_fd_sc_hd__fa_1/tt/delay  not a presence row\n"
                                     "flow:characterise:sky130_fd_sc_hd__fa_1  not built yet\n");
    auto cells = absent_cells(path, "tt");
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_EQ(cells.at("sky130_fd_sc_hd__inv_1"), "rise 36% above the kit");
}

TEST(LibertyPending, RowWithoutReasonThrows) {
    auto path = written("pending_b", "thread-pi:liberty:sky130_fd_sc_hd__inv_1/tt/present\n");
    EXPECT_THROW(absent_cells(path, "tt"), std::runtime_error);
}

TEST(LibertyPending, KeyWithoutCellIsNoRow) {
    auto path = written("pending_c", "thread-pi:liberty:/tt/present  reason\n");
    EXPECT_TRUE(absent_cells(path, "tt").empty());
}

TEST(LibertyPending, MissingFileThrows) {
    EXPECT_THROW(absent_cells(testing::TempDir() + "no_such_pending", "tt"), std::runtime_error);
}
