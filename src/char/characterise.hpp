#pragma once

#include <filesystem>
#include <map>
#include <optional>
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
    std::filesystem::path out_dir;   // <cell>.lib and <cell>.json of each cell, default <build_root>/lib/<corner>
    std::filesystem::path out;       // the Liberty file of a run of one cell, in place of out_dir
    std::string command;             // named on the first comment line of each Liberty file
    std::optional<std::string> solver;   // in place of each cell's own choice, for the study
    std::optional<bool> nodeset;
};

struct Statistics {
    int decks = 0;
    int cached_decks = 0;
    int transients = 0;        // transients simulated, cached ones excluded
    int cached_transients = 0;
    double cpu_seconds = 0;
    double wall_seconds = 0;   // a cell's first deck start to its last deck end, or the whole run
    int operating_point_fallbacks = 0;   // points whose operating point came from the transient fallback
};

// one table entry at the centre of a grid interval against ngspice there, in picoseconds
struct CentreError {
    std::string where;   // arc, side state, quantity and point
    double interpolated_ps = 0;
    double simulated_ps = 0;
    double error_ps = 0;       // interpolated less simulated
    double bound_share = 0;    // |error| over the whole bound, 1 at the bound
    double slew_part = 0;      // the table's own estimate of the error that each axis adds
    double load_part = 0;
};

// The interpolation error that the curvature of a table along each axis gives at the
// centre of the interval that holds the point, |f''| h^2 / 8, with f'' from the divided
// second differences of the neighbouring points, averaged over the interval's two rows or
// columns. An axis of fewer than three points gives zero.
std::pair<double, double> axis_parts(const liberty::Table& table, double slew, double load);

// Whether a miss adds a point to the slew index and to the load index: an axis whose part
// is at least a quarter of the two, or both where neither gives any.
std::pair<bool, bool> axes_to_refine(double slew_part, double load_part);

struct RefinementReport {
    int centres_checked = 0;   // interval centres, each simulated once for every job
    int midpoint_transients = 0;
    int cached_midpoint_transients = 0;
    int added_point_transients = 0;
    int cached_added_point_transients = 0;
    std::vector<double> added_slews_ps;
    std::vector<double> added_loads_ff;
    std::optional<CentreError> worst;       // over the centres of the final grid
    std::vector<CentreError> above_share;   // entries that still miss the share after the last round
};

struct CellResult {
    std::string cell;
    std::string failure;                  // names the cell, empty when the cell was characterised
    Statistics statistics;
    RefinementReport refinement;
    std::filesystem::path liberty_path;   // empty for a failed cell
    std::filesystem::path left_out_liberty_path;   // <out_dir>/left_out/<cell>.lib of a cell left out
};

struct Run {
    std::vector<CellResult> cells;   // in the order named
    Statistics statistics;           // the sum over the cells, with the wall time of the whole run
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
    std::map<std::string, bool> initial_outputs;   // each output's level before the first input edge
    std::map<std::string, bool> switched_outputs;  // and between the first and the second edge
};

// How long the outputs of one arc take to settle after an input edge starts, in seconds,
// linear in the ramp and in the load between three probe transients: the smallest ramp and
// load, the largest ramp, and the largest load.
struct SettleModel {
    double smallest_ramp = 0;
    double largest_ramp = 0;
    double smallest_load = 0;
    double largest_load = 0;
    double at_smallest = 0;
    double at_largest_ramp = 0;
    double at_largest_load = 0;

    double at(double ramp, double load) const;

    // the time between the two edges of a transient at this ramp and load
    double half_period(double ramp, double load) const;
};

// Each output's level with the switching pin low and the side inputs of the state, which
// is where every arc deck starts. A nodeset takes these levels.
std::map<std::string, bool> initial_outputs(const std::vector<std::string>& outputs,
                                            const std::vector<Function>& functions, const std::string& pin,
                                            const SideState& state);

// A cell prepared as char prepares it, for decks outside characterisation: the kit header
// and cell, the prepared netlist written under <build_root>/netlists/<corner>, the values
// that every deck shares, and one job per output, input pin and side state.
struct PreparedCell {
    CellSetup setup;
    liberty::Header header;
    liberty::KitCell kit_cell;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<Function> functions;   // one an output
    std::vector<std::string> ports;    // of the netlist's .subckt, in order
    std::filesystem::path netlist;
    std::map<std::string, std::string> common;
    std::vector<ArcJob> jobs;
};

PreparedCell prepare_cell(const CellSetup& setup, const std::filesystem::path& build_root);

