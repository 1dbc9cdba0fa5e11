#include <algorithm>
#include <filesystem>
#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "ceff/current.hpp"
#include "ceff/lookup.hpp"
#include "ceff/tree_current.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "liberty/table.hpp"
#include "net/spef.hpp"
#include "net/tree.hpp"
#include "spice/runner.hpp"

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

// C1 at the driver node, Rpi, C2 at the far node
TreeLoad pi_tree(const net::PiModel& load)
{
    TreeLoad tree;
    tree.net = "n1";
    tree.farads = {load.c1_farads};
    tree.parent = {-1};
    tree.ohms = {0};
    tree.joined = {0};
    if (load.c2_farads > 0 || load.rpi_ohms > 0) {
        if (load.rpi_ohms > 0) {
            tree.farads.push_back(load.c2_farads);
            tree.parent.push_back(0);
            tree.ohms.push_back(load.rpi_ohms);
            tree.joined.push_back(1);
        } else {
            tree.farads[0] += load.c2_farads;
            tree.joined.push_back(0);
        }
    }
    return tree;
}

// a uniform line of `segments` resistors from the driver, its capacitance spread over the nodes
net::Tree line_tree(int segments, double kohm, double ff)
{
    net::Tree tree;
    tree.net = "n1";
    tree.nodes.push_back(net::Node{"d", ff / segments / 2 * femto, -1, 0, {}});
    for (int k = 1; k <= segments; ++k) {
        double farads = (k == segments ? 0.5 : 1.0) * ff / segments * femto;
        tree.nodes.push_back(net::Node{"n" + std::to_string(k), farads, k - 1, kohm / segments * kilo, {}});
        tree.nodes[static_cast<std::size_t>(k - 1)].children.push_back(k);
    }
    return tree;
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


// A step current I into C1, R, C2 from rest has the closed form
// v1 = I t / C + I R C2^2 / C^2 (1 - exp(-t / tau)) and v2 = I t / C - I R C1 C2 / C^2 (1 - exp(-t / tau)),
// with C = C1 + C2 and tau = R C1 C2 / C.
TEST(TreeNetwork, StepCurrentIntoAPiModelAgainstItsClosedForm)
{
    const double c1 = 0.5 * femto;
    const double r = 2 * kilo;
    const double c2 = 5 * femto;
    const double current = 0.2e-3;   // farads times shares a second
    const double total = c1 + c2;
    const double tau = r * c1 * c2 / total;

    TreeNetwork network(pi_tree(net::PiModel{c1, r, c2}));
    const double step = current_step_seconds;
    double time = 0;
    for (int k = 1; k <= 400; ++k) {
        network.step(current, step);
        time += step;
        if (k % 40 != 0)
            continue;
        const double rise = 1 - std::exp(-time / tau);
        const double near = current * time / total + current * r * c2 * c2 / (total * total) * rise;
        const double far = current * time / total - current * r * c1 * c2 / (total * total) * rise;
        EXPECT_NEAR(network.level(0), near, 2e-4 * near) << time / pico << " ps";
        EXPECT_NEAR(network.level(1), far, 2e-4 * near) << time / pico << " ps";
        EXPECT_NEAR(network.delivered(), current * time, 1e-12 * current * time);
    }
}

// The second simulation is ngspice with an ideal current source that ramps up over 10 ps into a
// driver node with two branches. A factor of 2 in any element or a swapped branch moves the
// crossings far beyond the bound.
TEST(TreeNetwork, ThreeNodeTreeAgainstNgspice)
{
    const std::vector<double> farads{1 * femto, 2 * femto, 4 * femto};
    const std::vector<double> ohms{0, 1 * kilo, 3 * kilo};
    const double amperes = 20e-6;
    const double ramp = 10 * pico;

    auto folder = std::filesystem::temp_directory_path() / "workingload_tree_ngspice";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    spice::Deck deck;
    deck.name = "tree";
    deck.transients = 1;
    deck.text = "* three-node tree\n"
                "i1 0 n0 pwl(0 0 10p 20u)\n"
                "c0 n0 0 1f\nr1 n0 n1 1k\nc1 n1 0 2f\nr2 n0 n2 3k\nc2 n2 0 4f\n"
                ".control\n"
                "tran 0.01p 400p\n"
                "echo \"@point p0\"\n"
                "meas tran t0 when v(n0)=0.5 rise=1\n"
                "meas tran t1 when v(n1)=0.5 rise=1\n"
                "meas tran t2 when v(n2)=0.5 rise=1\n"
                "echo \"@end\"\n"
                ".endc\n.end\n";
    spice::Outcome outcome = spice::run_ngspice(deck, folder / "w0", "");
    spice::require_measures(outcome.result, {"t0", "t1", "t2"}, "tree");
    const auto& values = outcome.result.points.at(0).values;

    TreeLoad load;
    load.net = "n1";
    load.farads = farads;
    load.parent = {-1, 0, 0};
    load.ohms = ohms;
    load.joined = {0, 1, 2};
    TreeNetwork network(load);
    std::vector<double> crossed(3, 0);
    const double step = current_step_seconds;
    double time = 0;
    while (network.level(2) < 0.5) {
        std::vector<double> before{network.level(0), network.level(1), network.level(2)};
        double middle = time + step / 2;
        network.step(amperes * std::min(middle / ramp, 1.0), step);
        for (std::size_t k = 0; k < 3; ++k)
            if (before[k] < 0.5 && network.level(k) >= 0.5)
                crossed[k] = time + step * (0.5 - before[k]) / (network.level(k) - before[k]);
        time += step;
        ASSERT_LT(time, 1e-9);
    }
    EXPECT_NEAR(crossed[0] / values.at("t0"), 1.0, 0.003);
    EXPECT_NEAR(crossed[1] / values.at("t1"), 1.0, 0.003);
    EXPECT_NEAR(crossed[2] / values.at("t2"), 1.0, 0.003);
    EXPECT_LT(crossed[0], crossed[1]);
    EXPECT_LT(crossed[1], crossed[2]);
    std::filesystem::remove_all(folder);
}

TEST(TreeLoad, JoinsNodesAcrossAZeroOhmResistor)
{
    const std::string spef = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n"
                             "*D_NET n1 6\n*CONN\n*I u1:Y O\n*I u2:A I\n*I u3:A I\n"
                             "*CAP\n1 u1:Y 1\n2 n1:1 2\n3 u2:A 0.5\n4 u3:A 2.5\n"
                             "*RES\n1 u1:Y n1:1 0\n2 n1:1 u2:A 1\n3 u2:A u3:A 0\n*END\n";
    net::Spef parsed = net::parse_spef(spef, "t.spef");
    net::Tree tree = net::build_tree(parsed.nets[0], parsed.source);
    TreeLoad load = tree_load(tree);
    ASSERT_EQ(load.farads.size(), 2u);
    EXPECT_NEAR(load.farads[0] / femto, 3.0, 1e-12);
    EXPECT_NEAR(load.farads[1] / femto, 3.0, 1e-12);
    EXPECT_NEAR(load.ohms[1] / kilo, 1.0, 1e-12);
    for (const auto& sink : tree.sinks)
        add_sink(load, sink.name, sink.node, 0.1 * femto, 0.2 * femto);
    EXPECT_EQ(load.sinks[0].node, 1);
    EXPECT_EQ(load.sinks[1].node, 1);
    EXPECT_NEAR(load.total_farads() / femto, 6.2, 1e-12);
    EXPECT_NEAR(load.driver_node_farads() / femto, 3.0, 1e-12);

    // the joined tree drives like the pi model of the same elements
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    load.sinks.clear();
    auto joined = tree_ceff(load, source, levels, tables, 20 * pico, name);
    auto pi_result = tree_ceff(pi_tree(pi(3, 1, 3)), source, levels, tables, 20 * pico, name);
    EXPECT_NEAR(joined.ceff_farads / pi_result.ceff_farads, 1.0, 1e-12);
}

TEST(TreeLoad, OneNodeIsTheLumpedLoad)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    net::Tree tree;
    tree.net = "n1";
    tree.nodes.push_back(net::Node{"u1:Y", 5 * femto, -1, 0, {}});
    TreeLoad load = tree_load(tree);
    add_sink(load, "u2:A", 0, 3 * femto, 3 * femto);
    auto result = tree_ceff(load, source, levels, tables, 20 * pico, name);
    EXPECT_NEAR(result.ceff_farads / femto, 8.0, 1e-9);
    EXPECT_NEAR(result.ceff_share, 1.0, 1e-12);
    EXPECT_NEAR(result.matched_farads / femto, 8.0, 0.024);
    EXPECT_NEAR(result.delay_seconds / pico, 3 + 0.25 * 20 + 0.8 * 8 + 0.001 * 20 * 8, 1e-9);
    EXPECT_NEAR(result.pin_delay_seconds / pico, driver.crossing(8 * femto, 0.5) / pico, 0.02);
    ASSERT_EQ(result.sinks.size(), 1u);
    EXPECT_NEAR(result.sinks[0].delay_seconds, result.pin_delay_seconds, 1e-18);
    EXPECT_NEAR(result.sinks[0].slew_seconds, result.slew_seconds, 1e-18);
    EXPECT_FALSE(result.extrapolated);
}

