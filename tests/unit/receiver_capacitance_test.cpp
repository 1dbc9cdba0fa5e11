#include <filesystem>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "cell/arc_deck.hpp"
#include "cell/logic.hpp"
#include "cell/prepare.hpp"
#include "char/receiver.hpp"
#include "char/work.hpp"
#include "error.hpp"
#include "error_of.hpp"
#include "spice/runner.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::cell;
using namespace workingload::characterise;

namespace {

liberty::Header header(double threshold_rise, double threshold_fall)
{
    liberty::Header result;
    result.time_unit = "1ps";
    result.capacitive_load_unit = "ff";
    result.capacitive_load_scale = 1;
    result.input_threshold_pct_rise = threshold_rise;
    result.input_threshold_pct_fall = threshold_fall;
    result.output_threshold_pct_rise = result.output_threshold_pct_fall = 50;
    result.slew_lower_threshold_pct_rise = result.slew_lower_threshold_pct_fall = 10;
    result.slew_upper_threshold_pct_rise = result.slew_upper_threshold_pct_fall = 90;
    result.slew_derate_from_library = 1;
    return result;
}

ArcJob inverter_job()
{
    const std::vector<Function> functions = {Function("!A")};
    auto state = side_states(functions.front(), {"A"}, "A").front();
    auto switched = state.inputs;
    switched["A"] = true;
    return {"A", "Y", state, initial_outputs({"Y"}, functions, "A", state), output_levels({"Y"}, functions, switched)};
}

PointPlan plan(const std::string& label, PointKind kind, const liberty::Header& header, double slew)
{
    PointPlan result;
    result.label = label;
    result.kind = kind;
    result.load = 1e-15;
    result.timing = point_timing(header, slew, ramp_of(header, slew) + 200e-12);
    return result;
}

// The receiver points lie at 160 and 640 ps, where the first window of the falling edge at
// a threshold of 70 % is 60 ps long. ngspice integrates the sampled current with the
// trapezoid and Simpson rules, so a current that steps at a ramp corner or at the 0.35 V
// kink costs up to the current over one time step, which is at most 1 ps.
const std::vector<double> made_up_slews = {160, 640};

// The bound in capacitance units on one capacitance of a made-up cell with 1 fF: the
// current of the edge over `steps` maximum steps, over the window's share of the swing.
double step_bound(const liberty::Header& header, double slew, double share, int steps)
{
    return steps * 1e-12 / (ramp_of(header, slew) * share);
}

struct MadeUpRun {
    spice::PointResult capacitance;
    std::vector<ReceiverEntry> receivers;   // at the made-up slews
};

// The arc deck of pin A of one made-up cell with a capacitance point and two receiver
// points, run in ngspice, and the capacitances that characterisation takes from it.
MadeUpRun run_made_up_cell(const std::string& cell, const liberty::Header& header)
{
    CellSetup setup;
    setup.cell = cell;
    setup.corner.name = "tt";
    setup.corner.temperature = 25;
    setup.corner.vdd = 0.7;
    setup.corner.models = fs::absolute("tests/cases/receiver/no_models.pm");

    liberty::KitCell kit;
    kit.name = cell;
    kit.pins = {{"A", "input", ""}, {"Y", "output", "!A"}};
    const fs::path netlist = fs::absolute("tests/cases/receiver/cells.sp");
    auto common = common_values(setup, netlist, {"VSS", "VDD", "A", "Y"}, kit);
    const std::vector<PointPlan> plans = {plan("capacitance", PointKind::capacitance, header, made_up_slews[0]),
                                          plan("receiver_s0", PointKind::receiver, header, made_up_slews[0]),
                                          plan("receiver_s1", PointKind::receiver, header, made_up_slews[1])};
    auto deck = arc_deck(setup, inverter_job(), plans, common, {"Y"}, header, netlist);

    const fs::path folder = fs::absolute("build/unit-runs/receiver") / cell;
    fs::create_directories(folder);
    auto outcome = spice::run_ngspice(deck, folder, {});

    const auto points = points_by_label(deck, outcome);
    if (points.size() != plans.size())
        throw Error(deck.name + " printed " + std::to_string(points.size()) + " points");
    MadeUpRun run;
    run.capacitance = *points.at("capacitance");
    for (const char* label : {"receiver_s0", "receiver_s1"}) {
        const auto& point = *points.at(label);
        if (!point.failed.empty())
            throw Error(deck.name + ": point " + label + " failed" + failed_names(point));
        run.receivers.push_back(receiver_entry(point, header, setup.corner.vdd, deck.name));
    }
    return run;
}

}

