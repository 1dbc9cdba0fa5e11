#include "char/work.hpp"

#include <algorithm>

#include "char/default_group.hpp"
#include "char/lef.hpp"

namespace workingload::characterise {

using liberty::TimingModel;

void build_model(CellWork& cell)
{
    const auto& setup = cell.setup;
    const auto& slews = cell.kit_cell.slew_index;
    const auto& loads = cell.kit_cell.load_index;
    const auto& arcs = cell.arcs;

    // cell model
    auto& model = cell.model;
    cell.defaults.clear();
    model.name = setup.cell;
    model.area = lef_area(setup.lef, setup.cell);
    for (const auto& pin : cell.inputs) {
        liberty::PinModel input;
        input.name = pin;
        input.direction = "input";
        input.max_transition = slews.back();
        std::vector<liberty::ReceiverCapacitance> receivers;
        for (const auto& arc : arcs) {
            if (arc.timing.related_pin != pin)
                continue;
            input.rise_capacitance = std::max(input.rise_capacitance, arc.rise_capacitance);
            input.fall_capacitance = std::max(input.fall_capacitance, arc.fall_capacitance);
            receivers.push_back(arc.receiver);
        }
        input.receiver = largest_receiver(receivers, pin);
        model.pins.push_back(input);
    }
    for (const auto& output : cell.outputs) {
        liberty::PinModel pin_model;
        pin_model.name = output;
        pin_model.direction = "output";
        pin_model.function = kit_pin(cell.kit_cell, output).function;
        pin_model.max_capacitance = loads.back();
        pin_model.max_transition = slews.back();
        for (const auto& pin : cell.inputs) {
            std::vector<TimingModel> conditioned;
            std::vector<SideState> states;
            for (const auto& arc : arcs) {
                if (arc.timing.related_pin != pin || arc.output != output)
                    continue;
                conditioned.push_back(arc.timing);
                states.push_back(arc.state);
            }
            if (conditioned.empty())
                continue;
            if (!conditioned.front().when.empty())
                for (const auto& timing : conditioned)
                    pin_model.timing.push_back(timing);

            // default group
            auto rule = default_group_rule(conditioned, states, setup.refinement, cell.header);
            cell.defaults.push_back({pin, output, rule});
            if (!rule.written)
                continue;
            auto fallback = slowest_state(conditioned);
            fallback.timing_sense = timing_sense(states);
            pin_model.timing.push_back(fallback);
        }
        model.pins.push_back(pin_model);
    }
}

}
