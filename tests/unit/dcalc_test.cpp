#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <tuple>
#include <vector>

#include <unistd.h>

#include <gtest/gtest.h>

#include "ceff/current_data.hpp"
#include "ceff/dcalc.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "liberty/library.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::ceff;

namespace {

const fs::path cases = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets/unit";

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

CurrentRun no_current_data(const std::vector<CurrentRequest>& requests)
{
    throw Error(std::to_string(requests.size()) + " current data requests in a ramp test");
}

DelayCalculation calculate(const std::string& verilog, double input_slew_ps = 20, const std::string& model = "ramp",
                           const std::string& spef = "dcalc.spef")
{
    StageCase stage_case{cases / spef, cases / verilog, {input_slew_ps * pico}, 0};
    return calculate_delays({stage_case}, {cases / "dcalc.lib"}, {model}, no_current_data);
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "message: " << message << "\nexpected: " << part;
}

// C1 + C2 (1 - (tau / t50) (1 - exp(-t50 / tau))) in fF, with kohm, fF and ps
double closed_form_ff(double c1_ff, double rpi_kohm, double c2_ff, double t50_ps)
{
    double tau_ps = rpi_kohm * c2_ff;
    return c1_ff + c2_ff * (1 - tau_ps / t50_ps * (1 - std::exp(-t50_ps / tau_ps)));
}

const StageResult& stage_of(const DelayCalculation& calculation, const std::string& edge)
{
    for (const auto& stage : calculation.stages)
        if (stage.edge == edge)
            return stage;
    throw Error("no " + edge + " stage");
}

}

// The one-segment net n1 is its own pi model: C1 0.5 fF, Rpi 2 kohm, C2 2 fF of wire plus the
// rise_heavy pin, 1.5 fF rising and 0.5 fF falling. The slew tables hold 16 ps rising over 10 to
// 90 % and 40 ps falling over 20 to 80 %, so t50 is 10 ps rising and 33.33 ps falling.
TEST(Dcalc, CeffMatchesClosedFormPerEdge)
{
    DelayCalculation calculation = calculate("dcalc.v");
    ASSERT_EQ(calculation.stages.size(), 2u);

    const StageResult& rise = stage_of(calculation, "rise");
    const StageResult& fall = stage_of(calculation, "fall");
    for (const StageResult* stage : {&rise, &fall}) {
        EXPECT_EQ(stage->net, "n1");
        EXPECT_EQ(stage->driver, "u1:Y");
        EXPECT_EQ(stage->driver_cell, "driver_cell");
        EXPECT_EQ(stage->arc, "A to Y");
        EXPECT_NEAR(stage->input_slew_seconds / pico, 20, 1e-12);
    }

    double rise_ceff_ff = closed_form_ff(0.5, 2, 3.5, 16 / 0.8 / 2);
    double fall_ceff_ff = closed_form_ff(0.5, 2, 2.5, 40 / 0.6 / 2);
    EXPECT_NEAR(rise.ramp->ceff_farads / femto, rise_ceff_ff, 1e-9);
    EXPECT_NEAR(fall.ramp->ceff_farads / femto, fall_ceff_ff, 1e-9);
    EXPECT_NEAR(rise.ramp->ceff_share, rise_ceff_ff / 4, 1e-9);
    EXPECT_NEAR(fall.ramp->ceff_share, fall_ceff_ff / 3, 1e-9);

    // delay tables linear in slew and load: rise 5 + 0.1 slew + 3 load, fall 7 + 0.2 slew + 2 load
    EXPECT_NEAR(rise.ramp->delay_seconds / pico, 7 + 3 * rise_ceff_ff, 1e-9);
    EXPECT_NEAR(fall.ramp->delay_seconds / pico, 11 + 2 * fall_ceff_ff, 1e-9);
    EXPECT_NEAR(rise.ramp->lumped_delay_seconds / pico, 7 + 3 * 4.0, 1e-9);
    EXPECT_NEAR(fall.ramp->lumped_delay_seconds / pico, 11 + 2 * 3.0, 1e-9);
    EXPECT_NEAR(rise.ramp->slew_seconds / pico, 16, 1e-9);
    EXPECT_NEAR(fall.ramp->slew_seconds / pico, 40, 1e-9);
}

TEST(Dcalc, PortDrivenNetIsSkipped)
{
    DelayCalculation calculation = calculate("dcalc.v");
    ASSERT_EQ(calculation.skipped.size(), 1u);
    EXPECT_EQ(calculation.skipped[0].net, "a");
    EXPECT_EQ(calculation.skipped[0].driver, "a");
    for (const auto& stage : calculation.stages)
        EXPECT_NE(stage.net, "a");
    expect_contains(format_table(calculation), "dcalc.spef skipped, driven from port a");
    EXPECT_EQ(to_json(calculation)["skipped"][0]["net"], "a");
}

TEST(Dcalc, ErrorsNameTheirCause)
{
    expect_contains(error_of([] { calculate("dcalc_absent.v"); }), "cell absent_driver is not in");
    expect_contains(error_of([] { calculate("dcalc_untimed.v"); }),
                    "cell untimed_driver pin Y has no default timing group");
    expect_contains(error_of([] { calculate("dcalc.v", 50); }),
                    "net n1, arc A to Y, rise edge: input slew 50 ps is outside index_1 of the delay table");
    expect_contains(error_of([] { calculate("dcalc.v", 20, "thevenin"); }),
                    "unknown driver model 'thevenin', the models are current, ramp");
    expect_contains(error_of([] { calculate("three_segment.v", 20, "ramp", "garbled.spef"); }),
                    "garbled.spef:15: net n1: cannot read '1 u1:Y u2:A', expected 'id node node value'");
}

namespace {

const char* extra_library = R"(library (extra) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell (extra_cell) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.7;
      fall_capacitance : 0.6;
    }
  }
}
)";

fs::path write_library(const std::string& name, const std::string& text)
{
    fs::path folder = fs::temp_directory_path() / ("workingload_dcalc_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    fs::path path = folder / name;
    std::ofstream(path) << text;
    return path;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos)
        throw Error("no '" + from + "' to replace");
    return text.replace(at, from.size(), to);
}

}

