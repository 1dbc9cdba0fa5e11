#include "ceff/validate.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <optional>
#include <tuple>
#include <utility>

#include <fmt/format.h>

#include "ceff/clearance.hpp"
#include "ceff/stage_detail.hpp"
#include "cell/transient.hpp"
#include "error.hpp"
#include "liberty/library.hpp"
#include "spice/runner.hpp"

namespace workingload::ceff {

using cell::stretch_retries;

namespace {

std::string arc_name(const StageJob& job)
{
    return job.pin + " to " + job.circuit->nets.at(job.net).output;
}

std::string describe_failure(const spice::Outcome& outcome, const std::string& deck_name)
{
    std::string message = deck_name + ": ngspice failed";
    for (const auto& error : outcome.result.errors)
        message += "\n  " + error;
    if (!outcome.log_path.empty())
        message += "\n  log: " + outcome.log_path;
    return message;
}

// a deck of a job, the reference where reduction is empty
struct DeckRun {
    std::size_t job = 0;
    std::optional<ReductionRun> reduction;
};

double positive_slew(double seconds, const std::string& what, const std::string& deck_name,
                     const std::string& label)
{
    if (!(seconds > 0))
        throw Error(fmt::format("{}: point {} gives a {} of {:g} ps", deck_name, label, what, seconds / picosecond));
    return seconds;
}

// Ceff is the charge into the net from the start of the input edge to the driver pin's delay
// threshold, over the voltage from the rail to that threshold. The charge source carries
// current from the driver into the net as positive, so a falling output gives a negative
// charge.
FixedTreeResult fixed_tree_result(const StageJob& job, const std::string& edge, const spice::PointResult& point,
                                  const std::string& deck_name)
{
    const auto& circuit = *job.circuit;
    const auto& net = circuit.nets.at(job.net);
    const double derate = circuit.header.slew_derate_from_library;
    const double vdd = circuit.driver.corner.vdd;
    const bool rising = edge == "rise";

    FixedTreeResult result;
    result.cell_delay_seconds = value_of(point, "cell_" + edge, deck_name);
    result.driver_slew_seconds = positive_slew(value_of(point, "cell_" + edge + "_transition", deck_name) / derate,
                                               edge + " driver slew", deck_name, point.label);
    for (std::size_t n = 0; n < net.sinks.size(); ++n) {
        ValidationSink sink;
        sink.pin = net.sinks[n].pin;
        sink.delay_seconds = value_of(point, fmt::format("{}_{}", sink_measure(n), edge), deck_name);
        sink.slew_seconds =
            value_of(point, fmt::format("{}_{}_transition", sink_measure(n), edge), deck_name) / derate;
        result.sinks.push_back(sink);
    }

    const double level = threshold(
        rising ? circuit.header.output_threshold_pct_rise : circuit.header.output_threshold_pct_fall, vdd);
    const double swing = rising ? level : vdd - level;
    const double charge = value_of(point, charge_measure(edge, false), deck_name)
                          - value_of(point, charge_measure(edge, true), deck_name);
    result.ceff_farads = (rising ? charge : -charge) / swing;
    if (!(result.ceff_farads > 0) || !std::isfinite(result.ceff_farads))
        throw Error(fmt::format("{}: point {} gives a {} Ceff of {:g} fF from a charge of {:g} fC", deck_name,
                                point.label, edge, result.ceff_farads / femtofarad, charge / femtofarad));
    return result;
}

PiResult pi_result(const StageJob& job, const std::string& edge, const spice::PointResult& point,
                   const std::string& deck_name)
{
    const double derate = job.circuit->header.slew_derate_from_library;
    PiResult result;
    result.cell_delay_seconds = value_of(point, "cell_" + edge, deck_name);
    result.driver_slew_seconds = positive_slew(value_of(point, "cell_" + edge + "_transition", deck_name) / derate,
                                               edge + " driver slew", deck_name, point.label);
    return result;
}

}

void mark_slowest(std::vector<ValidationRow>& rows)
{
    using Key = std::tuple<std::string, std::string, std::string, std::string, std::string, std::string,
                           std::string, double>;
    std::map<Key, std::size_t> slowest;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& row = rows[k];
        Key key{row.spef, row.verilog, row.driver, row.driver_cell, row.net, row.arc, row.edge,
                row.input_slew_seconds};
        auto [found, added] = slowest.emplace(key, k);
        if (!added && row.cell_delay_seconds > rows[found->second].cell_delay_seconds)
            found->second = k;
    }
    for (auto& row : rows)
        row.slowest = false;
    for (const auto& [key, k] : slowest)
        rows[k].slowest = true;
}

