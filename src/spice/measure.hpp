#pragma once

#include <map>
#include <string>
#include <vector>

namespace workingload::spice {

// A deck prints `@point <label>` before the measures of each grid point and `@end` last.
// Measures print as `name = value ...`; ngspice prints `... failed!` for one that failed.
struct PointResult {
    std::string label;
    std::map<std::string, double> values;
    std::vector<std::string> failed;
    bool operating_point_fallback = false;   // ngspice started its transient operating point
};

struct DeckResult {
    std::vector<PointResult> points;
    bool complete = false;   // `@end` was seen
    std::vector<std::string> errors;   // ngspice errors outside measures, e.g. a failed operating point

    int operating_point_fallbacks() const;
};

// names in PointResult::failed for a point whose simulation failed, and for a point whose
// log held a line that is neither a measure nor a known ngspice note
inline constexpr const char* simulation_failure = "simulation";
inline constexpr const char* unparsed_line = "unparsed";

// Measure names are kept in lower case, as ngspice prints them.
DeckResult parse_measures(const std::string& log);

// Checks that each point holds every expected measure, none failed, the deck ran to `@end`
// and ngspice reported no error. Throws workingload::Error naming the deck, point and
// measure otherwise.
void require_measures(const DeckResult& result, const std::vector<std::string>& expected,
                      const std::string& deck_name);

}
