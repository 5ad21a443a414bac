#include "expect_error.hpp"
#include "spice/cache.hpp"
#include "spice/results.hpp"
#include "spice/wrdata.hpp"
#include "temp_folder.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace threadpi::spice;

namespace {

void write(const fs::path& path, const std::string& text)
{
    std::ofstream stream(path, std::ios::binary);
    ASSERT_TRUE(stream) << path;
    stream << text;
}

std::string read(const fs::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    std::ostringstream buffer;
    buffer << stream.rdbuf();
    return buffer.str();
}

bool holds(const std::vector<std::string>& files, const fs::path& path)
{
    return std::find(files.begin(), files.end(), path.lexically_normal().string()) != files.end();
}

std::string message_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// deck -> .lib a.lib sec -> .include b.spice -> .include c.spice
struct NestedTree {
    TempFolder folder;
    std::string deck;

    NestedTree()
    {
        fs::create_directories(folder.path() / "models" / "deep");
        write(folder.path() / "models" / "a.lib",
              "* library\n"
              ".LIB other\n"
              ".include other.spice\n"
              ".endl other\n"
              ".lib sec\n"
              ".param corner=1\n"
              ".include \"b.spice\"\n"
              ".endl sec\n");
        write(folder.path() / "models" / "b.spice", "* b\n.inc deep/c.spice\n");
        write(folder.path() / "models" / "deep" / "c.spice", "* c\n.model n1 nmos level=1\n");
        write(folder.path() / "models" / "other.spice", "* other\n");
        write(folder.path() / "cell.spice", ".subckt cell a y\nr1 a y 1k\n.ends\n");
        deck = "* test deck\n"
               ".lib models/a.lib sec\n"
               ".include cell.spice\n"
               ".control\n"
               "echo done\n"
               ".endc\n"
               ".end\n";
    }

    std::string key() const
    {
        const auto files = resolved_inputs(deck, folder.path().string());
        return cache_key(input_stamp(files, "ngspice-45") + deck);
    }
};

std::string run_ngspice(const fs::path& deck, const fs::path& output)
{
    const std::string command = "ngspice -b '" + deck.string() + "' > '" + output.string() + "' 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0)
        throw std::runtime_error("ngspice failed on " + deck.string());
    return read(output);
}

const std::vector<std::string> delay_only = {"delay"};

}

