#include "ceff/ramp.hpp"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "ceff/lookup.hpp"
#include "error.hpp"

namespace workingload::ceff {

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;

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

    TableLookup lookup(tables, input_slew_seconds, name, true);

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
    result.extrapolated = lookup.below_index(ceff);
    result.delay_seconds = lookup.delay(ceff, "Ceff");
    result.slew_seconds = lookup.slew(ceff, "Ceff");
    return result;
}

}
