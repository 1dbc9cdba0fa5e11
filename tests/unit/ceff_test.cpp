#include <cmath>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "ceff/ramp.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "liberty/table.hpp"
#include "net/tree.hpp"

using namespace workingload;
using namespace workingload::ceff;

namespace {

constexpr double pico = 1e-12;
constexpr double femto = 1e-15;
constexpr double kilo = 1e3;

// 10 to 90 % slews with slew_derate 1
constexpr double span = 0.8;

const ArcName name{"n1", "A to Y", "rise"};

net::PiModel pi(double c1_ff, double rpi_kohm, double c2_ff)
{
    return net::PiModel{c1_ff * femto, rpi_kohm * kilo, c2_ff * femto};
}

// a table in ps and fF on the given axes, with values from a function of input slew and load
liberty::Table table(const std::vector<double>& slews, const std::vector<double>& loads,
                     const std::function<double(double, double)>& value)
{
    liberty::Table result{slews, loads, {}};
    for (double slew : slews)
        for (double load : loads)
            result.values.push_back(value(slew, load));
    return result;
}

const std::vector<double> slews_ps{10, 20, 40, 80};
const std::vector<double> loads_ff{2, 4, 8, 16};

// bilinear in input slew and load, so that lookups off the grid are exact
double linear_delay(double slew, double load)
{
    return 5 + 2 * load + 0.3 * slew + 0.02 * slew * load;
}

RampResult run(const net::PiModel& load, const liberty::Table& delay, const liberty::Table& slew,
               double input_slew_ps, std::vector<double>* trace = nullptr)
{
    return ramp_ceff(load, ArcTables{delay, slew, pico, femto, span}, input_slew_ps * pico, name, trace);
}

void expect_contains(const std::string& message, const std::string& part)
{
    EXPECT_NE(message.find(part), std::string::npos) << "message: " << message << "\nexpected: " << part;
}

// The slew table A + B C at the design input slew makes the Ceff map a contraction with the
// factor lambda at its fixed point, which lies where t50 = 5 ps on C1 = 1 fF, Rpi = 1 kohm,
// C2 = 10 fF (tau = 10 ps). A larger factor needs more steps.
struct Contraction {
    net::PiModel load = pi(1, 1, 10);
    double design_slew_ps = 30;
    double intercept_ps = 0;
    double slope_ps_per_ff = 0;
    liberty::Table slew;

    explicit Contraction(double lambda)
    {
        double tau_ps = 10;
        double x = 0.5;
        double fixed_ff = 1 + 10 * (1 - (1 - std::exp(-x)) / x);
        double slope_of_map = ((1 - std::exp(-x)) - x * std::exp(-x)) / (x * x);
        slope_ps_per_ff = lambda * 2 * span * tau_ps / (10 * slope_of_map);
        intercept_ps = 2 * span * x * tau_ps - slope_ps_per_ff * fixed_ff;

        // the input slew terms vanish at the design slew and make every corner differ
        slew = table(slews_ps, loads_ff, [this](double s, double c) {
            return intercept_ps + slope_ps_per_ff * c + 0.05 * (s - design_slew_ps) + 0.01 * (s - design_slew_ps) * c;
        });
    }

    // the steps that the iteration of the plan takes on this table and the Ceff it settles at
    // in fF, counted apart from the library
    std::pair<int, double> settle() const
    {
        double ceff = 11;
        for (int step = 1; step <= 200; ++step) {
            double t50 = (intercept_ps + slope_ps_per_ff * ceff) / span / 2;
            double x = t50 / 10;
            double next = 1 + 10 * (1 - (1 - std::exp(-x)) / x);
            bool settled = std::abs(next - ceff) < 1e-4 * next;
            ceff = next;
            if (settled)
                return {step, ceff};
        }
        return {0, ceff};
    }
};

}

TEST(RampClosedForm, MatchesHandValue)
{
    // C1 = 1 fF, Rpi = 1 kohm, C2 = 10 fF, t50 = 10 ps: tau = 10 ps and Ceff = 1 + 10 / e
    EXPECT_NEAR(ramp_ceff_at(pi(1, 1, 10), 10 * pico) / femto, 4.678794, 1e-6);

    // C1 and C2 swapped gives 10 + (1 - 0.1 (1 - e^-10)), and t50 twice or half as long
    // gives 1 + 10 (1 - 0.5 (1 - e^-2)) or 1 + 10 (1 - 2 (1 - e^-0.5))
    EXPECT_NEAR(ramp_ceff_at(pi(10, 1, 1), 10 * pico) / femto, 10.900005, 1e-6);
    EXPECT_NEAR(ramp_ceff_at(pi(1, 1, 10), 20 * pico) / femto, 6.676676, 1e-6);
    EXPECT_NEAR(ramp_ceff_at(pi(1, 1, 10), 5 * pico) / femto, 3.130613, 1e-6);
}

