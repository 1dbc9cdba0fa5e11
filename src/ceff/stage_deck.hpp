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

// the reference deck, with the real receiver cells at the sinks
spice::Deck stage_deck(const StageJob& job, const std::vector<StagePoint>& points);

enum class StageLoad {
    fixed_tree,   // the tree with each receiver replaced by its whole-swing pin capacitance
    pi_model,     // each net's pi model with the same capacitances
};

// A deck of the reduction runs keeps one output edge, "rise" or "fall", because the pin
// capacitances differ by edge and each transient carries both.
struct ReductionRun {
    StageLoad load = StageLoad::fixed_tree;
    std::string edge;

    std::string name() const;   // "fixed_tree.rise"
};

// The driver into its nets with the job's circuit's pin loads (StageCircuit::pin_loads) of
// the run's edge. Each net takes the capacitances of its own output's edge at the input
// edge that moves the job's output along the run's edge, and those of the run's edge where
// it does not switch there. The fixed-capacitor tree also measures the charge that the
// driver delivers into the job's net. Throws where the circuit has no pin loads.
spice::Deck reduction_deck(const StageJob& job, const ReductionRun& run, const std::vector<StagePoint>& points);

}
