#include "char/characterise.hpp"

#include <algorithm>
#include <map>
#include <set>

#include <fmt/format.h>

#include "char/work.hpp"
#include "error.hpp"
#include "files.hpp"
#include "liberty/writer.hpp"
#include "spice/runner.hpp"

namespace workingload::characterise {

namespace fs = std::filesystem;

namespace {

void tally(const spice::Deck& deck, const spice::Outcome& outcome, CellWork& cell)
{
    auto& statistics = cell.statistics;
    ++statistics.decks;
    if (outcome.cached) {
        ++statistics.cached_decks;
        statistics.cached_transients += deck.transients;
    } else {
        statistics.transients += deck.transients;
        statistics.cpu_seconds += outcome.cpu_seconds;
    }
    statistics.operating_point_fallbacks += outcome.result.operating_point_fallbacks();
    if (!cell.first_start || outcome.started < *cell.first_start)
        cell.first_start = outcome.started;
    if (!cell.last_end || outcome.finished > *cell.last_end)
        cell.last_end = outcome.finished;
}

// One pool run for the decks of several cells, each cell in its own run root. A failed
// deck comes back as its outcome, and only the pool's own errors, such as a locked run
// folder, are thrown.
std::vector<spice::Outcome> run_decks(std::vector<spice::Deck>& decks, const std::vector<CellWork*>& owners,
                                      const std::string& corner, const Options& options)
{
    if (decks.empty())
        return {};

    spice::PoolOptions pool;
    pool.workers = std::max(1, options.workers);
    pool.osdi = owners.front()->setup.osdi;
    if (options.use_cache)
        pool.cache.emplace(options.build_root / "cache");
    pool.progress_label = "char " + corner;

    std::map<const CellWork*, std::size_t> roots;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        const CellWork& cell = *owners[d];
        if (cell.setup.osdi != pool.osdi)
            throw Error(cell.name + " loads " + cell.setup.osdi.string() + ", and the other cells of the run load "
                        + pool.osdi.string());
        auto [root, added] = roots.emplace(&cell, pool.run_roots.size());
        if (added)
            pool.run_roots.push_back(options.build_root / "run" / corner / cell.name);
        decks[d].run_root = root->second;
    }

