#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "net/tree.hpp"

namespace workingload::net {

struct NetModels {
    std::string net;
    std::string driver;
    PiModel rise;
    PiModel fall;
};

struct Reduction {
    std::string spef;
    std::vector<NetModels> nets;
};

// Reduces every net of the SPEF to one pi model per edge. The rise model adds each
// receiver pin's rise_capacitance from the Liberty at its sink, the fall model its
// fall_capacitance, and the Verilog netlist gives each instance's cell. Throws
// workingload::Error naming the net and SPEF line on any net that cannot be reduced.
Reduction reduce(const std::filesystem::path& spef, const std::filesystem::path& verilog,
                 const std::filesystem::path& liberty);

// one line a net and edge, in fF and kohm with four decimals
std::string format_table(const Reduction& reduction);

// {"spef": ..., "nets": [{"net", "driver", "models": {"rise": {...}, "fall": {...}}}]}
nlohmann::ordered_json to_json(const Reduction& reduction);

}
