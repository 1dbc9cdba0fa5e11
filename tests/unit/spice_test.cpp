#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>

#include <fcntl.h>
#include <sys/file.h>
#include <sys/stat.h>
#include <unistd.h>

#include <gtest/gtest.h>

#include "error.hpp"
#include "spice/measure.hpp"
#include "spice/render.hpp"
#include "spice/runner.hpp"

namespace fs = std::filesystem;
using namespace workingload;
using namespace workingload::spice;

namespace {

const char* const osdi_model = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi";

// ctest runs the tests of one binary in parallel processes, so each test takes a folder
// named after itself and the process
class SpiceTest : public ::testing::Test {
protected:
    void SetUp() override {
        const ::testing::TestInfo* info = ::testing::UnitTest::GetInstance()->current_test_info();
        folder = fs::temp_directory_path() /
                 ("workingload_spice_" + std::string(info->name()) + "_" + std::to_string(::getpid()));
        fs::remove_all(folder);
        fs::create_directories(folder);
    }
    void TearDown() override { fs::remove_all(folder); }

    fs::path folder;
};

// sets an environment variable for one scope
class ScopedVariable {
public:
    ScopedVariable(const char* name, const std::string& value) : name_(name) {
        const char* old = std::getenv(name);
        had_ = old != nullptr;
        if (had_)
            old_ = old;
        ::setenv(name, value.c_str(), 1);
    }
    ~ScopedVariable() {
        if (had_)
            ::setenv(name_, old_.c_str(), 1);
        else
            ::unsetenv(name_);
    }

private:
    const char* name_;
    bool had_ = false;
    std::string old_;
};

void write_text(const fs::path& path, const std::string& text) {
    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    file << text;
}

std::string read_text(const fs::path& path) {
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

template <typename Function>
std::string error_of(Function function) {
    try {
        function();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

std::string rc_deck(const std::string& capacitance) {
    return "rc " + capacitance +
           "\n"
           "v1 in 0 pulse(0 1 10p 10p 10p 1n 2n)\n"
           "r1 in out 1k\n"
           "c1 out 0 " +
           capacitance +
           "\n"
           ".control\n"
           "tran 1p 100p\n"
           "echo \"@point p0\"\n"
           "meas tran t50 when v(out)=0.5 rise=1\n"
           "echo \"@end\"\n"
           ".endc\n"
           ".end\n";
}

Deck rc(const std::string& capacitance) {
    Deck deck;
    deck.name = "rc" + capacitance;
    deck.text = rc_deck(capacitance);
    deck.transients = 1;
    return deck;
}

const char* const write_good_log = "printf '@point p0\\nt50 = 1e-11\\n@end\\n' > deck.log\n";

// a stand-in for ngspice running the given shell script
void fake_ngspice(const fs::path& bin, const std::string& script) {
    fs::create_directories(bin);
    write_text(bin / "ngspice", "#!/bin/sh\n" + script + "\n");
    fs::permissions(bin / "ngspice", fs::perms::owner_all);
}

const char* const good_log = R"(
Note: Compatibility modes selected: hs a

Circuit: aoi22 arc

Doing analysis at TEMP = 25.000000 and TNOM = 25.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
x1.x_pm_invx1%y.22                         0.7
va#branch                              1.7e-12

No. of Data Rows : 1123
@point s20_c1.44
tf                  =  1.312169e-11 targ=  1.256217e-10 trig=  1.125000e-10
sr                  =  2.5e-11
Reset re-loads circuit aoi22 arc

Circuit: aoi22 arc

Doing analysis at TEMP = 25.000000 and TNOM = 25.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
y                                          0.7
va#branch                              1.7e-12

No. of Data Rows : 1123
@point s20_c2.88
tf                  =  1.9e-11 targ=  1.3e-10 trig=  1.125000e-10
sr                  =  3.5e-11
@end
Note: Simulation executed from .control section
)";

const char* const failed_measure_log = R"(
No. of Data Rows : 1123
@point p0
tf                  =  1.312169e-11 targ=  1.256217e-10 trig=  1.125000e-10

Error: measure  sr  trig(TRIG) : out of interval
 meas tran sr trig v(y) val=0.07 rise=3 targ v(y) val=0.63 rise=3 failed!

@end
)";

// the second transient of a loop fails to find its operating point
const char* const timestep_log = R"(
No. of Data Rows : 114
@point p0
t50                 =  2.235434e-11
Reset re-loads circuit loop fail

Circuit: loop fail

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small

Transient solution failed -

No. of Data Rows : 0
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "out"

tran simulation(s) aborted
@point p1
Error: scale vector time, frequency or dc has no data.
t50                 =  0.000000e+00
@end
)";

DeckResult good_result() {
    DeckResult result;
    result.complete = true;
    result.points.push_back(PointResult{"s20_c1.44", {{"tf", 1.312169e-11}, {"sr", 2.5e-11}}, {}});
    result.points.push_back(PointResult{"s20_c2.88", {{"tf", 1.0 / 3.0 * 1e-10}}, {}, true});
    return result;
}

void expect_same(const DeckResult& left, const DeckResult& right) {
    EXPECT_EQ(left.complete, right.complete);
    EXPECT_EQ(left.errors, right.errors);
    ASSERT_EQ(left.points.size(), right.points.size());
    for (std::size_t index = 0; index < left.points.size(); ++index) {
        EXPECT_EQ(left.points[index].label, right.points[index].label);
        EXPECT_EQ(left.points[index].values, right.points[index].values);
        EXPECT_EQ(left.points[index].failed, right.points[index].failed);
        EXPECT_EQ(left.points[index].operating_point_fallback, right.points[index].operating_point_fallback);
    }
}

}

