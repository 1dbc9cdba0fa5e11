#include "char/work.hpp"

#include <fmt/format.h>

#include "cell/arc_deck.hpp"
#include "error.hpp"

namespace workingload::characterise {

namespace {

// the slew and load at which pin capacitance is measured
constexpr double capacitance_slew_ps = 20;

}

Point capacitance_point(const CellWork& cell)
{
    Point charge;
    charge.label = "capacitance";
    charge.kind = PointKind::capacitance;
    charge.slew = capacitance_slew_ps * picosecond / cell.header.seconds_per_time_unit();
    charge.load = cell.loads.front();
    return charge;
}

// rise and fall capacitance from the charge into the pin over the swing, in library units
void take_pin_capacitance(const CellWork& cell, std::size_t job, ArcResult& arc)
{
    const std::string name = cell::job_name(cell.setup, cell.jobs[job]);
    const double capacitance_unit = cell.header.farads_per_capacitance_unit();
    const double vdd = cell.setup.corner.vdd;
    const auto& charge = cell.charges[job];
    arc.rise_capacitance = -value_of(charge, "charge_rise", name) / vdd / capacitance_unit;
    arc.fall_capacitance = value_of(charge, "charge_fall", name) / vdd / capacitance_unit;
    if (arc.rise_capacitance <= 0 || arc.fall_capacitance <= 0)
        throw Error(fmt::format("{}: pin capacitance of zero or less ({:.4g} rise, {:.4g} fall)", name,
                                arc.rise_capacitance, arc.fall_capacitance));
}

}
