#include "char/refinement.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "char/default_group.hpp"
#include "char/work.hpp"
#include "error.hpp"

namespace workingload::characterise {

using cell::Refinement;
using liberty::Table;
using liberty::TimingModel;

namespace {

double whole_bound(double simulated_ps, const Refinement& refinement)
{
    return std::max(refinement.bound_pct / 100 * std::abs(simulated_ps), refinement.bound_ps);
}

}

bool misses(double interpolated_ps, double simulated_ps, const Refinement& refinement, double share)
{
    return std::abs(interpolated_ps - simulated_ps) > share * whole_bound(simulated_ps, refinement);
}

CentreError centre_error(const std::string& where, double interpolated_ps, double simulated_ps,
                         const Refinement& refinement)
{
    CentreError error;
    error.where = where;
    error.interpolated_ps = interpolated_ps;
    error.simulated_ps = simulated_ps;
    error.error_ps = interpolated_ps - simulated_ps;
    error.bound_share = std::abs(error.error_ps) / whole_bound(simulated_ps, refinement);
    return error;
}

namespace {

std::size_t interval_of(const std::vector<double>& index, double value)
{
    if (index.size() < 2)
        return 0;
    std::size_t i = 0;
    while (i + 2 < index.size() && value >= index[i + 1])
        ++i;
    return i;
}

// |f''| h^2 / 8 along one axis, for values f at the index points
double curvature_part(const std::vector<double>& x, const std::vector<double>& f, std::size_t i)
{
    if (x.size() < 3)
        return 0;
    auto second = [&](std::size_t a) {
        const double left = (f[a + 1] - f[a]) / (x[a + 1] - x[a]);
        const double right = (f[a + 2] - f[a + 1]) / (x[a + 2] - x[a + 1]);
        return 2 * (right - left) / (x[a + 2] - x[a]);
    };
    double sum = 0;
    int count = 0;
    if (i >= 1) {
        sum += std::abs(second(i - 1));
        ++count;
    }
    if (i + 2 < x.size()) {
        sum += std::abs(second(i));
        ++count;
    }
    const double h = x[i + 1] - x[i];
    return sum / count * h * h / 8;
}

}

std::pair<double, double> axis_parts(const Table& table, double slew, double load)
{
    const auto& slews = table.index_1;
    const auto& loads = table.index_2;
    const std::size_t i = interval_of(slews, slew);
    const std::size_t j = interval_of(loads, load);

    double slew_part = 0;
    for (std::size_t column : {j, std::min(j + 1, loads.size() - 1)}) {
        std::vector<double> f;
        for (std::size_t row = 0; row < slews.size(); ++row)
            f.push_back(table.at(row, column));
        slew_part += curvature_part(slews, f, i) / 2;
    }
    double load_part = 0;
    for (std::size_t row : {i, std::min(i + 1, slews.size() - 1)}) {
        std::vector<double> f;
        for (std::size_t column = 0; column < loads.size(); ++column)
            f.push_back(table.at(row, column));
        load_part += curvature_part(loads, f, j) / 2;
    }
    return {slew_part, load_part};
}

std::pair<bool, bool> axes_to_refine(double slew_part, double load_part)
{
    const double total = slew_part + load_part;
    if (!(total > 0))
        return {true, true};
    return {slew_part >= 0.25 * total, load_part >= 0.25 * total};
}

const CentreError& worse(const CentreError& first, const CentreError& second)
{
    return second.bound_share > first.bound_share ? second : first;
}

std::vector<double> merge_index(const std::vector<double>& index, const std::vector<double>& added)
{
    std::vector<double> merged = index;
    merged.insert(merged.end(), added.begin(), added.end());
    std::sort(merged.begin(), merged.end());
    merged.erase(std::unique(merged.begin(), merged.end()), merged.end());
    return merged;
}

std::string centre_label(std::size_t i, std::size_t j)
{
    return fmt::format("m{}_{}", i, j);
}

std::vector<Point> centre_points(const CellWork& cell)
{
    std::vector<Point> points;
    for (const auto& [i, j] : cell.due)
        points.push_back({centre_label(i, j), i, j, 0.5 * (cell.slews[i] + cell.slews[i + 1]),
                          0.5 * (cell.loads[j] + cell.loads[j + 1])});
    return points;
}

std::optional<double> error_percent(const CentreError& error)
{
    if (error.simulated_ps == 0)
        return std::nullopt;
    return 100 * error.error_ps / std::abs(error.simulated_ps);
}

std::string describe(const CentreError& error)
{
    auto percent = error_percent(error);
    return fmt::format("{}, where the table gives {:.3f} ps and ngspice {:.3f} ps ({:+.3f} ps, {})", error.where,
                       error.interpolated_ps, error.simulated_ps, error.error_ps,
                       percent ? fmt::format("{:+.2f} %", *percent) : std::string("no percent of 0 ps"));
}

// Each side state's tables, and the default group's where default_group_rule writes one on
// the present grid, against ngspice at one centre, in picoseconds. The default group is held
// against the state with the largest simulated delay there, with that state's slew, as
// slowest_state builds it from the grid.
std::vector<CentreError> centre_errors(const CellWork& cell, const std::string& label, double slew, double load)
{
    const auto& header = cell.header;
    const double picoseconds = header.seconds_per_time_unit() / picosecond;
    const double femtofarads = header.farads_per_capacitance_unit() / femtofarad;
    const std::string point = fmt::format("{:g} ps and {:g} fF", slew * picoseconds, load * femtofarads);

    std::vector<CentreError> errors;
    auto compare = [&](const TimingModel& tables, const TimingModel& simulated, const std::string& arc) {
        const std::pair<const char*, const Table TimingModel::*> quantities[] = {
            {"cell_rise", &TimingModel::cell_rise},
            {"rise_transition", &TimingModel::rise_transition},
            {"cell_fall", &TimingModel::cell_fall},
            {"fall_transition", &TimingModel::fall_transition},
        };
        for (const auto& [quantity, table] : quantities) {
            errors.push_back(centre_error(fmt::format("{} {} at {}", arc, quantity, point),
                                          (tables.*table).lookup(slew, load) * picoseconds,
                                          (simulated.*table).at(0, 0) * picoseconds, cell.setup.refinement));
            std::tie(errors.back().slew_part, errors.back().load_part) = axis_parts(tables.*table, slew, load);
        }
    };

    // jobs of one pin and output, in the order of the jobs
    std::vector<std::vector<std::size_t>> groups;
    for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
        auto same = std::find_if(groups.begin(), groups.end(), [&](const std::vector<std::size_t>& group) {
            const auto& first = cell.jobs[group.front()];
            return first.pin == cell.jobs[k].pin && first.output == cell.jobs[k].output;
        });
        if (same == groups.end())
            groups.push_back({k});
        else
            same->push_back(k);
    }