TEST(CellLibraries, CellsOfSeveralFilesReadAsOne)
{
    auto extra = write_library("extra.lib", extra_library);
    liberty::CellLibrary library(std::vector<fs::path>{cases / "dcalc.lib", extra});
    EXPECT_NEAR(library.pin_capacitance("extra_cell", "A").rise_farads / femto, 0.7, 1e-12);
    EXPECT_EQ(library.driver_arcs("driver_cell", "Y").size(), 1u);
    expect_contains(library.source(), "dcalc.lib, ");

    // either order
    liberty::CellLibrary reversed(std::vector<fs::path>{extra, cases / "dcalc.lib"});
    EXPECT_EQ(reversed.driver_arcs("driver_cell", "Y").size(), 1u);
}

TEST(CellLibraries, UnequalUnitsOrACellTwiceFail)
{
    auto extra = write_library("extra.lib", extra_library);
    auto other_unit = write_library("other_unit.lib", replaced(extra_library, "\"1ps\"", "\"1ns\""));
    auto other_slew = write_library("other_slew.lib", replaced(extra_library, "fall : 80", "fall : 90"));
    auto twice = write_library("twice.lib", replaced(extra_library, "extra_cell", "driver_cell"));
    expect_contains(error_of([&] { liberty::CellLibrary({cases / "dcalc.lib", other_unit}); }),
                    "other_unit.lib gives time_unit '1ns'");
    expect_contains(error_of([&] { liberty::CellLibrary({cases / "dcalc.lib", other_slew}); }),
                    "gives slew_upper_threshold_pct_fall '90'");
    expect_contains(error_of([&] { liberty::CellLibrary({cases / "dcalc.lib", twice}); }),
                    "cell driver_cell is in");
    expect_contains(error_of([&] { liberty::CellLibrary(std::vector<fs::path>{}); }), "no Liberty file named");
}

// With the rise_heavy pin, n1 carries 9 fF rising, past the last load index of 8 fF, and
// 8 fF falling, on it.
TEST(Dcalc, UnfitStageIsListedWhenAsked)
{
    StageCase stage_case{cases / "dcalc_heavy.spef", cases / "dcalc.v", {20 * pico}, 0};
    auto calculation = calculate_delays({stage_case}, {cases / "dcalc.lib"}, {"ramp"}, no_current_data, true);
    ASSERT_EQ(calculation.stages.size(), 1u);
    EXPECT_EQ(calculation.stages[0].edge, "fall");
    ASSERT_EQ(calculation.skipped.size(), 2u);
    expect_contains(calculation.skipped[1].reason,
                    "at 20 ps: net n1, arc A to Y, rise edge: C1 + C2 9 fF is outside index_2 of the delay table");

    expect_contains(error_of([&] { calculate_delays({stage_case}, {cases / "dcalc.lib"}, {"ramp"}, no_current_data); }),
                    "C1 + C2 9 fF is outside index_2");
}

TEST(Dcalc, SkippedStageNamesItsArcEdgeAndSlew)
{
    StageCase stage_case{cases / "dcalc_heavy.spef", cases / "dcalc.v", {20 * pico}, 0};
    auto calculation = calculate_delays({stage_case}, {cases / "dcalc.lib"}, {"ramp"}, no_current_data, true);
    auto document = to_json(calculation);
    ASSERT_EQ(document["skipped"].size(), 2u);
    EXPECT_FALSE(document["skipped"][0].contains("arc"));
    EXPECT_EQ(document["skipped"][1]["arc"], "A to Y");
    EXPECT_EQ(document["skipped"][1]["edge"], "rise");
    EXPECT_NEAR(document["skipped"][1]["input_slew_ps"].get<double>(), 20, 1e-9);
}

namespace {

// A driver whose conductance turns on over the input slew: lumped load C crosses level u when
// the integral of G reaches -C ln(1 - u), as in current_test.cpp. Its waveforms differ by slew.
CurrentRun analytic_data(const std::vector<CurrentRequest>& requests, std::vector<CurrentRequest>& seen)
{
    CurrentRun run;
    for (const auto& request : requests) {
        seen.push_back(request);
        const double conductance = 1e-3;
        const double ramp = request.input_slew_seconds;
        auto crossing = [&](double load, double level) {
            double needed = -load * std::log(1 - level) / conductance;
            return needed <= ramp / 2 ? std::sqrt(2 * ramp * needed) : needed + ramp / 2;
        };
        CurrentData data;
        for (EdgeWaveforms* edge : {&data.rise, &data.fall}) {
            edge->swing_volts = 0.7;
            edge->levels = current_levels();
            for (int j = 0; j < current_load_count; ++j) {
                double load = 0.05 * femto * std::pow(request.largest_load_farads / (0.05 * femto),
                                                      double(j) / (current_load_count - 1));
                LoadResponse response{load, {}};
                for (double level : edge->levels)
                    response.crossing_seconds.push_back(crossing(load, level));
                edge->loads.push_back(response);
            }
        }
        data.rise_levels = EdgeLevels{0.5, 0.1, 0.9, 1};
        data.fall_levels = EdgeLevels{0.5, 0.2, 0.8, 1};
        run.data[request] = data;
    }
    return run;
}

}

// 30 ps lies halfway between the index points 20 and 40 ps, so the current model runs at both
// and its Ceff at 30 ps is their mean, with the delay looked up at 30 ps.
TEST(Dcalc, CurrentModelBetweenSlewIndexPoints)
{
    std::vector<CurrentRequest> seen;
    auto source = [&](const std::vector<CurrentRequest>& requests) { return analytic_data(requests, seen); };
    auto at = [&](double slew_ps) {
        StageCase stage_case{cases / "dcalc.spef", cases / "dcalc.v", {slew_ps * pico}, 0};
        return calculate_delays({stage_case}, {cases / "dcalc.lib"}, {"current"}, source);
    };
    auto low = stage_of(at(20), "rise");
    auto high = stage_of(at(40), "rise");
    seen.clear();
    auto middle = stage_of(at(30), "rise");

    ASSERT_EQ(seen.size(), 4u);
    EXPECT_NEAR(seen[0].input_slew_seconds / pico, 20, 1e-9);
    EXPECT_NEAR(seen[1].input_slew_seconds / pico, 40, 1e-9);
    ASSERT_TRUE(middle.current);
    const auto& slews = middle.current->index_slews_seconds;
    ASSERT_EQ(slews.size(), 2u);
    EXPECT_NEAR(slews[0] / pico, 20, 1e-9);
    EXPECT_NEAR(slews[1] / pico, 40, 1e-9);

    double low_ceff = low.current->result.ceff_farads;
    double high_ceff = high.current->result.ceff_farads;
    EXPECT_GT(std::abs(high_ceff - low_ceff), 0.01 * femto);
    EXPECT_NEAR(middle.current->result.ceff_farads / femto, (low_ceff + high_ceff) / 2 / femto, 1e-9);

    // rise delay table 5 + 0.1 slew + 3 load in ps and fF
    EXPECT_NEAR(middle.current->result.delay_seconds / pico,
                5 + 0.1 * 30 + 3 * middle.current->result.ceff_farads / femto, 1e-9);
    EXPECT_GE(middle.current->result.ceff_farads, 0.5 * femto);
    EXPECT_LE(middle.current->result.ceff_farads, 4.0 * femto);
}

