#include <cmath>
#include <filesystem>
#include <iostream>

#include <gtest/gtest.h>

#include "cell/config.hpp"
#include "char/characterise.hpp"
#include "liberty/kit.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

using namespace workingload;
namespace fs = std::filesystem;

namespace {

// INVx1_ASAP7_75t_R characterised into a build folder of its own
struct Characterised {
    fs::path root;
    cell::CellSetup setup;
    liberty::Header header;
    liberty::CellModel model;

    const liberty::PinModel* pin(const std::string& name) const
    {
        for (const auto& candidate : model.pins)
            if (candidate.name == name)
                return &candidate;
        return nullptr;
    }
};

// Each test takes its own folder, because ctest runs the tests of this file at once and a run
// folder is locked by the process that uses it.
Characterised characterised_invx1(const std::string& folder)
{
    Characterised result;
    result.root = fs::absolute("build/unit-runs") / folder;
    result.setup = cell::resolve_cell("cells.toml", "INVx1_ASAP7_75t_R", "tt");
    characterise::Options options;
    options.workers = 4;
    options.build_root = result.root;
    characterise::Statistics statistics;
    result.model = characterise::characterise(result.setup, options, statistics, result.header);
    return result;
}

// the head of a deck that drives INVx1 pin A from a source through a resistor, up to the load
std::string resistor_drive(const std::string& title, const cell::CellSetup& setup, const fs::path& netlist,
                           double resistance, const std::string& source, double load_farads)
{
    return "* INVx1 pin A " + title + "\n"
           ".include " + setup.corner.models.string() + "\n"
           ".include " + netlist.string() + "\n"
           ".temp 25\n"
           ".option method=gear reltol=1e-4 klu\n"
           "vvdd vdd 0 " + spice::number(setup.corner.vdd) + "\n"
           "vvss vss 0 0\n"
           "vsource drive 0 " + source + "\n"
           "rdrive drive a " + spice::number(resistance) + "\n"
           "xcell vss vdd a y INVx1_ASAP7_75t_R\n"
           "cload y 0 " + spice::number(load_farads) + "\n";
}

}

