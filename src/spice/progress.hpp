#pragma once

#include <cstdio>
#include <mutex>
#include <string>

namespace workingload::spice {

// The transients done, on a terminal as one line rewritten after each carriage return, and
// elsewhere as a whole line at each tenth of the total and one at the end. An empty label
// writes nothing.
class Progress {
public:
    Progress(std::string label, long total, std::FILE* stream, bool terminal);
    Progress(const Progress&) = delete;
    Progress& operator=(const Progress&) = delete;

    void add(long transients);

    // Ends the line on a terminal. Elsewhere writes that all transients were done, or, where
    // the run stopped or fell short of the total, how many were.
    void finish(bool stopped);

private:
    std::mutex mutex_;
    std::string label_;
    long total_ = 0;
    std::FILE* stream_ = nullptr;
    bool terminal_ = false;
    long done_ = 0;
    long printed_ = 0;
    long tenths_ = 0;
    bool shown_ = false;
};

}
