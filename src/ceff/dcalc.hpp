#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "ceff/current.hpp"
#include "ceff/current_data.hpp"
#include "ceff/ramp.hpp"
#include "ceff/stages.hpp"
#include "ceff/tree_current.hpp"
#include "net/tree.hpp"

namespace workingload::ceff {

// driver waveform models that `dcalc` runs, the default first
inline const std::vector<std::string> models{"current", "ramp"};

// The current model of one stage on the net's whole tree. Where the input slew lies between two
// slew index points, each point gives its own result, and Ceff, the pin's delay and slew and
// each sink's delay and slew are linear in the slew between them. The delays are then looked
// up at the input slew.
struct CurrentStage {
    std::string state;                        // StageResult::state
    std::vector<double> index_slews_seconds;  // the one or two index points whose data were used
    TreeResult result;
};

// A receiver pin at a sink of the net: its slew in the second pass and its capacitances there.
struct SinkLoad {
    std::string sink;            // inst:pin
    std::string cell;
    double slew_seconds = 0;
    double first_farads = 0;     // receiver_capacitance1 of the edge at the slew
    double second_farads = 0;    // receiver_capacitance2
};

// the cell delay and driver-pin slew of one model in the first pass
struct PassFigures {
    double delay_seconds = 0;
    double slew_seconds = 0;
};

// The first pass of a stage, in which every receiver sees the slowest state's table slew at the
// input slew and the whole-swing C1 + C2.
struct FirstPass {
    double sink_slew_seconds = 0;
    std::string state;
    std::optional<PassFigures> ramp;
    std::optional<PassFigures> current;
};

struct StageResult {
    std::string spef;
    std::string verilog;       // the case's netlist, which tells apart two cases of one SPEF
    std::string net;
    std::string driver;        // inst:pin
    std::string driver_cell;
    std::string arc;           // "A to Y"
    std::string edge;          // "rise" or "fall"
    double input_slew_seconds = 0;
    std::string state;         // `when` of the slowest side state, empty for an arc of one default group
    net::PiModel before;       // with receiver_capacitance1 at each receiver, up to the delay threshold
    net::PiModel after;        // with receiver_capacitance2, from the delay threshold on
    net::PiModel whole_swing;  // with rise_capacitance or fall_capacitance, as net::reduce gives it
    std::vector<SinkLoad> sinks;
    FirstPass first_pass;
    std::optional<RampResult> ramp;
    std::optional<CurrentStage> current;
};

// The slew passed on at a driver pin for one edge and input slew, and the arc and side state
// that gave it.
struct PinSlew {
    std::string spef;
    std::string verilog;
    std::string net;
    std::string driver;
    std::string driver_cell;
    std::string edge;
    double input_slew_seconds = 0;
    double slew_seconds = 0;
    std::string arc;
    std::string state;
};

struct SkippedNet {
    std::string spef;
    std::string verilog;
    std::string net;
    std::string driver;
    std::string reason;
    std::string arc;                 // with edge and slew, where one stage is skipped and not the net
    std::string edge;
    double input_slew_seconds = 0;
};

// the cost of the tree integrations, apart from the current data's
struct TreeCost {
    int integrations = 0;
    long steps = 0;
    double cpu_seconds = 0;   // of the thread that integrates
};

struct DelayCalculation {
    std::string liberty;
    std::vector<std::string> models;
    std::vector<StageResult> stages;
    std::vector<PinSlew> pin_slews;
    std::vector<SkippedNet> skipped;
    CurrentCost current_cost;                          // of the current data
    TreeCost tree_cost;
    std::map<std::string, CurrentCost> current_cells;  // by cell
};

// gives the current data of the requests, by ngspice or, in tests, by a formula
using CurrentDataSource = std::function<CurrentRun(const std::vector<CurrentRequest>&)>;

// Runs the named models on every input-to-output arc of each cell-driven net's driver pin, per
// output edge and input slew of each case. A net driven from a port is skipped and listed.
//
// The current model drives the net's whole tree, every SPEF resistor and capacitor with 0 ohm
// resistors joined, and each receiver pin as receiver_capacitance1 of the edge at the sink's
// slew until its own node crosses the delay threshold and receiver_capacitance2 after it. With
// whole_swing_receivers, each receiver is its rise_capacitance or fall_capacitance throughout,
// as the fixed-capacitor tree of `validate` has it. Each stage also has three pi models of its
// tree. The whole-swing model adds each receiver pin's rise_capacitance or fall_capacitance, as
// net::reduce does, and gives the lumped delay. The model `before` adds receiver_capacitance1
// and `after` receiver_capacitance2. The ramp model and the choice of the slowest side state
// take `before`, and reports print it beside the tree's Ceff. An output port adds no pin
// capacitance.
//
// A stage runs in two passes. In the first, every sink's slew is the slowest state's slew table
// at the input slew and the whole-swing C1 + C2. In the second, each sink's slew is the one that
// the first pass's tree integration gave it, or, where the current model did not run,
// sqrt(pin slew^2 + (ln 9 x Elmore delay to the sink)^2) with the ramp's pin slew and the
// Elmore delay of the tree with the whole-swing capacitances. The stage's result is that of the
// second pass, and the first pass's delays and pin slews are kept beside it.
//
// The side states of an arc are its `when` groups, or its default group where it has none. Each
// stage takes the slowest state, the one whose delay table is largest at the input slew and
// C1 + C2 (the first in the file on a tie), and both models run on that state's tables. The
// current data are asked for in that state at each of the one or two slew index points, and
// asked again in the second pass for a state that the first did not take.
//
// At each driver pin, edge and input slew, the slew passed on is the largest over every arc and
// side state that reaches the pin edge. Each state's slew table is read at the input slew and at
// the Ceff of its own arc's stage (the current model's where it ran, else the ramp's), on its
// own and not only in the slowest state, as an STA tool does with `when` groups and no case
// analysis. A pin edge of which a stage was skipped gets no pin slew.
//
// A load below the first load index of a table, Ceff or C1 + C2, is read by linear
// extrapolation from the first two index points, and each model marks a Ceff so read.
//
// With held_out_clearance, every slew of a case must lie at least that share of its interval
// off every slew index point of the arc's tables, or the calculation fails (DR8).
// A stage fails, or with skip_unfit is listed as skipped with the reason, where C1 + C2 of any
// model or the Ceff of either model lies above the load index of its tables, where a sink's
// slew lies outside its receiver's receiver_capacitance index, or where a receiver pin has no
// receiver_capacitance group. The message names the net, the arc and edge, and for a receiver
// the sink, its cell and the slew. Throws workingload::Error on an unknown or repeated model, a
// driver cell missing from the Liberty, an arc that CellLibrary::input_arcs rejects, a missing
// unit or slew threshold, a garbled receiver_capacitance group, a tree beyond tree_node_limit,
// and on any error of the reduction, the current data or either model.
DelayCalculation calculate_delays(const std::vector<StageCase>& cases, const std::vector<std::filesystem::path>& liberty,
                                  const std::vector<std::string>& models, const CurrentDataSource& current_data,
                                  bool skip_unfit = false, std::optional<double> held_out_clearance = std::nullopt,
                                  bool whole_swing_receivers = false);

// one line a stage and model, one line a pin slew, one line a receiver sink, then one line a
// skipped net and the cost of the current data and of the tree integrations
std::string format_table(const DelayCalculation& calculation);

// {"liberty", "models", "current_data", "tree_integration", "stages": [...], "pin_slews": [...],
// "skipped": [...]}, numbers at full precision. A stage's c1_ff, rpi_kohm, c2_ff and ctotal_ff
// give the model `before`, and "after", "whole_swing", "sinks" and "first_pass" follow its
// models. The current model gives the tree's Ceff, its extrapolation mark, the driver node's
// and the tree's capacitance and each sink's delay and slew.
nlohmann::ordered_json to_json(const DelayCalculation& calculation);

}
