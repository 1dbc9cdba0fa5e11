#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "ceff/stages.hpp"
#include "ceff/validation_options.hpp"
#include "cell/config.hpp"
#include "cell/logic.hpp"
#include "liberty/library.hpp"
#include "liberty/model.hpp"
#include "net/tree.hpp"

namespace workingload::ceff {

// a SPEF resistor or capacitor between deck nodes, with the SPEF line it came from
struct WireResistor {
    std::string first;
    std::string second;
    double ohms = 0;
    int line = 0;
};

struct WireCapacitor {
    std::string node;
    double farads = 0;
    int line = 0;
};

struct StageSink {
    std::string pin;    // inst:pin, or the port name
    std::string node;   // deck node
    std::string cell;   // the receiver's, empty at a port
    liberty::PinCapacitance capacitance;   // whole-swing, zero at a port; set for the reduction runs
};

// one net that the driver instance drives, with its elements as deck nodes
struct StageNet {
    std::string name;
    std::string output;        // the driver pin that drives it
    std::string driver_node;
    std::vector<WireResistor> resistors;
    std::vector<WireCapacitor> capacitors;
    std::vector<StageSink> sinks;   // in *CONN order
    net::PiModel pi_rise;           // as reduce gives them; set for the reduction runs
    net::PiModel pi_fall;
};

// a receiver cell at a sink, with its other inputs held where its first depending output
// follows the pin
struct Receiver {
    std::string instance;
    std::string cell;
    std::string pin;            // the pin at the sink
    std::string net;
    std::vector<std::string> nodes;   // deck node of each port, in .subckt order
    std::map<std::string, bool> side_levels;
    std::map<std::string, std::string> output_nodes;
    std::vector<std::string> outputs;
    std::vector<cell::Function> functions;
};

// the driver instance with every net it drives and every receiver on them
struct StageCircuit {
    std::string spef;
    std::string verilog;   // the case's netlist, as the stage list names it
    std::string instance;
    cell::CellSetup driver;
    liberty::Header header;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::vector<cell::Function> functions;
    std::vector<std::string> driver_nodes;   // deck node of each port, in .subckt order
    std::vector<StageNet> nets;              // one a driver output, in output order
    std::vector<Receiver> receivers;
    std::filesystem::path netlist;           // the driver cell and every receiver cell
    cell::OperatingPoint operating_point;
    double settle_seconds = 0;   // the window's estimate of how long the nets take to settle
    bool pin_loads = false;      // the sinks' capacitance and the nets' pi models are set
};

// one deck: an arc and side state of the driver on one of its nets, at every slew
struct StageJob {
    std::shared_ptr<const StageCircuit> circuit;
    std::size_t net = 0;   // index into circuit->nets
    std::string pin;
    cell::SideState state;
    std::vector<double> slews_seconds;

    std::string name() const;
};

struct ValidationSkip {
    std::string spef;
    std::string verilog;
    std::string net;
    std::string driver;
    std::string reason;
};

struct CasePlan {
    std::vector<StageJob> jobs;
    std::vector<ValidationSkip> skipped;
};

// The deck node of a SPEF node: w_ and the name with each character other than a letter,
// digit or underscore replaced by one.
std::string wire_node(const std::string& spef_node);

// Resolves the driver and receivers of every cell-driven net of the case and plans one job
// for each input pin of the driver that has side states for the net's output, and each of
// those states. A net driven from an input port is skipped and listed. Writes the prepared
// netlist of each circuit under <build_root>/netlists/<corner>/validate. With
// options.reduction, also sets each sink's pin capacitance and each net's pi models from
// options.pin_liberty. Throws workingload::Error naming the file, line and net on a garbled
// SPEF or Verilog, a cell missing from the config or the kit, a driver output without a net,
// a slew that is not positive, a receiver that the deck cannot hold and, with
// options.reduction, a receiver cell that no file of options.pin_liberty holds.
CasePlan plan_case(const StageCase& stage_case, const ValidationOptions& options);

}
