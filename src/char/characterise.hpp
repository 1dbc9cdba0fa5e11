#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "cell/config.hpp"
#include "char/refinement.hpp"
#include "liberty/model.hpp"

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
liberty::CellModel characterise(const cell::CellSetup& setup, const Options& options, Statistics& statistics,
                                liberty::Header& header);

}
