#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "char/config.hpp"
#include "char/logic.hpp"
#include "liberty/kit.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace workingload::characterise {

struct Options {
    int workers = 1;
    std::filesystem::path build_root = "build";
    bool use_cache = true;
};

struct Statistics {
    int decks = 0;
    int cached_decks = 0;
    int transients = 0;        // transients simulated, cached ones excluded
    int cached_transients = 0;
    double cpu_seconds = 0;
    double wall_seconds = 0;
};

// one input pin, output and side state, both edges, in library units
struct ArcResult {
    std::string output;
    SideState state;
    liberty::TimingModel timing;   // related pin, condition, sense and the four tables
    double rise_capacitance = 0;
    double fall_capacitance = 0;
};

// where each edge of one transient starts and ends, in seconds
struct PointTiming {
    double ramp_rise = 0;
    double ramp_fall = 0;
    double first_edge = 0;
    double second_edge = 0;
    double stop = 0;
    double maximum_step = 0;
};

struct PointPlan {
    std::string label;
    std::size_t slew_index = 0;
    std::size_t load_index = 0;
    bool capacitance = false;   // measures the charge into the pin instead of delay and slew
    double load = 0;            // farads
    PointTiming timing;
};

struct ArcJob {
    std::string pin;
    std::string output;
    SideState state;
};

// One deck for one arc and side state that runs the planned points in one ngspice
// process, so that the models load once. Every output carries the same load.
spice::Deck arc_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const liberty::Header& header, const std::filesystem::path& netlist);

// values that every deck of the cell shares: models, netlist, temperature, supply, ports
std::map<std::string, std::string> common_values(const CellSetup& setup, const std::filesystem::path& netlist,
                                                 const std::vector<std::string>& ports,
                                                 const liberty::KitCell& cell);

// ramp from the index slew and the library's slew thresholds and derate; the half period
// grows with the load, and `stretch` doubles it on each retry
PointTiming point_timing(const liberty::Header& header, double slew, double load, double largest_load,
                         double stretch);

// For each entry the side state with the largest delay gives both the delay and the
// slew, edge by edge, so that no entry pairs one state's delay with another's slew.
liberty::TimingModel slowest_state(const std::vector<liberty::TimingModel>& states);

std::string timing_sense(const std::vector<SideState>& states);

// Runs the truth table of the netlist in ngspice and compares it with each output's
// function. Throws on a mismatch or an output that settles at neither rail.
void check_truth_table(const CellSetup& setup, const liberty::KitCell& kit_cell,
                       const std::filesystem::path& netlist, const std::vector<std::string>& ports,
                       const Options& options, Statistics& statistics);

liberty::CellModel characterise(const CellSetup& setup, const Options& options, Statistics& statistics,
                                liberty::Header& header);

}