    for (const auto& group : groups) {
        const std::string arc = cell.jobs[group.front()].pin + " to " + cell.jobs[group.front()].output;
        std::vector<TimingModel> tables;
        std::vector<TimingModel> simulated;
        std::vector<SideState> states;
        for (std::size_t k : group) {
            const std::string name = job_name(cell.setup, cell.jobs[k]);
            auto found = cell.results[k].find(label);
            if (found == cell.results[k].end())
                throw Error(name + ": centre " + label + " has no result");
            tables.push_back(cell.arcs[k].timing);
            simulated.push_back(measured_model(found->second, header, name, slew, load));
            states.push_back(cell.jobs[k].state);
            if (group.size() > 1)
                compare(tables.back(), simulated.back(), arc + " when " + cell.jobs[k].state.when());
        }
        if (default_group_rule(tables, states, cell.setup.refinement, header).written)
            compare(slowest_state(tables), slowest_state(simulated), arc + " default");
    }
    return errors;
}

// The worst error over the centres of the final grid and the entries that still miss the
// share. An entry that misses the whole bound fails the cell after its model is built, so
// that its tables can be kept apart from every library.
void finish_refinement(CellWork& cell)
{
    const auto& refinement = cell.setup.refinement;
    auto interval = [](const std::vector<double>& index, double low, double high) {
        auto at = std::find(index.begin(), index.end(), low);
        return at != index.end() && at + 1 != index.end() && *(at + 1) == high;
    };

    auto& report = cell.refinement;
    int beyond = 0;
    for (const auto& centre : cell.centres) {
        if (!interval(cell.slews, centre.slew_low, centre.slew_high)
            || !interval(cell.loads, centre.load_low, centre.load_high))
            continue;
        for (const auto& error : centre.errors) {
            report.worst = report.worst ? worse(*report.worst, error) : error;
            if (misses(error.interpolated_ps, error.simulated_ps, refinement, refinement.share))
                report.above_share.push_back(error);
            if (misses(error.interpolated_ps, error.simulated_ps, refinement, 1.0))
                ++beyond;
        }
    }
    if (beyond > 0)
        cell.refinement_miss = fmt::format("{}: {} {} at interval centres beyond {:g} % or {:g} ps after {} {} of "
                                           "grid refinement, the worst being {}",
                                           cell.name, beyond, beyond == 1 ? "table entry lies" : "table entries lie",
                                           refinement.bound_pct, refinement.bound_ps, refinement.rounds,
                                           refinement.rounds == 1 ? "round" : "rounds", describe(*report.worst));
}

