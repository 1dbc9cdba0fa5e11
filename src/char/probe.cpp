#include "char/probe.hpp"

#include <algorithm>
#include <cmath>
#include <tuple>

#include <fmt/format.h>

#include "char/work.hpp"
#include "error.hpp"
#include "spice/render.hpp"

namespace workingload::characterise {

namespace fs = std::filesystem;

namespace {

// the half period over the settle time that the probes give
constexpr double settle_margin = 1.25;

// the probes' half period over the rough estimate that the load alone gives
constexpr double probe_stretch = 4;

// Measures, for each output and each half of the transient, the last time that the
// output enters the settle band of the level it ends at, and its level at the end.
std::string probe_block(const PointPlan& plan, const ArcJob& job, const std::vector<std::string>& outputs,
                        double vdd)
{
    const auto& t = plan.timing;
    std::string text = transient_lines(plan);
    const double band = settle_band * vdd;
    const std::pair<const std::map<std::string, bool>*, std::pair<double, double>> halves[] = {
        {&job.switched_outputs, {t.first_edge, t.second_edge}},
        {&job.initial_outputs, {t.second_edge, t.stop - t.maximum_step}},
    };
    int half = 0;
    for (const auto& [levels, span] : halves) {
        ++half;
        for (const auto& output : outputs) {
            auto level = levels->find(output);
            if (level == levels->end())
                throw Error("no level of output " + output + " for the probe");
            const double edge = level->second ? vdd - band : band;
            const std::string name = fmt::format("{}_{}", half, lower(output));
            text += "meas tran settle" + name + " when v(" + output + ")=" + spice::number(edge)
                    + " cross=last from=" + spice::number(span.first) + " to=" + spice::number(span.second) + "\n";
            text += "meas tran end" + name + " find v(" + output + ") at=" + spice::number(span.second) + "\n";
        }
    }
    return text;
}

const char* const probe_at_smallest = "probe_smallest";
const char* const probe_at_largest_ramp = "probe_largest_ramp";
const char* const probe_at_largest_load = "probe_largest_load";

}

spice::Deck probe_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                       const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                       const fs::path& netlist)
{
    std::string points;
    for (const auto& plan : plans)
        points += probe_block(plan, job, outputs, setup.corner.vdd);
    auto deck = cell::arc_deck_with_points(setup, job, points, static_cast<int>(plans.size()), common, outputs, netlist);
    deck.name += ".probe";
    return deck;
}

PointTiming probe_timing(const liberty::Header& header, double slew, double load, double largest_load,
                         double stretch)
{
    if (load <= 0 || largest_load <= 0 || stretch <= 0)
        throw Error("load and stretch must be positive");
    auto ramp = point_timing(header, slew, 1.0);   // one second, only for its ramps

    // The output of a single-stage kit cell at its largest load settles within about
    // 1 ns, and the probe takes several times that.
    const double settle = 60 * picosecond + 1000 * picosecond * load / largest_load;
    const double half_period = (std::max(ramp.ramp_rise, ramp.ramp_fall) + settle) * probe_stretch * stretch;
    return point_timing(header, slew, half_period);
}

double SettleModel::at(double ramp, double load) const
{
    double settle = at_smallest;
    if (largest_ramp > smallest_ramp)
        settle += std::max(0.0, at_largest_ramp - at_smallest) * (ramp - smallest_ramp) / (largest_ramp - smallest_ramp);
    if (largest_load > smallest_load)
        settle += std::max(0.0, at_largest_load - at_smallest) * (load - smallest_load) / (largest_load - smallest_load);
    return settle;
}

double SettleModel::half_period(double ramp, double load) const
{
    return std::max(ramp + 10 * picosecond, settle_margin * at(ramp, load));
}

std::optional<std::string> unsettled_output(const spice::PointResult& point, const std::vector<std::string>& outputs,
                                            const std::map<std::string, bool>& levels, double vdd,
                                            const std::string& deck_name)
{
    for (const auto& output : outputs) {
        const double level = value_of(point, "level_" + lower(output), deck_name);
        const double rail = levels.at(output) ? vdd : 0.0;
        if (std::abs(level - rail) > settle_band * vdd)
            return fmt::format("output {} at {:.4f} V had not settled at the second edge", output, level);
    }
    return std::nullopt;
}

