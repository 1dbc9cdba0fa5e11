#pragma once

#include <string>
#include <vector>

#include "cell/logic.hpp"
#include "liberty/model.hpp"

namespace workingload::characterise {

// For each entry the side state with the largest delay gives both the delay and the
// slew, edge by edge, so that no entry pairs one state's delay with another's slew.
liberty::TimingModel slowest_state(const std::vector<liberty::TimingModel>& states);

std::string timing_sense(const std::vector<cell::SideState>& states);

}
