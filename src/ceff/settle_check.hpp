#pragma once

#include <optional>
#include <string>

#include "ceff/stage_circuit.hpp"
#include "ceff/stage_deck.hpp"
#include "spice/measure.hpp"

namespace workingload::ceff {

// Why a point must run again: a failed or missing measure, or a driver pin or sink outside
// 0.5 % of the swing of its rail at the second edge or at the stop time. Nothing where the
// point measured everything and settled. Throws on a point whose simulation failed.
std::optional<std::string> point_problem(const StageJob& job, const spice::PointResult& point,
                                         const std::string& deck_name);

// the same for a deck of a reduction run, with its own nodes and measures
std::optional<std::string> point_problem(const StageJob& job, const ReductionRun& run,
                                         const spice::PointResult& point, const std::string& deck_name);

}
