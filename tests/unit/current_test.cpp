#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "ceff/current.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "liberty/table.hpp"
#include "net/tree.hpp"

using namespace workingload;
using namespace workingload::ceff;

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;
constexpr double micro = 1e-6;
constexpr double kilo = 1e3;

const ArcName name{"n1", "A to Y", "rise"};
const EdgeLevels levels{0.5, 0.1, 0.9, 1.0};

// three loads and three levels whose crossing times all differ
EdgeWaveforms hand_waveforms()
{
    EdgeWaveforms waveforms;
    waveforms.swing_volts = 1.0;
    waveforms.levels = {0.2, 0.5, 0.8};
    waveforms.loads = {{1 * femto, {10 * pico, 14 * pico, 20 * pico}},
                       {2 * femto, {12 * pico, 19 * pico, 30 * pico}},
                       {4 * femto, {15 * pico, 27 * pico, 45 * pico}}};
    return waveforms;
}

// A driver whose conductance to the far rail turns on linearly over ramp_time and then
// stays at conductance: i = G(t) (1 - u) V. A lumped load C crosses level u when the
// integral of G reaches -C ln(1 - u).
struct AnalyticDriver {
    double conductance = 1e-3;
    double ramp_time = 10 * pico;
    double volts = 0.7;

    double current(double time, double level) const
    {
        double on = std::clamp(time / ramp_time, 0.0, 1.0);
        return conductance * on * (1 - level) * volts;
    }

    double crossing(double load, double level) const
    {
        double needed = -load * std::log(1 - level) / conductance;
        if (needed <= ramp_time / 2)
            return std::sqrt(2 * ramp_time * needed);
        return needed + ramp_time / 2;
    }

    EdgeWaveforms waveforms(double smallest, double largest, int count) const
    {
        EdgeWaveforms result;
        result.swing_volts = volts;
        for (int step = 1; step <= 95; ++step)
            result.levels.push_back(step / 100.0);
        for (int j = 0; j < count; ++j) {
            double load = smallest * std::pow(largest / smallest, double(j) / (count - 1));
            LoadResponse response{load, {}};
            for (double level : result.levels)
                response.crossing_seconds.push_back(crossing(load, level));
            result.loads.push_back(response);
        }
        return result;
    }
};

struct Direct {
    double delay = 0;
    double slew = 0;
    double ceff = 0;
};

// the pi model driven by the analytic driver, by classical Runge-Kutta at a 1 fs step
Direct integrate(const AnalyticDriver& driver, const net::PiModel& pi)
{
    const double step = 0.001 * pico;
    double time = 0;
    double near = 0;
    double far = 0;
    auto slope = [&](double t, double u1, double u2, double& d1, double& d2) {
        double through = (u1 - u2) / pi.rpi_ohms;
        d1 = (driver.current(t, u1) / driver.volts - through) / pi.c1_farads;
        d2 = through / pi.c2_farads;
    };
    Direct result;
    double first = -1;
    while (near < 0.9) {
        double a1, a2, b1, b2, c1, c2, d1, d2;
        slope(time, near, far, a1, a2);
        slope(time + step / 2, near + step / 2 * a1, far + step / 2 * a2, b1, b2);
        slope(time + step / 2, near + step / 2 * b1, far + step / 2 * b2, c1, c2);
        slope(time + step, near + step * c1, far + step * c2, d1, d2);
        double next_near = near + step / 6 * (a1 + 2 * b1 + 2 * c1 + d1);
        double next_far = far + step / 6 * (a2 + 2 * b2 + 2 * c2 + d2);
        auto cross = [&](double level) { return time + step * (level - near) / (next_near - near); };
        if (near < 0.1 && next_near >= 0.1)
            first = cross(0.1);
        if (near < 0.5 && next_near >= 0.5) {
            result.delay = cross(0.5);
            double share = (0.5 - near) / (next_near - near);
            double far_then = far + share * (next_far - far);
            result.ceff = (pi.c1_farads * 0.5 + pi.c2_farads * far_then) / 0.5;
        }
        if (near < 0.9 && next_near >= 0.9)
            result.slew = cross(0.9) - first;
        near = next_near;
        far = next_far;
        time += step;
    }
    return result;
}