namespace {

// A side state of the made-up cell state_driver from A to Y, with tables over slew and load
// of the form offset + slew_slope slew + load_slope load, in ps and fF.
struct Linear {
    double offset = 0;
    double slew_slope = 0;
    double load_slope = 0;

    double at(double slew_ps, double load_ff) const { return offset + slew_slope * slew_ps + load_slope * load_ff; }
};

struct StateTables {
    std::string when;   // empty for a default group
    Linear cell_rise;
    Linear rise_transition;
    Linear cell_fall;
    Linear fall_transition;
};

std::string linear_table(const char* type, const Linear& linear)
{
    std::string rows;
    for (double slew : {10.0, 20.0, 40.0}) {
        std::string row;
        for (double load : {1.0, 2.0, 4.0, 8.0})
            row += (row.empty() ? "" : ", ") + std::to_string(linear.at(slew, load));
        rows += (rows.empty() ? "\"" : ", \"") + row + "\"";
    }
    return std::string("        ") + type + " (delay) {\n          index_1 (\"10, 20, 40\");\n"
           + "          index_2 (\"1, 2, 4, 8\");\n          values (" + rows + ");\n        }\n";
}

using Values = std::vector<double>;

// A receiver_capacitance group over 5, 10, 20 ... 1280 ps, one value in fF an index point.
std::string receiver_group(const Values& first_rise, const Values& first_fall, const Values& second_rise,
                           const Values& second_fall)
{
    std::string group = "      receiver_capacitance () {\n";
    for (const auto& [type, table] : {std::pair{"receiver_capacitance1_rise", &first_rise},
                                      std::pair{"receiver_capacitance1_fall", &first_fall},
                                      std::pair{"receiver_capacitance2_rise", &second_rise},
                                      std::pair{"receiver_capacitance2_fall", &second_fall}}) {
        std::string values;
        for (double value : *table)
            values += (values.empty() ? "" : ", ") + std::to_string(value);
        group += std::string("        ") + type + " (receiver_capacitance_template_9_1) {\n"
                 + "          index_1 (\"5, 10, 20, 40, 80, 160, 320, 640, 1280\");\n"
                 + "          values (\"" + values + "\");\n        }\n";
    }
    return group + "      }\n";
}

// the same with one value a table
std::string receiver_group(double first_rise, double first_fall, double second_rise, double second_fall)
{
    return receiver_group(Values(9, first_rise), Values(9, first_fall), Values(9, second_rise), Values(9, second_fall));
}

// rise_heavy's whole-swing pin capacitance before and after the threshold
const std::string whole_swing_receiver = receiver_group(1.5, 0.5, 1.5, 0.5);

// state_driver's output follows A, and its groups from A are conditioned on B. function names
// the inputs that must have a timing group, and receiver is the receiver_capacitance group of
// rise_heavy's pin.
std::string state_library(const std::vector<StateTables>& states, const std::string& function = "A",
                          const std::string& receiver = whole_swing_receiver)
{
    std::string groups;
    for (const auto& state : states) {
        groups += "      timing () {\n        related_pin : \"A\";\n";
        if (!state.when.empty())
            groups += "        when : \"" + state.when + "\";\n";
        groups += linear_table("cell_rise", state.cell_rise) + linear_table("rise_transition", state.rise_transition)
                  + linear_table("cell_fall", state.cell_fall) + linear_table("fall_transition", state.fall_transition)
                  + "      }\n";
    }
    return R"(library (states) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (receiver_capacitance_template_9_1) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320, 640, 1280");
  }
  cell (state_driver) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.5;
      fall_capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : ")" + function + R"(";
)" + groups + R"(    }
  }
  cell (rise_heavy) {
    pin (A) {
      direction : input;
      rise_capacitance : 1.5;
      fall_capacitance : 0.5;
)" + receiver + R"(    }
  }
}
)";
}

const char* state_netlist = R"(module states (a, b);
  input a;
  input b;
  wire n1;

  state_driver u1 (.A(a), .B(b), .Y(n1));
  rise_heavy u2 (.A(n1));
endmodule
)";

// dcalc's n1 driven by state_driver, at the input slew, with the one model
DelayCalculation calculate_states(const std::vector<StateTables>& states, const std::string& model = "ramp",
                                  double input_slew_ps = 20, const CurrentDataSource& source = no_current_data)
{
    auto liberty = write_library("states.lib", state_library(states));
    auto verilog = write_library("states.v", state_netlist);
    StageCase stage_case{cases / "dcalc.spef", verilog, {input_slew_ps * pico}, 0};
    return calculate_delays({stage_case}, {liberty}, {model}, source);
}

const PinSlew& pin_slew_of(const DelayCalculation& calculation, const std::string& edge)
{
    for (const auto& pin : calculation.pin_slews)
        if (pin.edge == edge)
            return pin;
    throw Error("no " + edge + " pin slew");
}

const Linear rise_delay{5, 0.1, 3};
const Linear fall_delay{7, 0.2, 2};

}