// render

TEST(SpiceRender, ReplacesEveryPlaceholder) {
    EXPECT_EQ(render("c1 y 0 {{load}}\nc2 z 0 {{load}} $ {{slew}}", {{"load", "1.44e-15"}, {"slew", "2e-11"}}),
              "c1 y 0 1.44e-15\nc2 z 0 1.44e-15 $ 2e-11");
    EXPECT_EQ(render("{{a}}{{b}}", {{"a", "{{b}}"}, {"b", "x"}}), "{{b}}x");
}

TEST(SpiceRender, MissingKeyIsNamed) {
    std::string message = error_of([] { render("c1 y 0 {{load}} {{slew}}", {{"load", "1"}}); });
    EXPECT_NE(message.find("slew"), std::string::npos) << message;
}

TEST(SpiceRender, UnusedKeyIsNamed) {
    std::string message = error_of([] { render("c1 y 0 {{load}}", {{"load", "1"}, {"vdd", "0.7"}}); });
    EXPECT_NE(message.find("vdd"), std::string::npos) << message;
}

TEST(SpiceRender, MalformedPlaceholderFails) {
    EXPECT_THROW(render("c1 y 0 {{load", {{"load", "1"}}), Error);
    EXPECT_THROW(render("c1 y 0 {{}}", {}), Error);
    EXPECT_THROW(render("c1 y 0 {{lo ad}}", {{"lo ad", "1"}}), Error);
}

TEST(SpiceRender, MissingTemplateFails) {
    std::string message = error_of([] { read_template("no_such_template.sp"); });
    EXPECT_NE(message.find("no_such_template.sp"), std::string::npos) << message;
}

TEST(SpiceRender, NumberKeepsTenDigits) {
    EXPECT_EQ(number(1.44e-15), "1.44e-15");
    EXPECT_EQ(number(0.7), "0.7");
    EXPECT_EQ(number(1.0 / 3.0), "0.3333333333");
    EXPECT_EQ(number(-2e-11), "-2e-11");
    EXPECT_THROW(number(std::numeric_limits<double>::quiet_NaN()), Error);
}

// measures

TEST(SpiceMeasure, GoodLog) {
    DeckResult result = parse_measures(good_log);
    EXPECT_TRUE(result.complete);
    EXPECT_TRUE(result.errors.empty()) << result.errors.front();
    ASSERT_EQ(result.points.size(), 2u);
    EXPECT_EQ(result.points[0].label, "s20_c1.44");
    EXPECT_EQ(result.points[0].values.size(), 2u);
    EXPECT_DOUBLE_EQ(result.points[0].values.at("tf"), 1.312169e-11);
    EXPECT_DOUBLE_EQ(result.points[0].values.at("sr"), 2.5e-11);
    EXPECT_EQ(result.points[1].label, "s20_c2.88");
    EXPECT_DOUBLE_EQ(result.points[1].values.at("tf"), 1.9e-11);
    EXPECT_TRUE(result.points[1].failed.empty());
    EXPECT_NO_THROW(require_measures(result, {"tf", "sr"}, "aoi22"));
}