liberty::Table table_of(double offset)
{
    liberty::Table table{{5, 10, 20, 40, 80}, {0.05, 1, 10, 100, 200}, {}};
    for (double slew : table.index_1)
        for (double load : table.index_2)
            table.values.push_back(offset + 0.25 * slew + 0.8 * load + 0.001 * slew * load);
    return table;
}

const liberty::Table delay_table = table_of(3);
const liberty::Table slew_table = table_of(6);
const ArcTables tables{delay_table, slew_table, pico, femto, 0.8};

net::PiModel pi(double c1_ff, double rpi_kohm, double c2_ff)
{
    return net::PiModel{c1_ff * femto, rpi_kohm * kilo, c2_ff * femto};
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << message;
}

}

TEST(CurrentSource, CurrentFromNeighbouringLevels)
{
    CurrentSource source(hand_waveforms());
    // load 2 fF at the middle level: 2 fF x 1 V x 0.6 over 18 ps
    EXPECT_NEAR(source.current(19 * pico, 0.5) / micro, 66.667, 1e-3);
    // load 4 fF at the first level, one-sided: 4 fF x 0.3 over 12 ps
    EXPECT_NEAR(source.current(15 * pico, 0.2) / micro, 100.0, 1e-9);
    // load 1 fF at the last level, one-sided: 1 fF x 0.3 over 6 ps
    EXPECT_NEAR(source.current(20 * pico, 0.8) / micro, 50.0, 1e-9);
}

TEST(CurrentSource, InterpolatesOffTheGridInLevelAndTime)
{
    CurrentSource source(hand_waveforms());
    // level 0.35: loads cross at 12, 15.5 and 21 ps with 67.5, 76.190 and 90 uA
    EXPECT_NEAR(source.current(13.75 * pico, 0.35) / micro, (67.5 + 76.1905) / 2, 1e-3);
    // level 0.65: loads cross at 17, 24.5 and 36 ps with 55, 60.606 and 73.333 uA
    EXPECT_NEAR(source.current(20.75 * pico, 0.65) / micro, (55 + 60.6061) / 2, 1e-3);
}

TEST(CurrentSource, InterpolatesInTheLastInterval)
{
    CurrentSource source(hand_waveforms());
    EXPECT_NEAR(source.current(18.25 * pico, 0.35) / micro, (76.1905 + 90) / 2, 1e-3);
    EXPECT_NEAR(source.current(30.25 * pico, 0.65) / micro, (60.6061 + 73.3333) / 2, 1e-3);
    EXPECT_NEAR(source.current(33.125 * pico, 0.65) / micro, 60.6061 + 0.75 * (73.3333 - 60.6061), 1e-3);
}

// Load 2 fF crosses the first level 0.04 ps before load 1 fF, within reversal_seconds, and is
// passed over there: at level 0.2 the current runs from load 1 fF to load 4 fF.
TEST(CurrentSource, PassesOverALoadThatCrossesNoLaterThanASmallerOne)
{
    auto waveforms = hand_waveforms();
    waveforms.loads[1].crossing_seconds[0] = 9.96 * pico;
    CurrentSource source(waveforms);
    // 1 fF gives 75 uA at 10 ps and 4 fF 100 uA at 15 ps
    EXPECT_NEAR(source.current(12.5 * pico, 0.2) / micro, 87.5, 1e-6);
    EXPECT_NEAR(source.lumped_time(2.5 * femto, 0.2) / pico, 12.5, 1e-9);
    EXPECT_NEAR(source.lumped_load(12.5 * pico, 0.2) / femto, 2.5, 1e-9);

    waveforms.loads[1].crossing_seconds[0] = 9.94 * pico;
    expect_contains(error_of([&] { CurrentSource again(waveforms); }), "before the smaller load 1 fF");
}