TEST(TreeLoad, RefusesALoopAFloatingNodeAndATreePastTheNodeLimit)
{
    const std::string head = "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 KOHM\n";
    auto load_error = [&](const std::string& body) {
        return error_of([&] {
            net::Spef spef = net::parse_spef(head + body, "t.spef");
            tree_load(net::build_tree(spef.nets[0], spef.source));
        });
    };
    expect_contains(load_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*RES\n1 u1:Y n1:1 1\n2 n1:1 n1:2 1\n"
                               "3 n1:2 u1:Y 1\n*END\n"),
                    "net n1: resistor loop");
    expect_contains(load_error("*D_NET n1 1\n*CONN\n*I u1:Y O\n*I u2:A I\n*CAP\n1 n1:9 1\n"
                               "*RES\n1 u1:Y u2:A 1\n*END\n"),
                    "node n1:9 is not joined to the driver u1:Y");

    // a line of limit - 1 resistors passes and one more fails
    net::Tree at_limit = line_tree(static_cast<int>(tree_node_limit) - 1, 10, 10);
    EXPECT_EQ(tree_load(at_limit).farads.size(), tree_node_limit);
    net::Tree past = line_tree(static_cast<int>(tree_node_limit), 10, 10);
    expect_contains(error_of([&] { tree_load(past); }),
                    "net n1: the tree has more than 4000 nodes once 0 ohm resistors are joined");

    // a 0 ohm resistor joins a node, so that a tree of limit + 1 nodes passes
    past.nodes.back().ohms_to_parent = 0;
    EXPECT_EQ(tree_load(past).farads.size(), tree_node_limit);

    net::Tree negative = line_tree(3, 1, 1);
    negative.nodes[2].ohms_to_parent = -1;
    expect_contains(error_of([&] { tree_load(negative); }), "node n2 has a resistance of -1 ohm");
    TreeLoad load = tree_load(line_tree(3, 1, 1));
    expect_contains(error_of([&] { add_sink(load, "u2:A", 7, 1e-15, 1e-15); }), "sink u2:A is at node 7");
}