TEST(SpiceMeasure, MissingMeasureIsNamed) {
    DeckResult result = parse_measures(good_log);
    std::string message = error_of([&] { require_measures(result, {"tf", "td"}, "aoi22"); });
    EXPECT_NE(message.find("aoi22"), std::string::npos) << message;
    EXPECT_NE(message.find("s20_c1.44"), std::string::npos) << message;
    EXPECT_NE(message.find("td"), std::string::npos) << message;
}

TEST(SpiceMeasure, FailedMeasureHasNoValue) {
    DeckResult result = parse_measures(failed_measure_log);
    EXPECT_TRUE(result.complete);
    ASSERT_EQ(result.points.size(), 1u);
    EXPECT_EQ(result.points[0].failed, std::vector<std::string>{"sr"});
    EXPECT_EQ(result.points[0].values.count("sr"), 0u);
    EXPECT_DOUBLE_EQ(result.points[0].values.at("tf"), 1.312169e-11);

    std::string message = error_of([&] { require_measures(result, {"tf", "sr"}, "aoi22"); });
    EXPECT_NE(message.find("aoi22"), std::string::npos) << message;
    EXPECT_NE(message.find("p0"), std::string::npos) << message;
    EXPECT_NE(message.find("sr"), std::string::npos) << message;
}

TEST(SpiceMeasure, LogCutBeforeEndIsIncomplete) {
    std::string log = good_log;
    log = log.substr(0, log.find("@point s20_c2.88"));
    DeckResult result = parse_measures(log);
    EXPECT_FALSE(result.complete);
    std::string message = error_of([&] { require_measures(result, {"tf", "sr"}, "aoi22"); });
    EXPECT_NE(message.find("aoi22"), std::string::npos) << message;
    EXPECT_NE(message.find("s20_c1.44"), std::string::npos) << message;

    EXPECT_FALSE(parse_measures("").complete);
    EXPECT_THROW(require_measures(parse_measures(""), {"tf"}, "aoi22"), Error);
}

TEST(SpiceMeasure, GarbledNumberFails) {
    DeckResult result = parse_measures("@point p0\ntf = 1.3e-1x1\nsr = 2e-11\n@end\n");
    ASSERT_EQ(result.points.size(), 1u);
    EXPECT_EQ(result.points[0].values.count("tf"), 0u);
    EXPECT_EQ(result.points[0].failed, std::vector<std::string>{"tf"});
    EXPECT_FALSE(result.errors.empty());
    EXPECT_THROW(require_measures(result, {"tf", "sr"}, "aoi22"), Error);

    for (const char* value : {"nan", "inf", "", "1e-11e"}) {
        DeckResult each = parse_measures(std::string("@point p0\ntf = ") + value + "\n@end\n");
        EXPECT_EQ(each.points[0].values.count("tf"), 0u) << value;
        EXPECT_THROW(require_measures(each, {"tf"}, "aoi22"), Error) << value;
    }
}

TEST(SpiceMeasure, TimestepTooSmallFailsThePoint) {
    DeckResult result = parse_measures(timestep_log);
    EXPECT_TRUE(result.complete);
    EXPECT_FALSE(result.errors.empty());
    ASSERT_EQ(result.points.size(), 2u);
    const PointResult& failed = result.points[1];
    EXPECT_TRUE(failed.values.empty());
    EXPECT_NE(std::find(failed.failed.begin(), failed.failed.end(), simulation_failure), failed.failed.end());
    std::string message = error_of([&] { require_measures(result, {"t50"}, "loop"); });
    EXPECT_NE(message.find("loop"), std::string::npos) << message;
}

TEST(SpiceMeasure, ErrorBeforeFirstPointFailsTheDeck) {
    DeckResult result = parse_measures("Error: Library /x/bsimcmg.osdi couldn't be loaded!\n"
                                       "@point p0\nt50 = 1e-11\n@end\n");
    ASSERT_EQ(result.errors.size(), 1u);
    EXPECT_THROW(require_measures(result, {"t50"}, "rc"), Error);
}

