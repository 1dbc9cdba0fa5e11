#pragma once

#include <chrono>
#include <cstddef>
#include <filesystem>
#include <functional>
#include <optional>
#include <string>
#include <vector>

#include "spice/measure.hpp"

namespace workingload::spice {

struct Deck {
    std::string name;                              // e.g. AOI22xp5_ASAP7_75t_R.A1.Y.s0
    std::string text;                              // the rendered deck
    std::vector<std::filesystem::path> includes;   // files the deck includes, hashed into the cache key
    int transients = 0;                            // for the progress line
    std::size_t run_root = 0;                      // index into PoolOptions::run_roots
};

struct Outcome {
    DeckResult result;
    bool cached = false;
    double cpu_seconds = 0;   // user plus system time of the ngspice process, 0 when cached
    std::string log_path;
    std::chrono::steady_clock::time_point started;    // set by run_pool, cached decks included
    std::chrono::steady_clock::time_point finished;
};

// Runs `ngspice -b` on one deck in the given folder, with a .spiceinit that loads the
// OSDI model and sets num_threads=1. An empty osdi path loads no model. The log is kept in
// the folder. A missing ngspice, a crash or a nonzero exit is an error in the result.
Outcome run_ngspice(const Deck& deck, const std::filesystem::path& folder,
                    const std::filesystem::path& osdi);

std::string ngspice_version();

class Cache {
public:
    explicit Cache(std::filesystem::path folder);
    // xxHash 128 of the deck text, every included file's contents and the ngspice version
    std::string key(const Deck& deck, const std::string& version) const;
    // nullopt when absent; a garbled or partial entry is removed and gives nullopt
    std::optional<DeckResult> load(const std::string& key) const;
    // only complete results are stored, written to a temporary name and renamed
    void store(const std::string& key, const DeckResult& result) const;

private:
    std::filesystem::path folder_;
};

struct PoolOptions {
    int workers = 1;
    std::vector<std::filesystem::path> run_roots;   // worker N runs a deck of root r in run_roots[r]/w<N>
    std::filesystem::path osdi;
    std::optional<Cache> cache;
    std::string progress_label;       // names the progress lines, empty for none
};

// Runs the decks on a pool of workers, one ngspice process a worker. Every worker folder
// of every run root is locked (flock on its .lock file) for the pool's lifetime; a folder
// that another process holds is an error before any deck runs. A deck whose result holds
// ngspice errors comes back like any other, and only a thrown exception stops the pool.
// Results come back in deck order.
std::vector<Outcome> run_pool(const std::vector<Deck>& decks, const PoolOptions& options);

}