// Compares the tables with ngspice at the centres of the due intervals. Before the last
// round, a centre that misses the share adds the midpoint of its interval to the index of
// each axis that axes_to_refine names, every job gets the new rows and columns planned,
// and the centres of the new intervals fall due. Returns whether points were added.
bool check_centres(CellWork& cell, int round)
{
    if (cell.due.empty())
        return false;
    const auto& refinement = cell.setup.refinement;

    // centres
    std::set<double> new_slews;
    std::set<double> new_loads;
    for (const auto& [i, j] : cell.due) {
        Centre centre{cell.slews[i], cell.slews[i + 1], cell.loads[j], cell.loads[j + 1], {}};
        const double slew = 0.5 * (centre.slew_low + centre.slew_high);
        const double load = 0.5 * (centre.load_low + centre.load_high);
        centre.errors = centre_errors(cell, centre_label(i, j), slew, load);
        for (const auto& error : centre.errors) {
            if (misses(error.interpolated_ps, error.simulated_ps, refinement, refinement.share)) {
                auto [add_slew, add_load] = axes_to_refine(error.slew_part, error.load_part);
                if (add_slew)
                    new_slews.insert(slew);
                if (add_load)
                    new_loads.insert(load);
            }
        }
        cell.centres.push_back(centre);
    }
    cell.refinement.centres_checked += static_cast<int>(cell.due.size());
    cell.due.clear();
    if ((new_slews.empty() && new_loads.empty()) || round == refinement.rounds) {
        finish_refinement(cell);
        return false;
    }

    // grid
    const double picoseconds = cell.header.seconds_per_time_unit() / picosecond;
    const double femtofarads = cell.header.farads_per_capacitance_unit() / femtofarad;
    for (double slew : new_slews)
        cell.refinement.added_slews_ps.push_back(slew * picoseconds);
    for (double load : new_loads)
        cell.refinement.added_loads_ff.push_back(load * femtofarads);
    cell.slews = merge_index(cell.slews, {new_slews.begin(), new_slews.end()});
    cell.loads = merge_index(cell.loads, {new_loads.begin(), new_loads.end()});

    // new intervals and points
    for (std::size_t i = 0; i + 1 < cell.slews.size(); ++i) {
        for (std::size_t j = 0; j + 1 < cell.loads.size(); ++j) {
            const bool split_slew = new_slews.count(cell.slews[i]) || new_slews.count(cell.slews[i + 1]);
            const bool split_load = new_loads.count(cell.loads[j]) || new_loads.count(cell.loads[j + 1]);
            if (split_slew || split_load)
                cell.due.emplace_back(i, j);
        }
    }
    start_phase(cell, grid_points(cell, [&](double slew, double load) {
        return new_slews.count(slew) || new_loads.count(load);
    }));
    return true;
}

}