// ngspice goes on to its bounded transient fallback after the stepping warnings
TEST(SpiceMeasure, OperatingPointRescuedByFallbackIsNoFailure) {
    DeckResult result = parse_measures("@point p0\n"
                                       "Warning: source stepping failed\n"
                                       "Note: Transient op started\n"
                                       "Note: Transient op finished successfully\n"
                                       "t50 = 1e-11\n"
                                       "@point p1\n"
                                       "t50 = 2e-11\n@end\n");
    EXPECT_TRUE(result.errors.empty());
    EXPECT_NO_THROW(require_measures(result, {"t50"}, "rc"));
    ASSERT_EQ(result.points.size(), 2u);
    EXPECT_TRUE(result.points[0].operating_point_fallback);
    EXPECT_FALSE(result.points[1].operating_point_fallback);
    EXPECT_EQ(result.operating_point_fallbacks(), 1);
    EXPECT_EQ(parse_measures(good_log).operating_point_fallbacks(), 0);
}

TEST(SpiceMeasure, FailedOperatingPointFailsItsOwnPoint) {
    DeckResult result = parse_measures("@point p0\nt50 = 1e-11\n"
                                       "@point p1\n"
                                       "doAnalyses: iteration limit reached\n"
                                       "t50 = 0\n@end\n");
    ASSERT_EQ(result.points.size(), 2u);
    EXPECT_TRUE(result.points[0].failed.empty());
    EXPECT_EQ(result.points[0].values.count("t50"), 1u);
    EXPECT_NE(std::find(result.points[1].failed.begin(), result.points[1].failed.end(), simulation_failure),
              result.points[1].failed.end());
    EXPECT_TRUE(result.points[1].values.empty());
    EXPECT_THROW(require_measures(result, {"t50"}, "rc"), Error);
}

TEST(SpiceMeasure, ErrorAfterEndFailsTheDeck) {
    DeckResult result = parse_measures("@point p0\nt50 = 1e-11\n@end\nno simulations run!\n");
    EXPECT_EQ(result.errors.size(), 1u);
    EXPECT_THROW(require_measures(result, {"t50"}, "rc"), Error);
}

TEST(SpiceMeasure, UnknownLineInPointFails) {
    DeckResult result = parse_measures("@point p0\nt50 = 1e-11\nsomething odd happened\n@end\n");
    EXPECT_EQ(result.points[0].failed, std::vector<std::string>{unparsed_line});
    EXPECT_THROW(require_measures(result, {"t50"}, "rc"), Error);

    // a measure printed without its equals sign is not a value
    DeckResult bare = parse_measures("@point p0\nt50 1e-11\n@end\n");
    EXPECT_EQ(bare.points[0].values.count("t50"), 0u);
    EXPECT_THROW(require_measures(bare, {"t50"}, "rc"), Error);
}

TEST(SpiceMeasure, RepeatedMeasureFails) {
    DeckResult result = parse_measures("@point p0\nt50 = 1e-11\nt50 = 2e-11\n@end\n");
    EXPECT_EQ(result.points[0].values.count("t50"), 0u);
    EXPECT_THROW(require_measures(result, {"t50"}, "rc"), Error);
}

TEST(SpiceMeasure, DeckWithoutPointsFails) {
    DeckResult result = parse_measures("@end\n");
    EXPECT_TRUE(result.complete);
    EXPECT_THROW(require_measures(result, {"t50"}, "rc"), Error);
}

// runner

TEST_F(SpiceTest, RunsDeckWithEmptyHome) {
    ScopedVariable home("HOME", "");
    Outcome outcome = run_ngspice(rc("10f"), folder / "w0", osdi_model);
    ASSERT_TRUE(outcome.result.errors.empty()) << outcome.result.errors.front();
    EXPECT_TRUE(outcome.result.complete);
    ASSERT_EQ(outcome.result.points.size(), 1u);
    // 10 ps delay plus half the 10 ps ramp plus ln 2 RC, about 22 ps
    EXPECT_NEAR(outcome.result.points[0].values.at("t50"), 22.35e-12, 0.2e-12);
    EXPECT_GT(outcome.cpu_seconds, 0);
    EXPECT_LT(outcome.cpu_seconds, 10);
    EXPECT_FALSE(outcome.cached);
    EXPECT_EQ(outcome.log_path, (fs::absolute(folder / "w0") / "deck.log").string());

    std::string settings = read_text(folder / "w0" / ".spiceinit");
    EXPECT_NE(settings.find("set num_threads=1\n"), std::string::npos);
    EXPECT_NE(settings.find("set ng_nomodcheck\n"), std::string::npos);
    EXPECT_NE(settings.find(std::string("osdi ") + osdi_model + "\n"), std::string::npos);
}

