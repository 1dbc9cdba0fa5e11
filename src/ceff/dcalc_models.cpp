#include "ceff/dcalc_work.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>

#include <fmt/format.h>

namespace workingload::ceff::dcalc {

namespace {

// the one or two slew index points around the slew, in library time units
std::vector<double> index_points(const std::vector<double>& index, double slew)
{
    for (double point : index)
        if (std::abs(point - slew) <= 1e-9 * point)
            return {point};
    auto above = std::upper_bound(index.begin(), index.end(), slew);
    if (above == index.begin() || above == index.end())
        return {};
    return {*(above - 1), *above};
}

double blend(double low, double high, double share)
{
    return low + (high - low) * share;
}

double thread_cpu_seconds()
{
    timespec now{};
    clock_gettime(CLOCK_THREAD_CPUTIME_ID, &now);
    return static_cast<double>(now.tv_sec) + 1e-9 * static_cast<double>(now.tv_nsec);
}

}

void run_ramp(Work& work)
{
    StageResult& stage = work.stage;
    const ArcTables& tables = work.tables[work.slowest];
    const ArcName& name = work.names[work.slowest];
    stage.ramp = ramp_ceff(stage.before, tables, stage.input_slew_seconds, name);
    stage.ramp->lumped_delay_seconds = TableLookup(tables, stage.input_slew_seconds, name, true)
                                           .delay(stage.whole_swing.c1_farads + stage.whole_swing.c2_farads,
                                                  "C1 + C2");
}

std::vector<CurrentRequest> current_requests(const Work& work, const Units& units)
{
    const ArcTables& tables = work.tables[work.slowest];
    const ArcName& name = work.names[work.slowest];
    std::vector<CurrentRequest> requests;
    const double slew = work.stage.input_slew_seconds / units.seconds_per_time_unit;
    for (double point : index_points(tables.delay.index_1, slew)) {
        const double point_seconds = point * units.seconds_per_time_unit;
        TableLookup at_point(tables, point_seconds, name);
        const double largest = tables.delay.index_2.back() * units.farads_per_capacitance_unit;
        CurrentRequest request;
        request.cell = work.stage.driver_cell;
        request.pin = work.arc->related_pin;
        request.output = work.arc->output_pin;
        request.state = work.stage.state;
        request.input_slew_seconds = point_seconds;
        request.largest_load_farads = largest;
        request.settle_seconds =
            at_point.delay(largest, "the last load index") + at_point.slew(largest, "the last load index");
        request.first_load_farads = tables.delay.index_2.front() * units.farads_per_capacitance_unit;
        request.first_settle_seconds = at_point.delay(request.first_load_farads, "the first load index")
                                       + at_point.slew(request.first_load_farads, "the first load index");
        requests.push_back(request);
    }
    return requests;
}

void run_current(Work& work, const std::map<CurrentRequest, CurrentData>& data, TreeCost& cost)
{
    StageResult& stage = work.stage;
    const bool rise = stage.edge == "rise";
    const ArcTables& tables = work.tables[work.slowest];
    const ArcName& name = work.names[work.slowest];

    if (work.requests.empty())
        fail(name, fmt::format("no slew index point around the input slew of {:g} ps",
                               stage.input_slew_seconds / pico));
    if (!work.tree)
        fail(name, "the stage's tree was not loaded");
    std::vector<TreeResult> results;
    CurrentStage current;
    current.state = stage.state;
    for (const auto& request : work.requests) {
        auto found = data.find(request);
        if (found == data.end())
            fail(name, fmt::format("no current data of {} at {:g} ps", request.cell,
                                   request.input_slew_seconds / pico));
        const CurrentData& each = found->second;
        CurrentSource source = [&] {
            try {
                return CurrentSource(rise ? each.rise : each.fall);
            } catch (const Error& error) {
                fail(name, error.what());
            }
        }();
        const double begin = thread_cpu_seconds();
        results.push_back(tree_ceff(*work.tree, source, rise ? each.rise_levels : each.fall_levels, tables,
                                    request.input_slew_seconds, name));
        cost.cpu_seconds += thread_cpu_seconds() - begin;
        cost.integrations += 1;
        cost.steps += results.back().steps;
        current.index_slews_seconds.push_back(request.input_slew_seconds);
    }

    TreeResult result = results.front();
    if (results.size() == 2) {
        const auto& low = results[0];
        const auto& high = results[1];
        const double share = (stage.input_slew_seconds - current.index_slews_seconds[0])
                             / (current.index_slews_seconds[1] - current.index_slews_seconds[0]);
        result.ceff_farads = blend(low.ceff_farads, high.ceff_farads, share);
        result.matched_farads = blend(low.matched_farads, high.matched_farads, share);
        result.pin_delay_seconds = blend(low.pin_delay_seconds, high.pin_delay_seconds, share);
        result.slew_seconds = blend(low.slew_seconds, high.slew_seconds, share);
        for (std::size_t k = 0; k < result.sinks.size(); ++k) {
            result.sinks[k].delay_seconds = blend(low.sinks[k].delay_seconds, high.sinks[k].delay_seconds, share);
            result.sinks[k].slew_seconds = blend(low.sinks[k].slew_seconds, high.sinks[k].slew_seconds, share);
        }
        result.steps = low.steps + high.steps;
    }
    TableLookup lookup(tables, stage.input_slew_seconds, name, true);
    result.ceff_share = result.ceff_farads / result.total_farads;
    result.extrapolated = lookup.below_index(result.ceff_farads);
    result.delay_seconds = lookup.delay(result.ceff_farads, "Ceff");
    result.matched_delay_seconds = lookup.delay(result.matched_farads, "matched Ceff");
    const double whole = stage.whole_swing.c1_farads + stage.whole_swing.c2_farads;
    result.lumped_delay_seconds = lookup.delay(whole, "C1 + C2");
    current.result = result;
    stage.current = current;
}

}
