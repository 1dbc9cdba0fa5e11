#include "char/receiver.hpp"

#include <algorithm>

#include <fmt/format.h>

#include "char/work.hpp"
#include "error.hpp"

namespace workingload::characterise {

ReceiverEntry receiver_entry(const spice::PointResult& point, const liberty::Header& header, double vdd,
                             const std::string& deck_name)
{
    const double capacitance_unit = header.farads_per_capacitance_unit();
    const double rise_share = header.input_threshold_pct_rise / 100.0;
    const double fall_share = 1 - header.input_threshold_pct_fall / 100.0;
    if (!(rise_share > 0 && rise_share < 1 && fall_share > 0 && fall_share < 1))
        throw Error(fmt::format("{}: delay thresholds of {} % rise and {} % fall leave no share of the swing on "
                                "one side",
                                deck_name, header.input_threshold_pct_rise, header.input_threshold_pct_fall));

    // the source delivers charge into the pin as a negative current on the rising edge
    auto capacitance = [&](const char* measure, double sign, double share) {
        return sign * value_of(point, measure, deck_name) / (share * vdd) / capacitance_unit;
    };
    ReceiverEntry entry;
    entry.first_rise = capacitance("charge_rise_before", -1, rise_share);
    entry.second_rise = capacitance("charge_rise_after", -1, 1 - rise_share);
    entry.first_fall = capacitance("charge_fall_before", 1, fall_share);
    entry.second_fall = capacitance("charge_fall_after", 1, 1 - fall_share);

    const std::pair<const char*, double> figures[] = {
        {"receiver_capacitance1_rise", entry.first_rise},
        {"receiver_capacitance2_rise", entry.second_rise},
        {"receiver_capacitance1_fall", entry.first_fall},
        {"receiver_capacitance2_fall", entry.second_fall},
    };
    for (const auto& [name, value] : figures)
        if (value < 0)
            throw Error(fmt::format("{}: point {}: {} of {:.6g} is below zero", deck_name, point.label, name, value));
    return entry;
}

liberty::ReceiverCapacitance largest_receiver(const std::vector<liberty::ReceiverCapacitance>& arcs,
                                              const std::string& pin)
{
    if (arcs.empty())
        throw Error("input pin " + pin + " has no arc to take its receiver capacitance from");
    auto largest = arcs.front();
    for (const auto& arc : arcs) {
        if (arc.index != largest.index)
            throw Error("the arcs of input pin " + pin + " hold receiver capacitance over different slews");
        auto raise = [](std::vector<double>& to, const std::vector<double>& from) {
            for (std::size_t i = 0; i < to.size(); ++i)
                to[i] = std::max(to[i], from.at(i));
        };
        raise(largest.first_rise, arc.first_rise);
        raise(largest.second_rise, arc.second_rise);
        raise(largest.first_fall, arc.first_fall);
        raise(largest.second_fall, arc.second_fall);
    }
    return largest;
}

std::vector<Point> receiver_points(const CellWork& cell)
{
    std::vector<Point> points;
    for (std::size_t i = 0; i < receiver_slews_ps.size(); ++i) {
        Point point;
        point.label = fmt::format("receiver_s{}", i);
        point.kind = PointKind::receiver;
        point.slew_index = i;
        point.slew = receiver_slews_ps[i] * picosecond / cell.header.seconds_per_time_unit();
        point.load = cell.loads.front();
        points.push_back(point);
    }
    return points;
}

// the four tables of one job over the receiver slews, in library units
void take_receiver_capacitance(const CellWork& cell, std::size_t job, ArcResult& arc)
{
    const std::string name = cell::job_name(cell.setup, cell.jobs[job]);
    const auto& results = cell.receivers.at(job);
    auto& receiver = arc.receiver;
    receiver = {};
    for (std::size_t i = 0; i < receiver_slews_ps.size(); ++i) {
        auto found = results.find(i);
        if (found == results.end())
            throw Error(fmt::format("{}: no result at receiver point receiver_s{}", name, i));
        const auto entry = receiver_entry(found->second, cell.header, cell.setup.corner.vdd, name);
        receiver.index.push_back(receiver_slews_ps[i] * picosecond / cell.header.seconds_per_time_unit());
        receiver.first_rise.push_back(entry.first_rise);
        receiver.second_rise.push_back(entry.second_rise);
        receiver.first_fall.push_back(entry.first_fall);
        receiver.second_fall.push_back(entry.second_fall);
    }
}

}