TEST(SpiceCache, Sha256OfKnownText)
{
    EXPECT_EQ(sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(cache_key("abc"), sha256_hex("abc"));
}

TEST(SpiceCache, Sha256FileNamesUnreadableFile)
{
    TempFolder folder;
    write(folder.path() / "x.txt", "abc");
    EXPECT_EQ(sha256_file((folder.path() / "x.txt").string()), sha256_hex("abc"));

    const auto missing = (folder.path() / "absent.txt").string();
    EXPECT_NE(message_of([&] { sha256_file(missing); }).find(missing), std::string::npos);
}

TEST(SpiceCache, ResolvesNestedLibSectionAndIncludes)
{
    NestedTree tree;
    const auto files = resolved_inputs(tree.deck, tree.folder.path().string());
    const auto& root = tree.folder.path();

    ASSERT_EQ(files.size(), 4u);
    EXPECT_TRUE(holds(files, root / "models" / "a.lib"));
    EXPECT_TRUE(holds(files, root / "models" / "b.spice"));
    EXPECT_TRUE(holds(files, root / "models" / "deep" / "c.spice"));
    EXPECT_TRUE(holds(files, root / "cell.spice"));
    EXPECT_FALSE(holds(files, root / "models" / "other.spice"));
    EXPECT_TRUE(std::is_sorted(files.begin(), files.end()));

    const auto stamp = input_stamp(files, "ngspice-45");
    EXPECT_NE(stamp.find("* input " + sha256_file((root / "cell.spice").string()) + " "), std::string::npos);
    EXPECT_NE(stamp.find("* ngspice ngspice-45\n"), std::string::npos);
}

TEST(SpiceCache, KeyChangesWhenNestedIncludeChanges)
{
    NestedTree tree;
    const auto before = tree.key();
    EXPECT_EQ(tree.key(), before);

    write(tree.folder.path() / "models" / "deep" / "c.spice", "* c\n.model n1 nmos level=1 vto=0.5\n");
    EXPECT_NE(tree.key(), before);
}

TEST(SpiceCache, UnselectedSectionAddsNoFiles)
{
    NestedTree tree;
    const auto before = resolved_inputs(tree.deck, tree.folder.path().string());

    write(tree.folder.path() / "models" / "extra.spice", "* extra\n");
    write(tree.folder.path() / "models" / "a.lib",
          "* library\n"
          ".lib other\n"
          ".include other.spice\n"
          ".include extra.spice\n"
          ".endl other\n"
          ".lib sec\n"
          ".param corner=1\n"
          ".include \"b.spice\"\n"
          ".endl sec\n");
    EXPECT_EQ(resolved_inputs(tree.deck, tree.folder.path().string()), before);
}

TEST(SpiceCache, MissingIncludeThrows)
{
    NestedTree tree;
    write(tree.folder.path() / "models" / "b.spice", "* b\n.include deep/absent.spice\n");
    const auto message = message_of([&] { resolved_inputs(tree.deck, tree.folder.path().string()); });
    EXPECT_NE(message.find("absent.spice"), std::string::npos) << message;
}

TEST(SpiceCache, MissingSectionThrows)
{
    NestedTree tree;
    tree.deck = ".lib models/a.lib nosection\n";
    const auto message = message_of([&] { resolved_inputs(tree.deck, tree.folder.path().string()); });
    EXPECT_NE(message.find("nosection"), std::string::npos) << message;
    EXPECT_NE(message.find("a.lib"), std::string::npos) << message;
}

TEST(SpiceCache, SectionWithoutEndlThrows)
{
    NestedTree tree;
    write(tree.folder.path() / "models" / "a.lib", ".lib sec\n.include b.spice\n");
    EXPECT_THROW(resolved_inputs(tree.deck, tree.folder.path().string()), std::runtime_error);

    write(tree.folder.path() / "models" / "a.lib", ".lib sec\n.endl\n.lib other\n.include b.spice\n");
    write(tree.folder.path() / "models" / "b.spice", ".include a.lib\n");
    tree.deck = ".include models/b.spice\n";
    const auto message = message_of([&] { resolved_inputs(tree.deck, tree.folder.path().string()); });
    EXPECT_NE(message.find("other"), std::string::npos) << message;
}

TEST(SpiceCache, IncludeCycleThrows)
{
    TempFolder folder;
    write(folder.path() / "one.spice", ".include two.spice\n");
    write(folder.path() / "two.spice", ".include one.spice\n");
    const auto message = message_of([&] { resolved_inputs(".include one.spice\n", folder.path().string()); });
    EXPECT_NE(message.find("cycle"), std::string::npos) << message;
}

TEST(SpiceCache, ExpandsPdkRootFromEnvironment)
{
    TempFolder folder;
    write(folder.path() / "m.spice", "* m\n");
    const char* saved = std::getenv("PDK_ROOT");
    const std::string saved_value = saved ? saved : "";
    setenv("PDK_ROOT", folder.path().c_str(), 1);

    const auto plain = resolved_inputs(".include $PDK_ROOT/m.spice\n", "/");
    const auto braced = resolved_inputs(".include ${PDK_ROOT}/m.spice\n", "/");

    if (saved)
        setenv("PDK_ROOT", saved_value.c_str(), 1);
    else
        unsetenv("PDK_ROOT");
    ASSERT_EQ(plain.size(), 1u);
    EXPECT_TRUE(holds(plain, folder.path() / "m.spice"));
    EXPECT_EQ(braced, plain);
}

TEST(SpiceCache, ResolvesKitTypicalCorner)
{
    const char* pdk = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk, nullptr) << "PDK_ROOT is not set";
    const fs::path combined = fs::path(pdk) / "sky130A" / "libs.tech" / "combined";
    const std::string deck = ".lib " + (combined / "sky130.lib.spice").string() + " tt\n";

    const auto start = std::chrono::steady_clock::now();
    const auto files = resolved_inputs(deck, "/");
    const std::chrono::duration<double> spent = std::chrono::steady_clock::now() - start;

    EXPECT_LT(spent.count(), 1.0);
    EXPECT_TRUE(holds(files, combined / "sky130.lib.spice"));
    EXPECT_TRUE(holds(files, combined / "continuous" / "models_fet.spice"));
    EXPECT_TRUE(holds(files, combined / "continuous" / "parameters_fet_tt.spice"));
    EXPECT_TRUE(holds(files, combined / "corners" / "tt.spice"));
    EXPECT_TRUE(holds(files, combined / "rescap" / "res_typical__cap_typical.spice"));
    EXPECT_FALSE(holds(files, combined / "corners" / "ss.spice"));
    EXPECT_FALSE(holds(files, combined / "continuous" / "parameters_fet_ss.spice"));
}