TEST(RampClosedForm, NoShieldingGivesTotal)
{
    EXPECT_DOUBLE_EQ(ramp_ceff_at(pi(1, 0, 10), 10 * pico) / femto, 11);
    EXPECT_DOUBLE_EQ(ramp_ceff_at(pi(3, 2, 0), 10 * pico) / femto, 3);
    EXPECT_NE(error_of([] { ramp_ceff_at(pi(1, 1, 10), 0); }), "");
}

TEST(RampIteration, ZeroRpiOrC2GivesTotalAtOnce)
{
    auto delay = table(slews_ps, loads_ff, linear_delay);
    auto slew = table(slews_ps, loads_ff, [](double s, double c) { return 4 + 3 * c + 0.4 * s + 0.01 * s * c; });

    for (const auto& load : {pi(3, 0, 6), pi(9, 2, 0)}) {
        std::vector<double> trace;
        RampResult result = run(load, delay, slew, 30, &trace);
        EXPECT_DOUBLE_EQ(result.ceff_farads / femto, 9);
        EXPECT_DOUBLE_EQ(result.ceff_share, 1);
        EXPECT_EQ(result.steps, 0);
        EXPECT_EQ(trace.size(), 1u);
        EXPECT_NEAR(result.delay_seconds / pico, linear_delay(30, 9), 1e-9);
        EXPECT_NEAR(result.lumped_delay_seconds / pico, linear_delay(30, 9), 1e-9);
        EXPECT_NEAR(result.slew_seconds / pico, 4 + 27 + 12 + 2.7, 1e-9);
    }
}

TEST(RampIteration, LoadIndependentSlewSettlesToClosedForm)
{
    // the slew is 8 + 0.5 s whatever the load, so at s = 60 ps it is 38 ps and t50 = 23.75 ps;
    // the delay is quadratic in load so that the lookup must pick the cell around each load
    auto slew = table(slews_ps, loads_ff, [](double s, double) { return 8 + 0.5 * s; });
    auto delay = table(slews_ps, loads_ff, [](double s, double c) { return 10 + 0.2 * s + 0.5 * c * c + 0.1 * s * c; });

    RampResult result = run(pi(1, 1, 10), delay, slew, 60);
    double expected_ff = 7.181114;
    EXPECT_NEAR(result.ceff_farads / femto, expected_ff, 1e-6);
    EXPECT_NEAR(result.ceff_share, expected_ff / 11, 1e-7);
    EXPECT_GE(result.steps, 1);
    EXPECT_LE(result.steps, 2);
    EXPECT_NEAR(result.slew_seconds / pico, 38, 1e-9);

    // 0.5 C^2 interpolates to 8 + 6 (C - 4) between 4 and 8 fF and to 32 + 12 (C - 8) between 8 and 16 fF
    double ceff = result.ceff_farads / femto;
    EXPECT_NEAR(result.delay_seconds / pico, 10 + 12 + 8 + 6 * (ceff - 4) + 6 * ceff, 1e-6);
    EXPECT_NEAR(result.lumped_delay_seconds / pico, 10 + 12 + 32 + 12 * 3 + 66, 1e-9);
}

TEST(RampIteration, ContractionDesignedForFiftyStepsSettles)
{
    Contraction design(0.8806);
    auto [steps, settled_ff] = design.settle();
    ASSERT_EQ(steps, 50);

    auto delay = table(slews_ps, loads_ff, linear_delay);
    std::vector<double> trace;
    RampResult result = run(design.load, delay, design.slew, design.design_slew_ps, &trace);
    EXPECT_EQ(result.steps, 50);
    EXPECT_EQ(trace.size(), 51u);
    EXPECT_NEAR(result.ceff_farads / femto, settled_ff, 1e-9);
    EXPECT_NEAR(result.delay_seconds / pico, linear_delay(30, result.ceff_farads / femto), 1e-9);
    EXPECT_NEAR(result.lumped_delay_seconds / pico, linear_delay(30, 11), 1e-9);
}

TEST(RampIteration, ContractionNeedingFiftyOneStepsFails)
{
    Contraction design(0.8838);
    ASSERT_EQ(design.settle().first, 51);

    auto delay = table(slews_ps, loads_ff, linear_delay);
    std::string message = error_of([&] { run(design.load, delay, design.slew, design.design_slew_ps); });
    expect_contains(message, "net n1, arc A to Y, rise edge");
    expect_contains(message, "has not settled after 50 steps");
}

