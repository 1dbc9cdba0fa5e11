#pragma once

#include <optional>
#include <string>
#include <vector>

#include "cell/config.hpp"
#include "cell/logic.hpp"
#include "liberty/model.hpp"

namespace workingload::characterise {

// For each entry the side state with the largest delay gives both the delay and the
// slew, edge by edge, so that no entry pairs one state's delay with another's slew.
liberty::TimingModel slowest_state(const std::vector<liberty::TimingModel>& states);

std::string timing_sense(const std::vector<cell::SideState>& states);

// A place on a grid line where the slowest side state of one edge changes, with the slews
// of the two states that trade places there, in picoseconds and femtofarads.
struct StateChange {
    std::string edge;          // "rise" or "fall"
    std::string before;        // SideState::label() of the slowest state on the lower side
    std::string after;
    double slew_ps = 0;        // input slew and load of the place
    double load_ff = 0;
    double before_slew_ps = 0;
    double after_slew_ps = 0;
    double half_bound_ps = 0;  // half the refinement bound at the smaller of the two slews
};

struct DefaultGroupRule {
    bool written = true;
    std::string reason;                  // why no default group is written, empty where one is
    std::optional<StateChange> worst;    // the change whose slews differ most for their half bound
};

// An arc gets a default group only where its side states agree in sense and, at every place
// where the slowest state changes along either axis, the slews of the states that trade
// places agree within half the refinement bound. The tables are bilinear, so a difference
// of two states is largest and least at the corners of an interval, and every place where
// the slowest state changes meets a grid line. The places are therefore found along each
// row and column of the grid, between entries as well as at them. The first state wins a
// tie in delay, as in slowest_state.
DefaultGroupRule default_group_rule(const std::vector<liberty::TimingModel>& tables,
                                    const std::vector<cell::SideState>& states, const cell::Refinement& refinement,
                                    const liberty::Header& header);

}