TEST_F(SpiceTest, MissingModelIsAnError) {
    Outcome outcome = run_ngspice(rc("10f"), folder / "w0", folder / "missing.osdi");
    EXPECT_FALSE(outcome.result.errors.empty());
    EXPECT_THROW(require_measures(outcome.result, {"t50"}, "rc"), Error);
}

TEST_F(SpiceTest, MissingNgspiceIsAnError) {
    fs::create_directories(folder / "bin");
    ScopedVariable path("PATH", (folder / "bin").string());
    Outcome outcome = run_ngspice(rc("10f"), folder / "w0", "");
    EXPECT_FALSE(outcome.result.errors.empty());
    EXPECT_FALSE(outcome.result.complete);
    EXPECT_THROW(ngspice_version(), Error);
}

TEST_F(SpiceTest, CrashIsAnError) {
    fake_ngspice(folder / "bin", std::string(write_good_log) + "kill -KILL $$");
    ScopedVariable path("PATH", (folder / "bin").string() + ":/usr/bin:/bin");
    Outcome outcome = run_ngspice(rc("10f"), folder / "w0", "");
    ASSERT_EQ(outcome.result.errors.size(), 1u);
    EXPECT_NE(outcome.result.errors[0].find("signal"), std::string::npos) << outcome.result.errors[0];
    EXPECT_THROW(require_measures(outcome.result, {"t50"}, "rc"), Error);
}

TEST_F(SpiceTest, NonzeroExitIsAnError) {
    fake_ngspice(folder / "bin", std::string(write_good_log) + "exit 3");
    ScopedVariable path("PATH", (folder / "bin").string() + ":/usr/bin:/bin");
    Outcome outcome = run_ngspice(rc("10f"), folder / "w0", "");
    ASSERT_EQ(outcome.result.errors.size(), 1u);
    EXPECT_NE(outcome.result.errors[0].find("status 3"), std::string::npos) << outcome.result.errors[0];
    EXPECT_THROW(require_measures(outcome.result, {"t50"}, "rc"), Error);
}

TEST_F(SpiceTest, StaleLogIsNotRead) {
    fake_ngspice(folder / "bin", "exit 0");
    ScopedVariable path("PATH", (folder / "bin").string() + ":/usr/bin:/bin");
    fs::create_directories(folder / "w0");
    write_text(folder / "w0" / "deck.log", "@point p0\nt50 = 1e-11\n@end\n");
    Outcome outcome = run_ngspice(rc("10f"), folder / "w0", "");
    EXPECT_FALSE(outcome.result.complete);
    EXPECT_FALSE(outcome.result.errors.empty());
}

TEST(SpiceRunner, VersionLine) {
    std::string version = ngspice_version();
    EXPECT_EQ(version.rfind("ngspice-", 0), 0u) << version;
    EXPECT_EQ(version.find('\n'), std::string::npos);
}

// cache

TEST_F(SpiceTest, CacheRoundTrip) {
    Cache cache(folder / "cache");
    std::string key = cache.key(rc("10f"), "ngspice-45");
    EXPECT_EQ(key.size(), 32u);
    EXPECT_FALSE(cache.load(key).has_value());

    cache.store(key, good_result());
    std::optional<DeckResult> loaded = cache.load(key);
    ASSERT_TRUE(loaded.has_value());
    expect_same(*loaded, good_result());
    for (const auto& entry : fs::directory_iterator(folder / "cache"))
        EXPECT_EQ(entry.path().filename().string(), key + ".json");
}

TEST_F(SpiceTest, CacheStoresOnlyCleanResults) {
    Cache cache(folder / "cache");
    std::string key = cache.key(rc("10f"), "ngspice-45");

    DeckResult incomplete = good_result();
    incomplete.complete = false;
    DeckResult failed = good_result();
    failed.points[1].failed.push_back("sr");
    DeckResult errors = good_result();
    errors.errors.push_back("line 3: timestep too small");
    for (const DeckResult& result : {incomplete, failed, errors}) {
        cache.store(key, result);
        EXPECT_FALSE(fs::exists(folder / "cache" / (key + ".json")));
    }
}

TEST_F(SpiceTest, CacheDiscardsGarbledEntry) {
    Cache cache(folder / "cache");
    std::string key = cache.key(rc("10f"), "ngspice-45");
    fs::create_directories(folder / "cache");
    fs::path entry = folder / "cache" / (key + ".json");
    write_text(entry, "not json at all");
    EXPECT_FALSE(cache.load(key).has_value());
    EXPECT_FALSE(fs::exists(entry));
}