TEST(RampIteration, ShieldedNetStaysWithinC1AndTotal)
{
    auto loads = std::vector<double>{0.5, 4, 16, 64};
    auto slew = table(slews_ps, loads, [](double s, double c) { return 6 + 1.2 * c + 0.3 * s + 0.002 * s * c; });
    auto delay = table(slews_ps, loads, [](double s, double c) { return 4 + 0.9 * c + 0.25 * s + 0.001 * s * c; });

    std::vector<double> trace;
    RampResult result = run(pi(1, 5, 60), delay, slew, 15, &trace);
    ASSERT_EQ(trace.size(), static_cast<std::size_t>(result.steps) + 1);
    EXPECT_GT(result.steps, 2);
    for (double ceff : trace) {
        EXPECT_GE(ceff, 1 * femto);
        EXPECT_LE(ceff, 61 * femto);
    }
    EXPECT_DOUBLE_EQ(trace.back(), result.ceff_farads);
    EXPECT_LT(result.ceff_share, 0.1);
    EXPECT_LT(result.delay_seconds, result.lumped_delay_seconds);
}

TEST(RampIteration, InputSlewOutsideIndexFails)
{
    auto delay = table(slews_ps, loads_ff, linear_delay);
    auto slew = table(slews_ps, loads_ff, [](double s, double c) { return 4 + 3 * c + 0.4 * s + 0.01 * s * c; });

    std::string above = error_of([&] { run(pi(1, 1, 5), delay, slew, 100); });
    expect_contains(above, "net n1, arc A to Y, rise edge");
    expect_contains(above, "input slew 100 ps is outside index_1 of the delay table, 10 to 80 ps");

    expect_contains(error_of([&] { run(pi(1, 1, 5), delay, slew, 5); }), "input slew 5 ps is outside index_1");
}

TEST(RampIteration, TotalAboveLastLoadFails)
{
    auto delay = table(slews_ps, loads_ff, linear_delay);
    auto slew = table(slews_ps, loads_ff, [](double s, double c) { return 4 + 3 * c + 0.4 * s + 0.01 * s * c; });

    std::string message = error_of([&] { run(pi(4, 1, 14), delay, slew, 30); });
    expect_contains(message, "net n1, arc A to Y, rise edge");
    expect_contains(message, "C1 + C2 18 fF is outside index_2 of the delay table, 2 to 16 fF");
}

TEST(RampIteration, CeffBelowFirstLoadIsExtrapolatedAndMarked)
{
    // Ceff falls from 61 fF towards C1 = 1 fF, below the first load of 2 fF
    auto loads = std::vector<double>{2, 8, 32, 64};
    auto slew = table(slews_ps, loads, [](double s, double c) { return 6 + 1.2 * c + 0.3 * s + 0.002 * s * c; });
    auto delay = table(slews_ps, loads, linear_delay);

    RampResult result = run(pi(1, 5, 60), delay, slew, 15);
    ASSERT_LT(result.ceff_farads, 2 * femto);
    EXPECT_TRUE(result.extrapolated);
    double ceff = result.ceff_farads / femto;
    EXPECT_NEAR(result.delay_seconds / pico, linear_delay(15, ceff), 1e-9);

    // C1 + C2 above the last load stays an error
    expect_contains(error_of([&] { run(pi(1, 5, 70), delay, slew, 15); }),
                    "C1 + C2 71 fF is outside index_2 of the delay table, 2 to 64 fF");
}

TEST(RampIteration, LibraryUnitsScaleTheTables)
{
    auto slew = table(slews_ps, loads_ff, [](double s, double c) { return 4 + 3 * c + 0.4 * s + 0.01 * s * c; });
    auto delay = table(slews_ps, loads_ff, [](double s, double c) { return 10 + 0.2 * s + 0.5 * c * c + 0.1 * s * c; });
    RampResult in_ps = run(pi(1, 1, 10), delay, slew, 25);

    // the same tables in ns and pF
    for (auto* scaled : {&slew, &delay}) {
        for (double& value : scaled->index_1)
            value /= 1000;
        for (double& value : scaled->index_2)
            value /= 1000;
        for (double& value : scaled->values)
            value /= 1000;
    }
    RampResult in_ns = ramp_ceff(pi(1, 1, 10), ArcTables{delay, slew, 1e-9, 1e-12, span}, 25 * pico, name);

    EXPECT_NEAR(in_ns.ceff_farads / femto, in_ps.ceff_farads / femto, 1e-9);
    EXPECT_EQ(in_ns.steps, in_ps.steps);
    EXPECT_NEAR(in_ns.delay_seconds / pico, in_ps.delay_seconds / pico, 1e-9);
    EXPECT_NEAR(in_ns.slew_seconds / pico, in_ps.slew_seconds / pico, 1e-9);
    EXPECT_NEAR(in_ns.lumped_delay_seconds / pico, in_ps.lumped_delay_seconds / pico, 1e-9);
}
