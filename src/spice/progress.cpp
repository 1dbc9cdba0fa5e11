#include "spice/progress.hpp"

#include <algorithm>
#include <utility>

namespace workingload::spice {

Progress::Progress(std::string label, long total, std::FILE* stream, bool terminal)
    : label_(std::move(label)), total_(total), stream_(stream), terminal_(terminal) {}

void Progress::add(long transients) {
    std::lock_guard<std::mutex> guard(mutex_);
    done_ += transients;
    if (label_.empty() || done_ == printed_)
        return;

    // terminal
    if (terminal_) {
        std::fprintf(stream_, "\r%s: %ld of %ld transients", label_.c_str(), done_, total_);
        std::fflush(stream_);
        printed_ = done_;
        shown_ = true;
        return;
    }

    // log, once each time done passes k * total / 10
    if (total_ <= 0)
        return;
    long tenths = std::min(10L, done_ * 10 / total_);
    if (tenths <= tenths_)
        return;
    std::fprintf(stream_, "%s: %ld of %ld transients\n", label_.c_str(), done_, total_);
    std::fflush(stream_);
    printed_ = done_;
    tenths_ = tenths;
}

void Progress::finish(bool stopped) {
    std::lock_guard<std::mutex> guard(mutex_);
    if (label_.empty())
        return;

    if (terminal_) {
        if (shown_)
            std::fputc('\n', stream_);
        std::fflush(stream_);
        return;
    }

    // a pool of decks without transients, such as char's truth tables, gets no line
    if (total_ <= 0)
        return;

    if (stopped || done_ < total_)
        std::fprintf(stream_, "%s: stopped after %ld of %ld transients\n", label_.c_str(), done_, total_);
    else
        std::fprintf(stream_, "%s: all %ld transients done\n", label_.c_str(), total_);
    std::fflush(stream_);
}

}
