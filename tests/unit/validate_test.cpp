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

#include "ceff/stages.hpp"
#include "ceff/validate.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "liberty/library.hpp"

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
