#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/library.hpp"
#include "net/spef.hpp"
#include "net/tree.hpp"
#include "net/verilog.hpp"

namespace workingload::net {

struct NetModels {
    std::string net;
    std::string driver;        // inst:pin, or the port name
    bool driver_is_port = false;
    int driver_line = 0;
    std::string driver_cell;   // empty for a port
    std::string driver_pin;
    PiModel rise;
    PiModel fall;
};

struct Reduction {
    std::string spef;
    std::vector<NetModels> nets;
};

// A sink of a net that is an input pin of a cell.
struct Receiver {
    std::string sink;   // inst:pin
    std::string cell;
    std::string pin;
    int node = 0;       // of the tree
    int line = 0;       // of the SPEF
};

// One net's RC tree with its receiver pins, the whole-swing pin capacitance that they add at
// each node per edge, and the pi models of the tree with it.
struct LoadedNet {
    Tree tree;
    NetModels models;
    std::vector<Receiver> receivers;
    std::vector<double> rise_farads;   // rise_capacitance at each node
    std::vector<double> fall_farads;
};

// Builds the tree of every net of the SPEF with its driver cell and receivers, as reduce
// does, and throws as reduce does.
std::vector<LoadedNet> load_nets(const Spef& spef, const Netlist& netlist, const std::string& verilog,
                                 const liberty::CellLibrary& library);

// Reduces every net of the SPEF to one pi model per edge. The rise model adds each
// receiver pin's rise_capacitance from the Liberty at its sink, the fall model its
// fall_capacitance, and the Verilog netlist gives each instance's cell. Throws
// workingload::Error naming the net and SPEF line on any net that cannot be reduced.
Reduction reduce(const std::filesystem::path& spef, const std::filesystem::path& verilog,
                 const std::filesystem::path& liberty);
Reduction reduce(const std::filesystem::path& spef_path, const Spef& spef, const Netlist& netlist,
                 const std::string& verilog, const liberty::CellLibrary& library);

// one line a net and edge, in fF and kohm with four decimals
std::string format_table(const Reduction& reduction);

// {"spef": ..., "nets": [{"net", "driver", "models": {"rise": {...}, "fall": {...}}}]}
nlohmann::ordered_json to_json(const Reduction& reduction);

}
