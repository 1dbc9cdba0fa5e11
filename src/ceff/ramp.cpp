#include "ceff/ramp.hpp"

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

[[noreturn]] void fail(const ArcName& name, const std::string& message)
{
    throw Error(fmt::format("net {}, arc {}, {} edge: {}", name.net, name.arc, name.edge, message));
}

bool within(const std::vector<double>& axis, double& value)
{
    double slack = index_slack * std::max(axis.back() - axis.front(), std::abs(axis.back()));
    if (!(value >= axis.front() - slack && value <= axis.back() + slack))
        return false;
    value = std::clamp(value, axis.front(), axis.back());
    return true;
}

class Lookup {
public:
    Lookup(const ArcTables& tables, double input_slew_seconds, const ArcName& name)
        : tables_(tables), name_(name)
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

    double delay(double load_farads, const char* load_name) const
    {
        return tables_.delay.lookup(input_slew_, load(tables_.delay, "delay", load_farads, load_name))
               * tables_.seconds_per_time_unit;
    }

    double slew(double load_farads, const char* load_name) const
    {
        return tables_.slew.lookup(input_slew_, load(tables_.slew, "slew", load_farads, load_name))
               * tables_.seconds_per_time_unit;
    }

private:
    void check_table(const liberty::Table& table, const char* table_name) const
    {
        try {
            table.check();
        } catch (const Error& error) {
            fail(name_, fmt::format("{} {}", table_name, error.what()));
        }
    }

    double load(const liberty::Table& table, const char* table_name, double farads, const char* load_name) const
    {
        double value = farads / tables_.farads_per_capacitance_unit;
        if (!within(table.index_2, value))
            fail(name_, fmt::format("{} {:.4g} fF is outside index_2 of the {} table, {:.4g} to {:.4g} fF",
                                    load_name, farads / femto, table_name,
                                    table.index_2.front() * tables_.farads_per_capacitance_unit / femto,
                                    table.index_2.back() * tables_.farads_per_capacitance_unit / femto));
        return value;
    }

    const ArcTables& tables_;
    const ArcName& name_;
    double input_slew_ = 0;
};

}

double ramp_ceff_at(const net::PiModel& load, double t50_seconds)
{
    if (!(t50_seconds > 0) || !std::isfinite(t50_seconds))
        throw Error(fmt::format("ramp time to half the swing {} s is not positive", t50_seconds));

    double tau = load.rpi_ohms * load.c2_farads;
    if (tau == 0)
        return load.c1_farads + load.c2_farads;

    // expm1 keeps (1 - exp(-x)) / x accurate when t50 is small against tau
    double x = t50_seconds / tau;
    double charged = -std::expm1(-x) / x;
    return load.c1_farads + load.c2_farads * (1 - charged);
}

RampResult ramp_ceff(const net::PiModel& load, const ArcTables& tables, double input_slew_seconds,
                     const ArcName& name, std::vector<double>* trace)
{
    for (double value : {load.c1_farads, load.rpi_ohms, load.c2_farads})
        if (!(value >= 0) || !std::isfinite(value))
            fail(name, fmt::format("pi model C1 {} F, Rpi {} ohm, C2 {} F has a negative or unreadable element",
                                   load.c1_farads, load.rpi_ohms, load.c2_farads));
    double total = load.c1_farads + load.c2_farads;
    if (!(total > 0))
        fail(name, "pi model has no capacitance");

    Lookup lookup(tables, input_slew_seconds, name);

    RampResult result;
    result.lumped_delay_seconds = lookup.delay(total, "C1 + C2");

    double ceff = total;
    if (trace)
        trace->assign(1, ceff);

    if (load.rpi_ohms > 0 && load.c2_farads > 0) {
        for (int step = 1;; ++step) {
            double slew = lookup.slew(ceff, "Ceff");
            if (!(slew > 0))
                fail(name, fmt::format("table slew {:.4g} ps at Ceff {:.4g} fF is not positive", slew / pico, ceff / femto));

            double t50 = slew / tables.slew_span / 2;
            double next = ramp_ceff_at(load, t50);
            if (!(next >= load.c1_farads && next <= total))
                fail(name, fmt::format("Ceff {:.6g} fF at step {} is outside C1 {:.6g} fF to C1 + C2 {:.6g} fF",
                                       next / femto, step, load.c1_farads / femto, total / femto));
            if (trace)
                trace->push_back(next);

            bool settled = std::abs(next - ceff) < settle_tolerance * next;
            ceff = next;
            result.steps = step;
            if (settled)
                break;
            if (step == step_limit)
                fail(name, fmt::format("Ceff has not settled after {} steps, last {:.6g} fF", step_limit, ceff / femto));
        }
    }

    result.ceff_farads = ceff;
    result.ceff_share = ceff / total;
    result.delay_seconds = lookup.delay(ceff, "Ceff");
    result.slew_seconds = lookup.slew(ceff, "Ceff");
    return result;
}

}
