#pragma once

// What the pieces of `dcalc` share, one job a file: the printed table (dcalc_table) and the
// JSON (dcalc_json). Private to src/ceff/dcalc*.cpp.

#include "ceff/dcalc.hpp"

namespace workingload::ceff::dcalc {

inline constexpr double pico = 1e-12;
inline constexpr double femto = 1e-15;
inline constexpr double kilo = 1e3;

}
