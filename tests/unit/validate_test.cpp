#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <regex>
#include <string>
#include <tuple>
#include <vector>

#include <unistd.h>

#include <fmt/format.h>
#include <gtest/gtest.h>

#include "ceff/stage_detail.hpp"
#include "ceff/stages.hpp"
#include "ceff/validate.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "liberty/library.hpp"
#include "net/reduce.hpp"
#include "net/spef.hpp"
#include "net/verilog.hpp"
#include "spice/measure.hpp"
#include "spice/render.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::ceff;

namespace {

const fs::path cases = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/validate";

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

void expect_contains(const std::string& text, const std::string& part)
{
    EXPECT_NE(text.find(part), std::string::npos) << "text: " << text << "\nexpected: " << part;
}

long occurrences(const std::string& text, const std::string& pattern)
{
    const std::regex expression(pattern);
    return std::distance(std::sregex_iterator(text.begin(), text.end(), expression), std::sregex_iterator());
}

// a build folder of the test's own, removed afterwards
class ValidateTest : public ::testing::Test {
protected:
    void SetUp() override
    {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        root = fs::temp_directory_path()
               / ("workingload_validate_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::remove_all(root);
        options.build_root = root;
        options.use_cache = false;
    }
    void TearDown() override { fs::remove_all(root); }

    StageCase stage_case(const std::string& spef, const std::string& verilog, std::vector<double> slews_ps = {20})
    {
        StageCase result;
        result.spef = cases / spef;
        result.verilog = cases / verilog;
        for (double slew : slews_ps)
            result.slews_seconds.push_back(slew * pico);
        return result;
    }

    CasePlan branching() { return plan_case(stage_case("branching.spef", "branching.v"), options); }

    const StageJob& job_of(const CasePlan& plan, const std::string& pin)
    {
        for (const auto& job : plan.jobs)
            if (job.pin == pin)
                return job;
        throw Error("no job of pin " + pin);
    }

    std::string deck_of(const StageJob& job) { return stage_deck(job, plan_points(job, 1.0)).text; }

    fs::path root;
    ValidationOptions options;
};

// resistors and capacitors of the deck as (first node, second node, value), from lines
// that begin with the given element prefix
std::multiset<std::tuple<std::string, std::string, double>> elements(const std::string& deck, char kind)
{
    std::multiset<std::tuple<std::string, std::string, double>> found;
    const std::regex line(std::string(R"((?:^|\n))") + kind + R"(w\d+ (\S+) (\S+) (\S+)(?=\n))");
    for (auto at = std::sregex_iterator(deck.begin(), deck.end(), line); at != std::sregex_iterator(); ++at)
        found.insert({(*at)[1].str(), (*at)[2].str(), std::stod((*at)[3].str())});
    return found;
}

// every measure of a point of the branching net, with its four nodes at the given levels
spice::PointResult settled_point(double level_at_second_edge, double level_at_end)
{
    spice::PointResult point;
    point.label = "s0";
    for (int k = 1; k <= 4; ++k) {
        point.values[fmt::format("level_{}", k)] = level_at_second_edge;
        point.values[fmt::format("end_{}", k)] = level_at_end;
    }
    for (const std::string prefix : {"cell", "sink1", "sink2", "sink3"})
        for (const std::string edge : {"rise", "fall"}) {
            point.values[prefix + "_" + edge] = 10 * pico;
            point.values[prefix + "_" + edge + "_transition"] = 20 * pico;
        }
    return point;
}

ValidationRow row(const std::string& state, double delay_ps, double slew_ps = 20, const std::string& edge = "rise")
{
    ValidationRow result;
    result.spef = "nets.spef";
    result.net = "n1";
    result.arc = "A to Y";
    result.state = state;
    result.edge = edge;
    result.input_slew_seconds = slew_ps * pico;
    result.cell_delay_seconds = delay_ps * pico;
    return result;
}

// a row of one case of nets.spef, driven by the instance u1 unless given
ValidationRow case_row(const std::string& verilog, const std::string& cell, const std::string& state, double delay_ps,
                       const std::string& driver = "u1:Y")
{
    ValidationRow result = row(state, delay_ps);
    result.verilog = verilog;
    result.driver = driver;
    result.driver_cell = cell;
    return result;
}

std::vector<bool> slowest_of(std::vector<ValidationRow> rows)
{
    mark_slowest(rows);
    std::vector<bool> flags;
    for (const auto& each : rows)
        flags.push_back(each.slowest);
    return flags;
}

}

TEST_F(ValidateTest, DeckHoldsEverySpefElementOnceAtItsNodes)
{
    auto plan = branching();
    const std::string deck = deck_of(job_of(plan, "A"));

    using Element = std::tuple<std::string, std::string, double>;
    const std::multiset<Element> resistors = {
        {"w_u1_Y", "w_n1_1", 250},    {"w_n1_1", "w_n1_2", 600}, {"w_n1_2", "w_u2_A", 350},
        {"w_n1_1", "w_u3_B1", 900}, {"w_n1_2", "w_n1", 1500},
    };
    // the coupling capacitor to other:1 goes to ground at n1:2
    const std::multiset<Element> capacitors = {
        {"w_u1_Y", "0", 0.4 * femto}, {"w_n1_1", "0", 1.2 * femto},  {"w_n1_2", "0", 0.8 * femto},
        {"w_u2_A", "0", 0.3 * femto}, {"w_u3_B1", "0", 0.5 * femto}, {"w_n1", "0", 2.5 * femto},
        {"w_n1_2", "0", 0.4 * femto},
    };
    auto near = [](const std::multiset<Element>& found, const std::multiset<Element>& expected) {
        if (found.size() != expected.size())
            return false;
        auto a = found.begin();
        for (auto b = expected.begin(); b != expected.end(); ++a, ++b)
            if (std::get<0>(*a) != std::get<0>(*b) || std::get<1>(*a) != std::get<1>(*b)
                || std::abs(std::get<2>(*a) - std::get<2>(*b)) > 1e-9 * std::abs(std::get<2>(*b)))
                return false;
        return true;
    };
    EXPECT_TRUE(near(elements(deck, 'r'), resistors)) << deck;
    EXPECT_TRUE(near(elements(deck, 'c'), capacitors)) << deck;
    EXPECT_EQ(occurrences(deck, R"(\nrw\d+ )"), 5);
    EXPECT_EQ(occurrences(deck, R"(\ncw\d+ )"), 7);

    // the port sink gets only what the SPEF gives, its resistor and its capacitor
    EXPECT_EQ(occurrences(deck, R"(\n[rcxv]\S* [^\n]*\bw_n1( |\n))"), 2) << deck;
}

TEST_F(ValidateTest, ReceiversSitOnceWithTheirSideInputsAtNonControllingLevels)
{
    auto plan = branching();
    const std::string deck = deck_of(job_of(plan, "A"));

    EXPECT_EQ(occurrences(deck, R"(\nxd_u1 vss vdd in_A in_B w_u1_Y NAND2xp5_ASAP7_75t_R\n)"), 1) << deck;
    EXPECT_EQ(occurrences(deck, R"(\nxr_u2 vss vdd w_u2_A r_u2_Y INVx1_ASAP7_75t_L\n)"), 1) << deck;
    EXPECT_EQ(occurrences(deck, R"(\nxr_u3 vss vdd r_u3_A1 r_u3_A2 r_u3_B2 w_u3_B1 r_u3_Y AOI22xp5_ASAP7_75t_R\n)"), 1)
        << deck;
    EXPECT_EQ(occurrences(deck, R"(\nx)"), 3) << deck;

    // AOI22xp5 follows B1 with B2 high and A1 A2 not both high, first with both low
    expect_contains(deck, "\nvr_u3_A1 r_u3_A1 0 0\n");
    expect_contains(deck, "\nvr_u3_A2 r_u3_A2 0 0\n");
    expect_contains(deck, "\nvr_u3_B2 r_u3_B2 0 0.7\n");
    expect_contains(deck, "\ncr_u2_Y r_u2_Y 0 1e-15\n");
    expect_contains(deck, "\ncr_u3_Y r_u3_Y 0 1e-15\n");

    // the driver's side input B is high for A, and A for B
    expect_contains(deck, "\nvin_B in_B 0 0.7\n");
    const std::string b_deck = deck_of(job_of(plan, "B"));
    expect_contains(b_deck, "\nvin_A in_A 0 0.7\n");
    expect_contains(b_deck, "\nvin_B in_B 0 pwl(");

    // both flavours' cells are in the one prepared netlist
    std::smatch include;
    ASSERT_TRUE(std::regex_search(deck, include, std::regex(R"(\n\.include (\S+validate\S+\.sp)\n)")));
    std::ifstream netlist(include[1].str());
    std::stringstream text;
    text << netlist.rdbuf();
    for (const char* cell : {"NAND2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_R"})
        EXPECT_EQ(occurrences(text.str(), std::string(R"(\n\.subckt )") + cell + " "), 1) << cell;
}

TEST_F(ValidateTest, DeckHasTheRampTemperatureOptionsAndLimits)
{
    auto plan = branching();
    const auto& job = job_of(plan, "A");
    auto points = plan_points(job, 1.0);
    ASSERT_EQ(points.size(), 1u);
    const std::string deck = stage_deck(job, points).text;

    expect_contains(deck, "\nvin_A in_A 0 pwl(0 0 't1' 0 't1+ramp_rise' 0.7 't2' 0.7 't2+ramp_fall' 0)\n");
    // 20 ps from 10 to 90 % is a 25 ps ramp
    expect_contains(deck, "\nalterparam ramp_rise=2.5e-11\n");
    expect_contains(deck, "\nalterparam ramp_fall=2.5e-11\n");
    expect_contains(deck, "\n.temp 25\n");
    expect_contains(deck, "\n.option method=gear reltol=1e-3 trtol=0.15 " + options.solver + " noinit\n");
    expect_contains(deck, "\n.option itl1=100 itl2=50 itl4=20\n");
    expect_contains(deck, "\noptran 1 1 1 100p 2n 0\n");
    expect_contains(deck, "\necho \"@end\"\n");
    EXPECT_EQ(deck.find("{{"), std::string::npos);

    // the stop time lies half a step off the grid of maximum steps
    const auto& timing = points.front().timing;
    const double steps = timing.stop / timing.maximum_step;
    EXPECT_NEAR(steps - std::floor(steps), 0.5, 1e-6);

    // delay from the input threshold to the driver pin's and each sink's
    expect_contains(deck, "\nmeas tran cell_fall trig v(in_A) val=0.35 td=2e-11 rise=1 targ v(w_u1_Y) val=0.35");
    expect_contains(deck, "\nmeas tran sink3_rise trig v(in_A) val=0.35 td=");
    expect_contains(deck, "targ v(w_n1) val=0.35");
    expect_contains(deck, "\nmeas tran sink2_fall_transition trig v(w_u3_B1) val=0.63");
}

TEST_F(ValidateTest, WindowDoublesWithTheStretch)
{
    auto plan = branching();
    const auto& job = job_of(plan, "A");
    const auto once = plan_points(job, 1.0).front().timing;
    const auto twice = plan_points(job, 2.0).front().timing;
    EXPECT_NEAR(twice.second_edge - twice.first_edge, 2 * (once.second_edge - once.first_edge), 1e-18);
    EXPECT_GT(once.second_edge - once.first_edge, once.ramp_rise);
}

TEST_F(ValidateTest, NodesetPutsEveryNodeAtItsFirstLevel)
{
    options.nodeset = true;
    auto plan = branching();
    const std::string deck = deck_of(job_of(plan, "A"));

    // NAND2xp5 with A low gives Y high, INVx1 then low and AOI22xp5 low with B1 and B2 high
    for (const char* node : {"w_u1_Y", "w_n1_1", "w_n1_2", "w_u2_A", "w_u3_B1", "w_n1"})
        expect_contains(deck, std::string("\n.nodeset v(") + node + ")=0.7\n");
    expect_contains(deck, "\n.nodeset v(r_u2_Y)=0\n");
    expect_contains(deck, "\n.nodeset v(r_u3_Y)=0\n");
    EXPECT_EQ(occurrences(deck, R"(\n\.nodeset )"), 8);

    options.nodeset = false;
    EXPECT_EQ(deck_of(job_of(branching(), "A")).find(".nodeset"), std::string::npos);
}

TEST_F(ValidateTest, PortDrivenNetIsSkippedAndListed)
{
    auto plan = branching();
    ASSERT_EQ(plan.skipped.size(), 1u);
    EXPECT_EQ(plan.skipped[0].net, "in");
    EXPECT_EQ(plan.skipped[0].verilog, (cases / "branching.v").string());
    EXPECT_EQ(plan.skipped[0].reason, "driven from port in");
    ASSERT_EQ(plan.jobs.size(), 2u);
    EXPECT_EQ(plan.jobs[0].circuit->verilog, (cases / "branching.v").string());
    EXPECT_EQ(plan.jobs[0].name(), "branching.n1.A.Y.B=1");
    EXPECT_EQ(plan.jobs[1].name(), "branching.n1.B.Y.A=1");
}

TEST_F(ValidateTest, PointJustInsideOrOutsideTheSettleBand)
{
    auto plan = branching();
    const auto& job = job_of(plan, "A");

    // A high leaves the NAND2xp5 output low at the second edge and high at the end
    EXPECT_FALSE(point_problem(job, settled_point(0.0034, 0.6966), "deck"));

    auto problem = point_problem(job, settled_point(0.0036, 0.6966), "deck");
    ASSERT_TRUE(problem);
    expect_contains(*problem, "driver pin u1:Y at 0.0036 V had not settled at the second edge");

    problem = point_problem(job, settled_point(0.0034, 0.6964), "deck");
    ASSERT_TRUE(problem);
    expect_contains(*problem, "at the stop time");

    auto point = settled_point(0.0, 0.7);
    point.values.erase("sink2_rise");
    point.failed.push_back("sink2_rise");
    problem = point_problem(job, point, "deck");
    ASSERT_TRUE(problem);
    expect_contains(*problem, "measure sink2_rise failed");

    point = settled_point(0.0, 0.7);
    point.values.erase("sink3_fall_transition");
    problem = point_problem(job, point, "deck");
    ASSERT_TRUE(problem);
    expect_contains(*problem, "measure sink3_fall_transition is missing");

    point.failed.push_back(spice::simulation_failure);
    expect_contains(error_of([&] { point_problem(job, point, "deck"); }), "deck: point s0 failed");
}

TEST_F(ValidateTest, ErrorsNameTheirCause)
{
    expect_contains(error_of([&] { plan_case(stage_case("garbled.spef", "branching.v"), options); }),
                    "garbled.spef:46: net n1: cannot read '1 u1:Y n1:1', expected 'id node node value'");
    expect_contains(error_of([&] { plan_case(stage_case("branching.spef", "nokit.v"), options); }),
                    "branching.spef:33: net n1: cells.toml has no [cell.nokitx1]");
    expect_contains(error_of([&] { plan_case(stage_case("branching.spef", "branching.v", {20, 0}), options); }),
                    "input slew 0 ps is not positive");
    expect_contains(error_of([&] { plan_case(stage_case("branching.spef", "branching.v", {-5}), options); }),
                    "input slew -5 ps is not positive");
    expect_contains(error_of([&] { plan_case(stage_case("open_output.spef", "open_output.v"), options); }),
                    "open_output.spef:18: net con: output SN of driver u1 (FAx1_ASAP7_75t_R) drives no net of the "
                    "SPEF");

    options.solver = "dense";
    expect_contains(error_of([&] { branching(); }), "solver is \"dense\", not klu or sparse");
}

// A stand-in for ngspice keeps each deck it is given and prints a failed measure, so the
// point runs three times, its half period doubled each time, and then fails.
TEST_F(ValidateTest, PointThatKeepsFailingStopsAfterTwoDoublings)
{
    const fs::path bin = root / "bin";
    const fs::path kept = root / "kept";
    fs::create_directories(bin);
    fs::create_directories(kept);
    const std::string folder = kept.string();
    std::ofstream(bin / "ngspice") << "#!/bin/sh\n"
                                   << "cp deck.sp " << folder << "/deck$(ls " << folder << " | wc -l).sp\n"
                                   << "printf '@point s0\\nmeas tran cell_rise failed!\\n@end\\n' > deck.log\n";
    fs::permissions(bin / "ngspice", fs::perms::owner_all);
    const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    ::setenv("PATH", (bin.string() + ":" + path).c_str(), 1);

    const std::string message = error_of([&] { validate({stage_case("invx1_port.spef", "invx1_port.v")}, options); });
    ::setenv("PATH", path.c_str(), 1);
    expect_contains(message, "invx1_port.out.A.Y.stretch4: point s0 at 20 ps: measure cell_rise failed after the "
                             "half period was doubled 2 times");

    std::vector<double> half_periods;
    for (int k = 0; k < 3; ++k) {
        std::ifstream file(kept / fmt::format("deck{}.sp", k));
        std::stringstream buffer;
        buffer << file.rdbuf();
        const std::string text = buffer.str();
        std::smatch edge;
        ASSERT_TRUE(std::regex_search(text, edge, std::regex(R"(\nalterparam t2=(\S+)\n)"))) << k;
        half_periods.push_back(std::stod(edge[1].str()) - 20 * pico);
    }
    EXPECT_FALSE(fs::exists(kept / "deck3.sp"));
    EXPECT_NEAR(half_periods[1], 2 * half_periods[0], 1e-18);
    EXPECT_NEAR(half_periods[2], 4 * half_periods[0], 1e-18);
}

TEST(MarkSlowest, UnequalDelaysPickTheSlowerInBothOrders)
{
    std::vector<ValidationRow> rows = {row("B=0", 30), row("B=1", 31)};
    mark_slowest(rows);
    EXPECT_FALSE(rows[0].slowest);
    EXPECT_TRUE(rows[1].slowest);

    rows = {row("B=0", 31), row("B=1", 30)};
    mark_slowest(rows);
    EXPECT_TRUE(rows[0].slowest);
    EXPECT_FALSE(rows[1].slowest);
}

TEST(MarkSlowest, TieGoesToTheFirstStateAndEachGroupHasOne)
{
    std::vector<ValidationRow> rows = {row("B=0", 30), row("B=1", 30), row("B=0", 40, 80), row("B=1", 41, 80),
                                       row("B=0", 12, 20, "fall"), row("B=1", 11, 20, "fall")};
    mark_slowest(rows);
    EXPECT_TRUE(rows[0].slowest);
    EXPECT_FALSE(rows[1].slowest);
    EXPECT_FALSE(rows[2].slowest);
    EXPECT_TRUE(rows[3].slowest);
    EXPECT_TRUE(rows[4].slowest);
    EXPECT_FALSE(rows[5].slowest);
}

// One SPEF under two drivers, as a stage list that pairs it with two netlists gives it. One
// case is slower than the other in every state, so a key of the SPEF alone would mark one row.
TEST(MarkSlowest, EachCaseOfOneSpefGetsItsOwnSlowestState)
{
    auto nand = [](const std::string& state, double delay_ps) {
        return case_row("nand2.v", "NAND2xp5_ASAP7_75t_R", state, delay_ps);
    };
    auto xnor = [](const std::string& state, double delay_ps) {
        return case_row("xnor2.v", "XNOR2xp5_ASAP7_75t_R", state, delay_ps);
    };
    EXPECT_EQ(slowest_of({nand("B=1", 30), nand("B=0", 31), xnor("B=1", 40), xnor("B=0", 39)}),
              (std::vector<bool>{false, true, true, false}));
    EXPECT_EQ(slowest_of({xnor("B=1", 40), xnor("B=0", 39), nand("B=1", 30), nand("B=0", 31)}),
              (std::vector<bool>{true, false, false, true}));

    // single-input drivers, one row a case
    const auto inverter = case_row("invx1.v", "INVx1_ASAP7_75t_R", "", 30);
    const auto buffer = case_row("bufx4f.v", "BUFx4f_ASAP7_75t_R", "", 31);
    EXPECT_EQ(slowest_of({inverter, buffer}), (std::vector<bool>{true, true}));
    EXPECT_EQ(slowest_of({buffer, inverter}), (std::vector<bool>{true, true}));

    // the same driver cell under two netlists, whose receivers differ
    auto other = [](const std::string& state, double delay_ps) {
        return case_row("nand2_fanout.v", "NAND2xp5_ASAP7_75t_R", state, delay_ps);
    };
    EXPECT_EQ(slowest_of({nand("B=1", 30), nand("B=0", 31), other("B=1", 36), other("B=0", 35)}),
              (std::vector<bool>{false, true, true, false}));
    EXPECT_EQ(slowest_of({other("B=1", 36), other("B=0", 35), nand("B=1", 30), nand("B=0", 31)}),
              (std::vector<bool>{true, false, false, true}));
}

TEST(MarkSlowest, EachDriverInstanceOfOneCaseGetsItsOwnSlowestState)
{
    auto first = [](const std::string& state, double delay_ps) {
        return case_row("nand2.v", "NAND2xp5_ASAP7_75t_R", state, delay_ps, "u1:Y");
    };
    auto second = [](const std::string& state, double delay_ps) {
        return case_row("nand2.v", "NAND2xp5_ASAP7_75t_R", state, delay_ps, "u2:Y");
    };
    EXPECT_EQ(slowest_of({first("B=1", 30), first("B=0", 31), second("B=1", 40), second("B=0", 39)}),
              (std::vector<bool>{false, true, true, false}));
    EXPECT_EQ(slowest_of({second("B=1", 40), second("B=0", 39), first("B=1", 30), first("B=0", 31)}),
              (std::vector<bool>{true, false, false, true}));
}

TEST(ValidationJson, RowsAndSkipsNameTheVerilogAfterTheSpef)
{
    Validation validation;
    validation.corner = "tt";
    validation.rows = {case_row("nand2.v", "NAND2xp5_ASAP7_75t_R", "B=1", 30)};
    validation.skipped = {{"nets.spef", "nand2.v", "in", "in", "driven from port in"}};
    const auto document = to_json(validation);

    std::vector<std::string> keys;
    for (auto entry = document["stages"][0].begin(); entry != document["stages"][0].end(); ++entry)
        keys.push_back(entry.key());
    ASSERT_GE(keys.size(), 3u);
    EXPECT_EQ(keys[0], "spef");
    EXPECT_EQ(keys[1], "verilog");
    EXPECT_EQ(keys[2], "net");
    EXPECT_EQ(document["stages"][0]["verilog"], "nand2.v");
    EXPECT_EQ(document["skipped"][0]["verilog"], "nand2.v");
}

namespace {

class StageList : public ::testing::Test {
protected:
    void SetUp() override
    {
        const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder = fs::temp_directory_path()
                 / ("workingload_stages_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::create_directories(folder / "nets");
        std::ofstream(folder / "nets/a.spef") << "*SPEF\n";
        std::ofstream(folder / "nets/a.v") << "module a; endmodule\n";
    }
    void TearDown() override { fs::remove_all(folder); }

    fs::path list(const std::string& text)
    {
        const fs::path path = folder / "cases.stages";
        std::ofstream(path) << text;
        return path;
    }

    fs::path folder;
};

}

TEST_F(StageList, ReadsCasesRelativeToTheList)
{
    auto stages = read_stage_list(list("# SPEF VERILOG SLEW_PS...\n\n"
                                       "nets/a.spef nets/a.v 20   # one slew\n"
                                       "  nets/a.spef\tnets/a.v 5 13.3 1e2\n"));
    ASSERT_EQ(stages.size(), 2u);
    EXPECT_EQ(stages[0].spef, folder / "nets/a.spef");
    EXPECT_EQ(stages[0].verilog, folder / "nets/a.v");
    EXPECT_EQ(stages[0].line, 3);
    ASSERT_EQ(stages[0].slews_seconds.size(), 1u);
    EXPECT_NEAR(stages[0].slews_seconds[0] / pico, 20, 1e-12);
    EXPECT_EQ(stages[1].line, 4);
    ASSERT_EQ(stages[1].slews_seconds.size(), 3u);
    EXPECT_NEAR(stages[1].slews_seconds[1] / pico, 13.3, 1e-12);
    EXPECT_NEAR(stages[1].slews_seconds[2] / pico, 100, 1e-12);
}

TEST_F(StageList, BadLinesFailWithFileAndLine)
{
    const std::string path = (folder / "cases.stages").string();
    expect_contains(error_of([&] { read_stage_list(list("# none\nnets/a.spef nets/a.v\n")); }),
                    path + ":2: expected SPEF VERILOG SLEW_PS..., found 2 fields");
    expect_contains(error_of([&] { read_stage_list(list("nets/b.spef nets/a.v 20\n")); }),
                    path + ":1: SPEF " + (folder / "nets/b.spef").string() + " does not exist");
    expect_contains(error_of([&] { read_stage_list(list("nets/a.spef nets/b.v 20\n")); }),
                    path + ":1: Verilog " + (folder / "nets/b.v").string() + " does not exist");
    for (const char* slew : {"0", "-20", "20ps", "abc", "nan", "inf"})
        expect_contains(error_of([&] { read_stage_list(list(std::string("\nnets/a.spef nets/a.v 20 ") + slew)); }),
                        path + ":2: slew '" + slew + "' is not a positive number of picoseconds");
    expect_contains(error_of([&] { read_stage_list(list("# only a comment\n\n")); }), path + ": holds no case");
    expect_contains(error_of([&] { read_stage_list(folder / "absent.stages"); }),
                    (folder / "absent.stages").string() + ": cannot open");
}

namespace {

// runs ngspice, and ctest gives it the label validate-simulation
class ValidateSimulation : public ValidateTest {};

}

// INVx1_ASAP7_75t_R through 1 ohm into 2.88 fF at a 20 ps input slew is the point of the
// slew index 20 ps and load index 2.88 fF of its committed per-cell Liberty, so validate's
// driver pin must give the characterisation's delay and slew of both edges.
TEST_F(ValidateSimulation, LumpedLoadGivesTheTableEntries)
{
    auto validation = validate({stage_case("invx1_port.spef", "invx1_port.v")}, options);
    ASSERT_EQ(validation.rows.size(), 2u);
    EXPECT_EQ(validation.transients, 1);

    liberty::CellLibrary library(fs::path(WORKINGLOAD_SOURCE_DIR) / "lib/tt/INVx1_ASAP7_75t_R.lib");
    auto arcs = library.driver_arcs("INVx1_ASAP7_75t_R", "Y");
    ASSERT_EQ(arcs.size(), 1u);
    const auto& arc = arcs.front();
    for (const auto& stage : validation.rows) {
        const bool rise = stage.edge == "rise";
        const double delay_ps = (rise ? arc.cell_rise : arc.cell_fall).lookup(20, 2.88);
        const double slew_ps = (rise ? arc.rise_transition : arc.fall_transition).lookup(20, 2.88);
        EXPECT_NEAR(stage.cell_delay_seconds / pico, delay_ps, std::max(0.01 * delay_ps, 0.5)) << stage.edge;
        EXPECT_NEAR(stage.driver_slew_seconds / pico, slew_ps, std::max(0.01 * slew_ps, 0.5)) << stage.edge;
        EXPECT_TRUE(stage.slowest);
        EXPECT_EQ(stage.verilog, (cases / "invx1_port.v").string());
        EXPECT_EQ(stage.state, "");
        EXPECT_EQ(stage.arc, "A to Y");
        ASSERT_EQ(stage.sinks.size(), 1u);
        EXPECT_EQ(stage.sinks[0].pin, "out");
        EXPECT_GE(stage.sinks[0].delay_seconds, stage.cell_delay_seconds);
    }
}

TEST_F(ValidateTest, HeldOutSlewAtAnIndexPointIsRefusedBeforeAnyDeck)
{
    options.held_out_liberty = {fs::path(WORKINGLOAD_SOURCE_DIR) / "lib/tt/NAND2xp5_ASAP7_75t_R.lib"};
    options.index_clearance = 0.1;
    std::string message = error_of([&] { validate({stage_case("branching.spef", "branching.v", {20})}, options); });
    EXPECT_NE(message.find("held-out slew 20 ps of NAND2xp5_ASAP7_75t_R"), std::string::npos) << message;
    EXPECT_NE(message.find("from the index point 20 ps"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(root / "run"));
}

namespace {

const fs::path release = fs::path(WORKINGLOAD_SOURCE_DIR) / "lib/tt";

// the value of the element line that begins with `start`, or a failure
double element_value(const std::string& deck, const std::string& start)
{
    const std::size_t at = deck.find("\n" + start + " ");
    if (at == std::string::npos) {
        ADD_FAILURE() << "no line " << start << " in\n" << deck;
        return 0;
    }
    const std::size_t end = deck.find('\n', at + 1);
    const std::string line = deck.substr(at + 1, end - at - 1);
    return std::stod(line.substr(line.rfind(' ') + 1));
}

bool near(double value, double expected)
{
    return std::abs(value - expected) <= 1e-9 * std::abs(expected);
}

// the branching net's circuit with the R and L libraries' pin capacitance
class ReductionDeck : public ValidateTest {
protected:
    void SetUp() override
    {
        ValidateTest::SetUp();
        options.reduction = true;
        options.pin_liberty = {release / "workingload_R_tt.lib", release / "workingload_L_tt.lib"};
    }

    liberty::PinCapacitance pin(const std::string& cell, const std::string& name)
    {
        return liberty::CellLibrary(options.pin_liberty).pin_capacitance(cell, name);
    }

    std::string deck(const StageJob& job, StageLoad load, const std::string& edge)
    {
        return reduction_deck(job, {load, edge}, plan_points(job, 1.0)).text;
    }
};

}

TEST_F(ReductionDeck, ReferenceDeckIsTheSameWithTheOption)
{
    const std::string with = deck_of(job_of(branching(), "A"));
    options.reduction = false;
    EXPECT_EQ(deck_of(job_of(branching(), "A")), with);
}

TEST_F(ReductionDeck, FixedTreeHoldsEveryWireAndEachEdgesPinCapacitance)
{
    auto plan = branching();
    const auto& job = job_of(plan, "A");
    const auto inverter = pin("INVx1_ASAP7_75t_L", "A");
    const auto gate = pin("AOI22xp5_ASAP7_75t_R", "B1");
    ASSERT_NE(inverter.rise_farads, inverter.fall_farads);
    ASSERT_NE(gate.rise_farads, gate.fall_farads);

    const std::string reference = deck_of(job);
    for (const std::string edge : {"rise", "fall"}) {
        const std::string text = deck(job, StageLoad::fixed_tree, edge);
        const bool rising = edge == "rise";
        EXPECT_EQ(elements(text, 'r'), elements(reference, 'r')) << edge;
        EXPECT_EQ(elements(text, 'c'), elements(reference, 'c')) << edge;

        // the driver alone, its output behind the charge source, and no receiver cell
        EXPECT_EQ(occurrences(text, R"(\nx)"), 1) << text;
        EXPECT_EQ(occurrences(text, R"(\nxd_u1 vss vdd in_A in_B port_w_u1_Y NAND2xp5_ASAP7_75t_R\n)"), 1) << text;
        expect_contains(text, "\nvcharge port_w_u1_Y w_u1_Y 0\n");
        EXPECT_EQ(text.find("r_u2"), std::string::npos);

        // one capacitor a receiver pin, none at the port sink
        EXPECT_EQ(occurrences(text, R"(\ncs\d+ )"), 2) << text;
        EXPECT_TRUE(near(element_value(text, "cs1"), rising ? inverter.rise_farads : inverter.fall_farads)) << edge;
        EXPECT_TRUE(near(element_value(text, "cs2"), rising ? gate.rise_farads : gate.fall_farads)) << edge;
        expect_contains(text, "\ncs1 w_u2_A 0 ");
        expect_contains(text, "\ncs2 w_u3_B1 0 ");
        expect_contains(text, "\n* u2:A (INVx1_ASAP7_75t_L) " + edge + "_capacitance on net n1\n");

        // only the run's edge, and NAND2xp5 from A with B high rises at the input's fall
        const std::string other = rising ? "fall" : "rise";
        EXPECT_EQ(occurrences(text, "\nmeas tran cell_" + edge + " "), 1) << text;
        EXPECT_EQ(occurrences(text, "\nmeas tran cell_" + other), 0) << text;
        EXPECT_EQ(occurrences(text, "\nmeas tran sink\\d_" + edge + " "), 3) << text;
        const auto timing = plan_points(job, 1.0).front().timing;
        const std::string at = spice::number(rising ? timing.second_edge : timing.first_edge);
        expect_contains(text, "\nlet charge = integ(i(vcharge))\n");
        expect_contains(text, "\nmeas tran charge_" + edge + "_start find charge at=" + at + "\n");
        expect_contains(text, "\nmeas tran charge_" + edge + " find charge when v(w_u1_Y)=0.35 td=" + at + " " + edge
                                  + "=1\n");
        EXPECT_EQ(text.find("{{"), std::string::npos);
    }
}

TEST_F(ReductionDeck, PiModelHoldsEachEdgesModelOfTheNet)
{
    auto plan = branching();
    const auto& job = job_of(plan, "A");
    const liberty::CellLibrary library(options.pin_liberty);
    const auto spef = net::read_spef(cases / "branching.spef");
    const auto loaded = net::load_nets(spef, net::read_verilog(cases / "branching.v"), "branching.v", library);
    const auto found = std::find_if(loaded.begin(), loaded.end(),
                                    [](const net::LoadedNet& each) { return each.models.net == "n1"; });
    ASSERT_NE(found, loaded.end());
    ASSERT_NE(found->models.rise.c1_farads, found->models.fall.c1_farads);

    for (const std::string edge : {"rise", "fall"}) {
        const std::string text = deck(job, StageLoad::pi_model, edge);
        const auto& model = edge == "rise" ? found->models.rise : found->models.fall;
        EXPECT_TRUE(near(element_value(text, "cpnear1 w_u1_Y 0"), model.c1_farads)) << edge;
        EXPECT_TRUE(near(element_value(text, "rpi1 w_u1_Y pi_w_u1_Y"), model.rpi_ohms)) << edge;
        EXPECT_TRUE(near(element_value(text, "cpfar1 pi_w_u1_Y 0"), model.c2_farads)) << edge;
        EXPECT_EQ(occurrences(text, R"(\n[rc]\S* )"), 3) << text;
        EXPECT_EQ(occurrences(text, R"(\nx)"), 1) << text;
        expect_contains(text, "\nxd_u1 vss vdd in_A in_B w_u1_Y NAND2xp5_ASAP7_75t_R\n");
        EXPECT_EQ(text.find("vcharge"), std::string::npos);
        EXPECT_EQ(text.find("charge"), std::string::npos);

        // the settle check holds the driver pin and the far node
        expect_contains(text, "\nmeas tran level_1 find v(w_u1_Y) at=");
        expect_contains(text, "\nmeas tran level_2 find v(pi_w_u1_Y) at=");
        EXPECT_EQ(occurrences(text, R"(\nmeas tran level_)"), 2) << text;
        EXPECT_EQ(occurrences(text, R"(\nmeas tran sink)"), 0) << text;
    }
}

// FAx1 from A with B and CI low switches SN alone, and with B high and CI low CON falls
// while SN rises, so each net takes the capacitance of its own edge.
TEST_F(ReductionDeck, EachNetOfATwoOutputDriverTakesItsOwnEdge)
{
    options.pin_liberty = {release / "workingload_R_tt.lib"};
    const fs::path folder = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/fax1";
    StageCase two_nets{folder / "fax1_con_equal.spef", folder / "fax1_con_equal.v", {20 * pico}, 0};
    auto plan = plan_case(two_nets, options);
    auto job_where = [&](const std::string& output, const std::string& state) -> const StageJob& {
        for (const auto& job : plan.jobs)
            if (job.pin == "A" && job.circuit->nets.at(job.net).output == output && job.state.label() == state)
                return job;
        throw Error("no job from A to " + output + " in state " + state);
    };
    const auto& sn_job = job_where("SN", "B=0,CI=0");
    const auto& con_job = job_where("CON", "B=1,CI=0");
    const auto& nets = sn_job.circuit->nets;
    ASSERT_EQ(nets.size(), 2u);
    const std::size_t con = nets[0].output == "CON" ? 0 : 1;
    const std::size_t sn = 1 - con;

    EXPECT_FALSE(net_rises(sn_job, con, "fall"));
    EXPECT_TRUE(net_rises(sn_job, con, "rise"));
    EXPECT_TRUE(net_rises(con_job, sn, "fall"));
    EXPECT_FALSE(net_rises(con_job, sn, "rise"));
    EXPECT_FALSE(net_rises(con_job, con, "fall"));

    const std::string text = deck(con_job, StageLoad::fixed_tree, "fall");
    expect_contains(text, "(INVx1_ASAP7_75t_R) fall_capacitance on net con\n");
    expect_contains(text, "(INVx1_ASAP7_75t_R) rise_capacitance on net sn\n");
}

TEST_F(ReductionDeck, ReceiverMissingFromTheLibrariesIsNamed)
{
    options.pin_liberty = {release / "workingload_R_tt.lib"};
    expect_contains(error_of([&] { branching(); }),
                    "branching.spef:34: net n1: sink u2:A: cell INVx1_ASAP7_75t_L is not in "
                        + (release / "workingload_R_tt.lib").string());

    options.pin_liberty.clear();
    expect_contains(error_of([&] { branching(); }), "the reduction runs need a Liberty file");

    options.reduction = false;
    auto plan = branching();
    const auto& job = job_of(plan, "A");
    expect_contains(error_of([&] { reduction_deck(job, {StageLoad::fixed_tree, "rise"}, plan_points(job, 1.0)); }),
                    "branching.n1.A.Y.B=1: the reduction runs need the receivers' pin capacitance");
}

TEST_F(ReductionDeck, MissingFailedOrGarbledMeasureOfTheFixedTreeFails)
{
    auto plan = branching();
    const auto& job = job_of(plan, "A");
    const ReductionRun run{StageLoad::fixed_tree, "rise"};
    auto settled = [] {
        spice::PointResult point;
        point.label = "s0";
        for (int k = 1; k <= 4; ++k) {
            point.values[fmt::format("level_{}", k)] = 0.0;
            point.values[fmt::format("end_{}", k)] = 0.7;
        }
        for (const std::string prefix : {"cell", "sink1", "sink2", "sink3"}) {
            point.values[prefix + "_rise"] = 10 * pico;
            point.values[prefix + "_rise_transition"] = 20 * pico;
        }
        point.values["charge_rise_start"] = 0;
        point.values["charge_rise"] = 1e-15;
        return point;
    };
    EXPECT_FALSE(point_problem(job, run, settled(), "deck"));

    auto point = settled();
    point.values.erase("charge_rise");
    auto problem = point_problem(job, run, point, "deck");
    ASSERT_TRUE(problem);
    expect_contains(*problem, "measure charge_rise is missing");

    const auto parsed = spice::parse_measures("@point s0\ncharge_rise = 1e-15fC\n@end\n");
    ASSERT_EQ(parsed.points.size(), 1u);
    point = settled();
    point.values.erase("charge_rise");
    point.failed = parsed.points.front().failed;
    problem = point_problem(job, run, point, "deck");
    ASSERT_TRUE(problem);
    expect_contains(*problem, "measure charge_rise failed");

    point = settled();
    point.failed.push_back(spice::unparsed_line);
    expect_contains(error_of([&] { point_problem(job, run, point, "deck"); }), "deck: point s0 failed");
}

namespace {

// A stand-in for ngspice that answers every measure of a deck: settled levels for INVx1,
// 10 ps for each delay and slew, 0 at each charge's start and the given charges at the
// delay threshold, where "omit" prints none.
void stand_in_ngspice(const fs::path& bin, const std::string& rise_charge, const std::string& fall_charge)
{
    fs::create_directories(bin);
    std::ofstream(bin / "ngspice")
        << "#!/bin/sh\n"
        << "awk '/^echo \"@point/ { print \"@point \" substr($3, 1, length($3) - 1) }\n"
        << "/^meas tran/ { name = $3; value = \"1e-11\"\n"
        << "  if (name ~ /^level_/) value = \"0\"; if (name ~ /^end_/) value = \"0.7\"\n"
        << "  if (name ~ /_start$/) value = \"0\"\n"
        << "  if (name == \"charge_rise\") value = \"" << rise_charge << "\"\n"
        << "  if (name == \"charge_fall\") value = \"" << fall_charge << "\"\n"
        << "  if (value != \"omit\") print name \" = \" value }\n"
        << "END { print \"@end\" }' deck.sp > deck.log\n";
    fs::permissions(bin / "ngspice", fs::perms::owner_all);
}

}

// The charge source counts current into the net as positive, so a rising output delivers a
// positive charge and a falling one a negative charge, each over the 0.35 V to the threshold.
TEST_F(ReductionDeck, CeffIsPositiveForBothEdgesAndAWrongSignFails)
{
    const fs::path bin = root / "bin";
    const std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    ::setenv("PATH", (bin.string() + ":" + path).c_str(), 1);
    const StageCase lumped = stage_case("invx1_port.spef", "invx1_port.v");

    stand_in_ngspice(bin, "1.008e-15", "-1.008e-15");
    auto validation = validate({lumped}, options);
    ASSERT_EQ(validation.rows.size(), 2u);
    EXPECT_EQ(validation.transients, 5);
    for (const auto& row : validation.rows) {
        ASSERT_TRUE(row.fixed_tree) << row.edge;
        ASSERT_TRUE(row.pi) << row.edge;
        EXPECT_NEAR(row.fixed_tree->ceff_farads / femto, 2.88, 1e-9) << row.edge;
    }

    // a wrong sign on either edge, and no charge at all, just past the bound
    const std::array<std::tuple<const char*, const char*, const char*, const char*>, 3> wrong = {{
        {"-1.008e-15", "-1.008e-15", "rise", "-2.88"},
        {"1.008e-15", "1.008e-15", "fall", "-2.88"},
        {"0", "-1.008e-15", "rise", "0"},
    }};
    for (const auto& [rise, fall, edge, ceff] : wrong) {
        stand_in_ngspice(bin, rise, fall);
        expect_contains(error_of([&] { validate({lumped}, options); }),
                        fmt::format("invx1_port.out.A.Y.fixed_tree.{}: point s0 gives a {} Ceff of {} fF", edge, edge,
                                    ceff));
    }
    stand_in_ngspice(bin, "1e-21", "-1.008e-15");
    EXPECT_NEAR(validate({lumped}, options).rows.front().fixed_tree->ceff_farads / femto, 1e-21 / 0.35 / femto, 1e-12);

    // a garbled charge fails the deck, and a missing one the point after its retries
    stand_in_ngspice(bin, "1.008e-15fC", "-1.008e-15");
    std::string message = error_of([&] { validate({lumped}, options); });
    expect_contains(message, "invx1_port.out.A.Y.fixed_tree.rise: ngspice failed");
    expect_contains(message, "measure charge_rise has no number: charge_rise = 1.008e-15fC");

    stand_in_ngspice(bin, "1.008e-15", "omit");
    message = error_of([&] { validate({lumped}, options); });
    ::setenv("PATH", path.c_str(), 1);
    expect_contains(message, "invx1_port.out.A.Y.fixed_tree.fall.stretch4: point s0 at 20 ps: measure charge_fall is "
                             "missing after the half period was doubled 2 times");
}

TEST(ValidationJson, ReductionKeysOnlyWhereTheRowHasThem)
{
    Validation validation;
    validation.corner = "tt";
    validation.rows = {case_row("nand2.v", "NAND2xp5_ASAP7_75t_R", "B=1", 30)};
    validation.rows[0].sinks = {{"u2:A", 40 * pico, 25 * pico}};
    auto document = to_json(validation);
    EXPECT_FALSE(document["stages"][0].contains("fixed_tree"));
    EXPECT_FALSE(document["stages"][0].contains("pi"));
    EXPECT_EQ(format_table(validation).find("Ceff"), std::string::npos);

    validation.rows[0].fixed_tree =
        FixedTreeResult{29 * pico, 21 * pico, 2.5 * femto, {{"u2:A", 38 * pico, 24 * pico}}};
    validation.rows[0].pi = PiResult{31 * pico, 22 * pico};
    document = to_json(validation);
    const auto& stage = document["stages"][0];
    EXPECT_NEAR(stage["fixed_tree"]["cell_delay_ps"].get<double>(), 29, 1e-9);
    EXPECT_NEAR(stage["fixed_tree"]["driver_slew_ps"].get<double>(), 21, 1e-9);
    EXPECT_NEAR(stage["fixed_tree"]["ceff_ff"].get<double>(), 2.5, 1e-9);
    EXPECT_EQ(stage["fixed_tree"]["sinks"][0]["pin"], "u2:A");
    EXPECT_NEAR(stage["fixed_tree"]["sinks"][0]["delay_ps"].get<double>(), 38, 1e-9);
    EXPECT_NEAR(stage["fixed_tree"]["sinks"][0]["slew_ps"].get<double>(), 24, 1e-9);
    EXPECT_NEAR(stage["pi"]["cell_delay_ps"].get<double>(), 31, 1e-9);
    EXPECT_NEAR(stage["pi"]["driver_slew_ps"].get<double>(), 22, 1e-9);
    EXPECT_EQ(stage["pi"].size(), 2u);
    EXPECT_EQ(stage["fixed_tree"].size(), 4u);
    EXPECT_NEAR(stage["cell_delay_ps"].get<double>(), 30, 1e-9);

    const std::string table = format_table(validation);
    expect_contains(table, "tree delay  tree slew  Ceff fF  pi delay   pi slew");
    expect_contains(table, "    29.000     21.000    2.500    31.000    22.000  ");
    expect_contains(table, "u2:A 40.000 / 25.000 (38.000 / 24.000)");
}

// INVx1_ASAP7_75t_R into a SPEF that is itself a pi model: the tree run and the pi run
// simulate the same circuit, so they must agree.
TEST_F(ValidateSimulation, FixedTreeAndPiModelAgreeWhereTheTreeIsAPiModel)
{
    options.reduction = true;
    options.pin_liberty = {release / "workingload_R_tt.lib"};
    const fs::path nets = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets";
    StageCase pi_net{nets / "pi_invx1_1k_5f.spef", nets / "pi_invx1_1k_5f.v", {20 * pico}, 0};
    auto validation = validate({pi_net}, options);
    ASSERT_EQ(validation.rows.size(), 2u);
    EXPECT_EQ(validation.transients, 5);
    for (const auto& row : validation.rows) {
        ASSERT_TRUE(row.fixed_tree && row.pi) << row.edge;
        EXPECT_NEAR(row.pi->cell_delay_seconds, row.fixed_tree->cell_delay_seconds,
                    0.002 * row.fixed_tree->cell_delay_seconds)
            << row.edge;
        EXPECT_NEAR(row.pi->driver_slew_seconds, row.fixed_tree->driver_slew_seconds,
                    0.002 * row.fixed_tree->driver_slew_seconds)
            << row.edge;

        // shielded: Ceff lies between C1 and the total of 5.3 fF
        EXPECT_GT(row.fixed_tree->ceff_farads / femto, 0.3) << row.edge;
        EXPECT_LT(row.fixed_tree->ceff_farads / femto, 5.3) << row.edge;
    }
}

// A net of 1.1 fF behind at most 65 ohm into two NAND2xp5_ASAP7_75t_R pins takes the charge
// of its capacitance and the pins' up to its delay threshold, less the lag of its far nodes
// of under 1 %, so ngspice's Ceff must be that sum for each edge, which a factor of 2 or a
// swapped sign would miss.
TEST_F(ValidateSimulation, CeffOfALumpedNetIsItsCapacitancePlusThePins)
{
    options.reduction = true;
    options.pin_liberty = {release / "workingload_R_tt.lib"};
    const liberty::CellLibrary library(options.pin_liberty);
    const auto first = library.pin_capacitance("NAND2xp5_ASAP7_75t_R", "A");
    const auto second = library.pin_capacitance("NAND2xp5_ASAP7_75t_R", "B");
    const fs::path nets = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets";
    StageCase lumped{nets / "lumped_invx1_ohm.spef", nets / "lumped_invx1_ohm.v", {20 * pico}, 0};
    auto validation = validate({lumped}, options);
    ASSERT_EQ(validation.rows.size(), 2u);
    EXPECT_EQ(validation.transients, 5);
    for (const auto& row : validation.rows) {
        ASSERT_TRUE(row.fixed_tree && row.pi) << row.edge;
        const bool rising = row.edge == "rise";
        const double expected = 1.1 * femto + (rising ? first.rise_farads + second.rise_farads
                                                      : first.fall_farads + second.fall_farads);
        EXPECT_NEAR(row.fixed_tree->ceff_farads, expected, 0.02 * expected) << row.edge;
        EXPECT_LT(row.fixed_tree->ceff_farads, expected) << row.edge;
        EXPECT_NEAR(row.pi->cell_delay_seconds, row.fixed_tree->cell_delay_seconds,
                    0.002 * row.fixed_tree->cell_delay_seconds)
            << row.edge;
    }
}

// The deck joins the two nodes of this net's 0 ohm resistor, as the tree does, so the net is one
// capacitance of 2.5 fF with one INVx1_ASAP7_75t_R pin, and ngspice's Ceff must be that sum for
// each edge. Written as a 1e-12 ohm resistor, the reference run had failed its rise-slew measure.
TEST_F(ValidateSimulation, ZeroOhmResistorJoinsItsNodes)
{
    options.reduction = true;
    options.pin_liberty = {release / "workingload_R_tt.lib"};
    const liberty::CellLibrary library(options.pin_liberty);
    const auto pin = library.pin_capacitance("INVx1_ASAP7_75t_R", "A");
    const fs::path nets = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets";
    StageCase zero{nets / "lumped_invx1_no_resistance.spef", nets / "lumped_invx1_no_resistance.v", {20 * pico}, 0};
    auto validation = validate({zero}, options);
    ASSERT_EQ(validation.rows.size(), 2u);
    for (const auto& row : validation.rows) {
        ASSERT_TRUE(row.fixed_tree && row.pi) << row.edge;
        const double expected = 2.5 * femto + (row.edge == "rise" ? pin.rise_farads : pin.fall_farads);
        EXPECT_NEAR(row.fixed_tree->ceff_farads, expected, 0.02 * expected) << row.edge;
        EXPECT_NEAR(row.pi->cell_delay_seconds, row.fixed_tree->cell_delay_seconds,
                    0.002 * row.fixed_tree->cell_delay_seconds)
            << row.edge;
    }
}
