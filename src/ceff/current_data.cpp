#include "ceff/current_data.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <fmt/format.h>

#include "cell/arc_deck.hpp"
#include "cell/config.hpp"
#include "cell/prepare.hpp"
#include "cell/transient.hpp"
#include "error.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

namespace workingload::ceff {

namespace fs = std::filesystem;

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

// an output has settled when it lies within this share of the swing of its rail
constexpr double settle_band = 0.01;


std::vector<double> loads_of(double smallest, double largest)
{
    std::vector<double> loads;
    for (int j = 0; j < current_load_count; ++j)
        loads.push_back(smallest * std::pow(largest / smallest, double(j) / (current_load_count - 1)));
    return loads;
}

struct Job {
    CurrentRequest request;
    cell::PreparedCell cell;
    cell::ArcJob arc;
    std::vector<cell::PointTiming> timings;   // one a load
    std::vector<double> loads;
    bool rises_first = false;   // the output rises at the input's first edge
};

std::string deck_name(const Job& job)
{
    std::string name = job.request.cell + "." + job.request.pin + "." + job.request.output;
    if (!job.arc.state.inputs.empty())
        name += "." + job.arc.state.label();
    return name + fmt::format(".current.s{:g}", job.request.input_slew_seconds / pico);
}

std::string points_of(const Job& job)
{
    const auto& header = job.cell.header;
    const double vdd = job.cell.setup.corner.vdd;
    const std::string pin = "v(" + job.arc.pin + ")";
    const std::string out = "v(" + job.arc.output + ")";
    const auto levels = current_levels();

    std::string text;
    for (std::size_t j = 0; j < job.loads.size(); ++j) {
        const auto& t = job.timings[j];
        const std::string first = spice::number(t.first_edge);
        const std::string second = spice::number(t.second_edge);
        text += "alterparam ramp_rise=" + spice::number(t.ramp_rise) + "\n";
        text += "alterparam ramp_fall=" + spice::number(t.ramp_fall) + "\n";
        text += "alterparam cload=" + spice::number(job.loads[j]) + "\n";
        text += "alterparam t1=" + first + "\n";
        text += "alterparam t2=" + second + "\n";
        text += "reset\n";
        text += fmt::format("echo \"@point c{}\"\n", j);
        text += "tran " + spice::number(t.maximum_step) + " " + spice::number(t.stop) + " 0 "
                + spice::number(t.maximum_step) + "\n";

        text += "meas tran input_first when " + pin + "="
                + spice::number(header.input_threshold_pct_rise / 100 * vdd) + " rise=1\n";
        text += "meas tran input_second when " + pin + "="
                + spice::number(header.input_threshold_pct_fall / 100 * vdd) + " fall=1 td=" + second + "\n";
        text += "meas tran level_first find " + out + " at=" + first + "\n";
        text += "meas tran level_second find " + out + " at=" + second + "\n";
        text += "meas tran level_end find " + out + " at=" + spice::number(t.stop - t.maximum_step) + "\n";

        const std::string rise_from = job.rises_first ? first : second;
        const std::string fall_from = job.rises_first ? second : first;
        for (std::size_t k = 0; k < levels.size(); ++k) {
            text += fmt::format("meas tran rise_{} when {}={} rise=1 td={}\n", k, out,
                                spice::number(levels[k] * vdd), rise_from);
            text += fmt::format("meas tran fall_{} when {}={} fall=1 td={}\n", k, out,
                                spice::number((1 - levels[k]) * vdd), fall_from);
        }
    }
    return text;
}

Job plan_job(const CurrentRequest& request, const CurrentOptions& options,
             std::map<std::string, cell::PreparedCell>& cells)
{
    Job job;
    job.request = request;
    auto found = cells.find(request.cell);
    if (found == cells.end()) {
        auto setup = cell::resolve_cell(options.config, request.cell, options.corner);
        found = cells.emplace(request.cell, cell::prepare_cell(setup, options.build_root)).first;
    }
    job.cell = found->second;
    const auto& setup = job.cell.setup;
    if (!(setup.smallest_current_load > 0))
        throw Error(fmt::format("{} has no current_load_ff in {}", setup.base, options.config.string()));
    if (!(request.largest_load_farads > setup.smallest_current_load))
        throw Error(fmt::format("{}: largest load {:.4g} fF lies below current_load_ff {:.4g} fF", request.cell,
                                request.largest_load_farads / femto, setup.smallest_current_load / femto));
    if (!(request.input_slew_seconds > 0) || !(request.settle_seconds > 0) || !(request.first_settle_seconds > 0)
        || !(request.first_load_farads > 0) || !(request.first_load_farads <= request.largest_load_farads))
        throw Error(fmt::format("{}: input slew {:.4g} ps, settle times {:.4g} and {:.4g} ps and first load {:.4g} fF "
                                "must be positive and the first load no larger than the last",
                                request.cell, request.input_slew_seconds / pico, request.first_settle_seconds / pico,
                                request.settle_seconds / pico, request.first_load_farads / femto));

    auto arc = std::find_if(job.cell.jobs.begin(), job.cell.jobs.end(), [&](const cell::ArcJob& each) {
        return each.pin == request.pin && each.output == request.output && each.state.when() == request.state;
    });
    if (arc == job.cell.jobs.end())
        throw Error(fmt::format("{} has no arc from {} to {} with side state '{}'", request.cell, request.pin,
                                request.output, request.state));
    job.arc = *arc;
    job.rises_first = !job.arc.initial_outputs.at(request.output);

    // Each load gets a window of the input ramp and three times its output edge, each way, with
    // the edge from the table, linear in load between the first and last load index and taken
    // at the first below it. One window for all loads would leave the small loads most of a
    // long transient with nothing to settle, which cost BUFx4f_ASAP7_75t_L 14 CPU s a transient.
    const auto& header = job.cell.header;
    const double slew = request.input_slew_seconds / header.seconds_per_time_unit();
    const double ramp = request.input_slew_seconds * header.slew_derate_from_library
                        / (std::min(header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise,
                                    header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall)
                           / 100);
    job.loads = loads_of(setup.smallest_current_load, request.largest_load_farads);
    for (double load : job.loads) {
        const double span = request.largest_load_farads - request.first_load_farads;
        const double share = span > 0 ? std::clamp((load - request.first_load_farads) / span, 0.0, 1.0) : 1.0;
        const double settle = request.first_settle_seconds + share * (request.settle_seconds - request.first_settle_seconds);
        const double half_period = std::max(50 * pico, ramp + 3 * settle);
        job.timings.push_back(cell::point_timing(header, slew, half_period));
    }
    return job;
}

EdgeLevels edge_levels(const liberty::Header& header, bool rise)
{
    EdgeLevels levels;
    levels.slew_derate = header.slew_derate_from_library;
    if (rise) {
        levels.delay = header.output_threshold_pct_rise / 100;
        levels.slew_first = header.slew_lower_threshold_pct_rise / 100;
        levels.slew_second = header.slew_upper_threshold_pct_rise / 100;
    } else {
        levels.delay = 1 - header.output_threshold_pct_fall / 100;
        levels.slew_first = 1 - header.slew_upper_threshold_pct_fall / 100;
        levels.slew_second = 1 - header.slew_lower_threshold_pct_fall / 100;
    }
    return levels;
}

CurrentData read_data(const Job& job, const spice::Deck& deck, const spice::Outcome& outcome)
{
    const auto levels = current_levels();
    std::vector<std::string> expected{"input_first", "input_second", "level_first", "level_second", "level_end"};
    for (std::size_t k = 0; k < levels.size(); ++k) {
        expected.push_back(fmt::format("rise_{}", k));
        expected.push_back(fmt::format("fall_{}", k));
    }
    spice::require_measures(outcome.result, expected, deck.name);
    if (outcome.result.points.size() != job.loads.size())
        throw Error(fmt::format("{}: {} points for {} loads", deck.name, outcome.result.points.size(),
                                job.loads.size()));

    const double vdd = job.cell.setup.corner.vdd;
    CurrentData data;
    data.rise.swing_volts = data.fall.swing_volts = vdd;
    data.rise.levels = data.fall.levels = levels;
    data.rise_levels = edge_levels(job.cell.header, true);
    data.fall_levels = edge_levels(job.cell.header, false);

    for (std::size_t j = 0; j < job.loads.size(); ++j) {
        const auto& point = outcome.result.points[j];
        if (point.label != fmt::format("c{}", j))
            throw Error(fmt::format("{}: point {} is labelled {}", deck.name, j, point.label));
        const auto& values = point.values;

        // before each edge the output rests at its rail
        const double start = job.rises_first ? 0 : vdd;
        const double middle = vdd - start;
        for (const auto& [measure, rail] :
             {std::pair{"level_first", start}, std::pair{"level_second", middle}, std::pair{"level_end", start}})
            if (std::abs(values.at(measure) - rail) > settle_band * vdd)
                throw Error(fmt::format("{} at load {:.4g} fF: output {} at {:.4g} V where it should rest at {:g} V, "
                                        "so it has not settled",
                                        deck.name, job.loads[j] / femto, measure, values.at(measure), rail));

        const double rise_input = values.at(job.rises_first ? "input_first" : "input_second");
        const double fall_input = values.at(job.rises_first ? "input_second" : "input_first");
        LoadResponse rise{job.loads[j], {}};
        LoadResponse fall{job.loads[j], {}};
        for (std::size_t k = 0; k < levels.size(); ++k) {
            rise.crossing_seconds.push_back(values.at(fmt::format("rise_{}", k)) - rise_input);
            fall.crossing_seconds.push_back(values.at(fmt::format("fall_{}", k)) - fall_input);
        }
        data.rise.loads.push_back(rise);
        data.fall.loads.push_back(fall);
    }

    // the current source checks every crossing
    for (const auto* edge : {&data.rise, &data.fall}) {
        try {
            CurrentSource check(*edge);
        } catch (const Error& error) {
            throw Error(fmt::format("{}: {} edge: {}", deck.name, edge == &data.rise ? "rise" : "fall", error.what()));
        }
    }
    return data;
}

}

