#include "char/work.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::characterise {

namespace {

// the failed measures of a point and those of its kind that it lacks, empty where there are none
std::string failed_measures(const spice::PointResult& point, PointKind kind)
{
    std::string names = failed_names(point);
    for (const auto& name : cell::measure_names(kind))
        if (!point.values.count(name)
            && std::find(point.failed.begin(), point.failed.end(), name) == point.failed.end())
            names += " " + name + " (missing)";
    return names;
}

}

std::vector<PointPlan> plan_points(const CellWork& cell, std::size_t job, double stretch)
{
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const auto& settle = cell.settle.at(job);

    std::vector<PointPlan> plans;
    for (const auto& point : cell.points) {
        PointPlan plan;
        plan.label = point.label;
        plan.slew_index = point.slew_index;
        plan.load_index = point.load_index;
        plan.kind = point.kind;
        plan.load = point.load * capacitance_unit;
        const double half_period = settle.half_period(ramp_of(cell.header, point.slew), plan.load) * stretch;
        plan.timing = point_timing(cell.header, point.slew, half_period);
        plans.push_back(plan);
    }
    return plans;
}

void start_phase(CellWork& cell, std::vector<Point> points)
{
    cell.points = std::move(points);
    cell.pending.clear();
    for (std::size_t k = 0; k < cell.jobs.size(); ++k)
        cell.pending.push_back(plan_points(cell, k, 1.0));
    cell.results.assign(cell.jobs.size(), {});
}

// the kit's grid, the capacitance point and the receiver points, planned once the arc's
// settle model is known
void start_grid(CellWork& cell)
{
    auto points = grid_points(cell, [](double, double) { return true; });
    points.push_back(capacitance_point(cell));
    for (const auto& point : receiver_points(cell))
        points.push_back(point);
    start_phase(cell, points);
}

// Keeps the good points of one arc deck and plans the failed ones again with a doubled
// half period, until the last round, where a failed point fails the cell. A point whose
// outputs had not settled when the second edge started counts as failed.
void take_arc_outcome(CellWork& cell, std::size_t job, const spice::Deck& deck, const spice::Outcome& outcome,
                      int round)
{
    const auto by_label = points_by_label(deck, outcome);
    const auto stretched = round < stretch_retries ? plans_by_label(plan_points(cell, job, stretch_of(round + 1)))
                                                   : std::map<std::string, PointPlan>{};

    std::vector<PointPlan> retry;
    for (const auto& plan : cell.pending[job]) {
        auto found = by_label.find(plan.label);
        if (found == by_label.end())
            throw Error(deck.name + ": point " + plan.label + " printed nothing");
        const auto& point = *found->second;
        std::optional<std::string> problem;
        const std::string failed = failed_measures(point, plan.kind);
        if (!failed.empty())
            problem = "failed" + failed;
        else
            problem = unsettled_output(point, cell.outputs, cell.jobs[job].switched_outputs, cell.setup.corner.vdd,
                                       deck.name);
        if (problem) {
            if (round == stretch_retries)
                throw Error(fmt::format("{}: point {}: {} after the half period was doubled {} times (log: {})",
                                        deck.name, plan.label, *problem, stretch_retries, outcome.log_path));
            retry.push_back(stretched.at(plan.label));
            continue;
        }
        // a receiver capacitance below zero fails the cell here, where the deck is known
        if (plan.kind == PointKind::receiver)
            receiver_entry(point, cell.header, cell.setup.corner.vdd, deck.name);
        cell.results[job][plan.label] = point;
    }
    cell.pending[job] = retry;
}

// files the results of a phase of grid points by slew and load
void keep_grid_results(CellWork& cell)
{
    for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
        for (const auto& point : cell.points) {
            auto found = cell.results[k].find(point.label);
            if (found == cell.results[k].end())
                throw Error(job_name(cell.setup, cell.jobs[k]) + ": point " + point.label + " has no result");
            switch (point.kind) {
            case PointKind::capacitance:
                cell.charges[k] = found->second;
                break;
            case PointKind::receiver:
                cell.receivers[k][point.slew_index] = found->second;
                break;
            case PointKind::delay:
                cell.grid_results[k][{point.slew, point.load}] = found->second;
                break;
            }
        }
    }
}

// delay and slew of one point in library units, the slews divided by the derate as the
// tables hold them
liberty::TimingModel measured_model(const spice::PointResult& point, const liberty::Header& header,
                                    const std::string& name, double slew, double load)
{
    const double time_unit = header.seconds_per_time_unit();
    const double rise_transition = value_of(point, "rise_transition", name) / time_unit;
    const double fall_transition = value_of(point, "fall_transition", name) / time_unit;
    if (rise_transition <= 0 || fall_transition <= 0)
        throw Error(fmt::format("{}: point {} has a slew of zero or less", name, point.label));

    liberty::TimingModel model;
    model.cell_rise = empty_table({slew}, {load});
    model.rise_transition = model.cell_rise;
    model.cell_fall = model.cell_rise;
    model.fall_transition = model.cell_rise;
    model.cell_rise.at(0, 0) = value_of(point, "cell_rise", name) / time_unit;
    model.rise_transition.at(0, 0) = rise_transition / header.slew_derate_from_library;
    model.cell_fall.at(0, 0) = value_of(point, "cell_fall", name) / time_unit;
    model.fall_transition.at(0, 0) = fall_transition / header.slew_derate_from_library;
    return model;
}

// the tables of every job over the cell's present grid, and its pin and receiver capacitance
void build_arcs(CellWork& cell)
{
    const auto& setup = cell.setup;
    const auto& slews = cell.slews;
    const auto& loads = cell.loads;

    cell.arcs.clear();
    for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
        const auto& job = cell.jobs[k];
        ArcResult arc;
        arc.output = job.output;
        arc.state = job.state;
        auto& timing = arc.timing;
        timing.related_pin = job.pin;
        timing.when = arc.state.when();
        timing.sdf_cond = arc.state.sdf_cond();
        timing.timing_sense = arc.state.positive ? "positive_unate" : "negative_unate";
        timing.cell_rise = empty_table(slews, loads);
        timing.rise_transition = timing.cell_rise;
        timing.cell_fall = timing.cell_rise;
        timing.fall_transition = timing.cell_rise;
        const std::string name = cell::job_name(setup, job);
        for (std::size_t i = 0; i < slews.size(); ++i) {
            for (std::size_t j = 0; j < loads.size(); ++j) {
                auto found = cell.grid_results[k].find({slews[i], loads[j]});
                if (found == cell.grid_results[k].end())
                    throw Error(fmt::format("{}: no result at grid point s{}l{}", name, i, j));
                auto point = measured_model(found->second, cell.header, name, slews[i], loads[j]);
                timing.cell_rise.at(i, j) = point.cell_rise.at(0, 0);
                timing.rise_transition.at(i, j) = point.rise_transition.at(0, 0);
                timing.cell_fall.at(i, j) = point.cell_fall.at(0, 0);
                timing.fall_transition.at(i, j) = point.fall_transition.at(0, 0);
            }
        }
        take_pin_capacitance(cell, k, arc);
        take_receiver_capacitance(cell, k, arc);
        cell.arcs.push_back(arc);
    }
}

}
