#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/arc_deck.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace workingload::characterise {

// How long the outputs of one arc take to settle after an input edge starts, in seconds,
// linear in the ramp and in the load between three probe transients: the smallest ramp and
// load, the largest ramp, and the largest load.
struct SettleModel {
    double smallest_ramp = 0;
    double largest_ramp = 0;
    double smallest_load = 0;
    double largest_load = 0;
    double at_smallest = 0;
    double at_largest_ramp = 0;
    double at_largest_load = 0;

    double at(double ramp, double load) const;

    // the time between the two edges of a transient at this ramp and load
    double half_period(double ramp, double load) const;
};

// the half period of a probe transient, long for any kit cell at its load, and doubled
// by `stretch` on each retry
cell::PointTiming probe_timing(const liberty::Header& header, double slew, double load, double largest_load,
                               double stretch);

// The deck of the three probe transients of one arc, with which its settle model is made.
spice::Deck probe_deck(const cell::CellSetup& setup, const cell::ArcJob& job, const std::vector<cell::PointPlan>& plans,
                       const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                       const std::filesystem::path& netlist);

// The time from an edge to the last entry of any output into its settle band, the larger
// of the two edges, from one probe point. A settle measure fails where an output never
// left its band, and counts as zero. Gives nothing, and says why in `unsettled`, where an
// output ends a half outside its band. Throws on any other failed or missing measure.
std::optional<double> probe_settle_time(const spice::PointResult& point, const cell::ArcJob& job,
                                        const std::vector<std::string>& outputs, const cell::PointTiming& timing,
                                        double vdd, const std::string& deck_name, std::string& unsettled);

// Names the first output that lies outside its settle band when the second edge starts.
std::optional<std::string> unsettled_output(const spice::PointResult& point, const std::vector<std::string>& outputs,
                                            const std::map<std::string, bool>& levels, double vdd,
                                            const std::string& deck_name);

}
