#include "char/default_group.hpp"

#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::characterise {

using liberty::Table;
using liberty::TimingModel;

TimingModel slowest_state(const std::vector<TimingModel>& states)
{
    if (states.empty())
        throw Error("no side state to choose from");
    TimingModel result = states.front();
    result.when.clear();
    result.sdf_cond.clear();
    for (const auto& state : states) {
        for (const Table* table : {&state.cell_rise, &state.rise_transition, &state.cell_fall, &state.fall_transition}) {
            if (table->index_1 != result.cell_rise.index_1 || table->index_2 != result.cell_rise.index_2)
                throw Error("side states of " + state.related_pin + " have different grids");
        }
    }
    for (std::size_t i = 0; i < result.cell_rise.index_1.size(); ++i) {
        for (std::size_t j = 0; j < result.cell_rise.index_2.size(); ++j) {
            const TimingModel* slowest_rise = &states.front();
            const TimingModel* slowest_fall = &states.front();
            for (const auto& state : states) {
                if (state.cell_rise.at(i, j) > slowest_rise->cell_rise.at(i, j))
                    slowest_rise = &state;
                if (state.cell_fall.at(i, j) > slowest_fall->cell_fall.at(i, j))
                    slowest_fall = &state;
            }
            result.cell_rise.at(i, j) = slowest_rise->cell_rise.at(i, j);
            result.rise_transition.at(i, j) = slowest_rise->rise_transition.at(i, j);
            result.cell_fall.at(i, j) = slowest_fall->cell_fall.at(i, j);
            result.fall_transition.at(i, j) = slowest_fall->fall_transition.at(i, j);
        }
    }
    return result;
}

std::string timing_sense(const std::vector<cell::SideState>& states)
{
    if (states.empty())
        throw Error("no side state");
    bool any_positive = false;
    bool any_negative = false;
    for (const auto& state : states)
        (state.positive ? any_positive : any_negative) = true;
    if (any_positive && any_negative)
        return "non_unate";
    return any_positive ? "positive_unate" : "negative_unate";
}

namespace {

constexpr double picosecond = 1e-12;
constexpr double femtofarad = 1e-15;

// one state's delay and slew at the two ends of a grid segment
struct Line {
    std::size_t state = 0;
    double delay[2] = {0, 0};
    double slew[2] = {0, 0};

    double delay_at(double t) const { return delay[0] + t * (delay[1] - delay[0]); }
    double slew_at(double t) const { return slew[0] + t * (slew[1] - slew[0]); }
    double slope() const { return delay[1] - delay[0]; }
};

struct Crossing {
    double t = 0;
    std::size_t before = 0;
    std::size_t after = 0;
    double before_slew = 0;
    double after_slew = 0;
};

// The changes of the slowest state along one segment, t from 0 to 1, by walking the upper
// envelope of the states' delay lines. The walk starts from the first of the states that
// are slowest at t = 0, so that a tie there whose other state rises faster counts as a
// change at t = 0.
std::vector<Crossing> crossings(const std::vector<Line>& lines)
{
    auto slowest_at = [&](double t) {
        std::size_t best = 0;
        for (std::size_t k = 1; k < lines.size(); ++k) {
            const double delay = lines[k].delay_at(t);
            const double best_delay = lines[best].delay_at(t);
            if (delay > best_delay)
                best = k;
        }
        return best;
    };

    std::vector<Crossing> found;
    double t = 0;
    std::size_t current = slowest_at(0);
    while (true) {
        std::size_t next = current;
        double next_t = 2;
        for (std::size_t k = 0; k < lines.size(); ++k) {
            const double gain = lines[k].slope() - lines[current].slope();
            if (k == current || !(gain > 0))
                continue;
            const double at = (lines[current].delay[0] - lines[k].delay[0]) / gain;
            if (at < t || at > 1)
                continue;
            if (at < next_t || (at == next_t && lines[k].slope() > lines[next].slope())) {
                next = k;
                next_t = at;
            }
        }
        if (next == current)
            return found;
        found.push_back({next_t, lines[current].state, lines[next].state, lines[current].slew_at(next_t),
                         lines[next].slew_at(next_t)});
        current = next;
        t = next_t;
    }
}

}

