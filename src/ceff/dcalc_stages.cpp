#include "ceff/dcalc_work.hpp"

#include <fmt/format.h>

#include "ceff/clearance.hpp"
#include "net/spef.hpp"
#include "net/verilog.hpp"

namespace workingload::ceff::dcalc {

ArcTables tables_of(const liberty::CellLibrary& library, const Units& units, const liberty::DriverArc& state,
                    const std::string& edge)
{
    const bool rise = edge == "rise";
    return ArcTables{rise ? state.cell_rise : state.cell_fall, rise ? state.rise_transition : state.fall_transition,
                     units.seconds_per_time_unit, units.farads_per_capacitance_unit, library.slew_span(edge)};
}

std::string state_arc(const std::string& arc, const std::string& when)
{
    return when.empty() ? arc : arc + " when " + when;
}

void set_up_stages(StageSet& stages, const std::vector<StageCase>& cases, const liberty::CellLibrary& library,
                   std::optional<double> held_out_clearance)
{
    for (const auto& stage_case : cases) {
        for (double slew : stage_case.slews_seconds)
            if (!(slew > 0))
                throw Error(fmt::format("input slew {} ps is not positive", slew / pico));

        net::Spef spef = net::read_spef(stage_case.spef);
        net::Netlist netlist = net::read_verilog(stage_case.verilog);
        stages.nets.push_back(net::load_nets(spef, netlist, stage_case.verilog.string(), library));

        for (const auto& net : stages.nets.back()) {
            const net::NetModels& models = net.models;
            if (models.driver_is_port) {
                stages.order.emplace_back(SkippedNet{stage_case.spef.string(), stage_case.verilog.string(),
                                                     models.net, models.driver, "driven from port " + models.driver,
                                                     "", "", 0});
                continue;
            }

            try {
                stages.arcs.push_back(library.input_arcs(models.driver_cell, models.driver_pin));
            } catch (const Error& error) {
                throw Error(net::net_message(spef.source, models.driver_line, models.net, error.what()));
            }
            stages.units.seconds_per_time_unit = library.seconds_per_time_unit();

            for (const auto& arc : stages.arcs.back()) {
                const std::string arc_name = arc.related_pin + " to " + arc.output_pin;
                for (const char* edge : {"rise", "fall"}) {
                    for (double slew : stage_case.slews_seconds) {
                        if (held_out_clearance)
                            check_arc_clearance(library, arc, slew, *held_out_clearance, models.driver_cell);
                        Work work;
                        work.net = &net;
                        work.arc = &arc;
                        for (const auto& state : arc.states) {
                            work.tables.push_back(tables_of(library, stages.units, state, edge));
                            work.names.push_back({models.net, state_arc(arc_name, state.when), edge});
                        }
                        StageResult& stage = work.stage;
                        stage.spef = stage_case.spef.string();
                        stage.verilog = stage_case.verilog.string();
                        stage.net = models.net;
                        stage.driver = models.driver;
                        stage.driver_cell = models.driver_cell;
                        stage.arc = arc_name;
                        stage.edge = edge;
                        stage.input_slew_seconds = slew;
                        stage.whole_swing = std::string(edge) == "rise" ? models.rise : models.fall;
                        stages.order.emplace_back(stages.works.size());
                        stages.works.push_back(std::move(work));
                    }
                }
            }
        }
    }
}

}