TEST(CurrentSource, LumpedTimeAndLoadAreInverse)
{
    CurrentSource source(hand_waveforms());
    EXPECT_NEAR(source.lumped_time(3 * femto, 0.35) / pico, 18.25, 1e-9);
    EXPECT_NEAR(source.lumped_load(18.25 * pico, 0.35) / femto, 3.0, 1e-9);
    EXPECT_NEAR(source.lumped_time(1.5 * femto, 0.65) / pico, 20.75, 1e-9);
}

TEST(CurrentSource, RefusesPointsOutsideTheWaveforms)
{
    CurrentSource source(hand_waveforms());
    expect_contains(error_of([&] { source.current(11 * pico, 0.35); }), "before the smallest load 1 fF");
    expect_contains(error_of([&] { source.current(22 * pico, 0.35); }), "after the largest load 4 fF");
    // within reversal_seconds of either end the end load's current holds
    EXPECT_NEAR(source.current(11.96 * pico, 0.35) / micro, 67.5, 1e-3);
    EXPECT_NEAR(source.current(21.04 * pico, 0.35) / micro, 90.0, 1e-3);
    expect_contains(error_of([&] { source.current(21.06 * pico, 0.35); }), "after the largest load 4 fF");
    expect_contains(error_of([&] { source.current(11.94 * pico, 0.35); }), "before the smallest load 1 fF");
    EXPECT_NEAR(source.current(30 * pico, 0.35, true) / micro, 90.0, 1e-3);
    expect_contains(error_of([&] { source.current(11.94 * pico, 0.35, true); }), "before the smallest load 1 fF");
    expect_contains(error_of([&] { source.current(15 * pico, 0.1); }), "outside the current waveforms' levels");
    expect_contains(error_of([&] { source.current(15 * pico, 0.85); }), "outside the current waveforms' levels");
    expect_contains(error_of([&] { source.lumped_time(5 * femto, 0.5); }), "outside the current waveforms' loads");
    expect_contains(error_of([&] { source.lumped_load(50 * pico, 0.5); }), "no lumped load");
}

TEST(CurrentSource, RefusesGarbledWaveforms)
{
    auto crossing_out_of_order = hand_waveforms();
    crossing_out_of_order.loads[1].crossing_seconds[1] = 13.9 * pico;
    expect_contains(error_of([&] { CurrentSource source(crossing_out_of_order); }),
                    "before the smaller load 1 fF");

    auto level_out_of_order = hand_waveforms();
    level_out_of_order.loads[2].crossing_seconds[2] = 26 * pico;
    expect_contains(error_of([&] { CurrentSource source(level_out_of_order); }), "not after the level below");

    auto one_load = hand_waveforms();
    one_load.loads.resize(1);
    expect_contains(error_of([&] { CurrentSource source(one_load); }), "need two loads and three levels");

    auto missing_crossing = hand_waveforms();
    missing_crossing.loads[0].crossing_seconds.pop_back();
    expect_contains(error_of([&] { CurrentSource source(missing_crossing); }), "has 2 crossings for 3 levels");

    auto unsorted_levels = hand_waveforms();
    unsorted_levels.levels = {0.2, 0.8, 0.5};
    expect_contains(error_of([&] { CurrentSource source(unsorted_levels); }), "does not increase within 0 to 1");
}

TEST(CurrentCeff, LumpedLoadGivesThatLoadAndItsTableDelay)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    auto result = current_ceff(pi(5, 0, 3), source, levels, tables, 20 * pico, name);
    EXPECT_NEAR(result.ceff_farads / femto, 8.0, 1e-9);
    EXPECT_NEAR(result.ceff_share, 1.0, 1e-12);
    EXPECT_NEAR(result.matched_farads / femto, 8.0, 0.024);
    EXPECT_NEAR(result.delay_seconds / pico, 3 + 0.25 * 20 + 0.8 * 8 + 0.001 * 20 * 8, 1e-9);
    EXPECT_NEAR(result.lumped_delay_seconds, result.delay_seconds, 1e-18);
    EXPECT_NEAR(result.pin_delay_seconds / pico, driver.crossing(8 * femto, 0.5) / pico, 0.02);
}

