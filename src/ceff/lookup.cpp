#include "ceff/lookup.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "error.hpp"

namespace workingload::ceff {

namespace {

// Converting seconds and farads back to library units can land a value on an end point a
// rounding step outside it, so the range checks allow this share of the axis span and clamp.
constexpr double index_slack = 1e-9;

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

bool within(const std::vector<double>& axis, double& value)
{
    double slack = index_slack * std::max(axis.back() - axis.front(), std::abs(axis.back()));
    if (!(value >= axis.front() - slack && value <= axis.back() + slack))
        return false;
    value = std::clamp(value, axis.front(), axis.back());
    return true;
}

}

void fail(const ArcName& name, const std::string& message)
{
    throw Error(fmt::format("net {}, arc {}, {} edge: {}", name.net, name.arc, name.edge, message));
}

TableLookup::TableLookup(const ArcTables& tables, double input_slew_seconds, const ArcName& name,
                         bool extrapolate_below)
    : tables_(tables), name_(name), extrapolate_below_(extrapolate_below)
{
    if (!(tables.seconds_per_time_unit > 0) || !(tables.farads_per_capacitance_unit > 0))
        fail(name, fmt::format("library units of {} s and {} F are not positive",
                               tables.seconds_per_time_unit, tables.farads_per_capacitance_unit));
    if (!(tables.slew_span > 0 && tables.slew_span <= 1))
        fail(name, fmt::format("slew span {} is not within 0 to 1", tables.slew_span));

    check_table(tables.delay, "delay");
    check_table(tables.slew, "slew");

    input_slew_ = input_slew_seconds / tables.seconds_per_time_unit;
    for (const liberty::Table* table : {&tables.delay, &tables.slew}) {
        if (!within(table->index_1, input_slew_))
            fail(name, fmt::format("input slew {:.4g} ps is outside index_1 of the {} table, {:.4g} to {:.4g} ps",
                                   input_slew_seconds / pico, table == &tables.delay ? "delay" : "slew",
                                   table->index_1.front() * tables.seconds_per_time_unit / pico,
                                   table->index_1.back() * tables.seconds_per_time_unit / pico));
    }
}

double TableLookup::delay(double load_farads, const char* load_name) const
{
    return tables_.delay.lookup(input_slew_, load(tables_.delay, "delay", load_farads, load_name))
           * tables_.seconds_per_time_unit;
}

double TableLookup::slew(double load_farads, const char* load_name) const
{
    return tables_.slew.lookup(input_slew_, load(tables_.slew, "slew", load_farads, load_name))
           * tables_.seconds_per_time_unit;
}

bool TableLookup::below_index(double load_farads) const
{
    double value = load_farads / tables_.farads_per_capacitance_unit;
    const auto& axis = tables_.delay.index_2;
    return value < axis.front() - index_slack * std::max(axis.back() - axis.front(), std::abs(axis.back()));
}

void TableLookup::check_table(const liberty::Table& table, const char* table_name) const
{
    try {
        table.check();
    } catch (const Error& error) {
        fail(name_, fmt::format("{} {}", table_name, error.what()));
    }
}

double TableLookup::load(const liberty::Table& table, const char* table_name, double farads, const char* load_name) const
{
    double value = farads / tables_.farads_per_capacitance_unit;
    if (extrapolate_below_ && value < table.index_2.front() && std::isfinite(value))
        return value;
    if (!within(table.index_2, value))
        throw OutsideLoadIndex(fmt::format("net {}, arc {}, {} edge: {} {:.4g} fF is outside index_2 of the {} table, "
                                           "{:.4g} to {:.4g} fF",
                                           name_.net, name_.arc, name_.edge, load_name, farads / femto, table_name,
                                           table.index_2.front() * tables_.farads_per_capacitance_unit / femto,
                                           table.index_2.back() * tables_.farads_per_capacitance_unit / femto));
    return value;
}

}
