#include "char/work.hpp"

#include "error.hpp"

namespace workingload::characterise {

using liberty::Table;

void require_clean_run(const spice::Outcome& outcome, const std::string& deck_name)
{
    if (!outcome.result.errors.empty()) {
        std::string message = deck_name + ": ngspice failed";
        for (const auto& error : outcome.result.errors)
            message += "\n  " + error;
        if (!outcome.log_path.empty())
            message += "\n  log: " + outcome.log_path;
        throw Error(message);
    }
    if (!outcome.result.complete)
        throw Error(deck_name + ": ngspice stopped before the end of the deck (log: " + outcome.log_path + ")");
}

double value_of(const spice::PointResult& point, const std::string& name, const std::string& deck_name)
{
    auto found = point.values.find(name);
    if (found == point.values.end())
        throw Error(deck_name + ": point " + point.label + " has no measure " + name);
    return found->second;
}

Table empty_table(const std::vector<double>& slews, const std::vector<double>& loads)
{
    Table table;
    table.index_1 = slews;
    table.index_2 = loads;
    table.values.assign(slews.size() * loads.size(), 0.0);
    return table;
}

// the points of a deck that ran to its end, by label
std::map<std::string, const spice::PointResult*> points_by_label(const spice::Deck& deck, const spice::Outcome& outcome)
{
    require_clean_run(outcome, deck.name);
    std::map<std::string, const spice::PointResult*> points;
    for (const auto& point : outcome.result.points)
        points[point.label] = &point;
    return points;
}

std::map<std::string, PointPlan> plans_by_label(const std::vector<PointPlan>& plans)
{
    std::map<std::string, PointPlan> keyed;
    for (const auto& plan : plans)
        keyed[plan.label] = plan;
    return keyed;
}

// the factor on the half period in a retry round
double stretch_of(int round)
{
    return static_cast<double>(1 << round);
}

std::string failed_names(const spice::PointResult& point)
{
    std::string names;
    for (const auto& name : point.failed)
        names += " " + name;
    return names;
}

}