TEST(SpiceCache, NgspiceVersionLine)
{
    const auto version = ngspice_version();
    EXPECT_NE(version.find("ngspice-"), std::string::npos) << version;
    EXPECT_EQ(version.find('\n'), std::string::npos);
    EXPECT_EQ(ngspice_version(), version);
}

TEST(SpiceLoopRules, ResetInsideForeachRejected)
{
    const std::string deck = ".control\n"
                             "foreach load 1e-15 2e-15\n"
                             "  alter c1 $load\n"
                             "  reset\n"
                             "  tran 1p 1n\n"
                             "end\n"
                             ".endc\n";
    const auto message = message_of([&] { check_loop_rules(deck); });
    EXPECT_NE(message.find("line 4"), std::string::npos) << message;
}

TEST(SpiceLoopRules, ResetInNestedIfWithinForeachRejected)
{
    const std::string deck = ".control\n"
                             "foreach load 1e-15 2e-15\n"
                             "  if $load > 1e-15\n"
                             "    echo big\n"
                             "  else\n"
                             "    RESET\n"
                             "  end\n"
                             "end\n"
                             ".endc\n";
    const auto message = message_of([&] { check_loop_rules(deck); });
    EXPECT_NE(message.find("line 6"), std::string::npos) << message;
}

TEST(SpiceLoopRules, AlterparamInsideWhileRejected)
{
    const std::string deck = ".control\n"
                             "let k = 0\n"
                             "while k < 3\n"
                             "  alterparam width = 1\n"
                             "  let k = k + 1\n"
                             "end\n"
                             ".endc\n";
    EXPECT_THROW(check_loop_rules(deck), std::runtime_error);
}

TEST(SpiceLoopRules, ResetInInnerLoopRejected)
{
    const std::string deck = ".control\n"
                             "repeat 2\n"
                             "  foreach load 1 2\n"
                             "    echo $load\n"
                             "  end\n"
                             "  dowhile 0\n"
                             "    reset\n"
                             "  end\n"
                             "end\n"
                             ".endc\n";
    EXPECT_THROW(check_loop_rules(deck), std::runtime_error);
}

TEST(SpiceLoopRules, ResetAfterLoopEndAccepted)
{
    const std::string deck = "* reset in a comment line stays outside the control block\n"
                             "reset 0 1 1k\n"
                             ".control\n"
                             "reset\n"
                             "foreach load 1e-15 2e-15\n"
                             "  if $load > 1e-15\n"
                             "    echo big\n"
                             "  end\n"
                             "  alter c1 $load\n"
                             "end\n"
                             "reset\n"
                             "if 1\n"
                             "  alterparam width = 2\n"
                             "end\n"
                             ".endc\n";
    EXPECT_NO_THROW(check_loop_rules(deck));
}

TEST(SpiceLoopRules, UnbalancedLoopThrows)
{
    EXPECT_THROW(check_loop_rules(".control\nforeach x 1 2\necho $x\n.endc\n"), std::runtime_error);
    EXPECT_THROW(check_loop_rules(".control\nforeach x 1 2\necho $x\n"), std::runtime_error);
    EXPECT_THROW(check_loop_rules(".control\necho one\nend\n.endc\n"), std::runtime_error);
    EXPECT_THROW(check_loop_rules(".control\necho one\n"), std::runtime_error);
}