Validation validate(const std::vector<StageCase>& cases, const ValidationOptions& options)
{
    if (cases.empty())
        throw Error("no case to validate");
    if (options.workers < 1)
        throw Error("validation needs at least one worker");

    Validation validation;
    validation.corner = options.corner;
    Kit kit;
    std::optional<liberty::CellLibrary> pins;
    if (options.reduction)
        pins.emplace(pin_library(options));
    std::vector<StageJob> jobs;
    for (const auto& stage_case : cases) {
        auto plan = plan_with_kit(stage_case, options, kit, pins ? &*pins : nullptr);
        jobs.insert(jobs.end(), plan.jobs.begin(), plan.jobs.end());
        validation.skipped.insert(validation.skipped.end(), plan.skipped.begin(), plan.skipped.end());
    }
    if (jobs.empty())
        throw Error("no net of the cases is driven by a cell, so nothing is validated");

    // held-out slews off the written index points
    if (!options.held_out_liberty.empty()) {
        liberty::CellLibrary library(options.held_out_liberty);
        for (const auto& job : jobs) {
            const std::string& cell = job.circuit->driver.cell;
            const std::string& output = job.circuit->nets.at(job.net).output;
            auto arcs = library.input_arcs(cell, output);
            auto arc = std::find_if(arcs.begin(), arcs.end(),
                                    [&](const liberty::InputArc& each) { return each.related_pin == job.pin; });
            if (arc == arcs.end())
                throw Error(fmt::format("{} has no arc from {} to {} in {}", cell, job.pin, output, library.source()));
            for (double slew : job.slews_seconds)
                check_arc_clearance(library, *arc, slew, options.index_clearance, cell);
        }
    }

    spice::PoolOptions pool;
    pool.workers = options.workers;
    pool.osdi = jobs.front().circuit->driver.osdi;
    for (const auto& job : jobs)
        if (job.circuit->driver.osdi != pool.osdi)
            throw Error(job.circuit->driver.cell + " loads " + job.circuit->driver.osdi.string()
                        + ", and the other cells of the run load " + pool.osdi.string());
    if (options.use_cache)
        pool.cache.emplace(options.build_root / "cache");
    pool.run_roots = {options.build_root / "run" / "validate" / options.corner};
    pool.progress_label = "validate " + options.corner;

    // the reference deck of every job, then its reduction decks
    std::vector<DeckRun> runs;
    for (std::size_t k = 0; k < jobs.size(); ++k)
        runs.push_back({k, std::nullopt});
    if (options.reduction)
        for (std::size_t k = 0; k < jobs.size(); ++k)
            for (StageLoad load : {StageLoad::fixed_tree, StageLoad::pi_model})
                for (const char* edge : {"rise", "fall"})
                    runs.push_back({k, ReductionRun{load, edge}});
    auto reduction_run = [&](std::size_t job, StageLoad load, const std::string& edge) {
        return jobs.size() + 4 * job + (load == StageLoad::pi_model ? 2 : 0) + (edge == "fall" ? 1 : 0);
    };
    auto deck_of = [&](const DeckRun& run, const std::vector<StagePoint>& points) {
        const auto& job = jobs[run.job];
        return run.reduction ? reduction_deck(job, *run.reduction, points) : stage_deck(job, points);
    };

    // rounds, the later ones with the half period doubled
    std::vector<std::vector<StagePoint>> pending;
    for (const auto& run : runs)
        pending.push_back(plan_points(jobs[run.job], 1.0));
    std::vector<std::map<std::string, spice::PointResult>> results(runs.size());
    for (int round = 0; round <= stretch_retries; ++round) {
        std::vector<std::size_t> order;
        for (std::size_t k = 0; k < runs.size(); ++k)
            if (!pending[k].empty())
                order.push_back(k);
        if (order.empty())
            break;

        // the decks with the most simulated time go first, so that a round does not end on one
        // long deck with the other workers idle
        auto simulated = [&](std::size_t k) {
            double total = 0;
            for (const auto& point : pending[k])
                total += point.timing.stop;
            return total;
        };
        std::stable_sort(order.begin(), order.end(),
                         [&](std::size_t a, std::size_t b) { return simulated(a) > simulated(b); });
        std::vector<spice::Deck> decks;
        for (std::size_t k : order) {
            decks.push_back(deck_of(runs[k], pending[k]));
            if (round > 0)
                decks.back().name += fmt::format(".stretch{}", 1 << round);
        }

        auto outcomes = spice::run_pool(decks, pool);
        for (std::size_t d = 0; d < decks.size(); ++d) {
            const auto& deck = decks[d];
            const auto& outcome = outcomes[d];
            if (outcome.cached) {
                validation.cached_transients += deck.transients;
            } else {
                validation.transients += deck.transients;
                validation.cpu_seconds += outcome.cpu_seconds;
            }
            validation.operating_point_fallbacks += outcome.result.operating_point_fallbacks();
        }

        for (std::size_t d = 0; d < decks.size(); ++d) {
            const std::size_t k = order[d];
            const auto& deck = decks[d];
            const auto& outcome = outcomes[d];
            if (!outcome.result.errors.empty())
                throw Error(describe_failure(outcome, deck.name));
            if (!outcome.result.complete)
                throw Error(deck.name + ": ngspice stopped before the end of the deck (log: " + outcome.log_path + ")");

            std::map<std::string, const spice::PointResult*> by_label;
            for (const auto& point : outcome.result.points)
                by_label[point.label] = &point;
            const auto& run = runs[k];
            const auto& job = jobs[run.job];
            std::map<std::string, StagePoint> stretched;
            for (const auto& point : plan_points(job, static_cast<double>(2 << round)))
                stretched[point.label] = point;

            std::vector<StagePoint> retry;
            for (const auto& point : pending[k]) {
                auto found = by_label.find(point.label);
                if (found == by_label.end())
                    throw Error(fmt::format("{}: point {} printed nothing (log: {})", deck.name, point.label,
                                            outcome.log_path));
                auto problem = run.reduction ? point_problem(job, *run.reduction, *found->second, deck.name)
                                             : point_problem(job, *found->second, deck.name);
                if (problem) {
                    if (round == stretch_retries)
                        throw Error(fmt::format("{}: point {} at {:g} ps: {} after the half period was doubled {} "
                                                "times (log: {})",
                                                deck.name, point.label, point.slew_seconds / picosecond, *problem,
                                                stretch_retries, outcome.log_path));
                    retry.push_back(stretched.at(point.label));
                    continue;
                }
                results[k][point.label] = *found->second;
            }
            pending[k] = retry;
        }
    }

    // rows by net, arc, slew and edge, with the side states side by side
    std::size_t group_start = 0;
    while (group_start < jobs.size()) {
        std::size_t group_end = group_start + 1;
        auto same_arc = [&](const StageJob& a, const StageJob& b) {
            return a.circuit == b.circuit && a.net == b.net && a.pin == b.pin;
        };
        while (group_end < jobs.size() && same_arc(jobs[group_start], jobs[group_end]))
            ++group_end;

        const auto& first = jobs[group_start];
        for (std::size_t s = 0; s < first.slews_seconds.size(); ++s) {
            const std::string label = fmt::format("s{}", s);
            for (const char* edge : {"rise", "fall"}) {
                for (std::size_t k = group_start; k < group_end; ++k) {
                    const auto& job = jobs[k];
                    const auto& circuit = *job.circuit;
                    const auto& net = circuit.nets.at(job.net);
                    const std::string deck_name = job.name();
                    auto found = results[k].find(label);
                    if (found == results[k].end())
                        throw Error(deck_name + ": point " + label + " has no result");
                    const auto& point = found->second;
                    const double derate = circuit.header.slew_derate_from_library;

                    ValidationRow row;
                    row.spef = circuit.spef;
                    row.verilog = circuit.verilog;
                    row.net = net.name;
                    row.driver = circuit.instance + ":" + net.output;
                    row.driver_cell = circuit.driver.cell;
                    row.arc = arc_name(job);
                    row.state = job.state.label();
                    row.edge = edge;
                    row.input_slew_seconds = job.slews_seconds[s];
                    row.cell_delay_seconds = value_of(point, fmt::format("cell_{}", edge), deck_name);
                    row.driver_slew_seconds =
                        value_of(point, fmt::format("cell_{}_transition", edge), deck_name) / derate;
                    row.operating_point_fallback = point.operating_point_fallback;
                    for (std::size_t n = 0; n < net.sinks.size(); ++n) {
                        ValidationSink sink;
                        sink.pin = net.sinks[n].pin;
                        sink.delay_seconds = value_of(point, fmt::format("{}_{}", sink_measure(n), edge), deck_name);
                        sink.slew_seconds =
                            value_of(point, fmt::format("{}_{}_transition", sink_measure(n), edge), deck_name)
                            / derate;
                        row.sinks.push_back(sink);
                    }
                    if (!(row.driver_slew_seconds > 0))
                        throw Error(fmt::format("{}: point {} gives a {} driver slew of {:g} ps", deck_name, label,
                                                edge, row.driver_slew_seconds / picosecond));
                    if (options.reduction) {
                        auto reduced = [&](StageLoad load) -> std::pair<const spice::PointResult*, std::string> {
                            const std::size_t r = reduction_run(k, load, edge);
                            const std::string name = deck_name + "." + runs[r].reduction->name();
                            auto result = results[r].find(label);
                            if (result == results[r].end())
                                throw Error(name + ": point " + label + " has no result");
                            return {&result->second, name};
                        };
                        const auto [tree_point, tree_deck] = reduced(StageLoad::fixed_tree);
                        row.fixed_tree = fixed_tree_result(job, edge, *tree_point, tree_deck);
                        const auto [pi_point, pi_deck] = reduced(StageLoad::pi_model);
                        row.pi = pi_result(job, edge, *pi_point, pi_deck);
                    }
                    validation.rows.push_back(row);
                }
            }
        }
        group_start = group_end;
    }
    mark_slowest(validation.rows);
    return validation;
}

}
