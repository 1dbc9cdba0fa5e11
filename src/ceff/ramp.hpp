#pragma once

#include <string>
#include <vector>

#include "liberty/table.hpp"
#include "net/tree.hpp"

namespace workingload::ceff {

// the iteration settles when Ceff moves by less than this share of itself, and fails after
// step_limit steps, as the plan's section "Ceff iteration" sets
inline constexpr double settle_tolerance = 1e-4;
inline constexpr int step_limit = 50;

struct ArcName {
    std::string net;
    std::string arc;    // "A to Y"
    std::string edge;   // "rise" or "fall"
};

// The delay and slew tables of one arc and output edge, in the library's units: index_1 and
// values in time units, index_2 in capacitance units. slew_span is the share of the swing
// that a table slew spans, (upper - lower slew threshold) / 100 / slew_derate_from_library,
// which is 0.8 in our libraries.
struct ArcTables {
    const liberty::Table& delay;
    const liberty::Table& slew;
    double seconds_per_time_unit = 0;
    double farads_per_capacitance_unit = 0;
    double slew_span = 0;
};

struct RampResult {
    double ceff_farads = 0;
    double ceff_share = 0;              // Ceff / (C1 + C2)
    int steps = 0;                      // 0 when Rpi or C2 is zero
    double delay_seconds = 0;           // delay table at the input slew and Ceff
    double slew_seconds = 0;            // slew table at the input slew and Ceff
    double lumped_delay_seconds = 0;    // delay table at the input slew and C1 + C2
    bool extrapolated = false;          // Ceff lay below the first load index
};

// Charge drawn by the pi model over half the swing when its input is a straight ramp that
// reaches half the swing at t50: C1 + C2 (1 - (tau / t50) (1 - exp(-t50 / tau))), tau = Rpi C2.
// Gives C1 + C2 when Rpi or C2 is zero. Throws workingload::Error unless t50 is positive.
double ramp_ceff_at(const net::PiModel& load, double t50_seconds);

// The ramp model of the Ceff iteration. Starts at C1 + C2, looks up the slew at the input slew
// and Ceff, takes t50 as half the full ramp time slew / slew_span, and sets Ceff by
// ramp_ceff_at until it settles. trace, where given, receives Ceff at the start and after
// each step. A load below the first load index is read by linear extrapolation from the first
// two index points, and a Ceff so read is marked. Throws workingload::Error naming net, arc and
// edge when the input slew lies outside index_1 of either table, a load lies above the last
// load index, a table slew is not positive, Ceff leaves C1 to C1 + C2, or the iteration has not
// settled after step_limit steps.
RampResult ramp_ceff(const net::PiModel& load, const ArcTables& tables, double input_slew_seconds,
                     const ArcName& name, std::vector<double>* trace = nullptr);

}
