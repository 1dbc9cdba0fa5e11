#pragma once

#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "ceff/current.hpp"
#include "ceff/current_data.hpp"
#include "ceff/ramp.hpp"
#include "ceff/stages.hpp"
#include "net/tree.hpp"

namespace workingload::ceff {

// driver waveform models that `dcalc` runs, the default first
inline const std::vector<std::string> models{"current", "ramp"};

// The current model of one stage. Where the input slew lies between two slew index points,
// each point gives its own result and Ceff, pin delay and pin slew are linear in the slew
// between them; the delays are then looked up at the input slew.
struct CurrentStage {
    std::string state;                        // StageResult::state
    std::vector<double> index_slews_seconds;  // the one or two index points whose data were used
    CurrentResult result;
};

struct StageResult {
    std::string spef;
    std::string net;
    std::string driver;        // inst:pin
    std::string driver_cell;
    std::string arc;           // "A to Y"
    std::string edge;          // "rise" or "fall"
    double input_slew_seconds = 0;
    std::string state;         // `when` of the slowest side state, empty for an arc of one default group
    net::PiModel load;
    std::optional<RampResult> ramp;
    std::optional<CurrentStage> current;
};

// The slew passed on at a driver pin for one edge and input slew, and the arc and side state
// that gave it.
struct PinSlew {
    std::string spef;
    std::string net;
    std::string driver;
    std::string driver_cell;
    std::string edge;
    double input_slew_seconds = 0;
    double slew_seconds = 0;
    std::string arc;
    std::string state;
};

struct SkippedNet {
    std::string spef;
    std::string net;
    std::string driver;
    std::string reason;
    std::string arc;                 // with edge and slew, where one stage is skipped and not the net
    std::string edge;
    double input_slew_seconds = 0;
};

struct DelayCalculation {
    std::string liberty;
    std::vector<std::string> models;
    std::vector<StageResult> stages;
    std::vector<PinSlew> pin_slews;
    std::vector<SkippedNet> skipped;
    CurrentCost current_cost;                          // of the current data
    std::map<std::string, CurrentCost> current_cells;  // by cell
};

// gives the current data of the requests, by ngspice or, in tests, by a formula
using CurrentDataSource = std::function<CurrentRun(const std::vector<CurrentRequest>&)>;

// Runs the named models on every input-to-output arc of each cell-driven net's driver pin, per
// output edge and input slew of each case, with the edge's pi model from net::reduce. A net
// driven from a port is skipped and listed.
//
// The side states of an arc are its `when` groups, or its default group where it has none. Each
// stage takes the slowest state, the one whose delay table is largest at the input slew and
// C1 + C2 (the first in the file on a tie), and both models run on that state's tables. The
// current data are asked for in that state at each of the one or two slew index points.
//
// At each driver pin, edge and input slew, the slew passed on is the largest over every arc and
// side state that reaches the pin edge. Each state's slew table is read at the input slew and at
// the Ceff of its own arc's stage (the current model's where it ran, else the ramp's), on its
// own and not only in the slowest state, as an STA tool does with `when` groups and no case
// analysis. A pin edge of which a stage was skipped gets no pin slew.
//
// With held_out_clearance, every slew of a case must lie at least that share of its interval
// off every slew index point of the arc's tables, or the calculation fails (DR8).
// With skip_unfit, a stage for which C1 + C2 in any state or the Ceff of either model lies
// outside the load index of its tables is listed as skipped with the reason, and otherwise it
// fails. Throws workingload::Error on an unknown or repeated model, a driver cell missing from
// the Liberty, an arc that CellLibrary::input_arcs rejects, a missing unit or slew threshold,
// and on any error of the reduction, the current data or either model.
DelayCalculation calculate_delays(const std::vector<StageCase>& cases, const std::vector<std::filesystem::path>& liberty,
                                  const std::vector<std::string>& models, const CurrentDataSource& current_data,
                                  bool skip_unfit = false, std::optional<double> held_out_clearance = std::nullopt);

// one line a stage and model, one line a pin slew, then one line a skipped net
std::string format_table(const DelayCalculation& calculation);

// {"liberty", "models", "current_data", "stages": [...], "pin_slews": [...], "skipped": [...]},
// numbers at full precision
nlohmann::ordered_json to_json(const DelayCalculation& calculation);

}
