#include "ceff/dcalc.hpp"

#include <algorithm>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "error.hpp"
#include "liberty/library.hpp"
#include "net/reduce.hpp"
#include "net/spef.hpp"
#include "net/verilog.hpp"

namespace workingload::ceff {

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;
constexpr double kilo = 1e3;

}

DelayCalculation calculate_delays(const std::filesystem::path& spef_path, const std::filesystem::path& verilog_path,
                                  const std::filesystem::path& liberty_path, double input_slew_seconds,
                                  const std::string& model)
{
    if (std::find(models.begin(), models.end(), model) == models.end())
        throw Error(fmt::format("unknown driver model '{}', the models are {}", model, fmt::join(models, ", ")));
    if (!(input_slew_seconds > 0))
        throw Error(fmt::format("input slew {} ps is not positive", input_slew_seconds / pico));

    net::Spef spef = net::read_spef(spef_path);
    net::Netlist netlist = net::read_verilog(verilog_path);
    liberty::CellLibrary library(liberty_path);
    net::Reduction reduction = net::reduce(spef_path, spef, netlist, verilog_path.string(), library);

    DelayCalculation calculation;
    calculation.spef = spef_path.string();
    calculation.model = model;

    // library units and slew spans, read once and only where a cell drives a net, because a
    // Liberty of pin capacitance alone serves a SPEF of port-driven nets
    double seconds_per_time_unit = 0;
    double rise_span = 0;
    double fall_span = 0;
    const bool cell_driven = std::any_of(reduction.nets.begin(), reduction.nets.end(),
                                         [](const auto& net) { return !net.driver_is_port; });
    if (cell_driven) {
        seconds_per_time_unit = library.seconds_per_time_unit();
        rise_span = library.slew_span("rise");
        fall_span = library.slew_span("fall");
    }

    for (const auto& net : reduction.nets) {
        if (net.driver_is_port) {
            calculation.skipped.push_back({net.net, net.driver, "driven from port " + net.driver});
            continue;
        }

        std::vector<liberty::DriverArc> arcs;
        try {
            arcs = library.driver_arcs(net.driver_cell, net.driver_pin);
        } catch (const Error& error) {
            throw Error(net::net_message(spef.source, net.driver_line, net.net, error.what()));
        }

        for (const auto& arc : arcs) {
            std::string arc_name = arc.related_pin + " to " + arc.output_pin;
            auto run = [&](const char* edge, const net::PiModel& load, const liberty::Table& delay,
                           const liberty::Table& slew, double span) {
                StageResult stage;
                stage.net = net.net;
                stage.driver = net.driver;
                stage.driver_cell = net.driver_cell;
                stage.arc = arc_name;
                stage.edge = edge;
                stage.input_slew_seconds = input_slew_seconds;
                stage.load = load;
                ArcTables tables{delay, slew, seconds_per_time_unit, library.farads_per_capacitance_unit(), span};
                stage.ramp = ramp_ceff(load, tables, input_slew_seconds, ArcName{net.net, arc_name, edge});
                calculation.stages.push_back(stage);
            };
            run("rise", net.rise, arc.cell_rise, arc.rise_transition, rise_span);
            run("fall", net.fall, arc.cell_fall, arc.fall_transition, fall_span);
        }
    }
    return calculation;
}

std::string format_table(const DelayCalculation& calculation)
{
    std::size_t net_width = 3;
    std::size_t cell_width = 11;
    std::size_t arc_width = 3;
    for (const auto& stage : calculation.stages) {
        net_width = std::max(net_width, stage.net.size());
        cell_width = std::max(cell_width, stage.driver_cell.size());
        arc_width = std::max(arc_width, stage.arc.size());
    }

    std::string text = fmt::format(
        "{:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13}  {:>8}  {:>8}  {:>8}  {:>9}  {:>8}  {:>11}  {:>8}  {:>9}  {:>14}  {:>5}\n",
        "net", net_width, "driver cell", cell_width, "arc", arc_width, "edge", "input slew ps", "C1 fF", "Rpi kohm",
        "C2 fF", "Ctotal fF", "Ceff fF", "Ceff/Ctotal", "delay ps", "lumped ps", "driver slew ps", "steps");
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.load;
        double total = load.c1_farads + load.c2_farads;
        text += fmt::format(
            "{:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:>8.4f}  {:>8.4f}  {:>8.4f}  {:>9.4f}  {:>8.4f}  {:>11.4f}  "
            "{:>8.3f}  {:>9.3f}  {:>14.3f}  {:>5}\n",
            stage.net, net_width, stage.driver_cell, cell_width, stage.arc, arc_width, stage.edge,
            stage.input_slew_seconds / pico, load.c1_farads / femto, load.rpi_ohms / kilo, load.c2_farads / femto,
            total / femto, stage.ramp.ceff_farads / femto, stage.ramp.ceff_share, stage.ramp.delay_seconds / pico,
            stage.ramp.lumped_delay_seconds / pico, stage.ramp.slew_seconds / pico, stage.ramp.steps);
    }
    for (const auto& net : calculation.skipped)
        text += fmt::format("net {} skipped, {}\n", net.net, net.reason);
    return text;
}

nlohmann::ordered_json to_json(const DelayCalculation& calculation)
{
    nlohmann::ordered_json stages = nlohmann::ordered_json::array();
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.load;
        nlohmann::ordered_json entry;
        entry["net"] = stage.net;
        entry["driver"] = stage.driver;
        entry["driver_cell"] = stage.driver_cell;
        entry["arc"] = stage.arc;
        entry["edge"] = stage.edge;
        entry["input_slew_ps"] = stage.input_slew_seconds / pico;
        entry["c1_ff"] = load.c1_farads / femto;
        entry["rpi_kohm"] = load.rpi_ohms / kilo;
        entry["c2_ff"] = load.c2_farads / femto;
        entry["ctotal_ff"] = (load.c1_farads + load.c2_farads) / femto;
        entry["ceff_ff"] = stage.ramp.ceff_farads / femto;
        entry["ceff_share"] = stage.ramp.ceff_share;
        entry["delay_ps"] = stage.ramp.delay_seconds / pico;
        entry["lumped_delay_ps"] = stage.ramp.lumped_delay_seconds / pico;
        entry["driver_slew_ps"] = stage.ramp.slew_seconds / pico;
        entry["steps"] = stage.ramp.steps;
        stages.push_back(entry);
    }
    nlohmann::ordered_json skipped = nlohmann::ordered_json::array();
    for (const auto& net : calculation.skipped)
        skipped.push_back({{"net", net.net}, {"driver", net.driver}, {"reason", net.reason}});

    nlohmann::ordered_json document;
    document["spef"] = calculation.spef;
    document["model"] = calculation.model;
    document["stages"] = stages;
    document["skipped"] = skipped;
    return document;
}

}
