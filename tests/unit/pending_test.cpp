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
    EXPECT_EQ(cells.at("sky130_fd_sc_hd__inv_1").reason, "rise 36% above the kit");
}

TEST(LibertyPending, VariantRowsCountOnlyForTheirVariant) {
    auto path = written("pending_v", "thread-pi-ci:liberty:sky130_fd_sc_hd__nand2_2/tt/present  ci median\n"
                                     "thread-pi-full:liberty:sky130_fd_sc_hd__inv_1/tt/present  full median\n"
                                     "thread-pi:liberty:sky130_fd_sc_hd__fa_1/tt/present  every set\n");
    auto ci = absent_cells(path, "tt", "thread-pi-ci");
    ASSERT_EQ(ci.size(), 2u);
    EXPECT_EQ(ci.at("sky130_fd_sc_hd__nand2_2").reason, "ci median");
    EXPECT_EQ(ci.at("sky130_fd_sc_hd__nand2_2").key, "thread-pi-ci:liberty:sky130_fd_sc_hd__nand2_2/tt/present");
    EXPECT_EQ(ci.at("sky130_fd_sc_hd__fa_1").reason, "every set");
    EXPECT_EQ(ci.at("sky130_fd_sc_hd__fa_1").key, "thread-pi:liberty:sky130_fd_sc_hd__fa_1/tt/present");
    auto full = absent_cells(path, "tt", "thread-pi-full");
    ASSERT_EQ(full.size(), 2u);
    EXPECT_EQ(full.at("sky130_fd_sc_hd__inv_1").reason, "full median");
    EXPECT_EQ(absent_cells(path, "tt").size(), 1u);
}

TEST(LibertyPending, CellListedTwiceForOneSetThrows) {
    auto path = written("pending_w", "thread-pi-ci:liberty:sky130_fd_sc_hd__inv_1/tt/present  one\n"
                                     "thread-pi:liberty:sky130_fd_sc_hd__inv_1/tt/present  two\n");
    EXPECT_THROW(absent_cells(path, "tt", "thread-pi-ci"), std::runtime_error);
    EXPECT_EQ(absent_cells(path, "tt", "thread-pi-full").size(), 1u);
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
