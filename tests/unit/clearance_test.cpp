#include <fstream>
#include <string>

#include <unistd.h>

#include <gtest/gtest.h>

#include "ceff/clearance.hpp"
#include "ceff/dcalc.hpp"
#include "error.hpp"
#include "error_of.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::ceff;

namespace {

const std::vector<double> slew_index{10, 20, 40};

std::string refusal(double slew)
{
    return error_of([&] { check_index_clearance(slew_index, slew, 0.1, "INVx1_ASAP7_75t_R", "ps"); });
}

fs::path spec_with(const std::string& text)
{
    const auto* info = ::testing::UnitTest::GetInstance()->current_test_info();
    fs::path path = fs::temp_directory_path()
                    / ("workingload_spec_" + std::string(info->name()) + "_" + std::to_string(::getpid()) + ".toml");
    std::ofstream(path) << text;
    return path;
}

}

TEST(IndexClearance, SlewJustInsideAndJustPastTheClearance)
{
    // 10 % of the interval 10 to 20 ps is 1 ps, and of 20 to 40 ps 2 ps
    for (double slew : {11.01, 18.99, 22.01, 37.99})
        EXPECT_NO_THROW(check_index_clearance(slew_index, slew, 0.1, "INVx1_ASAP7_75t_R", "ps")) << slew;
    for (double slew : {10.99, 19.01, 21.99, 38.01}) {
        std::string message = refusal(slew);
        EXPECT_NE(message.find("INVx1_ASAP7_75t_R"), std::string::npos) << message;
        EXPECT_NE(message.find("held-out slew"), std::string::npos) << message;
    }
    std::string low = refusal(10.99);
    EXPECT_NE(low.find("from the index point 10 ps"), std::string::npos) << low;
    std::string high = refusal(38.01);
    EXPECT_NE(high.find("from the index point 40 ps"), std::string::npos) << high;
}

TEST(IndexClearance, SlewOnOrOutsideTheIndexIsRefused)
{
    EXPECT_NE(refusal(20).find("from the index point 20 ps"), std::string::npos);
    EXPECT_NE(refusal(10).find("outside the inside of its slew index"), std::string::npos);
    EXPECT_NE(refusal(45).find("outside the inside of its slew index"), std::string::npos);
    EXPECT_NE(error_of([] { check_index_clearance({10}, 12, 0.1, "INVx1_ASAP7_75t_R", "ps"); }).find("too few"),
              std::string::npos);
}

TEST(IndexClearance, ReadFromTheSpecification)
{
    EXPECT_DOUBLE_EQ(read_index_clearance(fs::path(WORKINGLOAD_SOURCE_DIR) / "spec/accuracy.toml"), 0.10);
    EXPECT_THROW(read_index_clearance("spec/absent.toml"), Error);
    for (const std::string text : {"[held_out]\ncell_delay_pct = 5.0\n", "[held_out]\nindex_clearance = \"ten\"\n",
                                   "[held_out]\nindex_clearance = 0.6\n", "[held_out\nindex_clearance = 0.1\n"}) {
        auto path = spec_with(text);
        EXPECT_THROW(read_index_clearance(path), Error) << text;
        fs::remove(path);
    }
}

TEST(IndexClearance, DcalcRefusesAHeldOutSlewAtAnIndexPoint)
{
    const fs::path cases = fs::path(WORKINGLOAD_SOURCE_DIR) / "tests/cases/nets/unit";
    auto no_current_data = [](const std::vector<CurrentRequest>&) -> CurrentRun { throw Error("no current data"); };
    auto run = [&](double slew_ps) {
        StageCase stage_case{cases / "dcalc.spef", cases / "dcalc.v", {slew_ps * 1e-12}, 0};
        return calculate_delays({stage_case}, {cases / "dcalc.lib"}, {"ramp"}, no_current_data, false, 0.1);
    };
    EXPECT_FALSE(run(26.67).stages.empty());
    std::string message = error_of([&] { run(20); });
    EXPECT_NE(message.find("held-out slew 20 ps"), std::string::npos) << message;
    EXPECT_NE(message.find("from the index point 20 ps"), std::string::npos) << message;
}
