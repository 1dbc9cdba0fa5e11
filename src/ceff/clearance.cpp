#include "ceff/clearance.hpp"

#include <cmath>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "error.hpp"

namespace workingload::ceff {

double read_index_clearance(const std::filesystem::path& spec)
{
    toml::table root;
    try {
        root = toml::parse_file(spec.string());
    } catch (const toml::parse_error& error) {
        throw Error(fmt::format("cannot read {}: {}", spec.string(), error.description()));
    }
    auto clearance = root["held_out"]["index_clearance"].value<double>();
    if (!clearance)
        throw Error(spec.string() + " has no number [held_out] index_clearance");
    if (!(*clearance > 0 && *clearance < 0.5))
        throw Error(fmt::format("{} gives an index_clearance of {}, not above 0 and below 0.5", spec.string(),
                                *clearance));
    return *clearance;
}

void check_index_clearance(const std::vector<double>& index, double slew, double clearance, const std::string& cell,
                           const std::string& unit)
{
    if (index.size() < 2)
        throw Error(fmt::format("{} has a slew index of {} points, too few to hold a held-out slew", cell,
                                index.size()));
    if (slew <= index.front() || slew >= index.back())
        throw Error(fmt::format("held-out slew {:g} {} of {} lies outside the inside of its slew index, {:g} to {:g} {}",
                                slew, unit, cell, index.front(), index.back(), unit));
    std::size_t i = 0;
    while (slew > index[i + 1])
        ++i;
    const double low = index[i];
    const double high = index[i + 1];
    const double span = high - low;
    const double nearest = slew - low <= high - slew ? low : high;
    const double share = std::abs(slew - nearest) / span;
    if (share < clearance)
        throw Error(fmt::format("held-out slew {:g} {} of {} lies {:.1f} % of its interval {:g} to {:g} {} from the "
                                "index point {:g} {}, within the clearance of {:g} %",
                                slew, unit, cell, 100 * share, low, high, unit, nearest, unit, 100 * clearance));
}

void check_arc_clearance(const liberty::CellLibrary& library, const liberty::InputArc& arc, double slew_seconds,
                         double clearance, const std::string& cell)
{
    const double picoseconds = library.seconds_per_time_unit() / 1e-12;
    const double slew = slew_seconds / library.seconds_per_time_unit();
    for (const auto& state : arc.states)
        for (const liberty::Table* table :
             {&state.cell_rise, &state.rise_transition, &state.cell_fall, &state.fall_transition}) {
            std::vector<double> index;
            for (double point : table->index_1)
                index.push_back(point * picoseconds);
            check_index_clearance(index, slew * picoseconds, clearance, cell, "ps");
        }
}

}
