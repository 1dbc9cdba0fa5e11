#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>

#include <unistd.h>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "cell/arc_deck.hpp"
#include "cell/config.hpp"
#include "cell/logic.hpp"
#include "cell/netlist.hpp"
#include "cell/prepare.hpp"
#include "cell/transient.hpp"
#include "char/characterise.hpp"
#include "char/default_group.hpp"
#include "char/lef.hpp"
#include "char/probe.hpp"
#include "char/refinement.hpp"
#include "error.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::cell;
using namespace workingload::characterise;

namespace {

const std::string aoi22 = "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)";

liberty::Table table(double value_a, double value_b)
{
    liberty::Table result;
    result.index_1 = {5, 10};
    result.index_2 = {1};
    result.values = {value_a, value_b};
    return result;
}

liberty::TimingModel state(double delay_a, double slew_a, double delay_b, double slew_b)
{
    liberty::TimingModel model;
    model.related_pin = "A";
    model.cell_rise = table(delay_a, delay_b);
    model.rise_transition = table(slew_a, slew_b);
    model.cell_fall = table(delay_a, delay_b);
    model.fall_transition = table(slew_a, slew_b);
    return model;
}

std::string read_text(const fs::path& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

// a build folder of the test's own, removed afterwards
class CharacteriseRun : public ::testing::Test {
protected:
    void SetUp() override
    {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        root = fs::temp_directory_path() /
               ("workingload_char_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::remove_all(root);
        options.workers = 2;
        options.build_root = root;
        options.out_dir = root / "lib";
        options.command = "workingload char under test";
    }
    void TearDown() override { fs::remove_all(root); }

    fs::path root;
    Options options;
};

liberty::Header header()
{
    liberty::Header result;
    result.time_unit = "1ps";
    result.capacitive_load_unit = "ff";
    result.capacitive_load_scale = 1;
    result.input_threshold_pct_rise = result.input_threshold_pct_fall = 50;
    result.output_threshold_pct_rise = result.output_threshold_pct_fall = 50;
    result.slew_lower_threshold_pct_rise = result.slew_lower_threshold_pct_fall = 10;
    result.slew_upper_threshold_pct_rise = result.slew_upper_threshold_pct_fall = 90;
    result.slew_derate_from_library = 1;
    return result;
}

CellSetup test_setup(const std::string& cell, const OperatingPoint& operating_point = {})
{
    CellSetup setup;
    setup.cell = cell;
    setup.corner.name = "tt";
    setup.corner.temperature = 25;
    setup.corner.vdd = 0.7;
    setup.corner.models = "tests/cases/netlist/models.pm";
    setup.operating_point = operating_point;
    return setup;
}

}

TEST(Function, EvaluatesLibertyOperators)
{
    Function function(aoi22);
    EXPECT_TRUE(function.evaluate({{"A1", false}, {"A2", true}, {"B1", false}, {"B2", true}}));
    EXPECT_FALSE(function.evaluate({{"A1", true}, {"A2", true}, {"B1", false}, {"B2", false}}));
    Function juxtaposed("(A B) + (!A !B)");
    EXPECT_TRUE(juxtaposed.evaluate({{"A", false}, {"B", false}}));
    EXPECT_FALSE(juxtaposed.evaluate({{"A", true}, {"B", false}}));
    Function primed("(A ^ B)' | 0");
    EXPECT_TRUE(primed.evaluate({{"A", true}, {"B", true}}));
}

TEST(Function, GarbledStringFails)
{
    EXPECT_THROW(Function("A1 * (B1"), Error);
    EXPECT_THROW(Function("A1 * * B1"), Error);
    EXPECT_THROW(Function(""), Error);
}

TEST(SideStates, Aoi22HasThreeStatesAPin)
{
    Function function(aoi22);
    const std::vector<std::string> inputs = {"A1", "A2", "B1", "B2"};
    for (const auto& pin : inputs) {
        auto states = side_states(function, inputs, pin);
        ASSERT_EQ(states.size(), 3u) << pin;
        for (const auto& state : states)
            EXPECT_FALSE(state.positive);
        EXPECT_EQ(timing_sense(states), "negative_unate");
    }
    auto states = side_states(function, inputs, "A1");
    EXPECT_EQ(states[0].when(), "(A2 * !B1 * !B2)");
    EXPECT_EQ(states[0].sdf_cond(), "(A2 & ~B1 & ~B2)");
    EXPECT_EQ(states[2].when(), "(A2 * B1 * !B2)");
}

TEST(SideStates, XnorHasTwoStatesOfOppositeSense)
{
    Function function("(A * B) + (!A * !B)");
    auto states = side_states(function, {"A", "B"}, "A");
    ASSERT_EQ(states.size(), 2u);
    EXPECT_EQ(states[0].when(), "(!B)");
    EXPECT_FALSE(states[0].positive);
    EXPECT_EQ(states[1].when(), "(B)");
    EXPECT_TRUE(states[1].positive);
    EXPECT_EQ(timing_sense(states), "non_unate");
}

TEST(SideStates, InverterHasOneStateWithNoCondition)
{
    auto states = side_states(Function("!A"), {"A"}, "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].when(), "");
    EXPECT_THROW(side_states(Function("!A"), {"A"}, "B"), Error);
    EXPECT_THROW(side_states(Function("!C"), {"A"}, "A"), Error);
}

// the slower state by delay gives both delay and slew, whichever order the states come in
TEST(SlowestState, DelayAndSlewComeFromOneState)
{
    // entry 0: state x slower (20 ps) with the smaller slew (8 ps); entry 1: state y slower
    auto x = state(20, 8, 30, 40);
    auto y = state(15, 12, 35, 25);
    x.when = "(B)";
    y.when = "(!B)";
    for (const auto& order : {std::vector<liberty::TimingModel>{x, y}, std::vector<liberty::TimingModel>{y, x}}) {
        auto result = slowest_state(order);
        EXPECT_EQ(result.when, "");
        EXPECT_DOUBLE_EQ(result.cell_rise.at(0, 0), 20);
        EXPECT_DOUBLE_EQ(result.rise_transition.at(0, 0), 8);
        EXPECT_DOUBLE_EQ(result.cell_rise.at(1, 0), 35);
        EXPECT_DOUBLE_EQ(result.rise_transition.at(1, 0), 25);
        EXPECT_DOUBLE_EQ(result.cell_fall.at(0, 0), 20);
        EXPECT_DOUBLE_EQ(result.fall_transition.at(1, 0), 25);
    }
    EXPECT_THROW(slowest_state({}), Error);
}

TEST(Netlist, PreparesDevicesForTheOsdiModel)
{
    auto netlist = extract_netlist("tests/cases/netlist/two_cells.sp", "TESTINV");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
    EXPECT_NE(netlist.text.find("NM0 Y N_A VSS VSS nmos_rvt L=2e-08 nfin=3\n"), std::string::npos);
    EXPECT_NE(netlist.text.find("NM1 Y N_A VDD VDD pmos_rvt L=2e-08 nfin=3\n"), std::string::npos);
    EXPECT_NE(netlist.text.find(".subckt PM_TESTINV%A"), std::string::npos);
    EXPECT_EQ(netlist.text.find("PM_OTHER"), std::string::npos);
    EXPECT_EQ(netlist.text.find("W="), std::string::npos);
    EXPECT_EQ(netlist.text.find("$X"), std::string::npos);
    EXPECT_EQ(netlist.text.find("\nM"), std::string::npos);
}

TEST(Netlist, MissingOrBrokenInputFails)
{
    EXPECT_THROW(extract_netlist("tests/cases/netlist/two_cells.sp", "NOCELL"), Error);
    EXPECT_THROW(extract_netlist("tests/cases/netlist/absent.sp", "TESTINV"), Error);
    EXPECT_THROW(extract_netlist("tests/cases/netlist/unclosed.sp", "TESTINV"), Error);
}

TEST(Lef, AreaFromSize)
{
    EXPECT_NEAR(lef_area("tests/cases/netlist/cell.lef", "TESTINV"), 0.162 * 0.27, 1e-12);
    EXPECT_THROW(lef_area("tests/cases/netlist/cell.lef", "BROKEN"), Error);
    EXPECT_THROW(lef_area("tests/cases/netlist/cell.lef", "NOCELL"), Error);
    EXPECT_THROW(lef_area("tests/cases/netlist/absent.lef", "TESTINV"), Error);
}

TEST(PointTiming, RampSpansTheSlewThresholds)
{
    auto timing = point_timing(header(), 20, 200e-12);
    EXPECT_NEAR(timing.ramp_rise, 25e-12, 1e-18);
    EXPECT_NEAR(timing.ramp_fall, 25e-12, 1e-18);
    EXPECT_NEAR(timing.second_edge - timing.first_edge, 200e-12, 1e-18);

    // the stop lies half a step off the grid of maximum steps
    EXPECT_NEAR(timing.stop, timing.second_edge + 200e-12 + 0.5e-12, 1e-18);
    EXPECT_NEAR(std::fmod(timing.stop / timing.maximum_step, 1.0), 0.5, 1e-6);

    EXPECT_THROW(point_timing(header(), 0, 200e-12), Error);
    EXPECT_THROW(point_timing(header(), 20, 24.9e-12), Error);   // shorter than the ramp
    EXPECT_NO_THROW(point_timing(header(), 20, 25.1e-12));
}

TEST(PointTiming, ProbeIsLongAndStretches)
{
    auto probe = probe_timing(header(), 20, 23.04e-15, 23.04e-15, 1.0);
    const double half = probe.second_edge - probe.first_edge;
    EXPECT_NEAR(half, 4 * (25e-12 + 60e-12 + 1000e-12), 1e-15);
    auto stretched = probe_timing(header(), 20, 23.04e-15, 23.04e-15, 2.0);
    EXPECT_NEAR(stretched.second_edge - stretched.first_edge, 2 * half, 1e-15);
    EXPECT_THROW(probe_timing(header(), 20, 0, 23.04e-15, 1.0), Error);
}

TEST(SettleModel, LinearBetweenTheProbesWithItsMargin)
{
    SettleModel model;
    model.smallest_ramp = 10e-12;
    model.largest_ramp = 410e-12;
    model.smallest_load = 1e-15;
    model.largest_load = 65e-15;
    model.at_smallest = 100e-12;
    model.at_largest_ramp = 300e-12;
    model.at_largest_load = 900e-12;

    EXPECT_NEAR(model.at(10e-12, 1e-15), 100e-12, 1e-18);
    EXPECT_NEAR(model.at(410e-12, 1e-15), 300e-12, 1e-18);
    EXPECT_NEAR(model.at(10e-12, 65e-15), 900e-12, 1e-18);
    EXPECT_NEAR(model.at(210e-12, 33e-15), 100e-12 + 100e-12 + 400e-12, 1e-18);
    EXPECT_NEAR(model.at(410e-12, 65e-15), 100e-12 + 200e-12 + 800e-12, 1e-18);
    EXPECT_NEAR(model.half_period(210e-12, 33e-15), 1.25 * 600e-12, 1e-18);

    // a probe that settles sooner at the larger ramp gives no negative slope
    model.at_largest_ramp = 50e-12;
    EXPECT_NEAR(model.at(410e-12, 1e-15), 100e-12, 1e-18);

    // the half period is never shorter than the ramp and 10 ps
    model.at_largest_load = 100e-12;
    EXPECT_NEAR(model.half_period(410e-12, 1e-15), 420e-12, 1e-18);
}

namespace {

// a probe point of a cell with outputs CON and SN, where CON falls on the first edge
// and SN stays high
struct TwoOutputProbe {
    ArcJob job{"A", "CON", {}, {{"CON", true}, {"SN", true}}, {{"CON", false}, {"SN", true}}};
    std::vector<std::string> outputs{"CON", "SN"};
    PointTiming timing = point_timing(header(), 20, 500e-12);
    spice::PointResult point;

    TwoOutputProbe()
    {
        point.label = "probe_smallest";
        point.values = {{"end1_con", 0.001}, {"end1_sn", 0.699}, {"end2_con", 0.699}, {"end2_sn", 0.699}};
    }
};

}

TEST(ProbeSettle, TakesTheLatestEntryOfAnyOutputAndEdge)
{
    for (bool con_later : {true, false}) {
        TwoOutputProbe probe;
        const double first = probe.timing.first_edge;
        const double second = probe.timing.second_edge;
        probe.point.values["settle1_con"] = first + (con_later ? 300e-12 : 100e-12);
        probe.point.values["settle2_sn"] = second + (con_later ? 100e-12 : 300e-12);
        std::string unsettled;
        auto settle = probe_settle_time(probe.point, probe.job, probe.outputs, probe.timing, 0.7, "deck", unsettled);
        ASSERT_TRUE(settle.has_value()) << unsettled;
        EXPECT_NEAR(*settle, 300e-12, 1e-18) << con_later;
    }
}

TEST(ProbeSettle, OutputThatNeverLeftItsBandCountsAsSettled)
{
    TwoOutputProbe probe;
    probe.point.failed = {"settle1_sn", "settle2_sn", "settle2_con"};
    probe.point.values["settle1_con"] = probe.timing.first_edge + 80e-12;
    std::string unsettled;
    auto settle = probe_settle_time(probe.point, probe.job, probe.outputs, probe.timing, 0.7, "deck", unsettled);
    ASSERT_TRUE(settle.has_value());
    EXPECT_NEAR(*settle, 80e-12, 1e-18);
}

TEST(ProbeSettle, OutputOutsideItsBandAtTheEndIsUnsettled)
{
    // the band is 0.5 % of 0.7 V, 3.5 mV
    for (double level : {0.0034, 0.0036}) {
        TwoOutputProbe probe;
        probe.point.values["end1_con"] = level;
        std::string unsettled;
        auto settle = probe_settle_time(probe.point, probe.job, probe.outputs, probe.timing, 0.7, "deck", unsettled);
        EXPECT_EQ(settle.has_value(), level < 0.0035) << level;
        if (!settle) {
            EXPECT_NE(unsettled.find("output CON ends half 1"), std::string::npos) << unsettled;
        }
    }
}

TEST(ProbeSettle, MissingOrFailedMeasureFails)
{
    TwoOutputProbe missing;
    missing.point.values.erase("end2_sn");
    std::string unsettled;
    EXPECT_THROW(probe_settle_time(missing.point, missing.job, missing.outputs, missing.timing, 0.7, "deck",
                                   unsettled),
                 Error);

    TwoOutputProbe failed;
    failed.point.failed = {"simulation"};
    EXPECT_THROW(probe_settle_time(failed.point, failed.job, failed.outputs, failed.timing, 0.7, "deck", unsettled),
                 Error);
}

TEST(ArcSettle, LevelAtTheSecondEdgeMustLieInItsBand)
{
    spice::PointResult point;
    point.label = "s0l0";
    const std::map<std::string, bool> levels = {{"CON", false}, {"SN", true}};
    point.values = {{"level_con", 0.0034}, {"level_sn", 0.6966}};
    EXPECT_FALSE(unsettled_output(point, {"CON", "SN"}, levels, 0.7, "deck"));

    point.values["level_sn"] = 0.6964;
    auto problem = unsettled_output(point, {"CON", "SN"}, levels, 0.7, "deck");
    ASSERT_TRUE(problem);
    EXPECT_NE(problem->find("output SN"), std::string::npos) << *problem;

    point.values.erase("level_con");
    EXPECT_THROW(unsettled_output(point, {"CON", "SN"}, levels, 0.7, "deck"), Error);
}

TEST(ArcDeck, SetsTemperatureLimitsAndOneModelInclude)
{
    auto setup = test_setup("TESTINV");
    liberty::KitCell cell;
    cell.name = "TESTINV";
    cell.pins = {{"A", "input", ""}, {"Y", "output", "!A"}};
    auto common = common_values(setup, "tests/cases/netlist/two_cells.sp", {"VSS", "VDD", "A", "Y"}, cell);

    std::vector<PointPlan> plans;
    for (int k = 0; k < 3; ++k) {
        PointPlan plan;
        plan.label = "s" + std::to_string(k) + "l0";
        plan.load = 1e-15;
        plan.timing = point_timing(header(), 10.0 * (k + 1), 100e-12);
        plans.push_back(plan);
    }
    auto state = side_states(Function("!A"), {"A"}, "A").front();
    ArcJob job{"A", "Y", state, initial_outputs({"Y"}, {Function("!A")}, "A", state), {{"Y", false}}};
    auto deck = arc_deck(setup, job, plans, common, {"Y"}, header(), "tests/cases/netlist/two_cells.sp");
    const std::string& text = deck.text;

    EXPECT_NE(text.find("\n.temp 25\n"), std::string::npos);
    for (const char* limit : {"itl1=", "itl2=", "itl4="})
        EXPECT_NE(text.find(limit), std::string::npos) << limit;

    // noopiter, gminsteps, srcsteps, step, simulated time bound, supply ramp
    std::smatch optran;
    const std::regex optran_line(R"(\noptran (\d+) (\d+) (\d+) (\S+) (\S+) 0\n)");
    ASSERT_TRUE(std::regex_search(text, optran, optran_line));
    EXPECT_EQ(optran[2].str(), "1");
    EXPECT_EQ(optran[3].str(), "1");
    EXPECT_EQ(optran[5].str(), "2n");

    auto occurrences = [&text](const std::string& pattern) {
        const std::regex expression(pattern);
        return std::distance(std::sregex_iterator(text.begin(), text.end(), expression), std::sregex_iterator());
    };
    EXPECT_EQ(occurrences(R"(\n\.include )"), 2);
    EXPECT_EQ(occurrences(R"(\.include tests/cases/netlist/models\.pm\n)"), 1);
    EXPECT_EQ(occurrences(R"(\ntran )"), 3);
    EXPECT_EQ(occurrences(R"(\nmeas tran level_y find v\(Y\) at=)"), 3);
    EXPECT_EQ(deck.transients, 3);
    EXPECT_NE(text.find("cload_Y Y 0 'cload'"), std::string::npos);
    EXPECT_NE(text.find("echo \"@end\""), std::string::npos);
    EXPECT_EQ(text.find("{{"), std::string::npos);
}

namespace {

// the deck of the first side state of pin A to the first output, with one point
std::string one_point_deck(const std::vector<std::string>& outputs, const std::vector<std::string>& functions,
                           const std::vector<std::string>& inputs, const OperatingPoint& operating_point)
{
    auto setup = test_setup("TESTCELL", operating_point);
    liberty::KitCell cell;
    cell.name = "TESTCELL";
    std::vector<std::string> ports = {"VSS", "VDD"};
    std::vector<Function> parsed;
    for (const auto& input : inputs) {
        cell.pins.push_back({input, "input", ""});
        ports.push_back(input);
    }
    for (std::size_t k = 0; k < outputs.size(); ++k) {
        cell.pins.push_back({outputs[k], "output", functions[k]});
        ports.push_back(outputs[k]);
        parsed.emplace_back(functions[k]);
    }
    auto common = common_values(setup, "tests/cases/netlist/two_cells.sp", ports, cell);

    PointPlan plan;
    plan.label = "s0l0";
    plan.load = 1e-15;
    plan.timing = point_timing(header(), 10.0, 100e-12);
    auto state = side_states(parsed.front(), inputs, "A").front();
    ArcJob job{"A", outputs.front(), state, initial_outputs(outputs, parsed, "A", state), {}};
    return arc_deck(setup, job, {plan}, common, outputs, header(), "tests/cases/netlist/two_cells.sp").text;
}

}

// The deck's input starts low, so an inverter's output starts at the supply and a
// buffer's at ground.
TEST(ArcDeck, NodesetSitsAtTheFirstLevelOfEachOutput)
{
    const OperatingPoint nodeset{"klu", true};
    auto inverter = one_point_deck({"Y"}, {"!A"}, {"A"}, nodeset);
    EXPECT_NE(inverter.find("\n.nodeset v(Y)=0.7\n"), std::string::npos) << inverter;
    EXPECT_EQ(inverter.find("v(Y)=0\n"), std::string::npos) << inverter;

    auto buffer = one_point_deck({"Y"}, {"A"}, {"A"}, nodeset);
    EXPECT_NE(buffer.find("\n.nodeset v(Y)=0\n"), std::string::npos) << buffer;
    EXPECT_EQ(buffer.find("v(Y)=0.7"), std::string::npos) << buffer;

    // a full adder's first state of A has B low and CI high, so CON starts high and SN low
    const std::string majority = "(A B) + (A CI) + (B CI)";
    auto adder = one_point_deck({"CON", "SN"}, {"!(" + majority + ")", "!(A ^ B ^ CI)"}, {"A", "B", "CI"},
                                nodeset);
    EXPECT_NE(adder.find("vside_B B 0 0\n"), std::string::npos) << adder;
    EXPECT_NE(adder.find("vside_CI CI 0 0.7\n"), std::string::npos) << adder;
    EXPECT_NE(adder.find("\n.nodeset v(CON)=0.7\n"), std::string::npos) << adder;
    EXPECT_NE(adder.find("\n.nodeset v(SN)=0\n"), std::string::npos) << adder;

    auto plain = one_point_deck({"Y"}, {"!A"}, {"A"}, OperatingPoint{"klu", false});
    EXPECT_EQ(plain.find(".nodeset"), std::string::npos) << plain;
}

TEST(ArcDeck, NodesetWithoutTheOutputsLevelFails)
{
    auto setup = test_setup("TESTINV", OperatingPoint{"klu", true});
    liberty::KitCell cell;
    cell.name = "TESTINV";
    cell.pins = {{"A", "input", ""}, {"Y", "output", "!A"}};
    auto common = common_values(setup, "tests/cases/netlist/two_cells.sp", {"VSS", "VDD", "A", "Y"}, cell);
    ArcJob job{"A", "Y", side_states(Function("!A"), {"A"}, "A").front(), {}, {}};
    try {
        arc_deck(setup, job, {}, common, {"Y"}, header(), "tests/cases/netlist/two_cells.sp");
        FAIL() << "a nodeset without a level was written";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("no initial level of output Y"), std::string::npos) << error.what();
    }
    EXPECT_THROW(initial_outputs({"Y", "Z"}, {Function("!A")}, "A", job.state), Error);
}

TEST(ArcDeck, SolverFollowsTheCell)
{
    auto klu = one_point_deck({"Y"}, {"!A"}, {"A"}, OperatingPoint{"klu", false});
    EXPECT_NE(klu.find("\n.option method=gear reltol=1e-3 trtol=0.15 klu noinit\n"), std::string::npos) << klu;
    auto sparse = one_point_deck({"Y"}, {"!A"}, {"A"}, OperatingPoint{"sparse", false});
    EXPECT_NE(sparse.find("\n.option method=gear reltol=1e-3 trtol=0.15 sparse noinit\n"), std::string::npos)
        << sparse;
    EXPECT_EQ(sparse.find("klu"), std::string::npos) << sparse;
}

namespace {

Refinement plan_refinement()
{
    return Refinement{5.0, 2.0, 0.5, 2};
}

// a config of the test's own, removed afterwards
class RefinementConfig : public ::testing::Test {
protected:
    void SetUp() override
    {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        path = fs::temp_directory_path() /
               ("workingload_refinement_" + std::string(info->name()) + "_" + std::to_string(::getpid()) + ".toml");
    }
    void TearDown() override { fs::remove(path); }

    std::string error_of(const std::string& text)
    {
        std::ofstream(path) << text;
        try {
            read_refinement(path);
        } catch (const Error& error) {
            return error.what();
        }
        return "";
    }

    fs::path path;
};

}

// 5 % of 100 ps is above 2 ps, so half the bound is 2.5 ps on either side
TEST(RefinementRule, PercentSideJustUnderAndOver)
{
    const auto rule = plan_refinement();
    EXPECT_FALSE(misses(102.49, 100, rule, 0.5));
    EXPECT_TRUE(misses(102.51, 100, rule, 0.5));
    EXPECT_FALSE(misses(97.51, 100, rule, 0.5));
    EXPECT_TRUE(misses(97.49, 100, rule, 0.5));

    EXPECT_FALSE(misses(104.99, 100, rule, 1.0));
    EXPECT_TRUE(misses(105.01, 100, rule, 1.0));
    EXPECT_FALSE(misses(95.01, 100, rule, 1.0));
    EXPECT_TRUE(misses(94.99, 100, rule, 1.0));
}

// 5 % of 20 ps is 1 ps, below 2 ps, so half the bound is 1 ps; a negative delay counts by its size
TEST(RefinementRule, PicosecondSideJustUnderAndOver)
{
    const auto rule = plan_refinement();
    EXPECT_FALSE(misses(20.99, 20, rule, 0.5));
    EXPECT_TRUE(misses(21.01, 20, rule, 0.5));
    EXPECT_FALSE(misses(19.01, 20, rule, 0.5));
    EXPECT_TRUE(misses(18.99, 20, rule, 0.5));

    EXPECT_FALSE(misses(-29.01, -30, rule, 0.5));
    EXPECT_TRUE(misses(-28.99, -30, rule, 0.5));
    EXPECT_FALSE(misses(-30.99, -30, rule, 0.5));
    EXPECT_TRUE(misses(-31.01, -30, rule, 0.5));
}

TEST(RefinementRule, ErrorIsTheShareOfTheWholeBound)
{
    const auto rule = plan_refinement();
    auto above = centre_error("A to Y default cell_rise", 102.5, 100, rule);
    EXPECT_DOUBLE_EQ(above.error_ps, 2.5);
    EXPECT_DOUBLE_EQ(above.bound_share, 0.5);
    auto below = centre_error("A to Y default cell_rise", 19, 20, rule);
    EXPECT_DOUBLE_EQ(below.error_ps, -1);
    EXPECT_DOUBLE_EQ(below.bound_share, 0.5);
}

TEST(RefinementRule, WorseTakesTheLargerShareInBothOrders)
{
    const auto rule = plan_refinement();
    auto small = centre_error("small", 101, 100, rule);
    auto large = centre_error("large", 18.5, 20, rule);
    EXPECT_EQ(worse(small, large).where, "large");
    EXPECT_EQ(worse(large, small).where, "large");

    auto equal = centre_error("equal", 21.5, 20, rule);
    EXPECT_EQ(worse(large, equal).where, "large");
    EXPECT_EQ(worse(equal, large).where, "equal");
}

TEST(RefinementGrid, AddedPointsMergeInOrderWithoutRepeats)
{
    EXPECT_EQ(merge_index({5, 10, 20, 40}, {15, 7.5, 15, 10, 30}), (std::vector<double>{5, 7.5, 10, 15, 20, 30, 40}));
    EXPECT_EQ(merge_index({0.36, 0.72}, {}), (std::vector<double>{0.36, 0.72}));
    EXPECT_EQ(merge_index({5, 10}, {0.5 * (5 + 10), 0.5 * (5 + 10)}), (std::vector<double>{5, 7.5, 10}));
}

TEST_F(RefinementConfig, ReadsTheNumbers)
{
    ASSERT_EQ(error_of("[refinement]\nbound_pct = 5.0\nbound_ps = 2\nshare = 0.5\nrounds = 2\n"), "");
    auto refinement = read_refinement(path);
    EXPECT_DOUBLE_EQ(refinement.bound_pct, 5);
    EXPECT_DOUBLE_EQ(refinement.bound_ps, 2);
    EXPECT_DOUBLE_EQ(refinement.share, 0.5);
    EXPECT_EQ(refinement.rounds, 2);

    auto shipped = read_refinement("cells.toml");
    EXPECT_GT(shipped.bound_pct, 0);
    EXPECT_GT(shipped.share, 0);
}

TEST_F(RefinementConfig, MissingOrGarbledFails)
{
    const std::string good_rest = "bound_ps = 2.0\nshare = 0.5\nrounds = 2\n";
    EXPECT_NE(error_of("[cell.INVx1]\ngroup = \"INVBUF\"\n").find("[refinement]"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\n" + good_rest).find("bound_pct"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = \"5\"\n" + good_rest).find("bound_pct"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = -5.0\n" + good_rest).find("bound_pct"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 0\n" + good_rest).find("bound_pct"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = nan\n" + good_rest).find("bound_pct"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = inf\n" + good_rest).find("bound_pct"), std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 5.0\nshare = 0.5\nrounds = 2\n").find("bound_ps"),
              std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 5.0\nbound_ps = 2.0\nshare = 1.5\nrounds = 2\n").find("share"),
              std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 5.0\nbound_ps = 2.0\nshare = 0.5\nrounds = 2.5\n").find("rounds"),
              std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 5.0\nbound_ps = 2.0\nshare = 0.5\nrounds = -1\n").find("rounds"),
              std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 5.0\nbound_ps = 2.0\nshare = 0.5\n").find("rounds"),
              std::string::npos);
    EXPECT_NE(error_of("[refinement]\nbound_pct = 5.0\n" + good_rest + "bound_percent = 5.0\n").find("bound_percent"),
              std::string::npos);
    EXPECT_NE(error_of("refinement = 5\n").find("[refinement]"), std::string::npos);
    EXPECT_NE(error_of("[refinement\nbound_pct = 5.0\n").find(path.string()), std::string::npos);
}

// a cells.toml without [refinement] stops a cell before any deck is made
TEST_F(RefinementConfig, CellOfAConfigWithoutRefinementFails)
{
    std::string text = read_text("cells.toml");
    const auto at = text.find("[refinement]");
    ASSERT_NE(at, std::string::npos);
    std::ofstream(path) << text.substr(0, at);
    try {
        resolve_cell(path, "INVx1_ASAP7_75t_R", "tt");
        FAIL() << "a config without [refinement] was taken";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("[refinement]"), std::string::npos) << error.what();
    }
}

TEST(Config, UnknownCellOrKitFails)
{
    EXPECT_THROW(resolve_cell("cells.toml", "NOCELLx1_ASAP7_75t_R", "tt"), Error);
    EXPECT_THROW(resolve_cell("cells.toml", "INVx1", "tt"), Error);
    EXPECT_THROW(resolve_cell("cells.toml", "INVx1_ASAP7_75t_R", "nocorner"), Error);
    EXPECT_THROW(resolve_cell("tests/cases/netlist/nokit.toml", "INVx1_ASAP7_75t_R", "tt"), Error);
    EXPECT_THROW(resolve_cell("tests/cases/netlist/absent.toml", "INVx1_ASAP7_75t_R", "tt"), Error);
}

TEST(Config, ResolvesKitFiles)
{
    auto setup = resolve_cell("cells.toml", "AOI22xp5_ASAP7_75t_R", "tt");
    EXPECT_EQ(setup.base, "AOI22xp5");
    EXPECT_EQ(setup.flavour, "R");
    EXPECT_NE(setup.liberty.filename().string().find("AO_RVT_TT"), std::string::npos);
    EXPECT_EQ(setup.netlist.filename().string(), "asap7sc7p5t_28_R.sp");
    EXPECT_DOUBLE_EQ(setup.corner.temperature, 25);
}

TEST_F(CharacteriseRun, CellNamedTwiceIsRefused)
{
    try {
        characterise::characterise("cells.toml", {"INVx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R", "INVx1_ASAP7_75t_R"}, "tt", options);
        FAIL() << "no error";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("INVx1_ASAP7_75t_R"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(fs::exists(root / "run"));

    options.out = root / "one.lib";
    EXPECT_THROW(characterise::characterise("cells.toml", {"INVx1_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"}, "tt", options), Error);
}

// BUFx4f fails on reading the kit, and INVx1 goes on to its files
TEST_F(CharacteriseRun, FailedCellIsNamedAndTheOtherIsWritten)
{
    const std::vector<std::string> cells = {"BUFx4f_ASAP7_75t_R", "INVx1_ASAP7_75t_R"};
    auto run = characterise::characterise("tests/cases/netlist/wrong_group.toml", cells, "tt", options);
    ASSERT_EQ(run.cells.size(), 2u);

    const auto& failed = run.cells[0];
    EXPECT_EQ(failed.cell, "BUFx4f_ASAP7_75t_R");
    EXPECT_NE(failed.failure.find("BUFx4f_ASAP7_75t_R"), std::string::npos) << failed.failure;
    EXPECT_EQ(failed.statistics.decks, 0);
    EXPECT_TRUE(failed.liberty_path.empty());
    EXPECT_FALSE(fs::exists(root / "lib" / "BUFx4f_ASAP7_75t_R.lib"));
    auto failed_summary = nlohmann::json::parse(read_text(root / "lib" / "BUFx4f_ASAP7_75t_R.json"));
    EXPECT_NE(failed_summary["failure"].get<std::string>().find("BUFx4f_ASAP7_75t_R"), std::string::npos);
    EXPECT_EQ(failed_summary["decks"], 0);
    EXPECT_FALSE(failed_summary.contains("left_out_liberty"));
    EXPECT_TRUE(failed.left_out_liberty_path.empty());
    EXPECT_FALSE(fs::exists(root / "lib" / "left_out"));

    const auto& good = run.cells[1];
    EXPECT_EQ(good.failure, "");
    EXPECT_EQ(good.liberty_path, root / "lib" / "INVx1_ASAP7_75t_R.lib");
    EXPECT_GE(good.statistics.decks, 4);   // truth table, probes, arc, centres
    EXPECT_EQ(good.statistics.cached_decks, 0);
    EXPECT_GE(good.statistics.transients, 3 + 50 + 36);
    EXPECT_GT(good.statistics.cpu_seconds, 0);
    EXPECT_GT(good.statistics.wall_seconds, 0);
    EXPECT_GE(run.statistics.wall_seconds, good.statistics.wall_seconds);

    const std::string liberty = read_text(good.liberty_path);
    EXPECT_EQ(liberty.rfind("/* Generated by workingload char under test */\n", 0), 0u) << liberty.substr(0, 80);
    EXPECT_NE(liberty.find("cell (INVx1_ASAP7_75t_R)"), std::string::npos);

    auto summary = nlohmann::json::parse(read_text(root / "lib" / "INVx1_ASAP7_75t_R.json"));
    EXPECT_FALSE(summary.contains("left_out_liberty"));
    EXPECT_TRUE(good.left_out_liberty_path.empty());
    EXPECT_EQ(summary.at("cells_in_run").get<std::vector<std::string>>(), cells);
    EXPECT_DOUBLE_EQ(summary.at("wall_seconds").get<double>(), good.statistics.wall_seconds);
    EXPECT_DOUBLE_EQ(summary.at("run_wall_seconds").get<double>(), run.statistics.wall_seconds);
    EXPECT_EQ(summary.at("transients").get<int>(), good.statistics.transients);
    EXPECT_EQ(summary.at("solver").get<std::string>(), "klu");
    EXPECT_FALSE(summary.at("nodeset").get<bool>());
    EXPECT_EQ(summary.at("operating_point_fallbacks").get<int>(), 0);

    // the kit's 7 by 7 grid gives 36 centres, each simulated once in INVx1's single job
    const auto& refinement = summary.at("refinement");
    const int midpoints = refinement.at("midpoint_transients").get<int>();
    const int added = refinement.at("added_point_transients").get<int>();
    EXPECT_GE(refinement.at("centres_checked").get<int>(), 36);
    EXPECT_EQ(midpoints, refinement.at("centres_checked").get<int>());
    EXPECT_GE(good.statistics.transients, 50 + midpoints + added);
    EXPECT_EQ(good.refinement.midpoint_transients, midpoints);
    EXPECT_TRUE(refinement.at("worst").is_object());
    EXPECT_LE(refinement.at("worst").at("bound_share").get<double>(), 1.0);

    // every table takes the kit's slews with the added ones, and the grid ends stay
    const auto slews = refinement.at("added_slews_ps").get<std::vector<double>>();
    std::smatch index;
    ASSERT_TRUE(std::regex_search(liberty, index, std::regex(R"re(cell_rise \(\w+\) \{\s*index_1 \("([^"]*)"\))re")));
    EXPECT_EQ(std::count(index[1].first, index[1].second, ',') + 1, static_cast<long>(7 + slews.size())) << index[1];
    EXPECT_EQ(index[1].str().rfind("5, ", 0), 0u) << index[1];
    EXPECT_TRUE(std::regex_search(liberty, std::regex(R"(\smax_transition : 320;)")));
}

// With a bound far below interpolation's error and no round to add points, INVx1 fails
// on its first centres with a message that names where and by how much. Its tables go
// to left_out/ and never beside the written cells.
TEST_F(CharacteriseRun, CentreBeyondTheBoundAfterTheLastRoundFailsTheCell)
{
    std::string text = read_text("cells.toml");
    const auto at = text.find("[refinement]");
    ASSERT_NE(at, std::string::npos);
    const fs::path config = root / "tight.toml";
    fs::create_directories(root);
    std::ofstream(config) << text.substr(0, at)
                          << "[refinement]\nbound_pct = 0.01\nbound_ps = 0.001\nshare = 0.5\nrounds = 0\n";

    auto run = characterise::characterise(config, {"INVx1_ASAP7_75t_R"}, "tt", options);
    ASSERT_EQ(run.cells.size(), 1u);
    const auto& cell = run.cells[0];
    for (const char* part : {"INVx1_ASAP7_75t_R: ",
                             "table entries lie at interval centres beyond 0.01 % or 0.001 ps after 0 rounds",
                             "the worst being A to Y default ", " ps and ", " fF, where the table gives ", " ps (",
                             " %)"})
        EXPECT_NE(cell.failure.find(part), std::string::npos) << part << " in " << cell.failure;
    EXPECT_TRUE(cell.liberty_path.empty());
    EXPECT_EQ(cell.refinement.centres_checked, 36);
    EXPECT_EQ(cell.refinement.added_point_transients, 0);
    EXPECT_FALSE(fs::exists(root / "lib" / "INVx1_ASAP7_75t_R.lib"));

    // tables kept apart
    const fs::path left_out = root / "lib" / "left_out" / "INVx1_ASAP7_75t_R.lib";
    EXPECT_EQ(cell.left_out_liberty_path, left_out);
    const std::string liberty = read_text(left_out);
    const std::string first_line = "/* Left out of every library. " + cell.failure
                                   + ". Generated by workingload char under test */";
    EXPECT_EQ(liberty.substr(0, liberty.find('\n')), first_line);
    const auto library = liberty::parse_text(liberty, left_out.string());
    EXPECT_NE(library.find_group("cell", "INVx1_ASAP7_75t_R"), nullptr);
    auto summary = nlohmann::json::parse(read_text(root / "lib" / "INVx1_ASAP7_75t_R.json"));
    EXPECT_EQ(summary.at("failure").get<std::string>(), cell.failure);
    EXPECT_EQ(summary.at("left_out_liberty").get<std::string>(), left_out.string());
    EXPECT_EQ(std::distance(fs::directory_iterator(root / "lib"), fs::directory_iterator()), 2);

    // a single-cell run writes nothing beside its file, as before
    fs::remove_all(root / "lib");
    options.out = root / "one.lib";
    auto single = characterise::characterise(config, {"INVx1_ASAP7_75t_R"}, "tt", options);
    EXPECT_EQ(single.cells.at(0).failure, cell.failure);
    EXPECT_TRUE(single.cells.at(0).left_out_liberty_path.empty());
    EXPECT_FALSE(fs::exists(root / "one.lib"));
    EXPECT_FALSE(fs::exists(root / "lib"));

    // a file in the way of left_out/ is named in the failure and in no JSON key
    options.out.clear();
    fs::create_directories(root / "lib");
    std::ofstream(root / "lib" / "left_out") << "in the way\n";
    auto blocked = characterise::characterise(config, {"INVx1_ASAP7_75t_R"}, "tt", options);
    const auto& blocked_cell = blocked.cells.at(0);
    EXPECT_EQ(blocked_cell.failure.rfind(cell.failure + ", and its tables were not kept apart: ", 0), 0u)
        << blocked_cell.failure;
    EXPECT_TRUE(blocked_cell.left_out_liberty_path.empty());
    summary = nlohmann::json::parse(read_text(root / "lib" / "INVx1_ASAP7_75t_R.json"));
    EXPECT_EQ(summary.at("failure").get<std::string>(), blocked_cell.failure);
    EXPECT_FALSE(summary.contains("left_out_liberty"));
    EXPECT_FALSE(fs::exists(root / "lib" / "INVx1_ASAP7_75t_R.lib"));
}

// the study's override takes the place of the cell's own choice
TEST_F(CharacteriseRun, OverrideTakesThePlaceOfTheCellsChoice)
{
    options.solver = "sparse";
    options.nodeset = true;
    auto run = characterise::characterise("cells.toml", {"INVx1_ASAP7_75t_R"}, "tt", options);
    ASSERT_EQ(run.cells.size(), 1u);
    ASSERT_EQ(run.cells[0].failure, "");
    auto summary = nlohmann::json::parse(read_text(root / "lib" / "INVx1_ASAP7_75t_R.json"));
    EXPECT_EQ(summary.at("solver").get<std::string>(), "sparse");
    EXPECT_TRUE(summary.at("nodeset").get<bool>());

    options.solver = "KLU2";
    try {
        characterise::characterise("cells.toml", {"INVx1_ASAP7_75t_R"}, "tt", options);
        FAIL() << "a solver of neither kind was taken";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("KLU2"), std::string::npos) << error.what();
    }
}

TEST(Refinement, AxisPartsFollowTheCurvatureOfEachAxis)
{
    // f = 0.02 s^2 + 3 l has curvature along the slew only, and f = 0.5 l^2 + s along the load only
    liberty::Table table;
    table.index_1 = {5, 10, 20, 40};
    table.index_2 = {1, 2, 4, 8};
    auto fill = [&](auto f) {
        table.values.clear();
        for (double s : table.index_1)
            for (double l : table.index_2)
                table.values.push_back(f(s, l));
    };

    fill([](double s, double l) { return 0.02 * s * s + 3 * l; });
    for (auto [slew, load] : {std::pair{7.0, 1.5}, std::pair{30.0, 6.0}}) {
        auto [slew_part, load_part] = axis_parts(table, slew, load);
        const double h = slew < 10 ? 5 : 20;
        EXPECT_NEAR(slew_part, 0.04 * h * h / 8, 1e-9) << slew;
        EXPECT_NEAR(load_part, 0, 1e-9) << slew;
    }

    fill([](double s, double l) { return 0.5 * l * l + s; });
    auto [slew_part, load_part] = axis_parts(table, 30, 6);   // last interval of both axes
    EXPECT_NEAR(slew_part, 0, 1e-9);
    EXPECT_NEAR(load_part, 1.0 * 4 * 4 / 8, 1e-9);
}

TEST(Refinement, AxesToRefineJustUnderAndOverAQuarter)
{
    EXPECT_EQ(axes_to_refine(1.0, 0.0), std::make_pair(true, false));
    EXPECT_EQ(axes_to_refine(0.0, 1.0), std::make_pair(false, true));
    EXPECT_EQ(axes_to_refine(3.0, 0.99), std::make_pair(true, false));
    EXPECT_EQ(axes_to_refine(0.99, 3.0), std::make_pair(false, true));
    EXPECT_EQ(axes_to_refine(3.0, 1.01), std::make_pair(true, true));
    EXPECT_EQ(axes_to_refine(1.01, 3.0), std::make_pair(true, true));
    EXPECT_EQ(axes_to_refine(0.0, 0.0), std::make_pair(true, true));
}

namespace {

// the side states of each input of one output, with its function as the kit Liberty gives it
std::map<std::string, std::vector<SideState>> kit_side_states(const std::string& cell, const std::string& output)
{
    auto setup = resolve_cell("cells.toml", cell, "tt", std::string("klu"), false);
    auto kit = liberty::read_kit(setup.liberty, {cell}).cells.at(cell);
    std::vector<std::string> inputs;
    std::string function;
    for (const auto& pin : kit.pins) {
        if (pin.direction == "input")
            inputs.push_back(pin.name);
        if (pin.name == output)
            function = pin.function;
    }
    std::map<std::string, std::vector<SideState>> states;
    for (const auto& pin : inputs)
        states[pin] = side_states(Function(function), inputs, pin);
    return states;
}

}

TEST(SideStates, Oai211xp5HasOneOneThreeThree)
{
    auto states = kit_side_states("OAI211xp5_ASAP7_75t_R", "Y");
    ASSERT_EQ(states.size(), 4u);
    EXPECT_EQ(states["A1"].size(), 1u);
    EXPECT_EQ(states["A2"].size(), 1u);
    EXPECT_EQ(states["B"].size(), 3u);
    EXPECT_EQ(states["C"].size(), 3u);
    for (const auto& [pin, each] : states)
        EXPECT_EQ(timing_sense(each), "negative_unate") << pin;
}

TEST(SideStates, Majx2HasTwoAPin)
{
    auto states = kit_side_states("MAJx2_ASAP7_75t_R", "Y");
    ASSERT_EQ(states.size(), 3u);
    for (const auto& [pin, each] : states) {
        EXPECT_EQ(each.size(), 2u) << pin;
        EXPECT_EQ(timing_sense(each), "positive_unate") << pin;
    }
}

TEST(SideStates, Fax1HasTwoOnConAndFourOnSn)
{
    auto carry = kit_side_states("FAx1_ASAP7_75t_R", "CON");
    auto sum = kit_side_states("FAx1_ASAP7_75t_R", "SN");
    ASSERT_EQ(carry.size(), 3u);
    ASSERT_EQ(sum.size(), 3u);
    for (const auto& [pin, each] : carry) {
        EXPECT_EQ(each.size(), 2u) << pin;
        EXPECT_EQ(timing_sense(each), "negative_unate") << pin;
    }
    for (const auto& [pin, each] : sum) {
        EXPECT_EQ(each.size(), 4u) << pin;
        EXPECT_EQ(timing_sense(each), "non_unate") << pin;
    }
}

namespace {

// timing_sense of every timing group of one output pin of a Liberty file, the default
// group (no `when`) under the key "default" and the others under their condition
std::multimap<std::string, std::string> written_senses(const fs::path& file, const std::string& cell,
                                                      const std::string& output)
{
    auto library = liberty::parse_file(file);
    const auto* group = library.find_group("cell", cell);
    if (!group)
        throw Error(cell + " is not in its committed Liberty file");
    const auto* pin = group->find_group("pin", output);
    if (!pin)
        throw Error(cell + " has no pin " + output);
    std::multimap<std::string, std::string> senses;
    for (const auto* timing : pin->find_groups("timing")) {
        const auto* when = timing->find_attribute("when");
        const auto* sense = timing->find_attribute("timing_sense");
        if (!sense)
            throw Error(cell + " has a timing group without timing_sense");
        senses.emplace(when ? when->values.front().text : "default", sense->values.front().text);
    }
    return senses;
}

}

TEST(WrittenLibrary, DefaultGroupsCarryTheSenseOfTheirStates)
{
    // every group of the committed AOI22xp5 is negative unate, its default groups too
    auto aoi = written_senses("lib/tt/AOI22xp5_ASAP7_75t_R.lib", "AOI22xp5_ASAP7_75t_R", "Y");
    EXPECT_EQ(aoi.count("default"), 4u);
    for (const auto& [when, sense] : aoi)
        EXPECT_EQ(sense, "negative_unate") << when;
}

TEST(WrittenLibrary, XnorArcHasItsWhenGroupsAlone)
{
    // the two side states of XNOR2xp5 pin A, written as build_model writes them, with tables
    // whose entries all differ
    auto states = side_states(Function("(A * B) + (!A * !B)"), {"A", "B"}, "A");
    ASSERT_EQ(states.size(), 2u);
    std::vector<liberty::TimingModel> conditioned;
    for (std::size_t k = 0; k < states.size(); ++k) {
        liberty::TimingModel timing;
        timing.related_pin = "A";
        timing.when = states[k].when();
        timing.sdf_cond = states[k].sdf_cond();
        timing.timing_sense = states[k].positive ? "positive_unate" : "negative_unate";
        liberty::Table table;
        table.index_1 = {5, 10};
        table.index_2 = {1, 2};
        table.values = {10.0 + k, 12.0 + k, 14.0 - k, 16.0 - k};
        timing.cell_rise = timing.rise_transition = timing.cell_fall = timing.fall_transition = table;
        conditioned.push_back(timing);
    }
    auto rule = default_group_rule(conditioned, states, read_refinement("cells.toml"), header());
    EXPECT_FALSE(rule.written);
    EXPECT_EQ(rule.reason, "its side states differ in sense");

    liberty::CellModel cell;
    cell.name = "XNOR2xp5_ASAP7_75t_R";
    cell.area = 0.1;
    cell.pins = {{"A", "input", "", 0.5, 0.5, 0, 320, {}, std::nullopt},
                 {"B", "input", "", 0.5, 0.5, 0, 320, {}, std::nullopt},
                 {"Y", "output", "(A * B) + (!A * !B)", 0, 0, 2, 320, {conditioned[0], conditioned[1]},
                  std::nullopt}};
    const fs::path path = fs::temp_directory_path() / ("workingload_xnor_" + std::to_string(::getpid()) + ".lib");
    auto setup = resolve_cell("cells.toml", cell.name, "tt");
    auto kit_header = liberty::read_kit(setup.liberty, {cell.name}).header;
    std::ofstream(path) << liberty::write_library("xnor", kit_header, {cell}, "written by a unit test");
    auto senses = written_senses(path, "XNOR2xp5_ASAP7_75t_R", "Y");
    fs::remove(path);

    EXPECT_EQ(senses.size(), 2u);
    EXPECT_EQ(senses.count("default"), 0u);
    EXPECT_EQ(senses.find("(!B)")->second, "negative_unate");
    EXPECT_EQ(senses.find("(B)")->second, "positive_unate");
}
