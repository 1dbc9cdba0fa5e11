#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "ceff/settle_check.hpp"
#include "ceff/stage_circuit.hpp"
#include "ceff/stage_deck.hpp"
#include "ceff/stages.hpp"
#include "ceff/validation_options.hpp"
#include "ceff/validation_report.hpp"

namespace workingload::ceff {

struct ValidationSink {
    std::string pin;
    double delay_seconds = 0;   // from the input threshold crossing
    double slew_seconds = 0;
};

// the run into the tree with every receiver replaced by its whole-swing pin capacitance
struct FixedTreeResult {
    double cell_delay_seconds = 0;
    double driver_slew_seconds = 0;
    double ceff_farads = 0;   // ngspice's, the charge into the net to the delay threshold over that voltage
    std::vector<ValidationSink> sinks;
};

// the run into the pi model of the net with the same capacitances
struct PiResult {
    double cell_delay_seconds = 0;
    double driver_slew_seconds = 0;
};

struct ValidationRow {
    std::string spef;
    std::string verilog;
    std::string net;
    std::string driver;        // inst:pin
    std::string driver_cell;
    std::string arc;           // "A to Y"
    std::string state;         // SideState::label(), empty for a single-input cell
    std::string edge;          // the output's, "rise" or "fall"
    double input_slew_seconds = 0;
    double cell_delay_seconds = 0;
    double driver_slew_seconds = 0;
    bool slowest = false;
    bool operating_point_fallback = false;
    std::vector<ValidationSink> sinks;
    std::optional<FixedTreeResult> fixed_tree;   // with ValidationOptions::reduction
    std::optional<PiResult> pi;
};

struct Validation {
    std::string corner;
    int transients = 0;          // simulated, cached ones excluded
    int cached_transients = 0;
    double cpu_seconds = 0;
    int operating_point_fallbacks = 0;
    std::vector<ValidationRow> rows;
    std::vector<ValidationSkip> skipped;
};

// Marks the row with the largest cell delay of each case (SPEF and Verilog), driver instance,
// driver cell, net, arc, edge and slew as the slowest, and on a tie the first of them. A list
// may pair one SPEF with several netlists, so the SPEF alone does not name a case.
void mark_slowest(std::vector<ValidationRow>& rows);

// Runs every job of every case on one worker pool, retries each point whose measures
// failed or whose nodes had not settled with its half period doubled, and gives one row a
// job, slew and edge. With options.reduction, each job also runs into the fixed-capacitor
// tree and the pi model once for each output edge, and its rows carry those results.
// Throws on any error, naming the deck and point.
Validation validate(const std::vector<StageCase>& cases, const ValidationOptions& options);

}
