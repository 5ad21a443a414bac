#include "characterise/z_capacitance.hpp"
#include "expect_error.hpp"
#include "spice/cache.hpp"
#include "spice/deck.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <string>
#include <vector>

using namespace threadpi;
using characterise::LevelFigures;
using characterise::SweepPoint;
namespace fs = std::filesystem;

namespace {

constexpr double swing = 1.8;
constexpr double femto = 1e-15;
const std::string deck = "/cache/5f2a.sp";

LevelFigures level(const std::string& state, double rise, double fall) {
    LevelFigures figures;
    figures.state = state;
    figures.rise = rise * femto;
    figures.fall = fall * femto;
    return figures;
}

// points evenly from 0 to the swing, capacitance rising with the bias
std::vector<SweepPoint> even_sweep(std::size_t points) {
    std::vector<SweepPoint> sweep;
    for (std::size_t i = 0; i < points; ++i) {
        double bias = swing * static_cast<double>(i) / (points - 1);
        sweep.push_back({bias, (4 + 6 * bias) * femto});
    }
    return sweep;
}

std::vector<std::string> biases() {
    std::vector<std::string> texts;
    for (int i = 0; i <= 18; ++i)
        texts.push_back(spice::number(0.1 * i));
    return texts;
}

// a run's output with the transient line and one line a bias, in the deck's order
std::string output(const std::vector<std::string>& lines) {
    std::string text = "Circuit: * thread-pi capacitance of a disabled output\n\nNo. of Data Rows : 12507\n";
    for (const auto& line : lines)
        text += line + "\n";
    return text + "ngspice-45 done\n";
}

// PDK_ROOT set to a folder of the test's own, and put back after it
class PdkRootFor {
public:
    explicit PdkRootFor(const std::string& folder) {
        if (const char* saved = std::getenv("PDK_ROOT"))
            saved_ = saved;
        setenv("PDK_ROOT", folder.c_str(), 1);
    }
    ~PdkRootFor() {
        if (saved_)
            setenv("PDK_ROOT", saved_->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }
    PdkRootFor(const PdkRootFor&) = delete;
    PdkRootFor& operator=(const PdkRootFor&) = delete;

private:
    std::optional<std::string> saved_;
};

std::string stamp_line(const std::string& file) {
    return "* input " + spice::sha256_file(file) + " " + file + "\n";
}

// the deck of ebufn_4's Z with TE_B high and A at a_volts
std::string expected_deck(const std::string& models, const std::string& netlist, const std::string& state,
                          const std::string& a_volts) {
    return "* thread-pi capacitance of a disabled output: sky130_fd_sc_hd__ebufn_4 Z, " + state + "\n" +
           stamp_line(netlist) + stamp_line(models) + "* ngspice " + spice::ngspice_version() + "\n" +
           ".lib " + models + " tt\n"
           ".include " + netlist + "\n"
           ".temp 25\n"
           ".option method=gear reltol=1e-4\n"
           "\n"
           "vvgnd vgnd 0 0\n"
           "vvnb vnb 0 0\n"
           "vvpb vpb 0 1.8\n"
           "vvpwr vpwr 0 1.8\n"
           "\n"
           "vhold_a a 0 " + a_volts + "\n"
           "vhold_te_b te_b 0 1.8\n"
           "\n"
           "* one full cycle first, then the measured rising and falling edges\n"
           "vz z 0 dc 0 pwl(0 0 1e-10 1.8 3.1e-09 1.8 3.2e-09 0 6.2e-09 0 6.3e-09 1.8 9.3e-09 1.8 9.4e-09 0 "
           "1.24e-08 0) ac 1\n"
           "xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_4\n"
           "\n"
           ".control\n"
           "set num_threads=1\n"
           "tran 1e-12 1.24e-08 0 1e-12\n"
           "meas tran rise integ i(vz) from=6.2e-09 to=9.3e-09\n"
           "meas tran fall integ i(vz) from=9.3e-09 to=1.24e-08\n"
           "echo \"result tran rise=$&rise fall=$&fall\"\n"
           "destroy all\n"
           "\n"
           "* small-signal capacitance at each bias of the pin\n"
           "foreach bias 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 "
           "1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8\n"
           "  alter vz dc = $bias\n"
           "  ac lin 1 53051647.7 53051647.7\n"
           "  let capacitance = imag(-i(vz)) / (2 * pi * 53051647.7)\n"
           "  echo \"result ac $bias capacitance=$&capacitance\"\n"
           "  destroy all\n"
           "end\n"
           "quit\n"
           ".endc\n"
           ".end\n";
}

std::vector<std::string> good_lines() {
    std::vector<std::string> lines{"result tran rise=-1.62e-14 fall=1.638E-14"};
    int i = 0;
    for (const auto& bias : biases())
        lines.push_back("result ac " + bias + " capacitance=" + spice::number((5 + 0.25 * i++) * femto));
    return lines;
}

}

TEST(ZCapacitance, LargestOverLevels) {
    std::vector<LevelFigures> levels{level("A=0", 8.31, 8.28), level("A=1", 9.03, 9.09)};
    auto best = characterise::largest(levels);
    EXPECT_EQ(best.level, 1u);
    EXPECT_FALSE(best.rising);
    EXPECT_DOUBLE_EQ(best.capacitance, 9.09 * femto);

    std::reverse(levels.begin(), levels.end());
    best = characterise::largest(levels);
    EXPECT_EQ(best.level, 0u);
    EXPECT_FALSE(best.rising);
    EXPECT_DOUBLE_EQ(best.capacitance, 9.09 * femto);
}

TEST(ZCapacitance, LargestOverEdges) {
    std::vector<LevelFigures> levels{level("A=0", 8.31, 8.28), level("A=1", 9.09, 9.03)};
    auto best = characterise::largest(levels);
    EXPECT_EQ(best.level, 1u);
    EXPECT_TRUE(best.rising);
    EXPECT_DOUBLE_EQ(best.capacitance, 9.09 * femto);

    levels = {level("A=0", 8.28, 8.31), level("A=1", 7.5, 7.6)};
    best = characterise::largest(levels);
    EXPECT_EQ(best.level, 0u);
    EXPECT_FALSE(best.rising);
    EXPECT_DOUBLE_EQ(best.capacitance, 8.31 * femto);
}

TEST(ZCapacitance, LargestTakesTheFirstOfEquals) {
    auto best = characterise::largest({level("A=0", 8.3, 9.1), level("A=1", 9.1, 9.0)});
    EXPECT_EQ(best.level, 0u);
    EXPECT_FALSE(best.rising);
}

TEST(ZCapacitance, LargestRefusesANonPositiveCharge) {
    expect_error([] { characterise::largest({level("A=0", 8.31, 8.28), level("A=1", 9.03, 0)}); },
                 "A=1 fall: capacitance 0 F is not positive");
    expect_error([] { characterise::largest({}); }, "no level");
}

TEST(ZCapacitance, SweepOfNineteenPointsAndNoFewer) {
    // linear in the bias, so the trapezoids give the value at mid-swing exactly
    EXPECT_NEAR(characterise::integrated(even_sweep(19), swing), 9.4 * femto, 1e-27);
    expect_error([] { characterise::integrated(even_sweep(18), swing); },
                 "the sweep has 18 points, at least 19 are needed");
}

TEST(ZCapacitance, SweepMustSpanTheSwing) {
    auto late = even_sweep(19);
    late.front().bias = 0.05;
    expect_error([&] { characterise::integrated(late, swing); }, "runs from 0.05 to 1.8 V, not from 0 to 1.8 V");

    auto short_of = even_sweep(19);
    short_of.back().bias = 1.75;
    expect_error([&] { characterise::integrated(short_of, swing); }, "runs from 0 to 1.75 V, not from 0 to 1.8 V");
}

TEST(ZCapacitance, SweepBiasesMustRise) {
    auto repeated = even_sweep(19);
    repeated[5].bias = repeated[4].bias;
    expect_error([&] { characterise::integrated(repeated, swing); }, "bias 0.4 V does not rise above 0.4 V");

    auto backwards = even_sweep(19);
    std::swap(backwards[7].bias, backwards[8].bias);
    expect_error([&] { characterise::integrated(backwards, swing); }, "bias 0.7 V does not rise above 0.8 V");
}

TEST(ZCapacitance, SweepCapacitanceMustBePositive) {
    auto zero = even_sweep(19);
    zero[3].capacitance = 0;
    expect_error([&] { characterise::integrated(zero, swing); }, "capacitance 0 F at 0.3 V is not positive");

    auto negative = even_sweep(19);
    negative.back().capacitance = -1 * femto;
    expect_error([&] { characterise::integrated(negative, swing); }, "capacitance -1e-15 F at 1.8 V is not positive");
}

// uneven steps and no two capacitances alike; the trapezoids summed by hand
// come to 16.96 fF V over the 1.8 V swing
TEST(ZCapacitance, TrapezoidsAgainstAHandSum) {
    std::vector<double> bias{0, 0.1, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0,
                             1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.75, 1.8};
    std::vector<double> value{4.0, 4.2,  4.5,  4.9,  5.4,  6.0,  6.7,  7.5,  8.4, 9.4,
                              10.5, 11.7, 12.4, 13.0, 13.5, 13.9, 14.2, 14.4, 14.5};
    std::vector<SweepPoint> sweep;
    for (std::size_t i = 0; i < bias.size(); ++i)
        sweep.push_back({bias[i], value[i] * femto});
    EXPECT_NEAR(characterise::integrated(sweep, swing), 16.96 / 1.8 * femto, 1e-28);
}

TEST(ZCapacitance, TwoPercentBound) {
    double integrated = 9.24 * femto;
    auto inside_above = characterise::agreement(integrated * 1.0199, integrated);
    EXPECT_TRUE(inside_above.within);
    EXPECT_NEAR(inside_above.error_pct, 1.99, 1e-9);

    auto past_above = characterise::agreement(integrated * 1.0201, integrated);
    EXPECT_FALSE(past_above.within);
    EXPECT_NEAR(past_above.error_pct, 2.01, 1e-9);

    auto inside_below = characterise::agreement(integrated * 0.9801, integrated);
    EXPECT_TRUE(inside_below.within);
    EXPECT_NEAR(inside_below.error_pct, -1.99, 1e-9);

    auto past_below = characterise::agreement(integrated * 0.9799, integrated);
    EXPECT_FALSE(past_below.within);
    EXPECT_NEAR(past_below.error_pct, -2.01, 1e-9);

    EXPECT_EQ(characterise::z_capacitance_bound_pct, 2);
}

TEST(ZCapacitance, ReadsChargesAndSweep) {
    auto figures = characterise::read_run(output(good_lines()), biases(), swing, deck);
    EXPECT_EQ(figures.deck, deck);
    EXPECT_DOUBLE_EQ(figures.rise, 1.62e-14 / 1.8);
    EXPECT_DOUBLE_EQ(figures.fall, 1.638e-14 / 1.8);
    ASSERT_EQ(figures.sweep.size(), 19u);
    EXPECT_DOUBLE_EQ(figures.sweep.front().bias, 0);
    EXPECT_DOUBLE_EQ(figures.sweep.front().capacitance, 5 * femto);
    EXPECT_DOUBLE_EQ(figures.sweep[7].bias, 0.7);
    EXPECT_DOUBLE_EQ(figures.sweep[7].capacitance, 6.75 * femto);
    EXPECT_DOUBLE_EQ(figures.sweep.back().bias, 1.8);
    EXPECT_DOUBLE_EQ(figures.sweep.back().capacitance, 9.5 * femto);
}

TEST(ZCapacitance, MissingLineNamesTheDeck) {
    auto lines = good_lines();
    lines.erase(lines.begin() + 9);
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 13 (result ac 0.9 capacitance=7.25e-15): keys \"ac 0.9\" differ from "
                        "the expected \"ac 0.8\"");