// With a linear 1 fF capacitor on the pin, both parts of each edge give 1 fF whatever the
// thresholds, and the parts weighted by their shares add up to the whole edge's charge.
TEST(ReceiverCapacitance, LinearCapacitorGivesItselfOnBothSidesOfTheThreshold)
{
    const auto rules = header(40, 70);
    const auto run = run_made_up_cell("LINEARCAP", rules);
    const double vdd = 0.7;
    const double unit = rules.farads_per_capacitance_unit();
    const double whole_rise = -run.capacitance.values.at("charge_rise") / vdd / unit;
    const double whole_fall = run.capacitance.values.at("charge_fall") / vdd / unit;
    // a whole edge holds both ramp corners and each part one of them
    EXPECT_NEAR(whole_rise, 1.0, step_bound(rules, made_up_slews[0], 1.0, 2));
    EXPECT_NEAR(whole_fall, 1.0, step_bound(rules, made_up_slews[0], 1.0, 2));

    for (std::size_t k = 0; k < made_up_slews.size(); ++k) {
        const auto& entry = run.receivers[k];
        const double slew = made_up_slews[k];
        EXPECT_NEAR(entry.first_rise, 1.0, step_bound(rules, slew, 0.4, 1)) << slew;
        EXPECT_NEAR(entry.second_rise, 1.0, step_bound(rules, slew, 0.6, 1)) << slew;
        EXPECT_NEAR(entry.first_fall, 1.0, step_bound(rules, slew, 0.3, 1)) << slew;
        EXPECT_NEAR(entry.second_fall, 1.0, step_bound(rules, slew, 0.7, 1)) << slew;
    }

    // the current is steady where the threshold splits the edge, so the parts add up to
    // within ten times the rounding of the six digits that ngspice prints
    const auto& first = run.receivers.front();
    EXPECT_NEAR(0.4 * first.first_rise + 0.6 * first.second_rise, whole_rise, 1e-4);
    EXPECT_NEAR(0.3 * first.first_fall + 0.7 * first.second_fall, whole_fall, 1e-4);
}

// An input that draws charge only above 0.35 V, the delay threshold, puts the whole charge
// of the rising edge after the threshold and that of the falling edge before it. A window
// may hold both a ramp corner and the kink, so the bound is two steps.
TEST(ReceiverCapacitance, ChargeAboveTheThresholdFallsOnOneSideOfEachEdge)
{
    const auto rules = header(50, 50);
    const auto run = run_made_up_cell("ABOVEHALF", rules);
    for (std::size_t k = 0; k < made_up_slews.size(); ++k) {
        const auto& entry = run.receivers[k];
        const double bound = step_bound(rules, made_up_slews[k], 0.5, 2);
        EXPECT_NEAR(entry.first_rise, 0.0, bound) << made_up_slews[k];
        EXPECT_NEAR(entry.second_rise, 1.0, bound) << made_up_slews[k];
        EXPECT_NEAR(entry.first_fall, 1.0, bound) << made_up_slews[k];
        EXPECT_NEAR(entry.second_fall, 0.0, bound) << made_up_slews[k];
    }
}

namespace {

// the four charges of a receiver point at 0.7 V and 50 % thresholds that give the
// capacitances 1, 2, 3 and 4 fF
spice::PointResult charges()
{
    spice::PointResult point;
    point.label = "receiver_s3";
    point.values = {{"charge_rise_before", -0.35e-15},
                    {"charge_rise_after", -0.7e-15},
                    {"charge_fall_before", 1.05e-15},
                    {"charge_fall_after", 1.4e-15},
                    {"level_y", 0.0}};
    return point;
}

liberty::ReceiverCapacitance tables(std::vector<double> first_rise, std::vector<double> second_rise,
                                    std::vector<double> first_fall, std::vector<double> second_fall)
{
    return {{5, 10}, first_rise, first_fall, second_rise, second_fall};
}

}