TEST_F(SpiceTest, CacheDiscardsTruncatedEntry) {
    Cache cache(folder / "cache");
    std::string key = cache.key(rc("10f"), "ngspice-45");
    cache.store(key, good_result());
    fs::path entry = folder / "cache" / (key + ".json");
    fs::resize_file(entry, fs::file_size(entry) / 2);
    EXPECT_FALSE(cache.load(key).has_value());
    EXPECT_FALSE(fs::exists(entry));
}

TEST_F(SpiceTest, CacheDiscardsEntryOfWrongShape) {
    Cache cache(folder / "cache");
    std::string key = cache.key(rc("10f"), "ngspice-45");
    fs::path entry = folder / "cache" / (key + ".json");
    const char* const entries[] = {
        R"({"format": 1, "complete": true, "errors": [], "points": []})",
        R"({"complete": true, "errors": [], "points": []})",
        R"({"format": 2, "complete": false, "errors": [], "points": []})",
        R"({"format": 2, "complete": true, "errors": [], "points": [{"label": "p0", "values": {"t50": "x"}, "failed": [], "operating_point_fallback": false}]})",
        R"({"format": 2, "complete": true, "errors": [], "points": [{"label": "p0", "values": {}, "operating_point_fallback": false}]})",
        R"({"format": 2, "complete": true, "errors": [], "points": [{"label": "p0", "values": {}, "failed": []}]})",
        R"({"format": 2, "complete": true, "errors": [], "points": [{"label": "p0", "values": {}, "failed": ["t50"], "operating_point_fallback": false}]})",
        R"({"format": 2, "complete": true, "errors": ["aborted"], "points": []})",
    };
    fs::create_directories(folder / "cache");
    for (const char* text : entries) {
        write_text(entry, text);
        EXPECT_FALSE(cache.load(key).has_value()) << text;
        EXPECT_FALSE(fs::exists(entry)) << text;
    }
    write_text(entry, R"({"format": 2, "complete": true, "errors": [], "points": []})");
    EXPECT_TRUE(cache.load(key).has_value());
}

TEST_F(SpiceTest, CacheKeyFollowsIncludeContents) {
    Cache cache(folder / "cache");
    Deck deck = rc("10f");
    deck.includes = {folder / "model.inc"};
    write_text(folder / "model.inc", "* model a\n");
    std::string first = cache.key(deck, "ngspice-45");
    EXPECT_EQ(cache.key(deck, "ngspice-45"), first);

    write_text(folder / "model.inc", "* model b\n");
    std::string second = cache.key(deck, "ngspice-45");
    EXPECT_NE(second, first);

    // the same contents under another path give the same key
    write_text(folder / "copy.inc", "* model b\n");
    deck.includes = {folder / "copy.inc"};
    EXPECT_EQ(cache.key(deck, "ngspice-45"), second);
    EXPECT_NE(cache.key(deck, "ngspice-44"), second);

    deck.includes = {folder / "missing.inc"};
    std::string message = error_of([&] { cache.key(deck, "ngspice-45"); });
    EXPECT_NE(message.find("missing.inc"), std::string::npos) << message;
}

TEST_F(SpiceTest, CacheKeySeparatesFields) {
    Cache cache(folder / "cache");
    write_text(folder / "c.inc", "c");
    write_text(folder / "bc.inc", "bc");
    Deck left;
    left.text = "ab";
    left.includes = {folder / "c.inc"};
    Deck right;
    right.text = "a";
    right.includes = {folder / "bc.inc"};
    EXPECT_NE(cache.key(left, "v"), cache.key(right, "v"));
    left.includes.clear();
    EXPECT_NE(cache.key(left, "v"), cache.key(right, "bv"));
}

// pool