    auto outcomes = spice::run_pool(decks, pool);
    for (std::size_t d = 0; d < decks.size(); ++d)
        tally(decks[d], outcomes[d], *owners[d]);
    return outcomes;
}

void prepare(CellWork& cell, const Options& options)
{
    const auto& setup = cell.setup;
    const auto& refinement = setup.refinement;
    if (!(refinement.bound_pct > 0 && refinement.bound_ps > 0 && refinement.share > 0 && refinement.share <= 1
          && refinement.rounds >= 0))
        throw Error(setup.cell + " has no refinement bound, share and rounds");

    auto prepared = prepare_cell(setup, options.build_root);
    cell.header = prepared.header;
    cell.kit_cell = prepared.kit_cell;
    cell.inputs = prepared.inputs;
    cell.outputs = prepared.outputs;
    cell.functions = prepared.functions;
    cell.netlist = prepared.netlist;
    cell.common = prepared.common;
    cell.jobs = prepared.jobs;

    plan_truth_table(cell);

    cell.probes.assign(cell.jobs.size(), plan_probes(cell, 1.0));
    cell.probe_settle.assign(cell.jobs.size(), {});
    cell.settle.assign(cell.jobs.size(), {});
    cell.pending.assign(cell.jobs.size(), {});
    cell.results.assign(cell.jobs.size(), {});

    // the kit's grid and every interval due for its centre
    cell.slews = cell.kit_cell.slew_index;
    cell.loads = cell.kit_cell.load_index;
    cell.grid_results.assign(cell.jobs.size(), {});
    cell.charges.assign(cell.jobs.size(), {});
    cell.receivers.assign(cell.jobs.size(), {});
    for (std::size_t i = 0; i + 1 < cell.slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < cell.loads.size(); ++j)
            cell.due.emplace_back(i, j);
}

// Runs, round by round, the deck that `deck_of` makes for each job whose `pending` list is
// not empty, each round in one pool run, and hands each outcome to `take`. A cell whose
// step throws is taken out with its message.
template <typename Pending, typename DeckOf, typename Take>
void run_rounds(std::vector<CellWork>& cells, const std::string& corner, const Options& options,
                const std::string& phase, Pending pending, DeckOf deck_of, Take take)
{
    for (int round = 0; round <= stretch_retries; ++round) {
        struct Entry {
            spice::Deck deck;
            CellWork* owner;
            std::size_t job;
            double simulated = 0;
        };
        std::vector<Entry> entries;
        for_each_cell(cells, [&](CellWork& cell) {
            std::vector<Entry> own;
            for (std::size_t k = 0; k < cell.jobs.size(); ++k) {
                const auto& plans = pending(cell, k);
                if (plans.empty())
                    continue;
                Entry entry{deck_of(cell, k), &cell, k};
                if (!phase.empty())
                    entry.deck.name += "." + phase;
                if (round > 0)
                    entry.deck.name += fmt::format(".stretch{}", 1 << round);
                for (const auto& plan : plans)
                    entry.simulated += plan.timing.stop;
                own.push_back(std::move(entry));
            }
            entries.insert(entries.end(), own.begin(), own.end());
        });
        if (entries.empty())
            break;

        // The pool takes decks in order, so the decks with the most simulated time go first
        // and the round does not end on one long deck with the other workers idle.
        std::stable_sort(entries.begin(), entries.end(),
                         [](const Entry& a, const Entry& b) { return a.simulated > b.simulated; });
        std::vector<spice::Deck> decks;
        std::vector<CellWork*> owners;
        std::vector<std::size_t> jobs;
        for (auto& entry : entries) {
            decks.push_back(std::move(entry.deck));
            owners.push_back(entry.owner);
            jobs.push_back(entry.job);
        }

        auto outcomes = run_decks(decks, owners, corner, options);
        for (std::size_t d = 0; d < decks.size(); ++d)
            attempt(*owners[d], [&] { take(*owners[d], jobs[d], decks[d], outcomes[d], round); });
    }
}

// Runs the planned points of every cell still in the run, with each retry round in one
// pool run, and returns the transients that the phase added to each cell's statistics.
std::vector<Statistics> run_points(std::vector<CellWork>& cells, const std::string& corner, const Options& options,
                                   const std::string& phase)
{
    std::vector<Statistics> before;
    for (const auto& cell : cells)
        before.push_back(cell.statistics);

    run_rounds(
        cells, corner, options, phase, [](const CellWork& cell, std::size_t k) -> const auto& { return cell.pending[k]; },
        [](const CellWork& cell, std::size_t k) {
            return arc_deck(cell.setup, cell.jobs[k], cell.pending[k], cell.common, cell.outputs, cell.header,
                            cell.netlist);
        },
        take_arc_outcome);

    std::vector<Statistics> spent(cells.size());
    for (std::size_t c = 0; c < cells.size(); ++c) {
        spent[c].transients = cells[c].statistics.transients - before[c].transients;
        spent[c].cached_transients = cells[c].statistics.cached_transients - before[c].cached_transients;
    }
    return spent;
}

// from the kit to the cell models, for the cells whose setup is resolved
void run_phases(std::vector<CellWork>& cells, const std::string& corner, const Options& options)
{
    // kit and netlist
    for_each_cell(cells, [&](CellWork& cell) { prepare(cell, options); });

    // truth tables
    {
        std::vector<spice::Deck> decks;
        std::vector<CellWork*> owners;
        for (auto& cell : cells) {
            if (!cell.failure.empty())
                continue;
            decks.push_back(cell.truth_deck);
            owners.push_back(&cell);
        }
        auto outcomes = run_decks(decks, owners, corner, options);
        for (std::size_t d = 0; d < decks.size(); ++d)
            attempt(*owners[d], [&] { check_truth_table(*owners[d], outcomes[d]); });
    }

    // settle probes
    run_rounds(
        cells, corner, options, "", [](const CellWork& cell, std::size_t k) -> const auto& { return cell.probes[k]; },
        [](const CellWork& cell, std::size_t k) {
            return probe_deck(cell.setup, cell.jobs[k], cell.probes[k], cell.common, cell.outputs, cell.netlist);
        },
        take_probe_outcome);

    // arcs over the kit's grid
    for_each_cell(cells, [&](CellWork& cell) { start_grid(cell); });
    run_points(cells, corner, options, "");
    for_each_cell(cells, [&](CellWork& cell) {
        keep_grid_results(cell);
        build_arcs(cell);
    });

    // centres of the due intervals, and the rows and columns that their misses add
    for (int round = 0;; ++round) {
        for_each_cell(cells, [&](CellWork& cell) { start_phase(cell, centre_points(cell)); });
        auto spent = run_points(cells, corner, options, fmt::format("midpoints{}", round));
        for (std::size_t c = 0; c < cells.size(); ++c) {
            cells[c].refinement.midpoint_transients += spent[c].transients;
            cells[c].refinement.cached_midpoint_transients += spent[c].cached_transients;
        }

        bool added = false;
        for_each_cell(cells, [&](CellWork& cell) { added = check_centres(cell, round) || added; });
        if (!added)
            break;

        spent = run_points(cells, corner, options, fmt::format("refine{}", round + 1));
        for (std::size_t c = 0; c < cells.size(); ++c) {
            cells[c].refinement.added_point_transients += spent[c].transients;
            cells[c].refinement.cached_added_point_transients += spent[c].cached_transients;
        }
        for_each_cell(cells, [&](CellWork& cell) {
            keep_grid_results(cell);
            build_arcs(cell);
        });
    }

    // cell models
    for_each_cell(cells, [&](CellWork& cell) { build_model(cell); });

    // refinement misses
    for (auto& cell : cells) {
        if (cell.refinement_miss.empty())
            continue;
        cell.left_out = cell.failure.empty();
        cell.failure = cell.refinement_miss;
    }

    for (auto& cell : cells)
        if (cell.first_start)
            cell.statistics.wall_seconds = seconds(*cell.last_end - *cell.first_start);
}

}