// The pi model driven by the same analytic driver and integrated directly is the second
// calculation. Ceff comes out near 6.1 fF, and with C1 and C2 swapped it could not lie below 20 fF.
TEST(CurrentCeff, ShieldedNetAgainstDirectIntegration)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    auto load = pi(2, 1, 20);
    auto direct = integrate(driver, load);
    auto result = current_ceff(load, source, levels, tables, 20 * pico, name);

    EXPECT_NEAR(result.ceff_farads / direct.ceff, 1.0, 0.005) << result.ceff_farads / femto << " fF against "
                                                               << direct.ceff / femto << " fF";
    EXPECT_NEAR(result.pin_delay_seconds / direct.delay, 1.0, 0.005);
    EXPECT_NEAR(result.slew_seconds / direct.slew, 1.0, 0.01);
    EXPECT_GT(result.ceff_farads, 2 * femto);
    EXPECT_LT(result.ceff_share, 0.9);
}

TEST(CurrentCeff, StaysBetweenC1AndTotalOnAStronglyShieldedNet)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    auto load = pi(1, 10, 50);
    auto result = current_ceff(load, source, levels, tables, 20 * pico, name);
    auto direct = integrate(driver, load);
    EXPECT_GE(result.ceff_farads, 1 * femto);
    EXPECT_LE(result.ceff_farads, 51 * femto);
    EXPECT_NEAR(result.ceff_farads / direct.ceff, 1.0, 0.005);
}

// A slow input lets the pin cross the early levels before the input's threshold crossing, at
// negative times. Moving every crossing 8 ps earlier moves the pin delay alone.
TEST(CurrentCeff, CrossingsBeforeTheInputCrossing)
{
    AnalyticDriver driver;
    auto waveforms = driver.waveforms(0.05 * femto, 200 * femto, 24);
    auto load = pi(2, 1, 20);
    auto result = current_ceff(load, CurrentSource(waveforms), levels, tables, 20 * pico, name);
    for (auto& response : waveforms.loads)
        for (auto& time : response.crossing_seconds)
            time -= 8 * pico;
    auto earlier = current_ceff(load, CurrentSource(waveforms), levels, tables, 20 * pico, name);
    EXPECT_LT(earlier.pin_delay_seconds - earlier.slew_seconds, 0);
    EXPECT_NEAR(earlier.ceff_farads / femto, result.ceff_farads / femto, 1e-6);
    EXPECT_NEAR(earlier.slew_seconds / pico, result.slew_seconds / pico, 1e-6);
    EXPECT_NEAR((result.pin_delay_seconds - earlier.pin_delay_seconds) / pico, 8, 1e-6);
}

TEST(CurrentCeff, RefusesALoadBeyondTheWaveforms)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 20 * femto, 12));
    // C1 + C2 of 19.9 fF lies just inside the largest load of 20 fF and 42 fF beyond it
    expect_contains(error_of([&] { current_ceff(pi(2, 1, 40), source, levels, tables, 20 * pico, name); }),
                    "net n1, arc A to Y, rise edge: C1 + C2 42 fF lies above the largest load");
    current_ceff(pi(2, 1, 17.9), source, levels, tables, 20 * pico, name);
    expect_contains(error_of([&] { current_ceff(pi(0.01, 0, 0.03), source, levels, tables, 20 * pico, name); }),
                    "below the smallest load");
    expect_contains(error_of([&] { current_ceff(pi(2, 1, 5), source, levels, tables, 100 * pico, name); }),
                    "input slew 100 ps is outside index_1");
    expect_contains(error_of([&] { current_ceff(pi(2, 1, 5), source, EdgeLevels{0.5, 0.01, 0.9, 1}, tables,
                                                20 * pico, name); }),
                    "short of the delay level");
}

