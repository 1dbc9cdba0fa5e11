#pragma once

#include <vector>

#include "ceff/ramp.hpp"
#include "net/tree.hpp"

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
    // measured levels or the time more than reversal_seconds before the smallest load's
    // crossing, or after the largest load's unless hold_after_largest, which gives the largest
    // load's current there.
    double current(double seconds, double level, bool hold_after_largest = false) const;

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

struct CurrentResult {
    double ceff_farads = 0;          // charge drawn by the pi model at the delay level, over that level
    double matched_farads = 0;       // the lumped load that crosses the delay level at the same time
    double ceff_share = 0;           // ceff over C1 + C2
    double delay_seconds = 0;        // delay table at the input slew and ceff
    double matched_delay_seconds = 0;   // delay table at the input slew and matched_farads
    double lumped_delay_seconds = 0;    // delay table at the input slew and C1 + C2
    double pin_delay_seconds = 0;    // when the integrated pin crosses the delay level
    double slew_seconds = 0;         // of the integrated pin, first to second slew threshold over the derate
    long steps = 0;
};

// Integrates the current source into the pi models from the first level until the pin has
// crossed the delay level and both slew levels. The load is `before` up to the delay level and
// `after` from there, as receivers draw receiver_capacitance1 before their input's delay
// threshold and receiver_capacitance2 after it. Ceff, its share and the delays come from
// `before` alone, and the pin slew from both. In the step where the pin crosses the delay level,
// `after` takes over at the crossing from the levels of the pin and far node that `before`
// reached there, so both levels stay continuous while the charge jumps by what the receivers
// draw besides. Where the two models are equal no step is split, and the integration is that
// of one model.
//
// Once the pin has crossed the delay level, a pin that trails the largest load takes that
// load's current at its level. Near the top of the swing the driver's current is small while C2
// still draws through Rpi, so the pin of a shielded net can fall behind a lumped load larger
// than C1 + C2, and by then the input has switched. This serves the pin slew alone. Below the
// first level the current depends on time only: the loads' crossings of the first level give
// the charge drawn against time, and the pi model takes that charge. The linear RC part of each
// step is solved exactly for a current held at its value at the middle of the step. Throws
// workingload::Error naming net, arc and edge when a pi model or the levels are unusable, the
// pin leaves the waveforms' span of loads, the step limit is reached, or a table lookup fails.
CurrentResult current_ceff(const net::PiModel& before, const net::PiModel& after, const CurrentSource& source,
                           const EdgeLevels& levels, const ArcTables& tables, double input_slew_seconds,
                           const ArcName& name);

// the same with one model before and after the delay level
CurrentResult current_ceff(const net::PiModel& load, const CurrentSource& source, const EdgeLevels& levels,
                           const ArcTables& tables, double input_slew_seconds, const ArcName& name);

}
