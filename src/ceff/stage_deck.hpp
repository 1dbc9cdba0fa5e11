#pragma once

#include <string>
#include <vector>

#include "ceff/stage_circuit.hpp"
#include "cell/transient.hpp"
#include "spice/runner.hpp"

namespace workingload::ceff {

// one transient, with the input rising at the first edge and falling at the second
struct StagePoint {
    std::string label;
    double slew_seconds = 0;
    cell::PointTiming timing;
};

// each slew's transient, with its half period stretched by the factor
std::vector<StagePoint> plan_points(const StageJob& job, double stretch);

spice::Deck stage_deck(const StageJob& job, const std::vector<StagePoint>& points);

}