    lines = good_lines();
    lines.erase(lines.begin());
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output holds 0 result lines, 1 expected");
}

TEST(ZCapacitance, GarbledLineNamesTheDeck) {
    auto lines = good_lines();
    lines[4] = "result ac 0.3 capacitance=nan";
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 8 (result ac 0.3 capacitance=nan): value of capacitance is not a finite number");

    lines = good_lines();
    lines[0] = "result tran rise=-1.62e-14 fall=";
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 4 (result tran rise=-1.62e-14 fall=): value of fall is not a finite number");
}

TEST(ZCapacitance, RepeatedLineNamesTheDeck) {
    auto lines = good_lines();
    lines.insert(lines.begin() + 6, lines[5]);
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 10 (result ac 0.4 capacitance=6e-15): keys \"ac 0.4\" differ from "
                        "the expected \"ac 0.5\"");

    lines = good_lines();
    lines.push_back(lines.back());
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 24 (result ac 1.8 capacitance=9.5e-15): more result lines than the 19 "
                        "expected");

    lines = good_lines();
    lines.insert(lines.begin() + 1, lines[0]);
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 5 (result tran rise=-1.62e-14 fall=1.638E-14): more result lines than "
                        "the 1 expected");
}

TEST(ZCapacitance, ChargeOfTheWrongSignNamesTheDeck) {
    auto lines = good_lines();
    lines[0] = "result tran rise=1.62e-14 fall=1.638E-14";
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": the rise edge gives -9e-15 F, not a positive capacitance");
}

