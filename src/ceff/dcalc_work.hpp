#pragma once

#include <cstddef>
#include <deque>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <variant>
#include <vector>

#include "ceff/dcalc.hpp"
#include "ceff/lookup.hpp"
#include "error.hpp"
#include "liberty/library.hpp"
#include "net/reduce.hpp"

namespace workingload::ceff::dcalc {

inline constexpr double pico = 1e-12;
inline constexpr double femto = 1e-15;
inline constexpr double kilo = 1e3;

// the units of the driver tables
struct Units {
    double seconds_per_time_unit = 0;   // read at the first cell-driven net
    double farads_per_capacitance_unit = 0;
};

// the delay and slew tables of an arc's side state for an output edge
ArcTables tables_of(const liberty::CellLibrary& library, const Units& units, const liberty::DriverArc& state,
                    const std::string& edge);

// "A to Y", or "A to Y when (B)" for a side state
std::string state_arc(const std::string& arc, const std::string& when);

// One stage on its way through both passes.
struct Work {
    StageResult stage;
    const net::LoadedNet* net = nullptr;
    const liberty::InputArc* arc = nullptr;
    std::vector<ArcTables> tables;   // one a side state
    std::vector<ArcName> names;
    std::size_t slowest = 0;
    std::vector<CurrentRequest> requests;   // of the present pass, one an index point
    std::optional<TreeLoad> tree;           // the joined tree with its sinks at the present pass's slews
    std::optional<std::string> skipped;     // the reason
};

// a receiver pin without its group, or a sink slew outside its index
class UnfitReceiver : public Error {
public:
    using Error::Error;
};

// stage set-up (dcalc_stages.cpp)

// Every stage of the cases, with the arcs and nets that they point into. The stages are made in
// place and neither copied nor moved, as Work points into `arcs` and `nets`.
struct StageSet {
    Units units;
    std::deque<std::vector<liberty::InputArc>> arcs;   // keeps the tables that ArcTables point into
    std::deque<std::vector<net::LoadedNet>> nets;      // keeps the nets that stages point into
    std::vector<Work> works;
    std::vector<std::variant<SkippedNet, std::size_t>> order;   // port nets and stages as met

    StageSet() = default;
    StageSet(const StageSet&) = delete;
    StageSet& operator=(const StageSet&) = delete;
};

// Reads each case's SPEF and Verilog, loads its nets and adds a stage a driver arc, output edge
// and input slew, with the tables and names of the arc's side states; a net driven from a port
// is listed in `order` as skipped. With held_out_clearance, checks every slew's clearance.
void set_up_stages(StageSet& stages, const std::vector<StageCase>& cases, const liberty::CellLibrary& library,
                   std::optional<double> held_out_clearance);

// the passes (dcalc_passes.cpp)

// what the passes of every stage share
struct Passes {
    const liberty::CellLibrary& library;
    const Units& units;
    bool run_ramp = false;
    bool run_current = false;
    bool skip_unfit = false;
    bool whole_swing_receivers = false;
    const CurrentDataSource& current_data;
    DelayCalculation& calculation;   // adds up the cost of the current data
    std::map<std::pair<std::string, std::string>, liberty::ReceiverTables> receivers;   // by cell and pin
    std::map<CurrentRequest, CurrentData> data;
};

// The first pass, with every sink at the slowest state's table slew at the whole-swing C1 + C2,
// then the second, with each sink at its own slew from the first pass's pin slew and its Elmore
// delay. A stage whose load or slew is unfit is marked skipped where skip_unfit asks for it.
void run_passes(Passes& passes, std::vector<Work>& works);

// the driver models (dcalc_models.cpp)
//
// The steps that a pass calls for each stage once its receivers are loaded and its slowest state
// taken, in run_pass and run_current_models of dcalc_passes.cpp. The ramp model runs at once. The
// current model runs in two steps, as its data are asked for by every stage of the pass together:
// the requests of the stage, then the model once the data are there. Another driver model goes in
// a file of its own beside these and is called from the same two places.

// the ramp model on `before` and the lumped delay at the whole-swing C1 + C2
void run_ramp(Work& work);

// the current data that the stage's state needs, one request an index point around the slew
std::vector<CurrentRequest> current_requests(const Work& work, const Units& units);

// the current model of a stage on its tree at its one or two index points, adding its cost
void run_current(Work& work, const std::map<CurrentRequest, CurrentData>& data, TreeCost& cost);

// pin slews (dcalc_pin_slews.cpp)

// the largest slew over every arc and side state at each pin edge, each state at its own stage's
// Ceff, in the order the pin edges are first met; a pin edge with a skipped stage gets none
std::vector<PinSlew> pin_slews(const std::vector<Work>& works, const liberty::CellLibrary& library,
                               const Units& units);

}
