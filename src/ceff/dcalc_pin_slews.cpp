#include "ceff/dcalc_work.hpp"

#include <map>
#include <set>
#include <tuple>

namespace workingload::ceff::dcalc {

namespace {

// A stage list may pair one SPEF with several netlists, so the netlist is part of the key.
using PinEdge = std::tuple<std::string, std::string, std::string, std::string, std::string, double>;

PinEdge pin_edge(const StageResult& stage)
{
    return {stage.spef, stage.verilog, stage.net, stage.driver, stage.edge, stage.input_slew_seconds};
}

}

std::vector<PinSlew> pin_slews(const std::vector<Work>& works, const liberty::CellLibrary& library,
                               const Units& units)
{
    std::set<PinEdge> incomplete;   // pin edges with a skipped stage
    for (const auto& work : works)
        if (work.skipped)
            incomplete.insert(pin_edge(work.stage));

    std::vector<PinSlew> pins;
    std::map<PinEdge, std::size_t> pin_slew_of;
    for (const auto& work : works) {
        const StageResult& stage = work.stage;
        const PinEdge key = pin_edge(stage);
        if (incomplete.count(key))
            continue;
        const double ceff = stage.current ? stage.current->result.ceff_farads : stage.ramp->ceff_farads;

        auto found = pin_slew_of.find(key);
        if (found == pin_slew_of.end()) {
            found = pin_slew_of.emplace(key, pins.size()).first;
            pins.push_back({stage.spef, stage.verilog, stage.net, stage.driver, stage.driver_cell, stage.edge,
                            stage.input_slew_seconds, -1, "", ""});
        }
        PinSlew& pin = pins[found->second];
        for (const auto& state : work.arc->states) {
            const ArcTables tables = tables_of(library, units, state, stage.edge);
            const ArcName name{stage.net, state_arc(stage.arc, state.when), stage.edge};
            const double slew = TableLookup(tables, stage.input_slew_seconds, name, true).slew(ceff, "Ceff");
            if (slew > pin.slew_seconds) {
                pin.slew_seconds = slew;
                pin.arc = stage.arc;
                pin.state = state.when;
            }
        }
    }
    return pins;
}

}