// The default group, where an arc has `when` groups, is not a state of its own.
TEST(CellLibraries, InputArcsHoldTheSideStates)
{
    auto both = write_library("both.lib", state_library({{"", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}},
                                                         {"B", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}},
                                                         {"!B", rise_delay, {30, 0, 0}, fall_delay, {40, 0, 0}}}));
    auto arcs = liberty::CellLibrary(both).input_arcs("state_driver", "Y");
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related_pin, "A");
    EXPECT_TRUE(arcs[0].has_default);
    ASSERT_EQ(arcs[0].states.size(), 2u);
    EXPECT_EQ(arcs[0].states[0].when, "B");
    EXPECT_EQ(arcs[0].states[1].when, "!B");

    auto default_only = liberty::CellLibrary(cases / "dcalc.lib").input_arcs("driver_cell", "Y");
    ASSERT_EQ(default_only.size(), 1u);
    EXPECT_TRUE(default_only[0].has_default);
    ASSERT_EQ(default_only[0].states.size(), 1u);
    EXPECT_EQ(default_only[0].states[0].when, "");

    auto when_only = write_library("when_only.lib", state_library({{"B", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}}}));
    auto arc = liberty::CellLibrary(when_only).input_arcs("state_driver", "Y");
    ASSERT_EQ(arc.size(), 1u);
    EXPECT_FALSE(arc[0].has_default);
    EXPECT_EQ(arc[0].states.size(), 1u);

    auto twice = write_library("twice_default.lib", state_library({{"", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}},
                                                                   {"", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}}}));
    expect_contains(error_of([&] { liberty::CellLibrary(twice).input_arcs("state_driver", "Y"); }),
                    "cell state_driver pin Y has two default timing groups from A in ");
}

// An input that the function names with no timing group, and an output with none at all, fail
// naming cell, pins and file.
TEST(Dcalc, ArcWithoutAnyGroupFails)
{
    const StateTables state{"B", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}};
    auto half = write_library("half_timed.lib", state_library({state}, "A B"));
    auto verilog = write_library("states.v", state_netlist);
    StageCase stage_case{cases / "dcalc.spef", verilog, {20 * pico}, 0};
    std::string message = error_of([&] { calculate_delays({stage_case}, {half}, {"ramp"}, no_current_data); });
    expect_contains(message, "net n1");
    expect_contains(message, "cell state_driver pin Y has no default timing group and no `when` group from input pin "
                             "B in " + half.string());
    expect_contains(error_of([&] { liberty::CellLibrary(half).input_arcs("state_driver", "Y"); }),
                    "from input pin B in " + half.string());

    auto untimed = write_library("untimed.lib", state_library({}));
    expect_contains(error_of([&] { calculate_delays({stage_case}, {untimed}, {"ramp"}, no_current_data); }),
                    "cell state_driver pin Y has no default timing group and no `when` group from input pin A in "
                        + untimed.string());
    auto no_function = write_library("no_function.lib", state_library({}, ""));
    expect_contains(error_of([&] { liberty::CellLibrary(no_function).input_arcs("state_driver", "Y"); }),
                    "cell state_driver pin Y has no default timing group and no `when` group from an input pin in "
                        + no_function.string());
}

// Where an arc has `when` groups alone, both models run on the tables of the state whose delay is
// largest at the input slew and C1 + C2, whichever comes first in the file.
TEST(Dcalc, WhenOnlyArcTakesTheSlowestState)
{
    const StateTables fast{"B", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}};
    const StateTables slow{"!B", {6, 0.1, 3}, {24, 0, 0}, {8, 0.2, 2}, {30, 0, 0}};
    for (const auto& order : {std::vector<StateTables>{fast, slow}, std::vector<StateTables>{slow, fast}}) {
        auto calculation = calculate_states(order);
        ASSERT_EQ(calculation.stages.size(), 2u);
        const StageResult& rise = stage_of(calculation, "rise");
        const StageResult& fall = stage_of(calculation, "fall");
        EXPECT_EQ(rise.arc, "A to Y");
        EXPECT_EQ(rise.state, "!B");
        EXPECT_EQ(fall.state, "!B");

        // t50 from the slow state's slews, 24 ps over 0.8 and 30 ps over 0.6, halved
        double rise_ceff_ff = closed_form_ff(0.5, 2, 3.5, 24 / 0.8 / 2);
        double fall_ceff_ff = closed_form_ff(0.5, 2, 2.5, 30 / 0.6 / 2);
        EXPECT_NEAR(rise.ramp->ceff_farads / femto, rise_ceff_ff, 1e-9);
        EXPECT_NEAR(fall.ramp->ceff_farads / femto, fall_ceff_ff, 1e-9);
        EXPECT_NEAR(rise.ramp->delay_seconds / pico, slow.cell_rise.at(20, rise_ceff_ff), 1e-9);
        EXPECT_NEAR(fall.ramp->delay_seconds / pico, slow.cell_fall.at(20, fall_ceff_ff), 1e-9);
        EXPECT_NEAR(rise.ramp->slew_seconds / pico, 24, 1e-9);

        auto document = to_json(calculation);
        EXPECT_EQ(document["stages"][0]["state"], "!B");
        expect_contains(format_table(calculation), "A to Y  !B   ");
    }
}

// Two states tie in delay, so the first in the file is the slowest, and the slew passed on is
// the larger of their slews, each read at the stage's Ceff, in either order.
TEST(Dcalc, PinSlewIsTheLargestOverTiedStates)
{
    const StateTables flat{"B", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}};
    const StateTables loaded{"!B", rise_delay, {10, 0, 6}, fall_delay, {20, 0, 1}};
    for (bool flat_first : {true, false}) {
        auto calculation = calculate_states(flat_first ? std::vector<StateTables>{flat, loaded}
                                                       : std::vector<StateTables>{loaded, flat});
        const StageResult& rise = stage_of(calculation, "rise");
        const StageResult& fall = stage_of(calculation, "fall");
        EXPECT_EQ(rise.state, flat_first ? "B" : "!B");
        EXPECT_EQ(fall.state, flat_first ? "B" : "!B");

        ASSERT_EQ(calculation.pin_slews.size(), 2u);
        const PinSlew& rise_pin = pin_slew_of(calculation, "rise");
        const PinSlew& fall_pin = pin_slew_of(calculation, "fall");
        const double rise_ceff_ff = rise.ramp->ceff_farads / femto;
        const double fall_ceff_ff = fall.ramp->ceff_farads / femto;

        // rising, the loaded state's slew lies above 16 ps at any Ceff from 1 fF
        EXPECT_NEAR(rise_pin.slew_seconds / pico, loaded.rise_transition.at(20, rise_ceff_ff), 1e-9);
        EXPECT_GT(rise_pin.slew_seconds / pico, 16);
        EXPECT_EQ(rise_pin.state, "!B");
        EXPECT_EQ(rise_pin.arc, "A to Y");
        EXPECT_EQ(rise_pin.net, "n1");
        EXPECT_EQ(rise_pin.driver, "u1:Y");
        EXPECT_NEAR(rise_pin.input_slew_seconds / pico, 20, 1e-9);

        // falling, the flat state's 40 ps lies above 20 + Ceff
        EXPECT_NEAR(fall_pin.slew_seconds / pico, 40, 1e-9);
        EXPECT_LT(loaded.fall_transition.at(20, fall_ceff_ff), 40);
        EXPECT_EQ(fall_pin.state, "B");

        auto document = to_json(calculation);
        ASSERT_EQ(document["pin_slews"].size(), 2u);
        const auto& entry = document["pin_slews"][0]["edge"] == "rise" ? document["pin_slews"][0]
                                                                      : document["pin_slews"][1];
        EXPECT_NEAR(entry["slew_ps"].get<double>(), rise_pin.slew_seconds / pico, 1e-9);
        EXPECT_EQ(entry["state"], "!B");
        EXPECT_EQ(entry["arc"], "A to Y");
        EXPECT_EQ(entry["spef"], (cases / "dcalc.spef").string());
        EXPECT_EQ(entry["net"], "n1");
        EXPECT_EQ(entry["driver"], "u1:Y");
        EXPECT_NEAR(entry["input_slew_ps"].get<double>(), 20, 1e-9);
    }
}

