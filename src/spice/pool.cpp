#include "spice/runner.hpp"

#include <algorithm>
#include <atomic>
#include <cerrno>
#include <chrono>
#include <cstdio>
#include <cstring>
#include <exception>
#include <memory>
#include <mutex>
#include <thread>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "error.hpp"
#include "spice/progress.hpp"

namespace workingload::spice {

namespace {

// an exclusive flock on <folder>/.lock, held while the object lives
class FolderLock {
public:
    explicit FolderLock(const std::filesystem::path& folder) {
        std::filesystem::create_directories(folder);
        std::filesystem::path path = folder / ".lock";
        descriptor_ = ::open(path.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
        if (descriptor_ < 0)
            throw Error("cannot open " + path.string() + ": " + std::strerror(errno));
        if (::flock(descriptor_, LOCK_EX | LOCK_NB) != 0) {
            int error = errno;
            ::close(descriptor_);
            if (error == EWOULDBLOCK)
                throw Error("run folder " + folder.string() + " is in use by another process");
            throw Error("cannot lock " + path.string() + ": " + std::strerror(error));
        }
    }
    ~FolderLock() { ::close(descriptor_); }
    FolderLock(const FolderLock&) = delete;
    FolderLock& operator=(const FolderLock&) = delete;

private:
    int descriptor_ = -1;
};

}

std::vector<Outcome> run_pool(const std::vector<Deck>& decks, const PoolOptions& options) {
    if (options.workers < 1)
        throw Error("the pool needs at least one worker");

    if (options.run_roots.empty())
        throw Error("the pool needs at least one run root");
    for (const Deck& deck : decks)
        if (deck.run_root >= options.run_roots.size())
            throw Error("deck " + deck.name + " names run root " + std::to_string(deck.run_root) + " of "
                        + std::to_string(options.run_roots.size()));

    // worker folders of every run root, all locked before any deck runs
    std::vector<std::vector<std::filesystem::path>> folders(options.run_roots.size());
    std::vector<std::unique_ptr<FolderLock>> locks;
    for (std::size_t root = 0; root < options.run_roots.size(); ++root) {
        for (int worker = 0; worker < options.workers; ++worker) {
            folders[root].push_back(options.run_roots[root] / ("w" + std::to_string(worker)));
            locks.push_back(std::make_unique<FolderLock>(folders[root].back()));
        }
    }

    std::string version = options.cache ? ngspice_version() : std::string();
    long total = 0;
    for (const Deck& deck : decks)
        total += deck.transients;
    Progress progress(options.progress_label, total, stderr, ::isatty(::fileno(stderr)) != 0);

    std::vector<Outcome> outcomes(decks.size());
    std::atomic<std::size_t> next{0};
    std::atomic<bool> stop{false};
    std::mutex failure_mutex;
    std::exception_ptr failure;

    auto work = [&](std::size_t worker) {
        while (!stop) {
            std::size_t index = next++;
            if (index >= decks.size())
                return;
            try {
                const Deck& deck = decks[index];
                const auto started = std::chrono::steady_clock::now();
                Outcome outcome;
                std::string key;
                if (options.cache) {
                    key = options.cache->key(deck, version);
                    if (std::optional<DeckResult> hit = options.cache->load(key)) {
                        outcome.result = std::move(*hit);
                        outcome.cached = true;
                    }
                }
                if (!outcome.cached) {
                    outcome = run_ngspice(deck, folders[deck.run_root][worker], options.osdi);
                    if (options.cache)
                        options.cache->store(key, outcome.result);
                }
                outcome.started = started;
                outcome.finished = std::chrono::steady_clock::now();
                outcomes[index] = std::move(outcome);
                progress.add(deck.transients);
            } catch (...) {
                std::lock_guard<std::mutex> guard(failure_mutex);
                if (!failure)
                    failure = std::current_exception();
                stop = true;
            }
        }
    };

    // run
    std::size_t thread_count = std::min(static_cast<std::size_t>(options.workers), decks.size());
    std::vector<std::thread> threads;
    try {
        for (std::size_t worker = 0; worker < thread_count; ++worker)
            threads.emplace_back(work, worker);
    } catch (...) {
        stop = true;
        for (std::thread& thread : threads)
            thread.join();
        progress.finish(true);
        throw;
    }
    for (std::thread& thread : threads)
        thread.join();
    progress.finish(failure != nullptr);

    if (failure)
        std::rethrow_exception(failure);
    return outcomes;
}

}