TEST(SpiceResults, GoodOutputParses)
{
    const std::string output = "\nNote: No compatibility mode selected!\n\n"
                               "Circuit: inverter\n"
                               "No. of Data Rows : 1014\n"
                               "delay               =  8.850710e-11 targ=  1.885071e-10 trig=  1.000000e-10\n"
                               "result 3 5e-16 delay=8.85071E-11 transition=2.65459E-11 charge=-7.70253E-15\n"
                               "result 3 1e-15 delay=9.1E-11 transition=3.0E-11 charge=-8E-15\n"
                               "Note: Simulation executed from .control section \n";
    const auto rows = parse_results(output, {{"3", "5e-16"}, {"3", "1e-15"}},
                                    {"delay", "transition", "charge"});
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].keys, (std::vector<std::string>{"3", "5e-16"}));
    EXPECT_DOUBLE_EQ(rows[0].values.at("delay"), 8.85071e-11);
    EXPECT_DOUBLE_EQ(rows[0].values.at("transition"), 2.65459e-11);
    EXPECT_DOUBLE_EQ(rows[0].values.at("charge"), -7.70253e-15);
    EXPECT_DOUBLE_EQ(rows[1].values.at("delay"), 9.1e-11);
}

TEST(SpiceResults, GarbledValueThrows)
{
    const std::vector<std::vector<std::string>> keys = {{"1"}};
    for (const std::string value : {"", "1.2.3", "nan", "inf", "-nan", "0x1p3", "1e", "1e999", "abc", "1.0V"}) {
        const std::string output = "result 1 delay=" + value + "\n";
        const auto message = message_of([&] { parse_results(output, keys, delay_only); });
        EXPECT_NE(message.find("line 1"), std::string::npos) << value << ": " << message;
    }
}

TEST(SpiceResults, MissingOrExtraNameThrows)
{
    const std::vector<std::vector<std::string>> keys = {{"1"}};
    const std::vector<std::string> names = {"delay", "charge"};
    EXPECT_NO_THROW(parse_results("result 1 delay=1e-11 charge=2e-15\n", keys, names));
    EXPECT_THROW(parse_results("result 1 delay=1e-11\n", keys, names), std::runtime_error);
    EXPECT_THROW(parse_results("result 1 delay=1e-11 charge=2e-15 power=1\n", keys, names), std::runtime_error);
    EXPECT_THROW(parse_results("result 1 delay=1e-11 delay=1e-11 charge=2e-15\n", keys, names),
                 std::runtime_error);
    EXPECT_THROW(parse_results("result 1 delay=1e-11 stray charge=2e-15\n", keys, names), std::runtime_error);
}

TEST(SpiceResults, FailedMeasureTextThrows)
{
    // ngspice 45 batch output for a meas whose target is never crossed
    const std::string output = "No. of Data Rows : 6014\n"
                               "\n"
                               "Error: measure  delay  trig(TARG) : out of interval\n"
                               "Error: &delay: no such variable.\n"
                               " meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1 failed!\n"
                               "\n"
                               "result 3 1e-12 delay=\n";
    const auto message = message_of([&] { parse_results(output, {{"3", "1e-12"}}, delay_only); });
    EXPECT_NE(message.find("line 3"), std::string::npos) << message;

    EXPECT_THROW(parse_results(" meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1 failed!\n"
                               "result 3 1e-12 delay=1e-10\n",
                               {{"3", "1e-12"}}, delay_only),
                 std::runtime_error);
    EXPECT_THROW(parse_results("Error: &nothere: no such variable.\nresult 3 1e-12 delay=1e-10\n",
                               {{"3", "1e-12"}}, delay_only),
                 std::runtime_error);
}

TEST(SpiceResults, FailureLinesThrow)
{
    const std::string good = "result 1 delay=1e-10\n";
    for (const std::string line : {"Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                   "tran simulation(s) aborted", "Warning: singular matrix:  check node x",
                                   "run simulation(s) aborted", "ERROR: bad option", "stopped: error: code 3"}) {
        const auto message = message_of([&] { parse_results(line + "\n" + good, {{"1"}}, delay_only); });
        EXPECT_NE(message.find("line 1"), std::string::npos) << line << ": " << message;
    }
    EXPECT_NO_THROW(parse_results("Note: No compatibility mode selected!\n" + good, {{"1"}}, delay_only));
}

TEST(SpiceResults, EmptyOutputThrows)
{
    EXPECT_THROW(parse_results("", {{"1"}}, delay_only), std::runtime_error);
    EXPECT_THROW(parse_results(" \n\n", {{"1"}}, delay_only), std::runtime_error);
}