Run characterise(const fs::path& config, const std::vector<std::string>& names, const std::string& corner,
                 const Options& options)
{
    const auto started = Clock::now();
    if (names.empty())
        throw Error("no cell to characterise");
    std::set<std::string> seen;
    for (const auto& name : names)
        if (!seen.insert(name).second)
            throw Error("cell " + name + " is named twice");
    if (options.solver)
        cell::check_solver(*options.solver, "the run's");
    if (!options.out.empty() && names.size() != 1)
        throw Error(fmt::format("one Liberty file is named for {} cells", names.size()));

    std::vector<CellWork> cells(names.size());
    for (std::size_t k = 0; k < names.size(); ++k)
        cells[k].name = names[k];
    for_each_cell(cells, [&](CellWork& cell) {
        cell.setup = cell::resolve_cell(config, cell.name, corner, options.solver, options.nodeset);
    });
    run_phases(cells, corner, options);

    Run run;
    for (const auto& cell : cells) {
        const auto& statistics = cell.statistics;
        run.statistics.decks += statistics.decks;
        run.statistics.cached_decks += statistics.cached_decks;
        run.statistics.transients += statistics.transients;
        run.statistics.cached_transients += statistics.cached_transients;
        run.statistics.cpu_seconds += statistics.cpu_seconds;
        run.statistics.operating_point_fallbacks += statistics.operating_point_fallbacks;
    }
    run.statistics.wall_seconds = seconds(Clock::now() - started);

    // files
    const fs::path out_dir = options.out_dir.empty() ? options.build_root / "lib" / corner : options.out_dir;
    for (auto& cell : cells) {
        CellResult result;
        result.cell = cell.name;
        attempt(cell, [&] {
            const fs::path path = options.out.empty() ? out_dir / (cell.name + ".lib") : options.out;
            write_outputs(cell, path, run, names, corner, options);
            result.liberty_path = path;
        });
        if (cell.left_out && options.out.empty()) {
            const fs::path path = out_dir / "left_out" / (cell.name + ".lib");
            try {
                const std::string comment =
                    fmt::format("{}. {}. Generated by {}", liberty::left_out_mark, cell.failure, options.command);
                write_atomically(path, liberty::write_library(cell.name, cell.header, {cell.model}, comment));
                result.left_out_liberty_path = path;
            } catch (const std::exception& error) {
                cell.failure += fmt::format(", and its tables were not kept apart: {}", error.what());
            }
        }
        if (!cell.failure.empty() && options.out.empty())
            write_summary(cell, out_dir / (cell.name + ".json"), run, names, corner, options,
                          result.left_out_liberty_path);
        result.failure = cell.failure;
        result.statistics = cell.statistics;
        result.refinement = cell.refinement;
        run.cells.push_back(result);
    }
    return run;
}

liberty::CellModel characterise(const CellSetup& setup, const Options& options, Statistics& statistics,
                                liberty::Header& header)
{
    std::vector<CellWork> cells(1);
    cells.front().name = setup.cell;
    cells.front().setup = setup;
    run_phases(cells, setup.corner.name, options);

    const auto& cell = cells.front();
    if (!cell.failure.empty())
        throw Error(cell.failure);
    statistics = cell.statistics;
    header = cell.header;
    return cell.model;
}

}