TEST(ZCapacitance, StrayResultLineNamesTheDeck) {
    auto lines = good_lines();
    lines.insert(lines.begin() + 3, "result dc 0.2 capacitance=5e-15");
    expect_error([&] { characterise::read_run(output(lines), biases(), swing, deck); },
                 deck + ": ngspice output line 7 (result dc 0.2 capacitance=5e-15)");
}

// ebufn_4 from the kit's tt Liberty, with stand-in models under a PDK_ROOT of the
// test's own so that the stamp names two small files; no deck is run, so both wait
TEST(ZCapacitanceDeck, OneDeckForEachLevelOfA) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    TempFolder folder;
    characterise::ZCapacitanceInputs inputs;
    inputs.cell = "sky130_fd_sc_hd__ebufn_4";
    inputs.kit_liberty = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    inputs.netlist = folder.file("ebufn_4.sp", ".subckt sky130_fd_sc_hd__ebufn_4 A TE_B VGND VNB VPB VPWR Z\n"
                                               "C0 Z VGND 1e-15\n"
                                               ".ends\n");
    inputs.deck_template = std::string(THREADPI_SOURCE_DIR) + "/decks/z_capacitance.sp";
    inputs.cache = folder.path("cache");
    fs::create_directories(folder.path() / "sky130A/libs.tech/combined");
    auto models = folder.file("sky130A/libs.tech/combined/sky130.lib.spice", ".lib tt\n.endl tt\n");

    PdkRootFor pdk_root(folder.path().string());
    auto outcome = characterise::z_capacitance(inputs);
    EXPECT_FALSE(outcome.complete);
    ASSERT_EQ(outcome.pending.size(), 2u);
    EXPECT_EQ(spice::read_text(folder.path("cache/" + outcome.pending[0] + ".sp")),
              expected_deck(models, inputs.netlist, "A=0 TE_B=1", "0"));
    EXPECT_EQ(spice::read_text(folder.path("cache/" + outcome.pending[1] + ".sp")),
              expected_deck(models, inputs.netlist, "A=1 TE_B=1", "1.8"));
}
