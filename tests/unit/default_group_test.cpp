#include <functional>
#include <vector>

#include <gtest/gtest.h>

#include "cell/config.hpp"
#include "cell/logic.hpp"
#include "char/default_group.hpp"
#include "error.hpp"
#include "liberty/model.hpp"

using namespace workingload;
using namespace workingload::characterise;

namespace {

liberty::Header picosecond_header()
{
    liberty::Header header;
    header.time_unit = "1ps";
    header.capacitive_load_unit = "ff";
    header.capacitive_load_scale = 1;
    return header;
}

cell::Refinement bound()
{
    cell::Refinement refinement;
    refinement.bound_pct = 5;
    refinement.bound_ps = 2;
    refinement.share = 0.5;
    refinement.rounds = 1;
    return refinement;
}

cell::SideState side(bool level, bool positive)
{
    cell::SideState state;
    state.inputs["B"] = level;
    state.positive = positive;
    return state;
}

// tables on slews 10, 20 and 40 ps and loads 1, 2 and 4 fF, both edges alike
liberty::TimingModel tables(const std::function<double(std::size_t, std::size_t)>& delay,
                            const std::function<double(std::size_t, std::size_t)>& slew)
{
    liberty::Table delays;
    delays.index_1 = {10, 20, 40};
    delays.index_2 = {1, 2, 4};
    liberty::Table slews = delays;
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j) {
            delays.values.push_back(delay(i, j));
            slews.values.push_back(slew(i, j));
        }
    liberty::TimingModel model;
    model.related_pin = "A";
    model.cell_rise = model.cell_fall = delays;
    model.rise_transition = model.fall_transition = slews;
    return model;
}

auto constant(double value)
{
    return [value](std::size_t, std::size_t) { return value; };
}

// Along every row the slower state changes a third of the way from 1 to 2 fF, from x
// (10, 12, 14 ps) to y (9, 14, 19 ps). x has a slew of 100 ps and y one of 100 ps + apart.
std::pair<liberty::TimingModel, liberty::TimingModel> crossing_in_load(double apart)
{
    const double x_delay[] = {10, 12, 14};
    const double y_delay[] = {9, 14, 19};
    return {tables([&](std::size_t, std::size_t j) { return x_delay[j]; }, constant(100)),
            tables([&](std::size_t, std::size_t j) { return y_delay[j]; }, constant(100 + apart))};
}

DefaultGroupRule rule_of(const liberty::TimingModel& first, const liberty::TimingModel& second, bool same_sense = true)
{
    return default_group_rule({first, second}, {side(false, true), side(true, same_sense)}, bound(),
                              picosecond_header());
}

}

TEST(DefaultGroupRule, SlowestStateThatNeverChangesIsWritten)
{
    auto slow = tables([](std::size_t i, std::size_t j) { return 10.0 + i + j; }, constant(100));
    auto fast = tables([](std::size_t i, std::size_t j) { return 5.0 + i + j; }, constant(200));
    for (const auto& rule : {rule_of(slow, fast), rule_of(fast, slow)}) {
        EXPECT_TRUE(rule.written);
        EXPECT_TRUE(rule.reason.empty());
        EXPECT_FALSE(rule.worst);
    }
}

TEST(DefaultGroupRule, ChangeBetweenEntriesWithinHalfTheBoundIsWritten)
{
    // half the bound is 2.5 ps at 100 ps and 2.44 ps at 97.6 ps
    for (double apart : {2.4, -2.4}) {
        auto [x, y] = crossing_in_load(apart);
        for (const auto& rule : {rule_of(x, y), rule_of(y, x)}) {
            EXPECT_TRUE(rule.written) << apart << ": " << rule.reason;
            ASSERT_TRUE(rule.worst);
            EXPECT_NEAR(rule.worst->load_ff, 1 + 1.0 / 3, 1e-9);
            EXPECT_DOUBLE_EQ(rule.worst->slew_ps, 10);
            EXPECT_NEAR(std::abs(rule.worst->before_slew_ps - rule.worst->after_slew_ps), 2.4, 1e-9);
        }
    }
}

