#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "ceff/stage_circuit.hpp"
#include "ceff/stage_deck.hpp"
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

// pins, where given, gives each sink's pin capacitance and each net's pi models
CasePlan plan_with_kit(const StageCase& stage_case, const ValidationOptions& options, Kit& kit,
                       const liberty::CellLibrary* pins = nullptr);

// the Liberty files of options.pin_liberty as one library; throws where there is none
liberty::CellLibrary pin_library(const ValidationOptions& options);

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

// the same for a reduction run: every net's driver pin and sinks, or its pi model's two nodes
std::vector<CheckedNode> checked_nodes(const StageJob& job, const ReductionRun& run);

std::string sink_measure(std::size_t k);

std::vector<std::string> expected_measures(const StageJob& job);
std::vector<std::string> expected_measures(const StageJob& job, const ReductionRun& run);

// whether net `net` of the job's circuit rises at the input edge that moves the job's output
// along `edge`, or along `edge` where that net does not switch there
bool net_rises(const StageJob& job, std::size_t net, const std::string& edge);

// the charge measures of the fixed-capacitor tree, from the start of the input edge and at
// the driver pin's first delay threshold crossing
std::string charge_measure(const std::string& edge, bool at_start);

// the deck text that the reference and reduction decks share
double threshold(double percent, double vdd);
std::string edge_measures(const std::string& name, const std::string& in, const std::string& out, bool rising,
                          const std::string& input_edge, const std::string& input_level, const std::string& at,
                          const liberty::Header& header, double vdd);
std::string point_header(const StagePoint& point);
std::string settle_measures(const std::vector<CheckedNode>& nodes, const StagePoint& point);
std::string wire_elements(const StageCircuit& circuit);
std::string side_source(const std::string& node, bool level, double vdd);

// the parts of a deck of decks/validate.sp that differ between the reference and reduction runs
struct DeckParts {
    std::string name;
    std::string title;       // after the job's name
    std::string driver;
    std::string wires;
    std::string receivers;
    std::string nodeset;
    std::string points;
};

// the deck of the job with its side sources, corner and the parts
spice::Deck validate_deck(const StageJob& job, const DeckParts& parts, std::size_t transients);

double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name);

}