// An arc of one default group runs on it, as before, and passes on its own slew.
TEST(Dcalc, DefaultOnlyArcIsItsOneState)
{
    DelayCalculation calculation = calculate("dcalc.v");
    for (const auto& stage : calculation.stages)
        EXPECT_EQ(stage.state, "");
    ASSERT_EQ(calculation.pin_slews.size(), 2u);
    EXPECT_NEAR(pin_slew_of(calculation, "rise").slew_seconds / pico, 16, 1e-9);
    EXPECT_NEAR(pin_slew_of(calculation, "fall").slew_seconds / pico, 40, 1e-9);
    EXPECT_EQ(pin_slew_of(calculation, "rise").state, "");
    EXPECT_EQ(pin_slew_of(calculation, "rise").arc, "A to Y");
    expect_contains(format_table(calculation), "n1   u1:Y    rise          20.00       16.000  A to Y  -\n");
}

// A pin edge with a skipped stage gets no pin slew.
TEST(Dcalc, SkippedStageLeavesNoPinSlew)
{
    StageCase stage_case{cases / "dcalc_heavy.spef", cases / "dcalc.v", {20 * pico}, 0};
    auto calculation = calculate_delays({stage_case}, {cases / "dcalc.lib"}, {"ramp"}, no_current_data, true);
    ASSERT_EQ(calculation.pin_slews.size(), 1u);
    EXPECT_EQ(calculation.pin_slews[0].edge, "fall");
}

// One SPEF under two netlists whose drivers are different cells gives each case its own pin
// slews, the slower cell's in both orders of the cases, where a key by SPEF alone would pass on
// the larger slew for both.
TEST(Dcalc, EachCaseOfOneSpefGetsItsOwnPinSlew)
{
    std::string library = state_library({{"", rise_delay, {16, 0, 0}, fall_delay, {40, 0, 0}}});
    const std::string slow = state_library({{"", rise_delay, {30, 0, 0}, fall_delay, {50, 0, 0}}});
    const std::string cell_start = "  cell (state_driver) {";
    const std::string cell_end = "  cell (rise_heavy) {";
    std::string slow_cell = slow.substr(slow.find(cell_start), slow.find(cell_end) - slow.find(cell_start));
    slow_cell.replace(0, cell_start.size(), "  cell (slow_driver) {");
    library.insert(library.find(cell_end), slow_cell);
    const auto liberty = write_library("two_drivers.lib", library);

    std::string slow_netlist = state_netlist;
    slow_netlist.replace(slow_netlist.find("state_driver"), std::string("state_driver").size(), "slow_driver");
    const auto fast_verilog = write_library("fast_driver.v", state_netlist);
    const auto slow_verilog = write_library("slow_driver.v", slow_netlist);
    const StageCase fast_case{cases / "dcalc.spef", fast_verilog, {20 * pico}, 0};
    const StageCase slow_case{cases / "dcalc.spef", slow_verilog, {20 * pico}, 0};

    for (bool fast_first : {true, false}) {
        auto calculation = calculate_delays(fast_first ? std::vector<StageCase>{fast_case, slow_case}
                                                       : std::vector<StageCase>{slow_case, fast_case},
                                            {liberty}, {"ramp"}, no_current_data);
        ASSERT_EQ(calculation.pin_slews.size(), 4u);
        for (const auto& pin : calculation.pin_slews) {
            const bool is_slow = pin.driver_cell == "slow_driver";
            EXPECT_EQ(pin.verilog, (is_slow ? slow_verilog : fast_verilog).string());
            const double expected_ps = pin.edge == "rise" ? (is_slow ? 30 : 16) : (is_slow ? 50 : 40);
            EXPECT_NEAR(pin.slew_seconds / pico, expected_ps, 1e-9) << pin.driver_cell << " " << pin.edge;
        }

        auto document = to_json(calculation);
        ASSERT_EQ(document["pin_slews"].size(), 4u);
        EXPECT_EQ(document["stages"][0]["verilog"], (fast_first ? fast_verilog : slow_verilog).string());
        EXPECT_EQ(document["pin_slews"][0]["verilog"], (fast_first ? fast_verilog : slow_verilog).string());
    }
}

