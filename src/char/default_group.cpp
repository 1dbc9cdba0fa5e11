#include "char/default_group.hpp"

#include "error.hpp"

namespace workingload::characterise {

using liberty::Table;
using liberty::TimingModel;

TimingModel slowest_state(const std::vector<TimingModel>& states)
{
    if (states.empty())
        throw Error("no side state to choose from");
    TimingModel result = states.front();
    result.when.clear();
    result.sdf_cond.clear();
    for (const auto& state : states) {
        for (const Table* table : {&state.cell_rise, &state.rise_transition, &state.cell_fall, &state.fall_transition}) {
            if (table->index_1 != result.cell_rise.index_1 || table->index_2 != result.cell_rise.index_2)
                throw Error("side states of " + state.related_pin + " have different grids");
        }
    }
    for (std::size_t i = 0; i < result.cell_rise.index_1.size(); ++i) {
        for (std::size_t j = 0; j < result.cell_rise.index_2.size(); ++j) {
            const TimingModel* slowest_rise = &states.front();
            const TimingModel* slowest_fall = &states.front();
            for (const auto& state : states) {
                if (state.cell_rise.at(i, j) > slowest_rise->cell_rise.at(i, j))
                    slowest_rise = &state;
                if (state.cell_fall.at(i, j) > slowest_fall->cell_fall.at(i, j))
                    slowest_fall = &state;
            }
            result.cell_rise.at(i, j) = slowest_rise->cell_rise.at(i, j);
            result.rise_transition.at(i, j) = slowest_rise->rise_transition.at(i, j);
            result.cell_fall.at(i, j) = slowest_fall->cell_fall.at(i, j);
            result.fall_transition.at(i, j) = slowest_fall->fall_transition.at(i, j);
        }
    }
    return result;
}

std::string timing_sense(const std::vector<cell::SideState>& states)
{
    if (states.empty())
        throw Error("no side state");
    bool any_positive = false;
    bool any_negative = false;
    for (const auto& state : states)
        (state.positive ? any_positive : any_negative) = true;
    if (any_positive && any_negative)
        return "non_unate";
    return any_positive ? "positive_unate" : "negative_unate";
}

}
