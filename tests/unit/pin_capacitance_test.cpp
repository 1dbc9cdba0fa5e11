#include <cmath>
#include <filesystem>

#include <gtest/gtest.h>

#include "cell/config.hpp"
#include "char/characterise.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

using namespace workingload;
namespace fs = std::filesystem;

// The charge-over-swing capacitance of INVx1 pin A against a second simulation of
// another kind: the pin charged from a step through a known resistor, where the time
// to 63.2 % of the swing is R C. That time sees only the part of the Miller charge that
// has flowed by then, so the two methods lie 13 % apart on the rising edge and 20 % on
// the falling one (this test's own run). A bound of 25 % still catches a factor of 2.
TEST(PinCapacitance, ChargeOverSwingAgreesWithResistorCharging)
{
    const fs::path root = fs::absolute("build/unit-runs/pin-capacitance");
    auto setup = cell::resolve_cell("cells.toml", "INVx1_ASAP7_75t_R", "tt");
    characterise::Options options;
    options.workers = 4;
    options.build_root = root;
    characterise::Statistics statistics;
    liberty::Header header;
    auto model = characterise::characterise(setup, options, statistics, header);

    const liberty::PinModel* pin = nullptr;
    for (const auto& candidate : model.pins)
        if (candidate.name == "A")
            pin = &candidate;
    ASSERT_NE(pin, nullptr);

    const double resistance = 50e3;
    const double vdd = setup.corner.vdd;
    const fs::path netlist = root / "netlists" / "tt" / "INVx1_ASAP7_75t_R.sp";
    spice::Deck deck;
    deck.name = "INVx1 pin A charged through a resistor";
    deck.includes = {setup.corner.models, netlist};
    deck.transients = 2;
    deck.text = "* INVx1 pin A charged through 50 kohm\n"
                ".include " + setup.corner.models.string() + "\n"
                ".include " + netlist.string() + "\n"
                ".temp 25\n"
                ".option method=gear reltol=1e-4 klu\n"
                "vvdd vdd 0 " + spice::number(vdd) + "\n"
                "vvss vss 0 0\n"
                "vstep drive 0 pwl(0 0 20p 0 20.1p " + spice::number(vdd) + " 1n " + spice::number(vdd)
                + " 1.0001n 0)\n"
                "rdrive drive a " + spice::number(resistance) + "\n"
                "xcell vss vdd a y INVx1_ASAP7_75t_R\n"
                "cload y 0 " + spice::number(header.farads_per_capacitance_unit() * 0.72) + "\n"
                ".control\n"
                "tran 0.1p 2n 0 0.5p\n"
                "echo \"@point charge\"\n"
                "meas tran rise_time trig v(drive) val=" + spice::number(vdd / 2) + " rise=1 targ v(a) val="
                + spice::number(vdd * (1 - std::exp(-1.0))) + " rise=1\n"
                "meas tran fall_time trig v(drive) val=" + spice::number(vdd / 2) + " fall=1 targ v(a) val="
                + spice::number(vdd * std::exp(-1.0)) + " fall=1\n"
                "echo \"@end\"\n"
                ".endc\n"
                ".end\n";
    auto outcome = spice::run_ngspice(deck, root / "resistor", setup.osdi);
    spice::require_measures(outcome.result, {"rise_time", "fall_time"}, deck.name);
    const auto& values = outcome.result.points.front().values;

    const double unit = header.farads_per_capacitance_unit();
    const double rise_by_resistor = values.at("rise_time") / resistance / unit;
    const double fall_by_resistor = values.at("fall_time") / resistance / unit;
    EXPECT_NEAR(pin->rise_capacitance / rise_by_resistor, 1.0, 0.25)
        << "charge " << pin->rise_capacitance << " fF, resistor " << rise_by_resistor << " fF";
    EXPECT_NEAR(pin->fall_capacitance / fall_by_resistor, 1.0, 0.25)
        << "charge " << pin->fall_capacitance << " fF, resistor " << fall_by_resistor << " fF";
}
