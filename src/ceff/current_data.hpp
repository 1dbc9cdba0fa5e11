#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "ceff/current.hpp"

namespace workingload::ceff {

// the lumped loads of one deck, geometric from the cell's current_load_ff to the last load index
inline constexpr int current_load_count = 22;

// levels of the waveforms, 1 to 95 % of the swing in steps of 1 %
std::vector<double> current_levels();

// One arc, side state and input slew whose current data a stage needs.
struct CurrentRequest {
    std::string cell;     // AOI22xp5_ASAP7_75t_R
    std::string pin;
    std::string output;
    std::string state;    // SideState::when() of the side state, empty for a cell without side inputs
    double input_slew_seconds = 0;
    double largest_load_farads = 0;   // the last load index of the arc's tables
    double first_load_farads = 0;     // the first load index of the arc's tables
    // Table delay plus slew at the first and at the last load index. Each load's window grows
    // linearly with the load between them.
    double first_settle_seconds = 0;
    double settle_seconds = 0;

    auto key() const { return std::tie(cell, pin, output, state, input_slew_seconds); }
    bool operator<(const CurrentRequest& other) const { return key() < other.key(); }
};

struct CurrentData {
    EdgeWaveforms rise;
    EdgeWaveforms fall;
    EdgeLevels rise_levels;
    EdgeLevels fall_levels;
};

struct CurrentOptions {
    std::filesystem::path config = "cells.toml";
    std::string corner = "tt";
    std::filesystem::path build_root = "build";
    int workers = 1;
    bool use_cache = true;
};

struct CurrentCost {
    int decks = 0;
    int transients = 0;          // simulated, cached ones excluded
    int cached_transients = 0;
    double cpu_seconds = 0;
};

struct CurrentRun {
    std::map<CurrentRequest, CurrentData> data;
    CurrentCost cost;
    std::map<std::string, CurrentCost> cells;   // by cell
};

// Runs one deck a request, the arc's transistor netlist into each lumped load in turn, with
// the input rising at a first edge and falling at a second, and measures when the output
// crosses each level. Decks run on one worker pool with the cache in <build>/cache and run
// folders in <build>/run/current/<corner>. Throws workingload::Error naming the deck on an
// unknown cell, arc or side state, a cell without current_load_ff, an ngspice error, a failed
// measure, or an output that has not settled within 1 % of the swing before each edge.
CurrentRun take_current_data(const std::vector<CurrentRequest>& requests, const CurrentOptions& options);

}