// The pi model driven by the same analytic driver and integrated directly is the second
// calculation. On the first net Ceff comes out near 6.1 fF, and with C1 and C2 swapped it could
// not lie below 20 fF. On the strongly shielded second net the pin slew of the current source
// read 3.1 % above the direct integration, where its 24 loads lie far apart at the late levels,
// so its slew is held within 4 %.
TEST(TreeCeff, PiModelAgainstDirectIntegration)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    for (auto [load, slew_share] : {std::pair{pi(2, 1, 20), 0.01}, std::pair{pi(1, 10, 50), 0.04}}) {
        auto direct = integrate(driver, load);
        auto result = tree_ceff(pi_tree(load), source, levels, tables, 20 * pico, name);
        EXPECT_NEAR(result.ceff_farads / direct.ceff, 1.0, 0.005)
            << result.ceff_farads / femto << " fF against " << direct.ceff / femto << " fF";
        EXPECT_NEAR(result.pin_delay_seconds / direct.delay, 1.0, 0.005);
        EXPECT_NEAR(result.slew_seconds / direct.slew, 1.0, slew_share);
        EXPECT_GT(result.ceff_farads, load.c1_farads);
        EXPECT_LT(result.ceff_share, 0.9);
    }
}

// A fast driver on a long line sees less than the pi model's C1 before its pin reaches half the
// swing, as the line's admittance grows with the square root of frequency.
TEST(TreeCeff, LiesBelowC1OfThePiModelOnADistributedLine)
{
    AnalyticDriver driver;
    driver.conductance = 2e-3;
    driver.ramp_time = 2 * pico;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    net::Tree line = line_tree(16, 57, 10.2);
    TreeLoad load = tree_load(line);
    add_sink(load, "u2:A", 16, 0.6 * femto, 0.6 * femto);
    std::vector<double> extra(line.nodes.size(), 0.0);
    extra.back() = 0.6 * femto;
    net::PiModel model = net::pi_model(net::admittance_moments(line, extra));

    auto result = tree_ceff(load, source, levels, tables, 20 * pico, name);
    EXPECT_LT(result.ceff_farads, 0.9 * model.c1_farads)
        << result.ceff_farads / femto << " fF against C1 " << model.c1_farads / femto << " fF";
    EXPECT_GT(result.ceff_farads, result.driver_node_farads);
    EXPECT_NEAR(result.total_farads / femto, 10.8, 1e-9);
    ASSERT_EQ(result.sinks.size(), 1u);
    EXPECT_GT(result.sinks[0].delay_seconds, result.pin_delay_seconds + 100 * pico);
    EXPECT_GT(result.sinks[0].slew_seconds, 2 * result.slew_seconds);
}