TEST(DefaultGroupRule, ChangeJustPastHalfTheBoundIsNotWritten)
{
    for (double apart : {2.6, -2.6}) {
        auto [x, y] = crossing_in_load(apart);
        for (const auto& rule : {rule_of(x, y), rule_of(y, x)}) {
            EXPECT_FALSE(rule.written) << apart;
            EXPECT_NE(rule.reason.find("slowest rise state changes from B="), std::string::npos) << rule.reason;
            EXPECT_NE(rule.reason.find("at 10 ps and 1.333 fF"), std::string::npos) << rule.reason;
        }
    }
}

TEST(DefaultGroupRule, StatesOfOtherSenseAreNotWritten)
{
    auto slow = tables([](std::size_t i, std::size_t j) { return 10.0 + i + j; }, constant(100));
    auto fast = tables([](std::size_t i, std::size_t j) { return 5.0 + i + j; }, constant(100));
    for (const auto& rule : {rule_of(slow, fast, false), rule_of(fast, slow, false)}) {
        EXPECT_FALSE(rule.written);
        EXPECT_EQ(rule.reason, "its side states differ in sense");
    }
}

TEST(DefaultGroupRule, ChangeInTheLastIntervalOfBothAxes)
{
    // y overtakes x only towards 40 ps and 4 fF, halfway along the last row and column,
    // with slews 10 % apart
    auto x = tables(constant(50), constant(100));
    auto y = tables([](std::size_t i, std::size_t j) { return i == 2 && j == 2 ? 60.0 : 40.0; }, constant(110));
    for (const auto& rule : {rule_of(x, y), rule_of(y, x)}) {
        EXPECT_FALSE(rule.written);
        ASSERT_TRUE(rule.worst);
        EXPECT_DOUBLE_EQ(rule.worst->slew_ps, 40);
        EXPECT_DOUBLE_EQ(rule.worst->load_ff, 3);
        EXPECT_DOUBLE_EQ(rule.worst->half_bound_ps, 2.5);
        EXPECT_NE(rule.reason.find("at 40 ps and 3 fF"), std::string::npos) << rule.reason;
    }

    // the same change with slews 2 ps apart is written
    auto close = tables([](std::size_t i, std::size_t j) { return i == 2 && j == 2 ? 60.0 : 40.0; }, constant(102));
    EXPECT_TRUE(rule_of(x, close).written);
    EXPECT_TRUE(rule_of(close, x).written);
}

TEST(DefaultGroupRule, WorstChangeIsTakenInBothOrders)
{
    // along the rows the change at 1.333 fF has slews 2 ps apart, and along the last column
    // a second change has slews 4 ps apart
    const double x_delay[] = {10, 12, 14};
    const double y_delay[] = {9, 14, 19};
    auto x = tables([&](std::size_t, std::size_t j) { return x_delay[j]; }, constant(100));
    auto y = tables([&](std::size_t i, std::size_t j) { return y_delay[j] - (j == 2 && i == 0 ? 10.0 : 0.0); },
                    [](std::size_t i, std::size_t j) { return j == 2 && i == 0 ? 104.0 : 102.0; });
    for (const auto& rule : {rule_of(x, y), rule_of(y, x)}) {
        ASSERT_TRUE(rule.worst);
        EXPECT_DOUBLE_EQ(rule.worst->load_ff, 4);
        EXPECT_FALSE(rule.written);
    }
}

TEST(DefaultGroupRule, SingleStateIsWrittenAndGarbledInputFails)
{
    auto only = tables(constant(10), constant(20));
    EXPECT_TRUE(default_group_rule({only}, {side(false, false)}, bound(), picosecond_header()).written);
    EXPECT_THROW(default_group_rule({}, {}, bound(), picosecond_header()), Error);
    EXPECT_THROW(default_group_rule({only}, {side(false, false), side(true, false)}, bound(), picosecond_header()),
                 Error);
    auto other_grid = only;
    other_grid.cell_rise.index_2 = {1, 2, 8};
    EXPECT_THROW(rule_of(only, other_grid), Error);
}