TEST_F(SpiceTest, PoolRunsThenHitsCache) {
    std::vector<Deck> decks = {rc("10f"), rc("20f"), rc("5f")};
    PoolOptions options;
    options.workers = 2;
    options.run_roots = {folder / "run"};
    options.cache = Cache(folder / "cache");
    options.progress_label = "rc";

    ::testing::internal::CaptureStderr();
    std::vector<Outcome> first = run_pool(decks, options);
    std::string progress = ::testing::internal::GetCapturedStderr();
    // captured stderr is no terminal, so the progress comes in whole lines
    EXPECT_EQ(progress.find('\r'), std::string::npos) << progress;
    EXPECT_NE(progress.find("rc: 3 of 3 transients\n"), std::string::npos) << progress;
    EXPECT_NE(progress.find("rc: all 3 transients done\n"), std::string::npos) << progress;
    EXPECT_EQ(progress.back(), '\n');

    ASSERT_EQ(first.size(), 3u);
    std::vector<double> delays;
    for (const Outcome& outcome : first) {
        EXPECT_FALSE(outcome.cached);
        ASSERT_NO_THROW(require_measures(outcome.result, {"t50"}, "rc"));
        delays.push_back(outcome.result.points[0].values.at("t50"));
    }
    // deck order, not finishing order: 10 fF, 20 fF, 5 fF
    EXPECT_LT(delays[0], delays[1]);
    EXPECT_GT(delays[0], delays[2]);
    EXPECT_TRUE(fs::exists(folder / "run" / "w0" / ".lock"));
    EXPECT_TRUE(fs::exists(folder / "run" / "w1" / ".lock"));

    std::vector<Outcome> second = run_pool(decks, options);
    ASSERT_EQ(second.size(), 3u);
    for (std::size_t index = 0; index < second.size(); ++index) {
        EXPECT_TRUE(second[index].cached);
        EXPECT_EQ(second[index].cpu_seconds, 0);
        expect_same(second[index].result, first[index].result);
    }
}

TEST_F(SpiceTest, PoolRunsAgainOverGarbledCacheEntry) {
    std::vector<Deck> decks = {rc("10f")};
    PoolOptions options;
    options.workers = 1;
    options.run_roots = {folder / "run"};
    options.cache = Cache(folder / "cache");
    std::vector<Outcome> first = run_pool(decks, options);
    ASSERT_FALSE(first[0].cached);

    // garble the one entry
    std::vector<fs::path> entries;
    for (const auto& entry : fs::directory_iterator(folder / "cache"))
        entries.push_back(entry.path());
    ASSERT_EQ(entries.size(), 1u);
    std::ofstream(entries[0], std::ios::trunc) << "{\"format\": 1, \"points\": [";

    std::vector<Outcome> second = run_pool(decks, options);
    EXPECT_FALSE(second[0].cached);
    expect_same(second[0].result, first[0].result);
    std::vector<Outcome> third = run_pool(decks, options);
    EXPECT_TRUE(third[0].cached);
}

TEST_F(SpiceTest, PoolRefusesLockedFolder) {
    fs::create_directories(folder / "run" / "w1");
    int descriptor = ::open((folder / "run" / "w1" / ".lock").c_str(), O_RDWR | O_CREAT, 0644);
    ASSERT_GE(descriptor, 0);
    ASSERT_EQ(::flock(descriptor, LOCK_EX | LOCK_NB), 0);

    PoolOptions options;
    options.workers = 2;
    options.run_roots = {folder / "run"};
    std::string message = error_of([&] { run_pool({rc("10f"), rc("20f"), rc("5f")}, options); });
    ::close(descriptor);
    EXPECT_NE(message.find((folder / "run" / "w1").string()), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(folder / "run" / "w0" / "deck.sp"));
    EXPECT_FALSE(fs::exists(folder / "run" / "w1" / "deck.sp"));

    // released, the same folders run
    EXPECT_EQ(run_pool({rc("10f")}, options).size(), 1u);
}

TEST_F(SpiceTest, PoolRunsEachDeckInItsOwnRoot) {
    std::vector<Deck> decks = {rc("10f"), rc("20f"), rc("5f")};
    decks[1].run_root = 1;
    decks[2].run_root = 1;
    PoolOptions options;
    options.workers = 4;
    options.run_roots = {folder / "a", folder / "b"};

    std::vector<Outcome> outcomes = run_pool(decks, options);
    ASSERT_EQ(outcomes.size(), 3u);
    for (std::size_t index = 0; index < decks.size(); ++index) {
        EXPECT_NO_THROW(require_measures(outcomes[index].result, {"t50"}, "rc"));
        fs::path root = fs::absolute(options.run_roots[decks[index].run_root]);
        EXPECT_EQ(fs::path(outcomes[index].log_path).parent_path().parent_path(), root) << outcomes[index].log_path;
        EXPECT_LE(outcomes[index].started, outcomes[index].finished);
    }

    // three decks keep w3 idle, and it is locked all the same
    for (const char* root : {"a", "b"})
        for (const char* worker : {"w0", "w1", "w2", "w3"})
            EXPECT_TRUE(fs::exists(folder / root / worker / ".lock")) << root << "/" << worker;
    EXPECT_FALSE(fs::exists(folder / "a" / "w3" / "deck.sp"));
    EXPECT_FALSE(fs::exists(folder / "b" / "w3" / "deck.sp"));

    decks[2].run_root = 2;
    std::string message = error_of([&] { run_pool(decks, options); });
    EXPECT_NE(message.find(decks[2].name), std::string::npos) << message;
}

