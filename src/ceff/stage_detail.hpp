#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "ceff/stage_circuit.hpp"
#include "cell/netlist.hpp"
#include "liberty/kit.hpp"
#include "liberty/model.hpp"
#include "liberty/parser.hpp"
#include "spice/measure.hpp"

namespace workingload::ceff {

inline constexpr double picosecond = 1e-12;
inline constexpr double femtofarad = 1e-15;

// kit Liberty files and netlists, each read once a run
class Kit {
public:
    const liberty::Header& header(const std::filesystem::path& path);
    const liberty::KitCell& cell(const std::filesystem::path& path, const std::string& name);
    const cell::Netlist& netlist(const std::filesystem::path& spice, const std::string& cell);

private:
    const liberty::Group& library(const std::filesystem::path& path);

    std::map<std::filesystem::path, liberty::Group> libraries_;
    std::map<std::filesystem::path, liberty::Header> headers_;
    std::map<std::pair<std::filesystem::path, std::string>, liberty::KitCell> cells_;
    std::map<std::filesystem::path, std::string> spice_texts_;
    std::map<std::pair<std::filesystem::path, std::string>, cell::Netlist> netlists_;
};

CasePlan plan_with_kit(const StageCase& stage_case, const ValidationOptions& options, Kit& kit);

std::string sanitised(const std::string& name);

// each output's level with the switching pin at the given level
std::map<std::string, bool> driver_levels(const StageJob& job, bool pin_level);

// the nodes whose settling each point checks: every net's driver pin and sinks
struct CheckedNode {
    std::string node;
    std::string what;
    std::string output;
};

std::vector<CheckedNode> checked_nodes(const StageCircuit& circuit);

std::string sink_measure(std::size_t k);

std::vector<std::string> expected_measures(const StageJob& job);

double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name);

}