std::vector<double> current_levels()
{
    std::vector<double> levels;
    for (int percent = 1; percent <= 95; ++percent)
        levels.push_back(percent / 100.0);
    return levels;
}

CurrentRun take_current_data(const std::vector<CurrentRequest>& requests, const CurrentOptions& options)
{
    std::set<CurrentRequest> unique(requests.begin(), requests.end());
    std::map<std::string, cell::PreparedCell> cells;
    std::vector<Job> jobs;
    std::vector<spice::Deck> decks;
    for (const auto& request : unique) {
        jobs.push_back(plan_job(request, options, cells));
        const auto& job = jobs.back();
        auto deck = cell::arc_deck_with_points(job.cell.setup, job.arc, points_of(job),
                                                       static_cast<int>(job.loads.size()), job.cell.common,
                                                       job.cell.outputs, job.cell.netlist);
        deck.name = deck_name(job);
        decks.push_back(deck);
    }

    CurrentRun run;
    if (decks.empty())
        return run;

    spice::PoolOptions pool;
    pool.workers = options.workers;
    pool.run_roots = {options.build_root / "run" / "current" / options.corner};
    pool.osdi = jobs.front().cell.setup.osdi;
    if (options.use_cache)
        pool.cache.emplace(options.build_root / "cache");
    pool.progress_label = "current data";
    auto outcomes = spice::run_pool(decks, pool);

    for (std::size_t d = 0; d < decks.size(); ++d) {
        const auto& outcome = outcomes[d];
        for (CurrentCost* cost : {&run.cost, &run.cells[jobs[d].request.cell]}) {
            cost->decks += 1;
            if (outcome.cached)
                cost->cached_transients += decks[d].transients;
            else
                cost->transients += decks[d].transients;
            cost->cpu_seconds += outcome.cpu_seconds;
        }
        run.data[jobs[d].request] = read_data(jobs[d], decks[d], outcome);
    }
    return run;
}

}
