#include "ceff/dcalc_work.hpp"

#include <algorithm>

#include <fmt/format.h>

namespace workingload::ceff {

using dcalc::femto;
using dcalc::kilo;
using dcalc::pico;

std::string format_table(const DelayCalculation& calculation)
{
    std::size_t net_width = 3;
    std::size_t cell_width = 11;
    std::size_t arc_width = 3;
    std::size_t state_width = 5;
    std::size_t driver_width = 6;
    auto state_text = [](const std::string& state) { return state.empty() ? std::string("-") : state; };
    for (const auto& stage : calculation.stages) {
        net_width = std::max(net_width, stage.net.size());
        cell_width = std::max(cell_width, stage.driver_cell.size());
        arc_width = std::max(arc_width, stage.arc.size());
        state_width = std::max(state_width, state_text(stage.state).size());
    }
    for (const auto& pin : calculation.pin_slews) {
        net_width = std::max(net_width, pin.net.size());
        driver_width = std::max(driver_width, pin.driver.size());
        arc_width = std::max(arc_width, pin.arc.size());
    }

    std::string text = fmt::format(
        "{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13}  {:>8}  {:>8}  {:>8}  {:>9}  {:<7}  {:>8}  {:>11}  {:>8}  "
        "{:>9}  {:>14}  {:>6}  {:>5}  {:>15}  {:>14}\n",
        "net", net_width, "driver cell", cell_width, "arc", arc_width, "state", state_width, "edge", "input slew ps",
        "C1 fF", "Rpi kohm", "C2 fF", "Ctotal fF", "model", "Ceff fF", "Ceff/Ctotal", "delay ps", "lumped ps",
        "driver slew ps", "extrap", "steps", "pass 1 delay ps", "pass 1 slew ps");
    for (const auto& stage : calculation.stages) {
        const net::PiModel& load = stage.before;
        const double total = load.c1_farads + load.c2_farads;
        auto line = [&](const char* model, double ceff, double share, double delay, double lumped, double slew,
                        bool extrapolated, long steps, const std::optional<PassFigures>& first) {
            text += fmt::format(
                "{:<{}}  {:<{}}  {:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:>8.4f}  {:>8.4f}  {:>8.4f}  {:>9.4f}  {:<7}  "
                "{:>8.4f}  {:>11.4f}  {:>8.3f}  {:>9.3f}  {:>14.3f}  {:>6}  {:>5}  {:>15}  {:>14}\n",
                stage.net, net_width, stage.driver_cell, cell_width, stage.arc, arc_width, state_text(stage.state),
                state_width, stage.edge, stage.input_slew_seconds / pico, load.c1_farads / femto,
                load.rpi_ohms / kilo, load.c2_farads / femto, total / femto, model, ceff / femto, share,
                delay / pico, lumped / pico, slew / pico, extrapolated ? "yes" : "", steps,
                first ? fmt::format("{:.3f}", first->delay_seconds / pico) : "-",
                first ? fmt::format("{:.3f}", first->slew_seconds / pico) : "-");
        };
        for (const auto& model : calculation.models) {
            if (model == "current" && stage.current) {
                const auto& r = stage.current->result;
                line("current", r.ceff_farads, r.ceff_share, r.delay_seconds, r.lumped_delay_seconds, r.slew_seconds,
                     r.extrapolated, r.steps, stage.first_pass.current);
            }
            if (model == "ramp" && stage.ramp) {
                const auto& r = *stage.ramp;
                line("ramp", r.ceff_farads, r.ceff_share, r.delay_seconds, r.lumped_delay_seconds, r.slew_seconds,
                     r.extrapolated, r.steps, stage.first_pass.ramp);
            }
        }
    }

    if (!calculation.pin_slews.empty()) {
        text += fmt::format("\n{:<{}}  {:<{}}  {:<4}  {:>13}  {:>11}  {:<{}}  state\n", "net", net_width, "driver",
                            driver_width, "edge", "input slew ps", "pin slew ps", "arc", arc_width);
        for (const auto& pin : calculation.pin_slews)
            text += fmt::format("{:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:>11.3f}  {:<{}}  {}\n", pin.net, net_width,
                                pin.driver, driver_width, pin.edge, pin.input_slew_seconds / pico,
                                pin.slew_seconds / pico, pin.arc, arc_width, state_text(pin.state));
    }

    std::size_t sink_width = 4;
    std::size_t sink_cell_width = 4;
    bool any_sink = false;
    for (const auto& stage : calculation.stages)
        for (const auto& sink : stage.sinks) {
            sink_width = std::max(sink_width, sink.sink.size());
            sink_cell_width = std::max(sink_cell_width, sink.cell.size());
            any_sink = true;
        }
    if (any_sink) {
        text += fmt::format("\n{:<{}}  {:<{}}  {:<4}  {:>13}  {:<{}}  {:<{}}  {:>12}  {:>13}  {:>12}  {:>13}  "
                            "{:>12}\n",
                            "net", net_width, "arc", arc_width, "edge", "input slew ps", "sink", sink_width, "cell",
                            sink_cell_width, "sink slew ps", "C before fF", "C after fF", "tree delay ps",
                            "tree slew ps");
        for (const auto& stage : calculation.stages)
            for (std::size_t k = 0; k < stage.sinks.size(); ++k) {
                const auto& sink = stage.sinks[k];
                const SinkResult* tree = stage.current && k < stage.current->result.sinks.size()
                                             ? &stage.current->result.sinks[k]
                                             : nullptr;
                text += fmt::format(
                    "{:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:<{}}  {:<{}}  {:>12.3f}  {:>13.4f}  {:>12.4f}  {:>13}  "
                    "{:>12}\n",
                    stage.net, net_width, stage.arc, arc_width, stage.edge, stage.input_slew_seconds / pico,
                    sink.sink, sink_width, sink.cell, sink_cell_width, sink.slew_seconds / pico,
                    sink.first_farads / femto, sink.second_farads / femto,
                    tree ? fmt::format("{:.3f}", tree->delay_seconds / pico) : "-",
                    tree ? fmt::format("{:.3f}", tree->slew_seconds / pico) : "-");
            }

        // output ports, which the tree gives after the receivers
        for (const auto& stage : calculation.stages) {
            if (!stage.current)
                continue;
            const auto& tree = stage.current->result.sinks;
            for (std::size_t k = stage.sinks.size(); k < tree.size(); ++k)
                text += fmt::format(
                    "{:<{}}  {:<{}}  {:<4}  {:>13.2f}  {:<{}}  {:<{}}  {:>12}  {:>13}  {:>12}  {:>13.3f}  {:>12.3f}\n",
                    stage.net, net_width, stage.arc, arc_width, stage.edge, stage.input_slew_seconds / pico,
                    tree[k].sink, sink_width, "port", sink_cell_width, "-", "-", "-", tree[k].delay_seconds / pico,
                    tree[k].slew_seconds / pico);
        }
    }

    for (const auto& net : calculation.skipped)
        text += fmt::format("net {} of {} skipped, {}\n", net.net, net.spef, net.reason);
    const auto& cost = calculation.current_cost;
    if (cost.decks > 0)
        text += fmt::format("current data: {} decks, {} transients run and {} cached, {:.1f} CPU s\n", cost.decks,
                            cost.transients, cost.cached_transients, cost.cpu_seconds);
    const auto& tree = calculation.tree_cost;
    if (tree.integrations > 0)
        text += fmt::format("tree integration: {} integrations, {} steps, {:.3f} CPU s\n", tree.integrations,
                            tree.steps, tree.cpu_seconds);
    return text;
}

}
