#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/config.hpp"
#include "cell/prepare.hpp"
#include "cell/transient.hpp"
#include "liberty/model.hpp"
#include "spice/runner.hpp"

namespace workingload::cell {

// what one transient of an arc deck measures
enum class PointKind {
    delay,         // delay and slew of both edges
    capacitance,   // the charge into the pin over each whole edge
    receiver,      // the charge into the pin before and after the delay threshold of each edge
};

struct PointPlan {
    std::string label;
    std::size_t slew_index = 0;
    std::size_t load_index = 0;
    PointKind kind = PointKind::delay;
    double load = 0;   // farads
    PointTiming timing;
};

// the measures that a point of this kind prints besides the output levels
const std::vector<std::string>& measure_names(PointKind kind);

// cell.pin.output, and the side state's label where there is one
std::string job_name(const CellSetup& setup, const ArcJob& job);

// the parameters and the tran line of one point of an arc deck
std::string transient_lines(const PointPlan& plan);

// a capacitor from each output to ground
std::string output_loads(const std::vector<std::string>& outputs, const std::string& value);

// The arc deck of one job with the given control lines in place of its grid points, each
// output loaded by the parameter cload. The cell's solver is set, and with its nodeset each
// output starts at its initial level.
spice::Deck arc_deck_with_points(const CellSetup& setup, const ArcJob& job, const std::string& points,
                                 int transients, const std::map<std::string, std::string>& common,
                                 const std::vector<std::string>& outputs, const std::filesystem::path& netlist);

// One deck for one arc and side state that runs the planned points in one ngspice
// process, so that the models load once. Every output carries the same load.
spice::Deck arc_deck(const CellSetup& setup, const ArcJob& job, const std::vector<PointPlan>& plans,
                     const std::map<std::string, std::string>& common, const std::vector<std::string>& outputs,
                     const liberty::Header& header, const std::filesystem::path& netlist);

}