// At 20 ps the state x is the slower and at 40 ps the state y, and at 30 ps y. The current data
// of both index points are asked for in y, the state at the stage's own slew.
TEST(Dcalc, CurrentDataNameTheStateAtTheInputSlew)
{
    const StateTables x{"B", {5, 0.1, 3}, {16, 0, 0}, {7, 0.1, 2}, {40, 0, 0}};
    const StateTables y{"!B", {2, 0.22, 3}, {16, 0, 0}, {4, 0.22, 2}, {40, 0, 0}};
    std::vector<CurrentRequest> seen;
    auto source = [&](const std::vector<CurrentRequest>& requests) { return analytic_data(requests, seen); };
    for (const auto& order : {std::vector<StateTables>{x, y}, std::vector<StateTables>{y, x}}) {
        seen.clear();
        auto calculation = calculate_states(order, "current", 30, source);
        ASSERT_EQ(seen.size(), 4u);
        for (const auto& request : seen)
            EXPECT_EQ(request.state, "!B");
        const StageResult& rise = stage_of(calculation, "rise");
        EXPECT_EQ(rise.state, "!B");
        ASSERT_TRUE(rise.current);
        EXPECT_EQ(rise.current->state, "!B");
        EXPECT_EQ(rise.current->index_slews_seconds.size(), 2u);
        EXPECT_NEAR(rise.current->result.delay_seconds / pico, y.cell_rise.at(30, rise.current->result.ceff_farads / femto),
                    1e-9);

        // at 20 ps alone, x
        seen.clear();
        EXPECT_EQ(stage_of(calculate_states(order, "current", 20, source), "rise").state, "B");
        ASSERT_EQ(seen.size(), 2u);
        EXPECT_EQ(seen[0].state, "B");
    }
}

namespace {

// n1 of the SPEF driven by state_driver with one default group at 20 ps, with rise_heavy's
// receiver_capacitance group as given
DelayCalculation calculate_receiver(const std::string& receiver, const std::vector<std::string>& models,
                                    const std::string& spef, const Linear& rise_slew, const Linear& fall_slew,
                                    bool skip_unfit = false, const CurrentDataSource& source = no_current_data)
{
    auto liberty = write_library("receiver.lib",
                                 state_library({{"", rise_delay, rise_slew, fall_delay, fall_slew}}, "A", receiver));
    auto verilog = write_library("states.v", state_netlist);
    StageCase stage_case{cases / spef, verilog, {20 * pico}, 0};
    return calculate_delays({stage_case}, {liberty}, models, source, skip_unfit);
}

const double ln_nine = std::log(9.0);

}

// On a lumped net of 1 fF of wire, rise_heavy draws 3 fF before its threshold and 1 fF after it,
// and then the other way round. Ceff and the delay follow the first capacitance alone, as with
// 3 fF or 1 fF over the whole edge, and the pin slew lies between the slews of those two loads.
TEST(Dcalc, ReceiverCapacitanceBeforeAndAfterTheThreshold)
{
    std::vector<CurrentRequest> seen;
    auto source = [&](const std::vector<CurrentRequest>& requests) { return analytic_data(requests, seen); };
    auto run = [&](double first, double second) {
        return calculate_receiver(receiver_group(first, first, second, second), {"current", "ramp"},
                                  "dcalc_lumped.spef", {16, 0, 0}, {40, 0, 0}, false, source);
    };
    const auto heavy_then_light = run(3, 1);
    const auto light_then_heavy = run(1, 3);
    const auto heavy = run(3, 3);
    const auto light = run(1, 1);

    for (const char* edge : {"rise", "fall"}) {
        const StageResult& heavy_first = stage_of(heavy_then_light, edge);
        const StageResult& light_first = stage_of(light_then_heavy, edge);
        const StageResult& heavy_alone = stage_of(heavy, edge);
        const StageResult& light_alone = stage_of(light, edge);
        const Linear& delay = std::string(edge) == "rise" ? rise_delay : fall_delay;

        for (const auto& [mixed, alone, first_ff, second_ff] :
             {std::tuple{&heavy_first, &heavy_alone, 4.0, 2.0}, std::tuple{&light_first, &light_alone, 2.0, 4.0}}) {
            ASSERT_TRUE(mixed->current && alone->current && mixed->ramp);
            EXPECT_NEAR(mixed->before.c1_farads / femto, first_ff, 1e-9);
            EXPECT_NEAR(mixed->after.c1_farads / femto, second_ff, 1e-9);
            const TreeResult& result = mixed->current->result;
            EXPECT_NEAR(result.ceff_farads / femto, first_ff, 1e-9);
            EXPECT_DOUBLE_EQ(result.ceff_farads, alone->current->result.ceff_farads);
            EXPECT_DOUBLE_EQ(result.delay_seconds, alone->current->result.delay_seconds);
            EXPECT_NEAR(result.delay_seconds / pico, delay.at(20, first_ff), 1e-9);
            EXPECT_NEAR(mixed->ramp->ceff_farads / femto, first_ff, 1e-9);
            EXPECT_DOUBLE_EQ(mixed->ramp->delay_seconds, alone->ramp->delay_seconds);

            // the lumped delay keeps the whole-swing pin capacitance, 1.5 fF rising and 0.5 fF falling
            const double whole_ff = 1 + (std::string(edge) == "rise" ? 1.5 : 0.5);
            EXPECT_NEAR(result.lumped_delay_seconds / pico, delay.at(20, whole_ff), 1e-9);
            EXPECT_NEAR(mixed->ramp->lumped_delay_seconds / pico, delay.at(20, whole_ff), 1e-9);
        }

        const double heavy_slew = heavy_alone.current->result.slew_seconds;
        const double light_slew = light_alone.current->result.slew_seconds;
        for (const StageResult* mixed : {&heavy_first, &light_first}) {
            EXPECT_GT(mixed->current->result.slew_seconds, light_slew) << edge;
            EXPECT_LT(mixed->current->result.slew_seconds, heavy_slew) << edge;
        }
        EXPECT_GT(std::abs(heavy_first.current->result.slew_seconds - light_first.current->result.slew_seconds),
                  0.05 * (heavy_slew - light_slew))
            << edge;
    }
}

