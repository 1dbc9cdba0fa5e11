#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "ceff/stages.hpp"
#include "cell/config.hpp"
#include "cell/logic.hpp"
#include "cell/transient.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace workingload::ceff {

// The solver and nodeset of every validation deck default to KLU without a nodeset, the
// choice measured in the README's section "Operating point of the validation decks". The
// sparse solver did not finish two transients there, and the nodeset saved no time.
struct ValidationOptions {
    std::filesystem::path config = "cells.toml";
    std::string corner = "tt";
    int workers = 1;
    std::filesystem::path build_root = "build";
    bool use_cache = true;
    std::string solver = "klu";
    bool nodeset = false;   // .nodeset of every net node and receiver output at its first level
};

// a SPEF resistor or capacitor between deck nodes, with the SPEF line it came from
struct WireResistor {
    std::string first;
    std::string second;
    double ohms = 0;
    int line = 0;
};

struct WireCapacitor {
    std::string node;
    double farads = 0;
    int line = 0;
};

struct StageSink {
    std::string pin;    // inst:pin, or the port name
    std::string node;   // deck node
};

// one net that the driver instance drives, with its elements as deck nodes
struct StageNet {
    std::string name;
    std::string output;        // the driver pin that drives it
    std::string driver_node;
    std::vector<WireResistor> resistors;
    std::vector<WireCapacitor> capacitors;
    std::vector<StageSink> sinks;   // in *CONN order
};

// a receiver cell at a sink, with its other inputs held where its first depending output
// follows the pin
struct Receiver {
    std::string instance;
    std::string cell;
    std::string pin;            // the pin at the sink
    std::string net;
    std::vector<std::string> nodes;   // deck node of each port, in .subckt order
    std::map<std::string, bool> side_levels;
    std::map<std::string, std::string> output_nodes;
    std::vector<std::string> outputs;
    std::vector<cell::Function> functions;
};

// the driver instance with every net it drives and every receiver on them
struct StageCircuit {
    std::string spef;
    std::string instance;
    cell::CellSetup driver;
    liberty::Header header;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<cell::Function> functions;
    std::vector<std::string> driver_nodes;   // deck node of each port, in .subckt order
    std::vector<StageNet> nets;              // one a driver output, in output order
    std::vector<Receiver> receivers;
    std::filesystem::path netlist;           // the driver cell and every receiver cell
    cell::OperatingPoint operating_point;
    double settle_seconds = 0;   // the window's estimate of how long the nets take to settle
};

// one deck: an arc and side state of the driver on one of its nets, at every slew
struct StageJob {
    std::shared_ptr<const StageCircuit> circuit;
    std::size_t net = 0;   // index into circuit->nets
    std::string pin;
    cell::SideState state;
    std::vector<double> slews_seconds;

    std::string name() const;
};

// one transient, with the input rising at the first edge and falling at the second
struct StagePoint {
    std::string label;
    double slew_seconds = 0;
    cell::PointTiming timing;
};

struct ValidationSink {
    std::string pin;
    double delay_seconds = 0;   // from the input threshold crossing
    double slew_seconds = 0;
};

struct ValidationRow {
    std::string spef;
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
};

struct ValidationSkip {
    std::string spef;
    std::string net;
    std::string driver;
    std::string reason;
};

struct CasePlan {
    std::vector<StageJob> jobs;
    std::vector<ValidationSkip> skipped;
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

// The deck node of a SPEF node: w_ and the name with each character other than a letter,
// digit or underscore replaced by one.
std::string wire_node(const std::string& spef_node);

// Resolves the driver and receivers of every cell-driven net of the case and plans one job
// for each input pin of the driver that has side states for the net's output, and each of
// those states. A net driven from an input port is skipped and listed. Writes the prepared
// netlist of each circuit under <build_root>/netlists/<corner>/validate. Throws
// workingload::Error naming the file, line and net on a garbled SPEF or Verilog, a cell
// missing from the config or the kit, a driver output without a net, a slew that is not
// positive and a receiver that the deck cannot hold.
CasePlan plan_case(const StageCase& stage_case, const ValidationOptions& options);

// each slew's transient, with its half period stretched by the factor
std::vector<StagePoint> plan_points(const StageJob& job, double stretch);

spice::Deck stage_deck(const StageJob& job, const std::vector<StagePoint>& points);

// Why a point must run again: a failed or missing measure, or a driver pin or sink outside
// 0.5 % of the swing of its rail at the second edge or at the stop time. Nothing where the
// point measured everything and settled. Throws on a point whose simulation failed.
std::optional<std::string> point_problem(const StageJob& job, const spice::PointResult& point,
                                         const std::string& deck_name);

// Marks the row with the largest cell delay of each SPEF, net, arc, edge and slew as the
// slowest, and on a tie the first of them.
void mark_slowest(std::vector<ValidationRow>& rows);

// Runs every job of every case on one worker pool, retries each point whose measures
// failed or whose nodes had not settled with its half period doubled, and gives one row a
// job, slew and edge. Throws on any error, naming the deck and point.
Validation validate(const std::vector<StageCase>& cases, const ValidationOptions& options);

// one line a row, then one line a skipped net
std::string format_table(const Validation& validation);

// {"corner", "transients", "cached_transients", "cpu_seconds", "operating_point_fallbacks",
// "stages": [...], "skipped": [...]}, times in ps
nlohmann::ordered_json to_json(const Validation& validation);

}
