#include "cell/transient.hpp"

#include <algorithm>
#include <cmath>

#include "error.hpp"

namespace workingload::cell {

namespace {

constexpr double picosecond = 1e-12;

}

PointTiming point_timing(const liberty::Header& header, double slew, double half_period)
{
    if (slew <= 0 || half_period <= 0)
        throw Error("slew and half period must be positive");
    const double time_unit = header.seconds_per_time_unit();
    const double rise_span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
    const double fall_span = (header.slew_upper_threshold_pct_fall - header.slew_lower_threshold_pct_fall) / 100.0;
    if (rise_span <= 0 || fall_span <= 0)
        throw Error("slew thresholds do not span a positive share of the swing");

    PointTiming timing;
    timing.ramp_rise = slew * time_unit * header.slew_derate_from_library / rise_span;
    timing.ramp_fall = slew * time_unit * header.slew_derate_from_library / fall_span;
    if (half_period <= std::max(timing.ramp_rise, timing.ramp_fall))
        throw Error("the half period does not exceed the input ramp");
    timing.first_edge = 20 * picosecond;
    timing.second_edge = timing.first_edge + half_period;
    timing.maximum_step = 1 * picosecond;

    // Put the stop time half a step off the grid of maximum steps. ngspice 45 stopped with
    // "Timestep too small" at the stop time in 3 of 60 transients of INVx1_ASAP7_75t_R whose
    // stop times lay near that grid, and in none of 60 with this offset.
    timing.stop = (std::floor((timing.second_edge + half_period) / timing.maximum_step) + 0.5) * timing.maximum_step;
    return timing;
}

double ramp_of(const liberty::Header& header, double slew)
{
    auto timing = point_timing(header, slew, 1.0);   // one second, only for its ramps
    return std::max(timing.ramp_rise, timing.ramp_fall);
}

}