// rise_heavy's table ends at 1280 ps. On the lumped net every sink sees the pin slew, which the
// ramp model takes from the flat slew tables.
TEST(Dcalc, SinkSlewPastTheReceiverIndexFails)
{
    auto at = [](double slew_ps, bool skip_unfit) {
        return calculate_receiver(whole_swing_receiver, {"ramp"}, "dcalc_lumped.spef", {slew_ps, 0, 0},
                                  {slew_ps, 0, 0}, skip_unfit);
    };
    std::string message = error_of([&] { at(1280.1, false); });
    expect_contains(message, "net n1, arc A to Y, rise edge: sink u2:A of cell rise_heavy at a slew of 1280.1 ps: ");
    expect_contains(message, "outside the receiver_capacitance index 5 to 1280 ps");

    auto inside = at(1279.9, false);
    ASSERT_EQ(inside.stages.size(), 2u);
    ASSERT_EQ(stage_of(inside, "rise").sinks.size(), 1u);
    EXPECT_EQ(stage_of(inside, "rise").sinks[0].sink, "u2:A");
    EXPECT_NEAR(stage_of(inside, "rise").sinks[0].slew_seconds / pico, 1279.9, 1e-9);

    auto skipped = at(1280.1, true);
    EXPECT_TRUE(skipped.stages.empty());
    EXPECT_TRUE(skipped.pin_slews.empty());
    ASSERT_EQ(skipped.skipped.size(), 2u);
    expect_contains(skipped.skipped[0].reason,
                    "at 20 ps: net n1, arc A to Y, rise edge: sink u2:A of cell rise_heavy at a slew of 1280.1 ps");
    expect_contains(skipped.skipped[1].reason, "fall edge: sink u2:A of cell rise_heavy at a slew of 1280.1 ps");
}

// On n1 of dcalc.spef the second pass adds ln 9 times the Elmore delay with whole-swing pin
// capacitance, 2 kohm x 3.5 fF rising and 2 kohm x 2.5 fF falling. A pin slew of 1279.94 ps
// reaches the rising sink at 1280.032 ps, past the index, and the falling one at 1279.987 ps.
TEST(Dcalc, SecondPassSinkSlewPastTheIndexFails)
{
    auto calculation =
        calculate_receiver(whole_swing_receiver, {"ramp"}, "dcalc.spef", {1279.94, 0, 0}, {1279.94, 0, 0}, true);
    ASSERT_EQ(calculation.stages.size(), 1u);
    const StageResult& fall = calculation.stages[0];
    EXPECT_EQ(fall.edge, "fall");
    EXPECT_NEAR(fall.first_pass.sink_slew_seconds / pico, 1279.94, 1e-9);
    ASSERT_EQ(fall.sinks.size(), 1u);
    EXPECT_NEAR(fall.sinks[0].slew_seconds / pico, std::hypot(1279.94, ln_nine * 5), 1e-9);
    ASSERT_EQ(calculation.skipped.size(), 2u);
    expect_contains(calculation.skipped[1].reason,
                    "at 20 ps: net n1, arc A to Y, rise edge: sink u2:A of cell rise_heavy at a slew of 1280.03 ps");

    expect_contains(error_of([] {
                        calculate_receiver(whole_swing_receiver, {"ramp"}, "dcalc.spef", {1279.94, 0, 0},
                                           {1279.94, 0, 0});
                    }),
                    "sink u2:A of cell rise_heavy at a slew of 1280.03 ps");
}

TEST(Dcalc, ReceiverWithoutTheGroupFails)
{
    std::string message =
        error_of([] { calculate_receiver("", {"ramp"}, "dcalc.spef", {16, 0, 0}, {40, 0, 0}); });
    expect_contains(message, "net n1, arc A to Y, rise edge: sink u2:A of cell rise_heavy at a slew of 16 ps: cell "
                             "rise_heavy pin A has no receiver_capacitance group in ");

    auto skipped = calculate_receiver("", {"ramp"}, "dcalc.spef", {16, 0, 0}, {40, 0, 0}, true);
    EXPECT_TRUE(skipped.stages.empty());
    ASSERT_EQ(skipped.skipped.size(), 3u);
    expect_contains(skipped.skipped[1].reason, "rise edge: sink u2:A of cell rise_heavy at a slew of 16 ps");
    expect_contains(skipped.skipped[2].reason, "fall edge: sink u2:A of cell rise_heavy at a slew of 40 ps");
    expect_contains(format_table(skipped), "no receiver_capacitance group");

    // a garbled group fails even where unfit stages are skipped
    expect_contains(error_of([] {
                        calculate_receiver(receiver_group(-1, 0.5, 1.5, 0.5), {"ramp"}, "dcalc.spef", {16, 0, 0},
                                           {40, 0, 0}, true);
                    }),
                    "sink u2:A of cell rise_heavy at a slew of 16 ps: cell rise_heavy pin A "
                    "receiver_capacitance1_rise at line");
}

// Rising, the ramp's pin slew is 16 ps and the Elmore delay to the sink 2 kohm x 3.5 fF, and
// falling 40 ps and 2 kohm x 2.5 fF. The first pass gives the sink the table slew at C1 + C2.
TEST(Dcalc, SecondPassSinkSlewFromPinSlewAndElmoreDelay)
{
    DelayCalculation calculation = calculate("dcalc.v");
    const StageResult& rise = stage_of(calculation, "rise");
    const StageResult& fall = stage_of(calculation, "fall");
    ASSERT_EQ(rise.sinks.size(), 1u);
    ASSERT_EQ(fall.sinks.size(), 1u);
    EXPECT_EQ(rise.sinks[0].sink, "u2:A");
    EXPECT_EQ(rise.sinks[0].cell, "rise_heavy");
    EXPECT_NEAR(rise.sinks[0].slew_seconds / pico, std::hypot(16, ln_nine * 7), 1e-9);
    EXPECT_NEAR(fall.sinks[0].slew_seconds / pico, std::hypot(40, ln_nine * 5), 1e-9);
    EXPECT_NEAR(rise.sinks[0].first_farads / femto, 1.5, 1e-12);
    EXPECT_NEAR(fall.sinks[0].second_farads / femto, 0.5, 1e-12);
    EXPECT_NEAR(rise.first_pass.sink_slew_seconds / pico, 16, 1e-9);
    EXPECT_NEAR(fall.first_pass.sink_slew_seconds / pico, 40, 1e-9);
    ASSERT_TRUE(rise.first_pass.ramp);
    EXPECT_DOUBLE_EQ(rise.first_pass.ramp->delay_seconds, rise.ramp->delay_seconds);
    EXPECT_FALSE(rise.first_pass.current);

    auto document = to_json(calculation);
    const auto& entry = document["stages"][0]["edge"] == "rise" ? document["stages"][0] : document["stages"][1];
    EXPECT_NEAR(entry["sinks"][0]["slew_ps"].get<double>(), std::hypot(16, ln_nine * 7), 1e-9);
    EXPECT_EQ(entry["sinks"][0]["sink"], "u2:A");
    EXPECT_NEAR(entry["sinks"][0]["receiver_capacitance1_ff"].get<double>(), 1.5, 1e-9);
    EXPECT_NEAR(entry["first_pass"]["sink_slew_ps"].get<double>(), 16, 1e-9);
    EXPECT_NEAR(entry["first_pass"]["ramp"]["delay_ps"].get<double>(), rise.ramp->delay_seconds / pico, 1e-9);
    EXPECT_NEAR(entry["first_pass"]["ramp"]["driver_slew_ps"].get<double>(), 16, 1e-9);
    EXPECT_NEAR(entry["c2_ff"].get<double>(), 3.5, 1e-9);
    EXPECT_NEAR(entry["after"]["c2_ff"].get<double>(), 3.5, 1e-9);
    EXPECT_NEAR(entry["after"]["rpi_kohm"].get<double>(), 2, 1e-9);
    EXPECT_NEAR(entry["whole_swing"]["ctotal_ff"].get<double>(), 4, 1e-9);
    expect_contains(format_table(calculation), "u2:A  rise_heavy");
}