TEST(SpiceResults, CountDiffersThrows)
{
    const std::string one = "result 1 delay=1e-10\n";
    const std::string two = one + "result 2 delay=2e-10\n";
    EXPECT_NO_THROW(parse_results(two, {{"1"}, {"2"}}, delay_only));
    EXPECT_THROW(parse_results(one, {{"1"}, {"2"}}, delay_only), std::runtime_error);
    EXPECT_THROW(parse_results(two, {{"1"}}, delay_only), std::runtime_error);
    EXPECT_THROW(parse_results("Note: Simulation executed from .control section\n", {{"1"}}, delay_only),
                 std::runtime_error);
}

TEST(SpiceResults, KeyMismatchThrows)
{
    const std::string output = "result 1 5e-16 delay=1e-10\n";
    EXPECT_NO_THROW(parse_results(output, {{"1", "5e-16"}}, delay_only));
    EXPECT_THROW(parse_results(output, {{"1", "5.0e-16"}}, delay_only), std::runtime_error);
    EXPECT_THROW(parse_results(output, {{"1"}}, delay_only), std::runtime_error);
    EXPECT_THROW(parse_results(output, {{"1", "5e-16", "x"}}, delay_only), std::runtime_error);
    EXPECT_THROW(parse_results(output, {{"5e-16", "1"}}, delay_only), std::runtime_error);
}

TEST(SpiceResults, RealRunParsesAndRejectsFailedMeasure)
{
    const fs::path cases = fs::path(THREADPI_SOURCE_DIR) / "tests" / "cases" / "spice";
    TempFolder folder;

    const auto good = run_ngspice(cases / "rc_good.sp", folder.path() / "good.out");
    const auto rows = parse_results(good, {{"3", "1e-12"}, {"3", "2e-12"}}, delay_only);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_NEAR(rows[0].values.at("delay"), 0.6936e-9, 0.001e-9);
    EXPECT_GT(rows[1].values.at("delay"), rows[0].values.at("delay"));

    const auto failed = run_ngspice(cases / "rc_failed_measure.sp", folder.path() / "failed.out");
    EXPECT_THROW(parse_results(failed, {{"3", "1e-12"}, {"3", "2e-12"}}, delay_only), std::runtime_error);
}

// ngspice can write a transient's stop time twice, the second value differing
// in the last printed digit
TEST(SpiceWrdata, RepeatedStopTimeKeepsTheLaterSample)
{
    const auto cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/spice/";
    auto columns = read_wrdata_columns(cases + "repeated_stop.wrdata", {"time", "v(near_pi)"});
    ASSERT_EQ(columns[0].size(), 3u);
    EXPECT_DOUBLE_EQ(columns[0].back(), 6.06266667e-09);
    EXPECT_DOUBLE_EQ(columns[1].back(), 2.11178688e-07);
    EXPECT_DOUBLE_EQ(columns[1][1], 1.79);
}

TEST(SpiceWrdata, TimeThatRepeatsOrGoesBackFails)
{
    const auto cases = std::string(THREADPI_SOURCE_DIR) + "/tests/cases/spice/";
    const std::vector<std::string> names{"time", "v(near_pi)"};
    expect_error([&] { read_wrdata_columns(cases + "repeated_inside.wrdata", names); },
                 "repeated_inside.wrdata:4: time 1e-12 repeats before the last row");
    expect_error([&] { read_wrdata_columns(cases + "time_goes_back.wrdata", names); },
                 "time_goes_back.wrdata:4: time 1e-12 goes back from 2e-12");
    expect_error([&] { read_wrdata_columns(cases + "stop_three_times.wrdata", names); },
                 "stop_three_times.wrdata:4: time 6.06266667e-09 repeats before the last row");
    expect_error([&] { read_wrdata_columns(cases + "back_after_repeat.wrdata", names); },
                 "back_after_repeat.wrdata:4: time 6.06266667e-09 repeats before the last row");
    expect_error([&] { read_wrdata_columns(cases + "no_such.wrdata", names); }, "no_such.wrdata");
    expect_error([&] { read_wrdata_columns(cases + "repeated_stop.wrdata", {"time", "v(near_full)"}); },
                 "header is not time v(near_full)");
}