// A sink's capacitance switches at its own crossing of the delay level, so raising its second
// capacitance leaves every crossing of the delay level up to its own and moves its slew. Each
// of the two sinks crosses first in one of the two trees.
TEST(TreeCeff, EachSinkSwitchesAtItsOwnCrossing)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    for (bool first_near : {true, false}) {
        TreeLoad load;
        load.net = "n1";
        load.farads = {0.5 * femto, 1 * femto, 1 * femto};
        load.parent = {-1, 0, 0};
        load.ohms = {0, first_near ? 2 * kilo : 8 * kilo, first_near ? 8 * kilo : 2 * kilo};
        load.joined = {0, 1, 2};
        add_sink(load, "u2:A", 1, 1 * femto, 1 * femto);
        add_sink(load, "u3:A", 2, 1 * femto, 1 * femto);
        const auto base = tree_ceff(load, source, levels, tables, 20 * pico, name);
        const std::size_t early = first_near ? 0 : 1;
        const std::size_t late = 1 - early;
        ASSERT_LT(base.sinks[early].delay_seconds + 5 * pico, base.sinks[late].delay_seconds);

        for (std::size_t switching : {early, late}) {
            TreeLoad changed = load;
            changed.sinks[switching].second_farads = 4 * femto;
            const auto result = tree_ceff(changed, source, levels, tables, 20 * pico, name);
            EXPECT_NEAR(result.ceff_farads / femto, base.ceff_farads / femto, 1e-9);
            EXPECT_NEAR(result.pin_delay_seconds / pico, base.pin_delay_seconds / pico, 1e-9);
            EXPECT_NEAR(result.sinks[switching].delay_seconds / pico, base.sinks[switching].delay_seconds / pico,
                        0.002);
            EXPECT_GT(result.sinks[switching].slew_seconds, 1.3 * base.sinks[switching].slew_seconds);
            if (switching == early) {
                EXPECT_GT(result.sinks[late].delay_seconds, base.sinks[late].delay_seconds + 0.3 * pico);
            }
        }
    }
}

// A slow input lets the pin cross the early levels before the input's threshold crossing, at
// negative times. Moving every crossing 8 ps earlier moves the pin and sink delays alone.
TEST(TreeCeff, CrossingsBeforeTheInputCrossing)
{
    AnalyticDriver driver;
    auto waveforms = driver.waveforms(0.05 * femto, 200 * femto, 24);
    TreeLoad load = pi_tree(pi(2, 1, 20));
    add_sink(load, "u2:A", 1, 0, 0);
    auto result = tree_ceff(load, CurrentSource(waveforms), levels, tables, 20 * pico, name);
    for (auto& response : waveforms.loads)
        for (auto& time : response.crossing_seconds)
            time -= 8 * pico;
    auto earlier = tree_ceff(load, CurrentSource(waveforms), levels, tables, 20 * pico, name);
    EXPECT_LT(earlier.pin_delay_seconds - earlier.slew_seconds, 0);
    EXPECT_NEAR(earlier.ceff_farads / femto, result.ceff_farads / femto, 1e-6);
    EXPECT_NEAR(earlier.slew_seconds / pico, result.slew_seconds / pico, 1e-6);
    EXPECT_NEAR((result.pin_delay_seconds - earlier.pin_delay_seconds) / pico, 8, 1e-6);
    EXPECT_NEAR((result.sinks[0].delay_seconds - earlier.sinks[0].delay_seconds) / pico, 8, 1e-6);
}