// the kit cell's pins of one direction, "input" or "output", in the kit's order
std::vector<std::string> pins_of(const liberty::KitCell& cell, const std::string& direction);

// one function an output pin, in the kit's order; throws on an output without a function
std::vector<Function> output_functions(const liberty::KitCell& cell);

// writes to a temporary name beside the file and renames it, so that no reader sees a part
void write_atomically(const std::filesystem::path& path, const std::string& text);

// The arc deck of one job with the given control lines in place of its grid points, each
// output loaded by the parameter cload.
spice::Deck arc_deck_with_points(const CellSetup& setup, const ArcJob& job, const std::string& points,
                                 int transients, const std::map<std::string, std::string>& common,
                                 const std::vector<std::string>& outputs, const std::filesystem::path& netlist);

// One deck for one arc and side state that runs the planned points in one ngspice
// process, so that the models load once. Every output carries the same load. The cell's
// solver is set, and with its nodeset each output starts at its initial level.
spice::Deck arc_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const liberty::Header& header, const std::filesystem::path& netlist);

// The deck of the three probe transients of one arc, with which its settle model is made.
spice::Deck probe_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                       const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                       const std::filesystem::path& netlist);

// The time from an edge to the last entry of any output into its settle band, the larger
// of the two edges, from one probe point. A settle measure fails where an output never
// left its band, and counts as zero. Gives nothing, and says why in `unsettled`, where an
// output ends a half outside its band. Throws on any other failed or missing measure.
std::optional<double> probe_settle_time(const spice::PointResult& point, const ArcJob& job,
                                        const std::vector<std::string>& outputs, const PointTiming& timing,
                                        double vdd, const std::string& deck_name, std::string& unsettled);

// Names the first output that lies outside its settle band when the second edge starts.
std::optional<std::string> unsettled_output(const spice::PointResult& point, const std::vector<std::string>& outputs,
                                            const std::map<std::string, bool>& levels, double vdd,
                                            const std::string& deck_name);

// values that every deck of the cell shares: models, netlist, temperature, supply, ports, solver
std::map<std::string, std::string> common_values(const CellSetup& setup, const std::filesystem::path& netlist,
                                                 const std::vector<std::string>& ports,
                                                 const liberty::KitCell& cell);

// ramp from the index slew and the library's slew thresholds and derate, with the edges
// half_period apart
PointTiming point_timing(const liberty::Header& header, double slew, double half_period);

// the half period of a probe transient, long for any kit cell at its load, and doubled
// by `stretch` on each retry
PointTiming probe_timing(const liberty::Header& header, double slew, double load, double largest_load,
                         double stretch);

// Each output's level under the given inputs.
std::map<std::string, bool> output_levels(const std::vector<std::string>& outputs,
                                          const std::vector<Function>& functions,
                                          const std::map<std::string, bool>& inputs);

// For each entry the side state with the largest delay gives both the delay and the
// slew, edge by edge, so that no entry pairs one state's delay with another's slew.
liberty::TimingModel slowest_state(const std::vector<liberty::TimingModel>& states);

std::string timing_sense(const std::vector<SideState>& states);

// True when interpolated and simulated lie further apart than `share` of the larger of
// bound_pct of the simulated value and bound_ps. A share of 1 gives the whole bound.
bool misses(double interpolated_ps, double simulated_ps, const Refinement& refinement, double share);

CentreError centre_error(const std::string& where, double interpolated_ps, double simulated_ps,
                         const Refinement& refinement);

// the error with the larger bound share, the first of the two on a tie
const CentreError& worse(const CentreError& first, const CentreError& second);

// the index with the added points, in increasing order and each value once
std::vector<double> merge_index(const std::vector<double>& index, const std::vector<double>& added);

// Characterises the named cells at one corner. Each phase runs the decks of all cells
// still in the run on one worker pool: the truth tables, then the arcs once per retry
// round, then in each refinement round the interval centres and the index points that
// their misses add, again once per retry round. A cell that fails is taken out of later
// phases with its message, and the others go on to their Liberty and JSON files. A cell
// whose only failure is a centre beyond the bound after the last round of refinement is
// left out, and without `out` its Liberty goes to <out_dir>/left_out/<cell>.lib, marked as
// left out on its first line. A cell named twice or a run folder that another process
// holds is an error before any deck runs.
Run characterise(const std::filesystem::path& config, const std::vector<std::string>& cells,
                 const std::string& corner, const Options& options);

// One resolved cell through the same phases, with no files written. Throws the cell's
// failure.
liberty::CellModel characterise(const CellSetup& setup, const Options& options, Statistics& statistics,
                                liberty::Header& header);

}
