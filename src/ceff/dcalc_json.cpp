#include "ceff/dcalc_work.hpp"

namespace workingload::ceff {

using dcalc::femto;
using dcalc::kilo;
using dcalc::pico;

nlohmann::ordered_json to_json(const DelayCalculation& calculation)
{
    auto model_json = [](const net::PiModel& model) {
        return nlohmann::ordered_json{{"c1_ff", model.c1_farads / femto},
                                      {"rpi_kohm", model.rpi_ohms / kilo},
                                      {"c2_ff", model.c2_farads / femto},
                                      {"ctotal_ff", (model.c1_farads + model.c2_farads) / femto}};
    };
    nlohmann::ordered_json stages = nlohmann::ordered_json::array();
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.before;
        nlohmann::ordered_json entry;
        entry["spef"] = stage.spef;
        entry["verilog"] = stage.verilog;
        entry["net"] = stage.net;
        entry["driver"] = stage.driver;
        entry["driver_cell"] = stage.driver_cell;
        entry["arc"] = stage.arc;
        entry["edge"] = stage.edge;
        entry["input_slew_ps"] = stage.input_slew_seconds / pico;
        entry["state"] = stage.state;
        entry["c1_ff"] = load.c1_farads / femto;
        entry["rpi_kohm"] = load.rpi_ohms / kilo;
        entry["c2_ff"] = load.c2_farads / femto;
        entry["ctotal_ff"] = (load.c1_farads + load.c2_farads) / femto;
        if (stage.ramp) {
            const auto& r = *stage.ramp;
            entry["ramp"] = {{"ceff_ff", r.ceff_farads / femto},
                             {"ceff_share", r.ceff_share},
                             {"delay_ps", r.delay_seconds / pico},
                             {"lumped_delay_ps", r.lumped_delay_seconds / pico},
                             {"driver_slew_ps", r.slew_seconds / pico},
                             {"extrapolated", r.extrapolated},
                             {"steps", r.steps}};
        }
        if (stage.current) {
            const auto& r = stage.current->result;
            nlohmann::ordered_json slews = nlohmann::ordered_json::array();
            for (double slew : stage.current->index_slews_seconds)
                slews.push_back(slew / pico);
            nlohmann::ordered_json sinks = nlohmann::ordered_json::array();
            for (std::size_t k = 0; k < r.sinks.size(); ++k)
                sinks.push_back({{"sink", r.sinks[k].sink},
                                 {"cell", k < stage.sinks.size() ? stage.sinks[k].cell : ""},
                                 {"delay_ps", r.sinks[k].delay_seconds / pico},
                                 {"slew_ps", r.sinks[k].slew_seconds / pico}});
            entry["current"] = {{"state", stage.current->state},
                                {"index_slews_ps", slews},
                                {"ceff_ff", r.ceff_farads / femto},
                                {"ceff_share", r.ceff_share},
                                {"delay_ps", r.delay_seconds / pico},
                                {"matched_ceff_ff", r.matched_farads / femto},
                                {"matched_delay_ps", r.matched_delay_seconds / pico},
                                {"lumped_delay_ps", r.lumped_delay_seconds / pico},
                                {"pin_delay_ps", r.pin_delay_seconds / pico},
                                {"driver_slew_ps", r.slew_seconds / pico},
                                {"extrapolated", r.extrapolated},
                                {"driver_node_ff", r.driver_node_farads / femto},
                                {"tree_total_ff", r.total_farads / femto},
                                {"nodes", r.nodes},
                                {"steps", r.steps},
                                {"sinks", sinks}};
        }
        entry["after"] = model_json(stage.after);
        entry["whole_swing"] = model_json(stage.whole_swing);
        nlohmann::ordered_json sinks = nlohmann::ordered_json::array();
        for (const auto& sink : stage.sinks)
            sinks.push_back({{"sink", sink.sink},
                             {"cell", sink.cell},
                             {"slew_ps", sink.slew_seconds / pico},
                             {"receiver_capacitance1_ff", sink.first_farads / femto},
                             {"receiver_capacitance2_ff", sink.second_farads / femto}});
        entry["sinks"] = sinks;
        const FirstPass& first = stage.first_pass;
        nlohmann::ordered_json first_json{{"sink_slew_ps", first.sink_slew_seconds / pico}, {"state", first.state}};
        if (first.ramp)
            first_json["ramp"] = {{"delay_ps", first.ramp->delay_seconds / pico},
                                  {"driver_slew_ps", first.ramp->slew_seconds / pico}};
        if (first.current)
            first_json["current"] = {{"delay_ps", first.current->delay_seconds / pico},
                                     {"driver_slew_ps", first.current->slew_seconds / pico}};
        entry["first_pass"] = first_json;
        stages.push_back(entry);
    }
    nlohmann::ordered_json pin_slews = nlohmann::ordered_json::array();
    for (const auto& pin : calculation.pin_slews)
        pin_slews.push_back({{"spef", pin.spef},
                             {"verilog", pin.verilog},
                             {"net", pin.net},
                             {"driver", pin.driver},
                             {"driver_cell", pin.driver_cell},
                             {"edge", pin.edge},
                             {"input_slew_ps", pin.input_slew_seconds / pico},
                             {"slew_ps", pin.slew_seconds / pico},
                             {"arc", pin.arc},
                             {"state", pin.state}});
    nlohmann::ordered_json skipped = nlohmann::ordered_json::array();
    for (const auto& net : calculation.skipped) {
        nlohmann::ordered_json entry{
            {"spef", net.spef}, {"verilog", net.verilog}, {"net", net.net}, {"driver", net.driver}};
        if (!net.arc.empty()) {
            entry["arc"] = net.arc;
            entry["edge"] = net.edge;
            entry["input_slew_ps"] = net.input_slew_seconds / pico;
        }
        entry["reason"] = net.reason;
        skipped.push_back(entry);
    }

    nlohmann::ordered_json document;
    document["liberty"] = calculation.liberty;
    document["models"] = calculation.models;
    auto cost_json = [](const CurrentCost& cost) {
        return nlohmann::ordered_json{{"decks", cost.decks},
                                      {"transients", cost.transients},
                                      {"cached_transients", cost.cached_transients},
                                      {"cpu_seconds", cost.cpu_seconds}};
    };
    nlohmann::ordered_json cells = nlohmann::ordered_json::object();
    for (const auto& [cell, cost] : calculation.current_cells)
        cells[cell] = cost_json(cost);
    document["current_data"] = cost_json(calculation.current_cost);
    document["current_data"]["cells"] = cells;
    const TreeCost& tree = calculation.tree_cost;
    document["tree_integration"] = {
        {"integrations", tree.integrations}, {"steps", tree.steps}, {"cpu_seconds", tree.cpu_seconds}};
    document["stages"] = stages;
    document["pin_slews"] = pin_slews;
    document["skipped"] = skipped;
    return document;
}

}
