#pragma once

#include <array>
#include <string>
#include <vector>

#include "liberty/model.hpp"
#include "spice/measure.hpp"

namespace workingload::characterise {

// The slew index of receiver_capacitance in picoseconds. It reaches beyond the kit's last
// slew of 320 ps, because the sinks of strongly shielded nets see slower edges than that.
inline constexpr std::array<double, 9> receiver_slews_ps = {5, 10, 20, 40, 80, 160, 320, 640, 1280};

// receiver_capacitance1 and receiver_capacitance2 of both edges at one slew, in capacitance units
struct ReceiverEntry {
    double first_rise = 0;
    double second_rise = 0;
    double first_fall = 0;
    double second_fall = 0;
};

// The capacitances of one receiver point: each of its four charges divided by the share
// of the swing that the input covers over it and by the capacitance unit. A missing
// measure and a capacitance below zero are errors that name the deck, point and value.
ReceiverEntry receiver_entry(const spice::PointResult& point, const liberty::Header& header, double vdd,
                             const std::string& deck_name);

// Each entry of each of the four tables the largest over the arcs of one input pin, taken
// table by table. No arc, or arcs over different indexes, are errors that name the pin.
liberty::ReceiverCapacitance largest_receiver(const std::vector<liberty::ReceiverCapacitance>& arcs,
                                              const std::string& pin);

}
