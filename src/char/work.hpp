#pragma once

#include <chrono>
#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <fmt/format.h>

#include "cell/arc_deck.hpp"
#include "cell/prepare.hpp"
#include "char/characterise.hpp"
#include "char/default_group.hpp"
#include "char/probe.hpp"
#include "char/receiver.hpp"
#include "char/refinement.hpp"
#include "liberty/model.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

namespace workingload::characterise {

using cell::ArcJob;
using cell::CellSetup;
using cell::Function;
using cell::PointKind;
using cell::PointPlan;
using cell::PointTiming;
using cell::SideState;
using cell::job_name;
using cell::kit_pin;
using cell::point_timing;
using cell::ramp_of;
using cell::settle_band;
using cell::stretch_retries;
using spice::lower;

inline constexpr double picosecond = 1e-12;
inline constexpr double femtofarad = 1e-15;

using Clock = std::chrono::steady_clock;

// one transient of a phase in library units, planned alike for every job of the cell
struct Point {
    std::string label;
    std::size_t slew_index = 0;
    std::size_t load_index = 0;
    double slew = 0;
    double load = 0;
    PointKind kind = PointKind::delay;
};

// an interval of the grid by the index values at its ends, and the errors at its centre
struct Centre {
    double slew_low = 0;
    double slew_high = 0;
    double load_low = 0;
    double load_high = 0;
    std::vector<CentreError> errors;
};

// one input pin, output and side state, both edges, in library units
struct ArcResult {
    std::string output;
    SideState state;
    liberty::TimingModel timing;   // related pin, condition, sense and the four tables
    double rise_capacitance = 0;
    double fall_capacitance = 0;
    liberty::ReceiverCapacitance receiver;
};

// an input pin and output, and whether its default group is written
struct ArcDefault {
    std::string pin;
    std::string output;
    DefaultGroupRule rule;
};

// one cell on its way through the phases of a run
struct CellWork {
    std::string name;
    CellSetup setup;
    liberty::Header header;
    liberty::KitCell kit_cell;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::filesystem::path netlist;
    std::map<std::string, std::string> common;

    spice::Deck truth_deck;
    std::vector<std::map<std::string, bool>> assignments;
    std::vector<Function> functions;

    std::vector<ArcJob> jobs;
    std::vector<std::vector<PointPlan>> probes;
    std::vector<std::map<std::string, double>> probe_settle;   // seconds, by probe label
    std::vector<SettleModel> settle;
    std::vector<double> slews;   // the kit's index and the points that refinement adds
    std::vector<double> loads;
    std::vector<Point> points;   // of the phase running
    std::vector<std::vector<PointPlan>> pending;
    std::vector<std::map<std::string, spice::PointResult>> results;   // of the phase running, by label
    std::vector<std::map<std::pair<double, double>, spice::PointResult>> grid_results;   // by slew and load
    std::vector<spice::PointResult> charges;
    std::vector<std::map<std::size_t, spice::PointResult>> receivers;   // by receiver slew
    std::vector<ArcResult> arcs;
    std::vector<ArcDefault> defaults;   // of the model written
    liberty::CellModel model;

    std::vector<std::pair<std::size_t, std::size_t>> due;   // intervals whose centres are checked next
    std::vector<Centre> centres;                            // every centre checked
    RefinementReport refinement;
    std::string refinement_miss;   // fails the cell once its model is built

    std::string failure;
    bool left_out = false;   // failed on the refinement miss alone, with its model built
    Statistics statistics;
    std::optional<Clock::time_point> first_start;
    std::optional<Clock::time_point> last_end;
};

inline double seconds(Clock::duration span)
{
    return std::chrono::duration<double>(span).count();
}

inline void fail(CellWork& cell, const std::string& message)
{
    cell.failure = message.find(cell.name) == std::string::npos ? cell.name + ": " + message : message;
}

// runs one step for a cell still in the run; an error takes the cell out
template <typename Step>
void attempt(CellWork& cell, Step step)
{
    if (!cell.failure.empty())
        return;
    try {
        step();
    } catch (const std::exception& error) {
        fail(cell, error.what());
    }
}

template <typename Step>
void for_each_cell(std::vector<CellWork>& cells, Step step)
{
    for (auto& cell : cells)
        attempt(cell, [&] { step(cell); });
}

// the points of the cell's grid that `wanted` takes by slew and load, row by row
template <typename Wanted>
std::vector<Point> grid_points(const CellWork& cell, Wanted wanted)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i < cell.slews.size(); ++i)
        for (std::size_t j = 0; j < cell.loads.size(); ++j)
            if (wanted(cell.slews[i], cell.loads[j]))
                points.push_back({fmt::format("s{}l{}", i, j), i, j, cell.slews[i], cell.loads[j]});
    return points;
}

// outcomes
void require_clean_run(const spice::Outcome& outcome, const std::string& deck_name);
double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name);
std::string failed_names(const spice::PointResult& point);

// the points of a deck that ran to its end, by label
std::map<std::string, const spice::PointResult*> points_by_label(const spice::Deck& deck,
                                                                 const spice::Outcome& outcome);
std::map<std::string, PointPlan> plans_by_label(const std::vector<PointPlan>& plans);

// the factor on the half period in a retry round
double stretch_of(int round);

liberty::Table empty_table(const std::vector<double>& slews, const std::vector<double>& loads);

// truth table
void plan_truth_table(CellWork& cell);
void check_truth_table(const CellWork& cell, const spice::Outcome& outcome);

// settle probes
std::vector<PointPlan> plan_probes(const CellWork& cell, double stretch);
void take_probe_outcome(CellWork& cell, std::size_t job, const spice::Deck& deck, const spice::Outcome& outcome,
                        int round);

// grid points
std::vector<PointPlan> plan_points(const CellWork& cell, std::size_t job, double stretch);
void start_phase(CellWork& cell, std::vector<Point> points);
void start_grid(CellWork& cell);
void take_arc_outcome(CellWork& cell, std::size_t job, const spice::Deck& deck, const spice::Outcome& outcome,
                      int round);
void keep_grid_results(CellWork& cell);
liberty::TimingModel measured_model(const spice::PointResult& point, const liberty::Header& header,
                                    const std::string& name, double slew, double load);
void build_arcs(CellWork& cell);

// pin capacitance
Point capacitance_point(const CellWork& cell);
void take_pin_capacitance(const CellWork& cell, std::size_t job, ArcResult& arc);

// receiver capacitance
std::vector<Point> receiver_points(const CellWork& cell);
void take_receiver_capacitance(const CellWork& cell, std::size_t job, ArcResult& arc);

// refinement
std::string centre_label(std::size_t i, std::size_t j);
std::vector<Point> centre_points(const CellWork& cell);
bool check_centres(CellWork& cell, int round);

// outputs
void build_model(CellWork& cell);
void write_summary(const CellWork& cell, const std::filesystem::path& summary_path, const Run& run,
                   const std::vector<std::string>& names, const std::string& corner, const Options& options,
                   const std::filesystem::path& left_out_liberty = {});
void write_outputs(const CellWork& cell, const std::filesystem::path& liberty_path, const Run& run,
                   const std::vector<std::string>& names, const std::string& corner, const Options& options);

}
