#pragma once

#include <string>

#include <nlohmann/json.hpp>

namespace workingload::ceff {

struct Validation;

// one line a row, then one line a skipped net
std::string format_table(const Validation& validation);

// {"corner", "transients", "cached_transients", "cpu_seconds", "operating_point_fallbacks",
// "stages": [...], "skipped": [...]}, times in ps; a stage holds "fixed_tree" and "pi" only
// where its row has them
nlohmann::ordered_json to_json(const Validation& validation);

}
