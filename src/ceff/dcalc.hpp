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
    std::string state;                        // `when` of the side state taken, empty without side inputs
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
    net::PiModel load;
    std::optional<RampResult> ramp;
    std::optional<CurrentStage> current;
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
    std::vector<SkippedNet> skipped;
    CurrentCost current_cost;                          // of the current data
    std::map<std::string, CurrentCost> current_cells;  // by cell
};

// gives the current data of the requests, by ngspice or, in tests, by a formula
using CurrentDataSource = std::function<CurrentRun(const std::vector<CurrentRequest>&)>;

// Runs the named models on every default arc of each cell-driven net's driver pin, per output
// edge and input slew of each case, with the edge's pi model from net::reduce. A net driven from
// a port is skipped and listed. The current model takes the side state whose `when` group has
// the largest delay at the slew index point and C1 + C2, which is the state that the default
// group took there. With skip_unfit, a stage for which C1 + C2 or the Ceff of either model lies
// outside the load index of its tables is listed as skipped with the reason, and otherwise it
// fails. Throws workingload::Error on an unknown or repeated model, a driver cell or
// timing group missing from the Liberty, a missing unit or slew threshold, and on any error of
// the reduction, the current data or either model.
DelayCalculation calculate_delays(const std::vector<StageCase>& cases, const std::vector<std::filesystem::path>& liberty,
                                  const std::vector<std::string>& models, const CurrentDataSource& current_data,
                                  bool skip_unfit = false);

// one line a stage and model, then one line a skipped net
std::string format_table(const DelayCalculation& calculation);

// {"liberty", "models", "current_data", "stages": [...], "skipped": [...]}, numbers at full precision
nlohmann::ordered_json to_json(const DelayCalculation& calculation);

}