TEST(ReceiverEntry, ChargesOverTheirSharesOfTheSwing)
{
    auto entry = receiver_entry(charges(), header(50, 50), 0.7, "deck");
    EXPECT_NEAR(entry.first_rise, 1, 1e-12);
    EXPECT_NEAR(entry.second_rise, 2, 1e-12);
    EXPECT_NEAR(entry.first_fall, 3, 1e-12);
    EXPECT_NEAR(entry.second_fall, 4, 1e-12);

    // a fall threshold of 25 % leaves three quarters of the swing before it
    entry = receiver_entry(charges(), header(50, 25), 0.7, "deck");
    EXPECT_NEAR(entry.first_fall, 1.05 / (0.75 * 0.7), 1e-12);
    EXPECT_NEAR(entry.second_fall, 1.4 / (0.25 * 0.7), 1e-12);
}

TEST(ReceiverEntry, ZeroIsTakenAndJustBelowZeroFails)
{
    auto point = charges();
    point.values["charge_rise_before"] = 0;
    EXPECT_DOUBLE_EQ(receiver_entry(point, header(50, 50), 0.7, "deck").first_rise, 0);

    point.values["charge_rise_before"] = 1e-21;
    EXPECT_EQ(error_of([&] { receiver_entry(point, header(50, 50), 0.7, "INVx1.A.Y"); }),
              "INVx1.A.Y: point receiver_s3: receiver_capacitance1_rise of -2.85714e-06 is below zero");

    point = charges();
    point.values["charge_fall_after"] = -1e-21;
    EXPECT_EQ(error_of([&] { receiver_entry(point, header(50, 50), 0.7, "INVx1.A.Y"); }),
              "INVx1.A.Y: point receiver_s3: receiver_capacitance2_fall of -2.85714e-06 is below zero");
}

TEST(ReceiverEntry, MissingMeasureOrThresholdAtTheRailFails)
{
    auto point = charges();
    point.values.erase("charge_fall_after");
    EXPECT_EQ(error_of([&] { receiver_entry(point, header(50, 50), 0.7, "INVx1.A.Y"); }),
              "INVx1.A.Y: point receiver_s3 has no measure charge_fall_after");

    EXPECT_NE(error_of([&] { receiver_entry(charges(), header(100, 50), 0.7, "deck"); }).find("no share of the swing"),
              std::string::npos);
    EXPECT_NE(error_of([&] { receiver_entry(charges(), header(50, 0), 0.7, "deck"); }).find("no share of the swing"),
              std::string::npos);
}

// each table takes its own largest entries, so no arc gives all four
TEST(LargestReceiver, EachEntryTheLargerInBothOrders)
{
    const auto x = tables({1.0, 2.5}, {3.0, 1.0}, {0.5, 0.7}, {2.0, 2.1});
    const auto y = tables({1.5, 2.0}, {2.0, 1.5}, {0.6, 0.4}, {2.0, 2.2});
    for (const auto& order : {std::vector{x, y}, std::vector{y, x}}) {
        const auto pin = largest_receiver(order, "A");
        EXPECT_EQ(pin.index, (std::vector<double>{5, 10}));
        EXPECT_EQ(pin.first_rise, (std::vector<double>{1.5, 2.5}));
        EXPECT_EQ(pin.second_rise, (std::vector<double>{3.0, 1.5}));
        EXPECT_EQ(pin.first_fall, (std::vector<double>{0.6, 0.7}));
        EXPECT_EQ(pin.second_fall, (std::vector<double>{2.0, 2.2}));
    }
}

TEST(LargestReceiver, NoArcOrAnotherIndexFails)
{
    EXPECT_EQ(error_of([] { largest_receiver({}, "B"); }),
              "input pin B has no arc to take its receiver capacitance from");
    auto other = tables({1, 1}, {1, 1}, {1, 1}, {1, 1});
    other.index = {5, 20};
    EXPECT_EQ(error_of([&] { largest_receiver({tables({1, 1}, {1, 1}, {1, 1}, {1, 1}), other}, "B"); }),
              "the arcs of input pin B hold receiver capacitance over different slews");
}