// Figures of the one-model integration, printed in hexadecimal from the build of 6f20cd0, before
// current_ceff took a second model, on this file's driver and tables at 20 ps.
TEST(CurrentCeff, EqualModelsBeforeAndAfterGiveTheOneModelResult)
{
    struct Expected {
        net::PiModel load;
        double ceff;
        double matched;
        double share;
        double delay;
        double matched_delay;
        double lumped_delay;
        double pin_delay;
        double slew;
        long steps;
    };
    const Expected cases[] = {
        {pi(5, 0, 3), 0x1.203af9ee75616p-47, 0x1.20da843123116p-47, 0x1p+0, 0x1.0024691b695p-36, 0x1.006449f71bdbp-36,
         0x1.0024691b695p-36, 0x1.737281e163244p-37, 0x1.544306a33e2ap-36, 475},
        {pi(2, 1, 20), 0x1.b6f619b69be7p-48, 0x1.e2ae753265824p-48, 0x1.1b8bd1a178516p-2, 0x1.c93b215e7c0dp-37,
         0x1.dabc71ff8c45ap-37, 0x1.ca19bbfadecf1p-36, 0x1.51dc957bc1428p-37, 0x1.33a5a3793e3cap-34, 1453},
        {pi(1, 10, 50), 0x1.4ea9d1c6d7a63p-50, 0x1.554a83a9bd3c1p-50, 0x1.75020e130175ep-6, 0x1.3af957b265f71p-37,
         0x1.3ba32d80bc324p-37, 0x1.b638aaae0486ap-35, 0x1.1c4c7e9ae453p-38, 0x1.3e04541c1315p-37, 213},
    };
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    for (const auto& expected : cases) {
        const net::PiModel copy = expected.load;
        auto result = current_ceff(expected.load, copy, source, levels, tables, 20 * pico, name);
        EXPECT_EQ(result.ceff_farads, expected.ceff);
        EXPECT_EQ(result.matched_farads, expected.matched);
        EXPECT_EQ(result.ceff_share, expected.share);
        EXPECT_EQ(result.delay_seconds, expected.delay);
        EXPECT_EQ(result.matched_delay_seconds, expected.matched_delay);
        EXPECT_EQ(result.lumped_delay_seconds, expected.lumped_delay);
        EXPECT_EQ(result.pin_delay_seconds, expected.pin_delay);
        EXPECT_EQ(result.slew_seconds, expected.slew);
        EXPECT_EQ(result.steps, expected.steps);
    }
}

// A lighter or heavier load after the delay level leaves Ceff and the pin delay of the load
// before it, and moves the pin slew the same way as the load.
TEST(CurrentCeff, LoadAfterTheDelayLevelMovesThePinSlewAlone)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    auto before = pi(2, 1, 20);
    auto alone = current_ceff(before, source, levels, tables, 20 * pico, name);
    auto lighter = current_ceff(before, pi(2, 1, 10), source, levels, tables, 20 * pico, name);
    auto heavier = current_ceff(before, pi(3, 1, 30), source, levels, tables, 20 * pico, name);
    for (const auto& result : {lighter, heavier}) {
        EXPECT_EQ(result.ceff_farads, alone.ceff_farads);
        EXPECT_EQ(result.pin_delay_seconds, alone.pin_delay_seconds);
        EXPECT_EQ(result.delay_seconds, alone.delay_seconds);
        EXPECT_EQ(result.lumped_delay_seconds, alone.lumped_delay_seconds);
    }
    EXPECT_LT(lighter.slew_seconds, 0.95 * alone.slew_seconds);
    EXPECT_GT(heavier.slew_seconds, 1.05 * alone.slew_seconds);

    // a load without resistance after the level goes on from the pin's level
    auto lumped_after = current_ceff(before, pi(12, 0, 0), source, levels, tables, 20 * pico, name);
    EXPECT_EQ(lumped_after.ceff_farads, alone.ceff_farads);
    EXPECT_GT(lumped_after.slew_seconds, 0);
}
