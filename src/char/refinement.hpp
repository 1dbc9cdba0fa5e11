#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "cell/config.hpp"
#include "liberty/table.hpp"

namespace workingload::characterise {

// one table entry at the centre of a grid interval against ngspice there, in picoseconds
struct CentreError {
    std::string where;   // arc, side state, quantity and point
    double interpolated_ps = 0;
    double simulated_ps = 0;
    double error_ps = 0;       // interpolated less simulated
    double bound_share = 0;    // |error| over the whole bound, 1 at the bound
    double slew_part = 0;      // the table's own estimate of the error that each axis adds
    double load_part = 0;
};

struct RefinementReport {
    int centres_checked = 0;   // interval centres, each simulated once for every job
    int midpoint_transients = 0;
    int cached_midpoint_transients = 0;
    int added_point_transients = 0;
    int cached_added_point_transients = 0;
    std::vector<double> added_slews_ps;
    std::vector<double> added_loads_ff;
    std::optional<CentreError> worst;       // over the centres of the final grid
    std::vector<CentreError> above_share;   // entries that still miss the share after the last round
};

// The interpolation error that the curvature of a table along each axis gives at the
// centre of the interval that holds the point, |f''| h^2 / 8, with f'' from the divided
// second differences of the neighbouring points, averaged over the interval's two rows or
// columns. An axis of fewer than three points gives zero.
std::pair<double, double> axis_parts(const liberty::Table& table, double slew, double load);

// Whether a miss adds a point to the slew index and to the load index: an axis whose part
// is at least a quarter of the two, or both where neither gives any.
std::pair<bool, bool> axes_to_refine(double slew_part, double load_part);

// True when interpolated and simulated lie further apart than `share` of the larger of
// bound_pct of the simulated value and bound_ps. A share of 1 gives the whole bound.
bool misses(double interpolated_ps, double simulated_ps, const cell::Refinement& refinement, double share);

CentreError centre_error(const std::string& where, double interpolated_ps, double simulated_ps,
                         const cell::Refinement& refinement);

// the error with the larger bound share, the first of the two on a tie
const CentreError& worse(const CentreError& first, const CentreError& second);

// the index with the added points, in increasing order and each value once
std::vector<double> merge_index(const std::vector<double>& index, const std::vector<double>& added);

// the error as a percent of the simulated value, nothing where that is zero
std::optional<double> error_percent(const CentreError& error);

}