TEST_F(SpiceTest, PoolRefusesLockedFolderOfSecondRoot) {
    fs::create_directories(folder / "b" / "w1");
    int descriptor = ::open((folder / "b" / "w1" / ".lock").c_str(), O_RDWR | O_CREAT, 0644);
    ASSERT_GE(descriptor, 0);
    ASSERT_EQ(::flock(descriptor, LOCK_EX | LOCK_NB), 0);

    std::vector<Deck> decks = {rc("10f"), rc("20f")};
    decks[1].run_root = 1;
    PoolOptions options;
    options.workers = 2;
    options.run_roots = {folder / "a", folder / "b"};
    std::string message = error_of([&] { run_pool(decks, options); });
    ::close(descriptor);
    EXPECT_NE(message.find((folder / "b" / "w1").string()), std::string::npos) << message;
    for (const char* root : {"a", "b"})
        for (const char* worker : {"w0", "w1"})
            EXPECT_FALSE(fs::exists(folder / root / worker / "deck.sp")) << root << "/" << worker;
}

// an ngspice error is the deck's result, not the pool's failure
TEST_F(SpiceTest, PoolReturnsFailedDeckAndCachesOnlyTheGoodOne) {
    Deck broken = rc("20f");
    broken.name = "broken";
    broken.text = "rc broken\n.include " + (folder / "missing.inc").string() + "\n" +
                  broken.text.substr(broken.text.find('\n') + 1);
    Deck good = rc("10f");
    PoolOptions options;
    options.workers = 2;
    options.run_roots = {folder / "run"};
    options.cache = Cache(folder / "cache");

    std::vector<Outcome> outcomes = run_pool({broken, good}, options);
    ASSERT_EQ(outcomes.size(), 2u);
    EXPECT_FALSE(outcomes[0].result.errors.empty());
    EXPECT_THROW(require_measures(outcomes[0].result, {"t50"}, "broken"), Error);
    EXPECT_NO_THROW(require_measures(outcomes[1].result, {"t50"}, "rc"));

    std::vector<fs::path> entries;
    for (const auto& entry : fs::directory_iterator(folder / "cache"))
        entries.push_back(entry.path().filename());
    std::string good_key = options.cache->key(good, ngspice_version());
    EXPECT_EQ(entries, std::vector<fs::path>{good_key + ".json"});

    std::vector<Outcome> again = run_pool({broken, good}, options);
    EXPECT_FALSE(again[0].cached);
    EXPECT_TRUE(again[1].cached);
}

TEST_F(SpiceTest, PoolCarriesWorkerError) {
    Deck broken = rc("20f");
    broken.includes = {folder / "missing.inc"};
    PoolOptions options;
    options.workers = 2;
    options.run_roots = {folder / "run"};
    options.cache = Cache(folder / "cache");
    std::string message = error_of([&] { run_pool({rc("10f"), broken, rc("5f")}, options); });
    EXPECT_NE(message.find("missing.inc"), std::string::npos) << message;

    options.workers = 0;
    EXPECT_THROW(run_pool({rc("10f")}, options), Error);
}

TEST_F(SpiceTest, PoolThatStopsSaysSoInTheLog) {
    Deck broken = rc("20f");
    broken.includes = {folder / "missing.inc"};
    PoolOptions options;
    options.workers = 1;
    options.run_roots = {folder / "run"};
    options.cache = Cache(folder / "cache");
    options.progress_label = "rc";

    ::testing::internal::CaptureStderr();
    std::string message = error_of([&] { run_pool({broken, rc("10f")}, options); });
    std::string progress = ::testing::internal::GetCapturedStderr();
    EXPECT_NE(message.find("missing.inc"), std::string::npos) << message;
    EXPECT_EQ(progress, "rc: stopped after 0 of 2 transients\n");
}
