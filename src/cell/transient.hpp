#pragma once

#include "liberty/model.hpp"

namespace workingload::cell {

// An output or net node has settled when it lies within this share of the swing of its
// rail. A residue of 0.5 % shifts the next edge's delay by about 0.25 % of that node's slew.
inline constexpr double settle_band = 0.005;

// a failed measure or an unsettled node doubles the half period at most this many times
inline constexpr int stretch_retries = 2;

// where each edge of one transient starts and ends, in seconds
struct PointTiming {
    double ramp_rise = 0;
    double ramp_fall = 0;
    double first_edge = 0;
    double second_edge = 0;
    double stop = 0;
    double maximum_step = 0;
};

// ramp from the index slew and the library's slew thresholds and derate, with the edges
// half_period apart
PointTiming point_timing(const liberty::Header& header, double slew, double half_period);

// the longer of the two full ramps of an index slew, in seconds
double ramp_of(const liberty::Header& header, double slew);

}
