#include "ceff/settle_check.hpp"

#include <cmath>
#include <map>
#include <utility>

#include <fmt/format.h>

#include "ceff/stage_detail.hpp"
#include "cell/transient.hpp"
#include "error.hpp"

namespace workingload::ceff {

using cell::settle_band;

double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name)
{
    auto found = point.values.find(name);
    if (found == point.values.end())
        throw Error(deck_name + ": point " + point.label + " has no measure " + name);
    return found->second;
}

namespace {

std::optional<std::string> problem_of(const StageJob& job, const spice::PointResult& point,
                                      const std::string& deck_name, const std::vector<std::string>& expected,
                                      const std::vector<CheckedNode>& nodes)
{
    for (const auto& name : point.failed)
        if (name == spice::simulation_failure || name == spice::unparsed_line)
            throw Error(fmt::format("{}: point {} failed with a {} line", deck_name, point.label, name));
    if (!point.failed.empty())
        return "measure " + point.failed.front() + " failed";
    for (const auto& name : expected)
        if (!point.values.count(name))
            return "measure " + name + " is missing";

    const double vdd = job.circuit->driver.corner.vdd;
    const auto switched = driver_levels(job, true);
    const auto initial = driver_levels(job, false);
    for (std::size_t k = 0; k < nodes.size(); ++k) {
        const std::pair<const char*, const std::map<std::string, bool>*> moments[] = {
            {"level", &switched},
            {"end", &initial},
        };
        for (const auto& [moment, levels] : moments) {
            const double level = value_of(point, fmt::format("{}_{}", moment, k + 1), deck_name);
            const double rail = levels->at(nodes[k].output) ? vdd : 0.0;
            if (std::abs(level - rail) > settle_band * vdd)
                return fmt::format("{} at {:.4f} V had not settled {}", nodes[k].what, level,
                                   std::string(moment) == "level" ? "at the second edge" : "at the stop time");
        }
    }
    return std::nullopt;
}

}

std::optional<std::string> point_problem(const StageJob& job, const spice::PointResult& point,
                                         const std::string& deck_name)
{
    return problem_of(job, point, deck_name, expected_measures(job), checked_nodes(*job.circuit));
}

std::optional<std::string> point_problem(const StageJob& job, const ReductionRun& run,
                                         const spice::PointResult& point, const std::string& deck_name)
{
    return problem_of(job, point, deck_name, expected_measures(job, run), checked_nodes(job, run));
}

}
