#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "liberty/library.hpp"

namespace workingload::ceff {

// [held_out] index_clearance of the specification's accuracy limits, a share of an interval
double read_index_clearance(const std::filesystem::path& spec);

// Refuses a held-out slew that lies closer than `clearance` of its interval to a point of
// the index, or outside the index, because a slew at a written point would test the table
// and not its interpolation (DR8). The index and the slew are in one unit, given as `unit`.
void check_index_clearance(const std::vector<double>& index, double slew, double clearance,
                           const std::string& cell, const std::string& unit);

// the same for every side state table of one arc of the library, the slew in seconds
void check_arc_clearance(const liberty::CellLibrary& library, const liberty::InputArc& arc, double slew_seconds,
                         double clearance, const std::string& cell);

}
