#include "liberty/table.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::liberty {

namespace {

void check_axis(const std::vector<double>& axis, const char* name)
{
    if (axis.empty())
        throw Error(fmt::format("table has an empty {}", name));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw Error(fmt::format("table {} has a value that is not finite", name));
        if (i > 0 && axis[i] <= axis[i - 1])
            throw Error(fmt::format("table {} is not strictly increasing at point {}", name, i));
    }
}

// interval of the axis that holds x, or the end interval nearest to x, and the weight of
// its upper point; a single-point axis gives that point with weight 0
void locate(const std::vector<double>& axis, double x, std::size_t& lower, std::size_t& upper, double& weight)
{
    if (axis.size() == 1) {
        lower = upper = 0;
        weight = 0;
        return;
    }
    lower = static_cast<std::size_t>(std::upper_bound(axis.begin() + 1, axis.end() - 1, x) - axis.begin()) - 1;
    upper = lower + 1;
    weight = (x - axis[lower]) / (axis[upper] - axis[lower]);
}

std::size_t offset(const Table& table, std::size_t i, std::size_t j)
{
    if (i >= table.index_1.size() || j >= table.index_2.size()
        || table.values.size() != table.index_1.size() * table.index_2.size())
        throw Error(fmt::format("table entry ({}, {}) is outside a {}x{} grid of {} values", i, j,
                                table.index_1.size(), table.index_2.size(), table.values.size()));
    return i * table.index_2.size() + j;
}

}

void Table::check() const
{
    check_axis(index_1, "index_1");
    check_axis(index_2, "index_2");
    if (values.size() != index_1.size() * index_2.size())
        throw Error(fmt::format("table has {} values for a {}x{} grid", values.size(), index_1.size(), index_2.size()));
    for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]))
            throw Error(fmt::format("table value ({}, {}) is not finite", k / index_2.size(), k % index_2.size()));
}

double Table::at(std::size_t i, std::size_t j) const
{
    return values[offset(*this, i, j)];
}

double& Table::at(std::size_t i, std::size_t j)
{
    return values[offset(*this, i, j)];
}

double Table::lookup(double x1, double x2) const
{
    check();
    if (!std::isfinite(x1) || !std::isfinite(x2))
        throw Error(fmt::format("table lookup at ({}, {})", x1, x2));

    std::size_t i0, i1, j0, j1;
    double t1, t2;
    locate(index_1, x1, i0, i1, t1);
    locate(index_2, x2, j0, j1, t2);
    return (1 - t1) * (1 - t2) * at(i0, j0) + (1 - t1) * t2 * at(i0, j1)
           + t1 * (1 - t2) * at(i1, j0) + t1 * t2 * at(i1, j1);
}

}