// The charge-over-swing capacitance of INVx1 pin A against a second simulation of
// another kind: the pin charged from a step through a known resistor, where the time
// to 63.2 % of the swing is R C. That time sees only the part of the Miller charge that
// has flowed by then, so the two methods lie 13 % apart on the rising edge and 20 % on
// the falling one (this test's own run). A bound of 25 % still catches a factor of 2.
TEST(PinCapacitance, ChargeOverSwingAgreesWithResistorCharging)
{
    const Characterised invx1 = characterised_invx1("pin-capacitance");
    const fs::path& root = invx1.root;
    const auto& setup = invx1.setup;
    const auto& header = invx1.header;
    const liberty::PinModel* pin = invx1.pin("A");
    ASSERT_NE(pin, nullptr);

    const double resistance = 50e3;
    const double vdd = setup.corner.vdd;
    const fs::path netlist = root / "netlists" / "tt" / "INVx1_ASAP7_75t_R.sp";
    spice::Deck deck;
    deck.name = "INVx1 pin A charged through a resistor";
    deck.includes = {setup.corner.models, netlist};
    deck.transients = 2;
    deck.text = resistor_drive("charged through 50 kohm", setup, netlist, resistance,
                               "pwl(0 0 20p 0 20.1p " + spice::number(vdd) + " 1n " + spice::number(vdd)
                                   + " 1.0001n 0)",
                               header.farads_per_capacitance_unit() * 0.72)
                + ".control\n"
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

namespace {

// linear in the slew between the index points of a receiver table, in library units
double receiver_at(const std::vector<double>& index, const std::vector<double>& values, double slew)
{
    for (std::size_t k = 0; k + 1 < index.size(); ++k)
        if (slew >= index[k] && slew <= index[k + 1])
            return values[k] + (values[k + 1] - values[k]) * (slew - index[k]) / (index[k + 1] - index[k]);
    ADD_FAILURE() << "slew " << slew << " lies outside the receiver index";
    return 0;
}

}

// receiver_capacitance1 and 2 of INVx1 pin A against a second simulation of another kind: the
// pin driven through a resistor, the charge that the source delivers up to the pin's crossing
// of the delay threshold and after it, each over its share of the swing, and the tables read at
// the pin's own slew. The pin's edge is rounded where the characterisation's is a ramp, and the
// two methods lie within 1 % on both edges (this test's own run). The halves differ by about
// 70 %, so a bound of 5 % catches them swapped and a factor of 2.
TEST(PinCapacitance, ReceiverCapacitanceAgreesWithResistorDrive)
{
    const Characterised invx1 = characterised_invx1("receiver-capacitance");
    const fs::path& root = invx1.root;
    const auto& setup = invx1.setup;
    const auto& header = invx1.header;
    const liberty::PinModel* pin = invx1.pin("A");
    ASSERT_NE(pin, nullptr);
    ASSERT_TRUE(pin->receiver.has_value());
    const auto& receiver = *pin->receiver;

    const auto kit = liberty::read_kit(setup.liberty, {setup.cell});
    ASSERT_EQ(kit.cells.count(setup.cell), 1u);
    const double unit = header.farads_per_capacitance_unit();
    const double time_unit = header.seconds_per_time_unit();
    const double smallest_load = kit.cells.at(setup.cell).load_index.front() * unit;

    const double resistance = 10e3;
    const double vdd = setup.corner.vdd;
    const double rise_threshold = header.input_threshold_pct_rise / 100 * vdd;
    const double fall_threshold = header.input_threshold_pct_fall / 100 * vdd;
    auto level = [&](double percent) { return spice::number(percent / 100 * vdd); };
    const fs::path netlist = root / "netlists" / "tt" / "INVx1_ASAP7_75t_R.sp";
    spice::Deck deck;
    deck.name = "INVx1 pin A driven through a resistor";
    deck.includes = {setup.corner.models, netlist};
    deck.transients = 1;
    deck.text = resistor_drive("driven through 10 kohm", setup, netlist, resistance,
                               "pwl(0 0 20p 0 40p " + spice::number(vdd) + " 1n " + spice::number(vdd) + " 1.02n 0)",
                               smallest_load)
                + ".control\n"
                "tran 0.1p 2n 0 0.5p\n"
                "echo \"@point receiver\"\n"
                "meas tran rise_crossing when v(a)=" + spice::number(rise_threshold) + " rise=1\n"
                "meas tran fall_crossing when v(a)=" + spice::number(fall_threshold) + " fall=1\n"
                "meas tran first_rise integ i(vsource) from=20p to=$&rise_crossing\n"
                "meas tran second_rise integ i(vsource) from=$&rise_crossing to=1n\n"
                "meas tran first_fall integ i(vsource) from=1n to=$&fall_crossing\n"
                "meas tran second_fall integ i(vsource) from=$&fall_crossing to=2n\n"
                "meas tran slew_rise trig v(a) val=" + level(header.slew_lower_threshold_pct_rise)
                + " rise=1 targ v(a) val=" + level(header.slew_upper_threshold_pct_rise) + " rise=1\n"
                "meas tran slew_fall trig v(a) val=" + level(header.slew_upper_threshold_pct_fall)
                + " fall=1 targ v(a) val=" + level(header.slew_lower_threshold_pct_fall) + " fall=1\n"
                "echo \"@end\"\n"
                ".endc\n"
                ".end\n";
    auto outcome = spice::run_ngspice(deck, root / "receiver", setup.osdi);
    spice::require_measures(outcome.result,
                            {"first_rise", "second_rise", "first_fall", "second_fall", "slew_rise", "slew_fall"},
                            deck.name);
    const auto& values = outcome.result.points.front().values;

    // the source delivers charge into the pin, so its current is negative on the rising edge
    const double first_rise = -values.at("first_rise") / rise_threshold / unit;
    const double second_rise = -values.at("second_rise") / (vdd - rise_threshold) / unit;
    const double first_fall = values.at("first_fall") / (vdd - fall_threshold) / unit;
    const double second_fall = values.at("second_fall") / fall_threshold / unit;
    const double slew_rise = values.at("slew_rise") / time_unit / header.slew_derate_from_library;
    const double slew_fall = values.at("slew_fall") / time_unit / header.slew_derate_from_library;

    const double table_first_rise = receiver_at(receiver.index, receiver.first_rise, slew_rise);
    const double table_second_rise = receiver_at(receiver.index, receiver.second_rise, slew_rise);
    const double table_first_fall = receiver_at(receiver.index, receiver.first_fall, slew_fall);
    const double table_second_fall = receiver_at(receiver.index, receiver.second_fall, slew_fall);
    std::cout << "rise at " << slew_rise << " ps: table " << table_first_rise << " and " << table_second_rise
              << " fF, resistor " << first_rise << " and " << second_rise << " fF\n"
              << "fall at " << slew_fall << " ps: table " << table_first_fall << " and " << table_second_fall
              << " fF, resistor " << first_fall << " and " << second_fall << " fF\n";

    const double bound = 0.05;
    EXPECT_NEAR(table_first_rise / first_rise, 1.0, bound);
    EXPECT_NEAR(table_second_rise / second_rise, 1.0, bound);
    EXPECT_NEAR(table_first_fall / first_fall, 1.0, bound);
    EXPECT_NEAR(table_second_fall / second_fall, 1.0, bound);

    // the halves lie far enough apart that the bound catches them swapped
    EXPECT_GT(std::abs(table_second_rise / first_rise - 1.0), bound);
    EXPECT_GT(std::abs(table_second_fall / first_fall - 1.0), bound);
}
