#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "ceff/ramp.hpp"
#include "net/tree.hpp"

namespace workingload::ceff {

// driver waveform models that `dcalc` runs
inline const std::vector<std::string> models{"ramp"};

struct StageResult {
    std::string net;
    std::string driver;        // inst:pin
    std::string driver_cell;
    std::string arc;           // "A to Y"
    std::string edge;          // "rise" or "fall"
    double input_slew_seconds = 0;
    net::PiModel load;
    RampResult ramp;
};

struct SkippedNet {
    std::string net;
    std::string driver;
    std::string reason;
};

struct DelayCalculation {
    std::string spef;
    std::string model;
    std::vector<StageResult> stages;
    std::vector<SkippedNet> skipped;
};

// Runs the Ceff iteration of the named model on every default arc of each net's driver pin,
// per output edge, with the edge's pi model from net::reduce. A net driven from a port is
// skipped and listed. Throws workingload::Error on an unknown model, a driver cell or timing
// group missing from the Liberty, a missing unit or slew threshold, and on any error of the
// reduction or the iteration.
DelayCalculation calculate_delays(const std::filesystem::path& spef, const std::filesystem::path& verilog,
                                  const std::filesystem::path& liberty, double input_slew_seconds,
                                  const std::string& model);

// one line a net, arc and edge, then one line a skipped net
std::string format_table(const DelayCalculation& calculation);

// {"spef", "model", "stages": [...], "skipped": [...]}, numbers at full precision
nlohmann::ordered_json to_json(const DelayCalculation& calculation);

}