TEST(TreeCeff, RefusesALoadBeyondTheWaveforms)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 20 * femto, 12));
    expect_contains(error_of([&] { tree_ceff(pi_tree(pi(2, 1, 40)), source, levels, tables, 20 * pico, name); }),
                    "net n1, arc A to Y, rise edge: the tree's 42 fF lies above the largest load");
    tree_ceff(pi_tree(pi(2, 1, 17.9)), source, levels, tables, 20 * pico, name);
    expect_contains(error_of([&] { tree_ceff(pi_tree(pi(0.01, 0, 0.03)), source, levels, tables, 20 * pico, name); }),
                    "below the smallest load");
    expect_contains(error_of([&] { tree_ceff(pi_tree(pi(2, 1, 5)), source, levels, tables, 100 * pico, name); }),
                    "input slew 100 ps is outside index_1");
    expect_contains(error_of([&] {
                        tree_ceff(pi_tree(pi(2, 1, 5)), source, EdgeLevels{0.5, 0.01, 0.9, 1}, tables, 20 * pico, name);
                    }),
                    "short of the delay level");
    expect_contains(error_of([&] { tree_ceff(pi_tree(pi(0, 0, 0)), source, levels, tables, 20 * pico, name); }),
                    "hold no capacitance");
}

// Every corner of the table differs and no two rows or columns are parallel. At 15 ps (off the
// grid in slew) and 0.4 fF, below the first index of 1 fF, the hand calculation reads the
// rows at 10 and 20 ps at the first two load points, 1 and 2 fF, interpolates each column at
// 15 ps and extends the line through them to 0.4 fF.
TEST(TableLookup, ExtrapolatesBelowTheFirstLoadIndexAndRefusesAboveTheLast)
{
    liberty::Table delay{{10, 20, 40}, {1, 2, 4}, {5.0, 6.5, 9.0, 7.0, 9.0, 12.5, 11.0, 14.0, 19.5}};
    liberty::Table slew{{10, 20, 40}, {1, 2, 4}, {3.0, 4.0, 6.5, 4.5, 6.0, 9.0, 8.0, 10.5, 14.0}};
    const ArcTables arc{delay, slew, pico, femto, 0.8};
    TableLookup lookup(arc, 15 * pico, name, true);
    const double at_first = (5.0 + 7.0) / 2;    // 1 fF at 15 ps
    const double at_second = (6.5 + 9.0) / 2;   // 2 fF at 15 ps
    const double expected = at_first + (at_second - at_first) * (0.4 - 1) / (2 - 1);
    EXPECT_NEAR(lookup.delay(0.4 * femto, "Ceff") / pico, expected, 1e-9);
    EXPECT_NEAR(expected, 4.95, 1e-12);
    EXPECT_NEAR(lookup.slew(0.4 * femto, "Ceff") / pico, 3.75 + (5.0 - 3.75) * -0.6, 1e-9);
    EXPECT_TRUE(lookup.below_index(0.4 * femto));
    EXPECT_FALSE(lookup.below_index(1 * femto));

    // in the last interval of both axes, off the grid
    const double last = (0.5 * (12.5 + 19.5) - 0.5 * (9.0 + 14.0)) * 0.5 + 0.5 * (9.0 + 14.0);
    TableLookup late(arc, 30 * pico, name, true);
    EXPECT_NEAR(late.delay(3 * femto, "Ceff") / pico, last, 1e-9);

    EXPECT_THROW(lookup.delay(4.5 * femto, "Ceff"), OutsideLoadIndex);
    expect_contains(error_of([&] { lookup.delay(4.5 * femto, "Ceff"); }), "Ceff 4.5 fF is outside index_2");
    TableLookup refusing(arc, 15 * pico, name);
    EXPECT_THROW(refusing.delay(0.4 * femto, "Ceff"), OutsideLoadIndex);
}

// On a table whose first load index lies above the tree's Ceff, the stage's delay comes from the
// same extrapolation and is marked.
TEST(TreeCeff, MarksACeffBelowTheFirstLoadIndex)
{
    AnalyticDriver driver;
    CurrentSource source(driver.waveforms(0.05 * femto, 200 * femto, 24));
    liberty::Table delay{{5, 10, 20, 40, 80}, {4, 10, 100, 200}, {}};
    for (double slew : delay.index_1)
        for (double load : delay.index_2)
            delay.values.push_back(3 + 0.25 * slew + 0.8 * load + 0.001 * slew * load);
    const ArcTables arc{delay, slew_table, pico, femto, 0.8};
    auto result = tree_ceff(pi_tree(pi(1, 2, 2)), source, levels, arc, 20 * pico, name);
    ASSERT_LT(result.ceff_farads, 4 * femto);
    EXPECT_TRUE(result.extrapolated);
    const double ceff = result.ceff_farads / femto;
    const double at_first = 3 + 5 + 0.8 * 4 + 0.08;
    const double at_second = 3 + 5 + 0.8 * 10 + 0.2;
    EXPECT_NEAR(result.delay_seconds / pico, at_first + (at_second - at_first) * (ceff - 4) / 6, 1e-9);
}