namespace {

// an inverter's cell on its way through the grid phase with the receiver points alone
CellWork receiver_cell()
{
    CellWork cell;
    cell.name = "TESTINV";
    cell.setup.cell = "TESTINV";
    cell.setup.corner.vdd = 0.7;
    cell.header = header(50, 50);
    cell.outputs = {"Y"};
    cell.loads = {0.72, 1.44};
    cell.jobs = {inverter_job()};
    SettleModel settle;
    settle.smallest_ramp = settle.largest_ramp = 1e-12;
    settle.smallest_load = settle.largest_load = 1e-15;
    settle.at_smallest = settle.at_largest_ramp = settle.at_largest_load = 100e-12;
    cell.settle = {settle};
    start_phase(cell, receiver_points(cell));
    return cell;
}

spice::Outcome outcome_with(const CellWork& cell, const std::string& label, const spice::PointResult& changed)
{
    spice::Outcome outcome;
    outcome.result.complete = true;
    outcome.log_path = "deck.log";
    for (const auto& plan : cell.pending.front()) {
        auto point = charges();
        if (plan.label == label)
            point = changed;
        point.label = plan.label;
        outcome.result.points.push_back(point);
    }
    return outcome;
}

}

TEST(ReceiverPoints, NinePointsAtTheSmallestLoad)
{
    auto cell = receiver_cell();
    ASSERT_EQ(cell.points.size(), 9u);
    EXPECT_EQ(cell.points.front().label, "receiver_s0");
    EXPECT_DOUBLE_EQ(cell.points.front().slew, 5);
    EXPECT_EQ(cell.points.back().label, "receiver_s8");
    EXPECT_DOUBLE_EQ(cell.points.back().slew, 1280);
    for (const auto& plan : cell.pending.front()) {
        EXPECT_EQ(plan.kind, PointKind::receiver);
        EXPECT_DOUBLE_EQ(plan.load, 0.72e-15);
    }
}

// a point without one of its charges is run again, and fails the cell after the last round
TEST(ReceiverPoints, MissingChargeRetriesAndThenFails)
{
    auto cell = receiver_cell();
    spice::Deck deck;
    deck.name = "TESTINV.A.Y";
    auto missing = charges();
    missing.values.erase("charge_rise_after");

    take_arc_outcome(cell, 0, deck, outcome_with(cell, "receiver_s4", missing), 0);
    ASSERT_EQ(cell.pending.front().size(), 1u);
    EXPECT_EQ(cell.pending.front().front().label, "receiver_s4");
    EXPECT_EQ(cell.results.front().size(), 8u);

    EXPECT_EQ(error_of([&] { take_arc_outcome(cell, 0, deck, outcome_with(cell, "receiver_s4", missing), 2); }),
              "TESTINV.A.Y: point receiver_s4: failed charge_rise_after (missing) after the half period was doubled "
              "2 times (log: deck.log)");
}

TEST(ReceiverPoints, NegativeCapacitanceFailsWithoutARetry)
{
    auto cell = receiver_cell();
    spice::Deck deck;
    deck.name = "TESTINV.A.Y";
    auto negative = charges();
    negative.values["charge_fall_before"] = -0.21e-15;
    EXPECT_EQ(error_of([&] { take_arc_outcome(cell, 0, deck, outcome_with(cell, "receiver_s2", negative), 0); }),
              "TESTINV.A.Y: point receiver_s2: receiver_capacitance1_fall of -0.6 is below zero");
}

// the nine entries of a job in library units, and a job short of a point fails
TEST(ReceiverPoints, JobTablesOverTheReceiverSlews)
{
    auto cell = receiver_cell();
    spice::Deck deck;
    deck.name = "TESTINV.A.Y";
    take_arc_outcome(cell, 0, deck, outcome_with(cell, "", {}), 0);
    ASSERT_TRUE(cell.pending.front().empty());
    cell.receivers.assign(1, {});
    cell.charges.assign(1, {});
    cell.grid_results.assign(1, {});
    keep_grid_results(cell);

    ArcResult arc;
    take_receiver_capacitance(cell, 0, arc);
    const std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320, 640, 1280};
    ASSERT_EQ(arc.receiver.index.size(), slews.size());
    for (std::size_t i = 0; i < slews.size(); ++i)
        EXPECT_DOUBLE_EQ(arc.receiver.index[i], slews[i]);
    ASSERT_EQ(arc.receiver.second_fall.size(), 9u);
    EXPECT_NEAR(arc.receiver.first_rise.back(), 1, 1e-12);
    EXPECT_NEAR(arc.receiver.second_fall.back(), 4, 1e-12);

    cell.receivers.front().erase(7);
    EXPECT_EQ(error_of([&] { take_receiver_capacitance(cell, 0, arc); }),
              "TESTINV.A.Y: no result at receiver point receiver_s7");
}
