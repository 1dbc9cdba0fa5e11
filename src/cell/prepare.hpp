#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "cell/config.hpp"
#include "cell/logic.hpp"
#include "liberty/kit.hpp"
#include "liberty/model.hpp"

namespace workingload::cell {

// one input pin, output and side state, and the output levels around its edges
struct ArcJob {
    std::string pin;
    std::string output;
    SideState state;
    std::map<std::string, bool> initial_outputs;   // each output's level before the first input edge
    std::map<std::string, bool> switched_outputs;  // and between the first and the second edge
};

// A cell prepared for its decks: the kit header and cell, the prepared netlist written
// under <build_root>/netlists/<corner>, the values that every deck shares, and one job per
// output, input pin and side state.
struct PreparedCell {
    CellSetup setup;
    liberty::Header header;
    liberty::KitCell kit_cell;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<Function> functions;   // one an output
    std::vector<std::string> ports;    // of the netlist's .subckt, in order
    std::filesystem::path netlist;
    std::map<std::string, std::string> common;
    std::vector<ArcJob> jobs;
};

PreparedCell prepare_cell(const CellSetup& setup, const std::filesystem::path& build_root);

// the kit cell's pins of one direction, "input" or "output", in the kit's order
std::vector<std::string> pins_of(const liberty::KitCell& cell, const std::string& direction);

const liberty::KitPin& kit_pin(const liberty::KitCell& cell, const std::string& name);

// one function an output pin, in the kit's order; throws on an output without a function
std::vector<Function> output_functions(const liberty::KitCell& cell);

// values that every deck of the cell shares: models, netlist, temperature, supply, ports, solver
std::map<std::string, std::string> common_values(const CellSetup& setup, const std::filesystem::path& netlist,
                                                 const std::vector<std::string>& ports,
                                                 const liberty::KitCell& cell);

// Each output's level under the given inputs.
std::map<std::string, bool> output_levels(const std::vector<std::string>& outputs,
                                          const std::vector<Function>& functions,
                                          const std::map<std::string, bool>& inputs);

// Each output's level with the switching pin low and the side inputs of the state, which
// is where every arc deck starts. A nodeset takes these levels.
std::map<std::string, bool> initial_outputs(const std::vector<std::string>& outputs,
                                            const std::vector<Function>& functions, const std::string& pin,
                                            const SideState& state);

}
