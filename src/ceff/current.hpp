#pragma once

#include <vector>

#include "ceff/ramp.hpp"

namespace workingload::ceff {

// the largest reversal of two loads' crossing times at one level that is taken as noise
inline constexpr double reversal_seconds = 0.05e-12;

// The time step of the integration, and the count of steps after which a pin that has not
// reached its last level is an error.
inline constexpr double current_step_seconds = 0.05e-12;
inline constexpr long current_step_limit = 2000000;

// One lumped load of the driver and the times at which the driver pin crosses each level.
struct LoadResponse {
    double load_farads = 0;
    std::vector<double> crossing_seconds;   // one a level, increasing
};

// One output edge of one arc, side state and input slew, from ngspice runs of the driver
// into lumped loads. Levels are shares of the swing counted from the starting rail in the
// direction of the edge, and times run from the input's threshold crossing.
struct EdgeWaveforms {
    double swing_volts = 0;
    std::vector<double> levels;          // increasing, within 0 to 1
    std::vector<LoadResponse> loads;     // increasing load
};

// The levels of one edge at which delay and slew are taken, as shares of the swing from the
// starting rail: 0.5 and 0.1 to 0.9 for a library with thresholds of 50, 10 and 90 %.
struct EdgeLevels {
    double delay = 0;
    double slew_first = 0;    // the slew threshold that the edge crosses first
    double slew_second = 0;
    double slew_derate = 1;   // slew_derate_from_library
};

// The driver as a current source that depends on time and pin level. At a level between
// two measured levels each load's crossing time and current are linear in the level, and at
// a time between two loads' crossing times the current is linear in time. The current of a
// load at a level is its capacitance times the swing over the time between the
// neighbouring levels (one-sided at the first and last level).
//
// The smallest loads lie far below the cell's own output capacitance, and ngspice can place
// their crossings of the first levels in either order by a few femtoseconds. At a level where
// a load crosses no later than a smaller one, within reversal_seconds, the larger load is
// passed over, and a larger reversal is an error.
class CurrentSource {
public:
    // Throws unless there are at least two loads and three levels, levels increase within 0 to 1,
    // loads increase and are positive, every load has one crossing a level, each load's
    // crossings increase with the level, and at every level no load crosses more than
    // reversal_seconds before a smaller one.
    explicit CurrentSource(EdgeWaveforms waveforms);

    const EdgeWaveforms& waveforms() const { return waveforms_; }

    // Amperes into the load at this time and level. Throws when the level lies outside the
    // measured levels, or the time more than reversal_seconds before the smallest load's
    // crossing unless hold_before_smallest, or after the largest load's unless
    // hold_after_largest. A held time gives that load's current there.
    double current(double seconds, double level, bool hold_after_largest = false,
                   bool hold_before_smallest = false) const;

    // the time at which a lumped load crosses the level, linear in load between loads
    double lumped_time(double load_farads, double level) const;

    // the lumped load that crosses the level at this time, linear in load between loads
    double lumped_load(double seconds, double level) const;

private:
    struct Sample {
        double farads = 0;
        double seconds = 0;
        double amperes = 0;
    };
    std::vector<Sample> at_level(double level) const;

    EdgeWaveforms waveforms_;
    std::vector<std::vector<double>> amperes_;   // [load][level]
};

}