DefaultGroupRule default_group_rule(const std::vector<TimingModel>& tables, const std::vector<cell::SideState>& states,
                                    const cell::Refinement& refinement, const liberty::Header& header)
{
    if (tables.empty() || tables.size() != states.size())
        throw Error(fmt::format("{} side state tables for {} side states", tables.size(), states.size()));
    slowest_state(tables);   // the grids must agree

    DefaultGroupRule rule;
    if (timing_sense(states) == "non_unate") {
        rule.written = false;
        rule.reason = "its side states differ in sense";
        return rule;
    }
    if (tables.size() == 1)
        return rule;

    const double picoseconds = header.seconds_per_time_unit() / picosecond;
    const double femtofarads = header.farads_per_capacitance_unit() / femtofarad;
    const auto& slews = tables.front().cell_rise.index_1;
    const auto& loads = tables.front().cell_rise.index_2;

    double worst_share = -1;
    const std::pair<const char*, std::pair<const Table TimingModel::*, const Table TimingModel::*>> edges[] = {
        {"rise", {&TimingModel::cell_rise, &TimingModel::rise_transition}},
        {"fall", {&TimingModel::cell_fall, &TimingModel::fall_transition}},
    };
    for (const auto& [edge, quantities] : edges) {
        const auto [delay_table, slew_table] = quantities;

        // one segment between two neighbouring entries
        auto walk = [&](std::size_t i0, std::size_t j0, std::size_t i1, std::size_t j1) {
            std::vector<Line> lines;
            for (std::size_t k = 0; k < tables.size(); ++k) {
                Line line;
                line.state = k;
                line.delay[0] = (tables[k].*delay_table).at(i0, j0);
                line.delay[1] = (tables[k].*delay_table).at(i1, j1);
                line.slew[0] = (tables[k].*slew_table).at(i0, j0);
                line.slew[1] = (tables[k].*slew_table).at(i1, j1);
                lines.push_back(line);
            }
            for (const auto& crossing : crossings(lines)) {
                StateChange change;
                change.edge = edge;
                change.before = states[crossing.before].label();
                change.after = states[crossing.after].label();
                change.slew_ps = (slews[i0] + crossing.t * (slews[i1] - slews[i0])) * picoseconds;
                change.load_ff = (loads[j0] + crossing.t * (loads[j1] - loads[j0])) * femtofarads;
                change.before_slew_ps = crossing.before_slew * picoseconds;
                change.after_slew_ps = crossing.after_slew * picoseconds;
                const double smaller = std::min(std::abs(change.before_slew_ps), std::abs(change.after_slew_ps));
                change.half_bound_ps = 0.5 * std::max(refinement.bound_pct / 100 * smaller, refinement.bound_ps);
                const double share = std::abs(change.before_slew_ps - change.after_slew_ps) / change.half_bound_ps;
                if (share > worst_share) {
                    worst_share = share;
                    rule.worst = change;
                }
            }
        };

        // rows and columns
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j + 1 < loads.size(); ++j)
                walk(i, j, i, j + 1);
        for (std::size_t j = 0; j < loads.size(); ++j)
            for (std::size_t i = 0; i + 1 < slews.size(); ++i)
                walk(i, j, i + 1, j);
    }

    if (worst_share > 1) {
        const auto& change = *rule.worst;
        rule.written = false;
        rule.reason = fmt::format("the slowest {} state changes from {} to {} at {:.4g} ps and {:.4g} fF, where their "
                                  "slews are {:.3f} and {:.3f} ps, more than half the refinement bound ({:.3f} ps) "
                                  "apart",
                                  change.edge, change.before, change.after, change.slew_ps, change.load_ff,
                                  change.before_slew_ps, change.after_slew_ps, change.half_bound_ps);
    }
    return rule;
}

}