std::optional<double> probe_settle_time(const spice::PointResult& point, const ArcJob& job,
                                        const std::vector<std::string>& outputs, const PointTiming& timing,
                                        double vdd, const std::string& deck_name, std::string& unsettled)
{
    for (const auto& name : point.failed)
        if (name.rfind("settle", 0) != 0)
            throw Error(deck_name + ": probe " + point.label + " failed " + name);

    const std::pair<const std::map<std::string, bool>*, double> halves[] = {
        {&job.switched_outputs, timing.first_edge},
        {&job.initial_outputs, timing.second_edge},
    };
    double settle = 0;
    int half = 0;
    for (const auto& [levels, edge] : halves) {
        ++half;
        for (const auto& output : outputs) {
            const std::string name = fmt::format("{}_{}", half, lower(output));
            const double end = value_of(point, "end" + name, deck_name);
            const double rail = levels->at(output) ? vdd : 0.0;
            if (std::abs(end - rail) > settle_band * vdd) {
                unsettled = fmt::format("output {} ends half {} at {:.4f} V", output, half, end);
                return std::nullopt;
            }
            auto entered = point.values.find("settle" + name);
            if (entered != point.values.end())
                settle = std::max(settle, entered->second - edge);
        }
    }
    return settle;
}

std::vector<PointPlan> plan_probes(const CellWork& cell, double stretch)
{
    const auto& slews = cell.kit_cell.slew_index;
    const auto& loads = cell.kit_cell.load_index;
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const double largest_load = loads.back() * capacitance_unit;

    std::vector<PointPlan> plans;
    const std::tuple<const char*, std::size_t, std::size_t> points[] = {
        {probe_at_smallest, 0, 0},
        {probe_at_largest_ramp, slews.size() - 1, 0},
        {probe_at_largest_load, 0, loads.size() - 1},
    };
    for (const auto& [label, i, j] : points) {
        PointPlan plan;
        plan.label = label;
        plan.slew_index = i;
        plan.load_index = j;
        plan.load = loads[j] * capacitance_unit;
        plan.timing = probe_timing(cell.header, slews[i], plan.load, largest_load, stretch);
        plans.push_back(plan);
    }
    return plans;
}

// Takes the settle time of each probe of one arc, and plans the probes whose outputs had
// not settled again with a doubled half period. A settle measure fails where an output
// never left its band, and its settle time is then zero.
void take_probe_outcome(CellWork& cell, std::size_t job, const spice::Deck& deck, const spice::Outcome& outcome,
                        int round)
{
    const auto by_label = points_by_label(deck, outcome);
    const auto stretched = round < stretch_retries ? plans_by_label(plan_probes(cell, stretch_of(round + 1)))
                                                   : std::map<std::string, PointPlan>{};

    std::vector<PointPlan> retry;
    for (const auto& plan : cell.probes[job]) {
        auto found = by_label.find(plan.label);
        if (found == by_label.end())
            throw Error(deck.name + ": probe " + plan.label + " printed nothing");
        const auto& point = *found->second;
        for (const auto& name : point.failed)
            if (name.rfind("settle", 0) != 0)
                throw Error(fmt::format("{}: probe {} failed{} (log: {})", deck.name, plan.label,
                                        failed_names(point), outcome.log_path));

        std::string unsettled;
        auto settle = probe_settle_time(point, cell.jobs[job], cell.outputs, plan.timing, cell.setup.corner.vdd,
                                        deck.name, unsettled);
        if (!settle) {
            if (round == stretch_retries)
                throw Error(fmt::format("{}: probe {}: {} after the half period was doubled {} times (log: {})",
                                        deck.name, plan.label, unsettled, stretch_retries, outcome.log_path));
            retry.push_back(stretched.at(plan.label));
            continue;
        }
        cell.probe_settle[job][plan.label] = *settle;
    }
    cell.probes[job] = retry;
    if (!retry.empty())
        return;

    // settle model
    const auto& slews = cell.kit_cell.slew_index;
    const auto& loads = cell.kit_cell.load_index;
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const auto& settle = cell.probe_settle[job];
    SettleModel model;
    model.smallest_ramp = ramp_of(cell.header, slews.front());
    model.largest_ramp = ramp_of(cell.header, slews.back());
    model.smallest_load = loads.front() * capacitance_unit;
    model.largest_load = loads.back() * capacitance_unit;
    model.at_smallest = settle.at(probe_at_smallest);
    model.at_largest_ramp = settle.at(probe_at_largest_ramp);
    model.at_largest_load = settle.at(probe_at_largest_load);
    cell.settle[job] = model;
}

}
