#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <gtest/gtest.h>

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
