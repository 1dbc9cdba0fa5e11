#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>

#include <gtest/gtest.h>

#include "spice/progress.hpp"

using namespace workingload::spice;

namespace {

struct CloseFile {
    void operator()(std::FILE* file) const { std::fclose(file); }
};
using File = std::unique_ptr<std::FILE, CloseFile>;

File open_log() {
    File file(std::tmpfile());
    if (!file)
        throw std::runtime_error("no temporary file");
    return file;
}

std::string text_of(std::FILE* file) {
    std::fflush(file);
    std::rewind(file);
    std::string text;
    char buffer[256];
    std::size_t count;
    while ((count = std::fread(buffer, 1, sizeof buffer, file)) > 0)
        text.append(buffer, count);
    return text;
}

// the lines of a log, each of which must end in a newline
std::vector<std::string> lines_of(const std::string& text) {
    EXPECT_EQ(text.find('\r'), std::string::npos) << text;
    EXPECT_TRUE(text.empty() || text.back() == '\n') << text;
    std::vector<std::string> lines;
    std::size_t start = 0;
    for (std::size_t end = text.find('\n'); end != std::string::npos; end = text.find('\n', start)) {
        lines.push_back(text.substr(start, end - start));
        start = end + 1;
    }
    return lines;
}

}

TEST(ProgressLog, UnevenStepsGiveOneLineAtEachTenthPassed) {
    File log = open_log();
    Progress progress("char tt", 42, log.get(), false);
    for (long step : {1, 2, 5, 3, 7, 1, 1, 9, 4, 6, 3})
        progress.add(step);
    progress.finish(false);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    EXPECT_LE(lines.size(), 11u);
    ASSERT_FALSE(lines.empty());
    EXPECT_EQ(lines.back(), "char tt: all 42 transients done");

    // done runs 1 3 8 11 18 19 20 29 33 39 42, in tenths of 42: 0 0 1 2 4 4 4 6 7 9 10
    std::vector<std::string> expected = {
        "char tt: 8 of 42 transients",  "char tt: 11 of 42 transients", "char tt: 18 of 42 transients",
        "char tt: 29 of 42 transients", "char tt: 33 of 42 transients", "char tt: 39 of 42 transients",
        "char tt: 42 of 42 transients", "char tt: all 42 transients done"};
    EXPECT_EQ(lines, expected);
}

TEST(ProgressLog, EachStepJustPastATenthGivesALine) {
    File log = open_log();
    Progress progress("t", 10, log.get(), false);
    for (int step = 0; step < 10; ++step)
        progress.add(1);
    progress.finish(false);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    ASSERT_EQ(lines.size(), 11u);
    for (int done = 1; done <= 10; ++done)
        EXPECT_EQ(lines[done - 1], "t: " + std::to_string(done) + " of 10 transients");
    EXPECT_EQ(lines.back(), "t: all 10 transients done");
}

TEST(ProgressLog, StepShortOfATenthGivesNoLine) {
    File log = open_log();
    Progress progress("t", 20, log.get(), false);
    for (int step = 0; step < 20; ++step)
        progress.add(1);
    progress.finish(false);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    ASSERT_EQ(lines.size(), 11u);
    for (int tenth = 1; tenth <= 10; ++tenth)
        EXPECT_EQ(lines[tenth - 1], "t: " + std::to_string(2 * tenth) + " of 20 transients");
    EXPECT_EQ(lines.back(), "t: all 20 transients done");
}

TEST(ProgressLog, NoWorkWritesNothing) {
    File log = open_log();
    Progress progress("t", 0, log.get(), false);
    progress.add(0);
    progress.finish(false);

    EXPECT_EQ(text_of(log.get()), "");
}

TEST(ProgressLog, StoppedRunSaysHowFarItGot) {
    File log = open_log();
    Progress progress("t", 42, log.get(), false);
    progress.add(5);
    progress.add(7);
    progress.finish(true);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    std::vector<std::string> expected = {"t: 5 of 42 transients", "t: 12 of 42 transients",
                                         "t: stopped after 12 of 42 transients"};
    EXPECT_EQ(lines, expected);
}

TEST(ProgressLog, StopBeforeTheFirstDeckIsStillReported) {
    File log = open_log();
    Progress progress("t", 42, log.get(), false);
    progress.finish(true);

    EXPECT_EQ(lines_of(text_of(log.get())), std::vector<std::string>{"t: stopped after 0 of 42 transients"});
}

TEST(ProgressLog, StopAfterTheLastTransientIsNotAllDone) {
    File log = open_log();
    Progress progress("t", 10, log.get(), false);
    progress.add(10);
    progress.finish(true);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    std::vector<std::string> expected = {"t: 10 of 10 transients", "t: stopped after 10 of 10 transients"};
    EXPECT_EQ(lines, expected);
}

TEST(ProgressLog, RunShortOfTheTotalIsNotAllDone) {
    File log = open_log();
    Progress progress("t", 10, log.get(), false);
    progress.add(9);
    progress.finish(false);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    std::vector<std::string> expected = {"t: 9 of 10 transients", "t: stopped after 9 of 10 transients"};
    EXPECT_EQ(lines, expected);
}

TEST(ProgressLog, ThreadsAddingTogetherGiveWholeLines) {
    File log = open_log();
    Progress progress("t", 400, log.get(), false);
    std::vector<std::thread> threads;
    for (int thread = 0; thread < 4; ++thread)
        threads.emplace_back([&progress] {
            for (int step = 0; step < 100; ++step)
                progress.add(1);
        });
    for (std::thread& thread : threads)
        thread.join();
    progress.finish(false);

    std::vector<std::string> lines = lines_of(text_of(log.get()));
    ASSERT_EQ(lines.size(), 11u);
    for (int tenth = 1; tenth <= 10; ++tenth)
        EXPECT_EQ(lines[tenth - 1], "t: " + std::to_string(40 * tenth) + " of 400 transients");
    EXPECT_EQ(lines.back(), "t: all 400 transients done");
}

TEST(ProgressTerminal, RewritesOneLine) {
    File log = open_log();
    Progress progress("t", 3, log.get(), true);
    progress.add(1);
    progress.add(0);
    progress.add(2);
    progress.finish(false);

    EXPECT_EQ(text_of(log.get()), "\rt: 1 of 3 transients\rt: 3 of 3 transients\n");
}

TEST(ProgressTerminal, StoppedRunEndsTheLine) {
    File log = open_log();
    Progress progress("t", 3, log.get(), true);
    progress.add(1);
    progress.finish(true);

    EXPECT_EQ(text_of(log.get()), "\rt: 1 of 3 transients\n");
}

TEST(ProgressTerminal, NothingAddedWritesNothing) {
    File log = open_log();
    Progress progress("t", 3, log.get(), true);
    progress.finish(false);

    EXPECT_EQ(text_of(log.get()), "");
}

TEST(Progress, EmptyLabelWritesNothing) {
    for (bool terminal : {true, false}) {
        File log = open_log();
        Progress progress("", 10, log.get(), terminal);
        progress.add(4);
        progress.add(6);
        progress.finish(false);
        EXPECT_EQ(text_of(log.get()), "") << (terminal ? "terminal" : "log");
    }
}
