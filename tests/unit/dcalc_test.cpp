#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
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