// rise_heavy's first rise capacitance grows from 1 fF at 10 ps to 2 fF at 20 ps and stays there.
// The first pass reads it at the table slew of 16 ps, 1.6 fF, and the second at
// sqrt(16^2 + (ln 9 x 7 ps)^2) = 22.2 ps, 2 fF, so the two passes give different delays.
TEST(Dcalc, PassesReadTheReceiverAtTheirOwnSinkSlews)
{
    const std::string receiver = receiver_group({1, 1, 2, 2, 2, 2, 2, 2, 2}, Values(9, 0.5), Values(9, 1.5),
                                                Values(9, 0.5));
    auto calculation = calculate_receiver(receiver, {"ramp"}, "dcalc.spef", {16, 0, 0}, {40, 0, 0});
    const StageResult& rise = stage_of(calculation, "rise");
    ASSERT_EQ(rise.sinks.size(), 1u);
    EXPECT_NEAR(rise.sinks[0].first_farads / femto, 2, 1e-9);
    EXPECT_NEAR(rise.before.c2_farads / femto, 4, 1e-9);
    EXPECT_NEAR(rise.after.c2_farads / femto, 3.5, 1e-9);
    EXPECT_NEAR(rise.whole_swing.c2_farads / femto, 3.5, 1e-9);

    // t50 is 16 ps over 0.8, halved, and the rise delay table 7 + 3 load at 20 ps
    EXPECT_NEAR(rise.ramp->delay_seconds / pico, 7 + 3 * closed_form_ff(0.5, 2, 4, 10), 1e-9);
    EXPECT_NEAR(rise.first_pass.ramp->delay_seconds / pico, 7 + 3 * closed_form_ff(0.5, 2, 3.6, 10), 1e-9);
}

// The receiver table starts at 5 ps, and a sink slew just below it fails as one past its end does.
TEST(Dcalc, SinkSlewBelowTheReceiverIndexFails)
{
    auto at = [](double slew_ps) {
        return calculate_receiver(whole_swing_receiver, {"ramp"}, "dcalc_lumped.spef", {slew_ps, 0, 0},
                                  {slew_ps, 0, 0});
    };
    expect_contains(error_of([&] { at(4.9); }), "sink u2:A of cell rise_heavy at a slew of 4.9 ps: slew 4.9 ps lies "
                                                "outside the receiver_capacitance index 5 to 1280 ps");
    EXPECT_NEAR(stage_of(at(5.1), "fall").sinks[0].slew_seconds / pico, 5.1, 1e-9);
}

// Rising, B is the slower state at the whole-swing 2.5 fF and !B at 1.5 fF. rise_heavy draws
// 1.5 fF before its threshold at slews from 40 ps and 0.5 fF up to 20 ps. The first pass gives
// the sink B's 40 ps and takes B, whose integrated pin slew lies below 20 ps, so the second pass
// takes !B and asks for its current data. Falling, B is slower at every load. Either order of
// the states in the file gives the same.
TEST(Dcalc, SecondPassTakesTheSlowestStateAtItsOwnLoad)
{
    const StateTables x{"B", {5, 0.1, 3}, {40, 0, 0}, {7, 0.2, 2}, {40, 0, 0}};
    const StateTables y{"!B", {7, 0.1, 2}, {40, 0, 0}, {1, 0.2, 2}, {40, 0, 0}};
    const std::string receiver =
        receiver_group({0.5, 0.5, 0.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5}, Values(9, 0.5), Values(9, 1.5), Values(9, 0.5));
    for (const auto& order : {std::vector<StateTables>{x, y}, std::vector<StateTables>{y, x}}) {
        std::vector<CurrentRequest> seen;
        int calls = 0;
        auto source = [&](const std::vector<CurrentRequest>& requests) {
            ++calls;
            return analytic_data(requests, seen);
        };
        auto liberty = write_library("passes.lib", state_library(order, "A", receiver));
        auto verilog = write_library("states.v", state_netlist);
        StageCase stage_case{cases / "dcalc_lumped.spef", verilog, {20 * pico}, 0};
        auto calculation = calculate_delays({stage_case}, {liberty}, {"current"}, source);

        const StageResult& rise = stage_of(calculation, "rise");
        EXPECT_EQ(rise.first_pass.state, "B");
        EXPECT_NEAR(rise.first_pass.sink_slew_seconds / pico, 40, 1e-9);
        ASSERT_TRUE(rise.first_pass.current);
        EXPECT_LT(rise.first_pass.current->slew_seconds / pico, 20);
        EXPECT_EQ(rise.state, "!B");
        ASSERT_TRUE(rise.current);
        EXPECT_EQ(rise.current->state, "!B");
        EXPECT_NEAR(rise.sinks[0].first_farads / femto, 0.5, 1e-9);
        EXPECT_NEAR(rise.current->result.ceff_farads / femto, 1.5, 1e-9);
        EXPECT_NEAR(rise.current->result.delay_seconds / pico, y.cell_rise.at(20, 1.5), 1e-9);
        EXPECT_EQ(stage_of(calculation, "fall").state, "B");

        EXPECT_EQ(calls, 2);
        ASSERT_EQ(seen.size(), 3u);
        EXPECT_EQ(seen[0].state, "B");
        EXPECT_EQ(seen[1].state, "B");
        EXPECT_EQ(seen[2].state, "!B");
    }
}
